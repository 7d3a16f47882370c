* velt mirror block run for the model: 12 independent copies of the compensation current source
.include ../spice/compout.spice

* One run is one mismatch sample; the kit draws its mismatch per instance, so 12 copies in one
* deck give 12 draws of the mirrors. 12: the copies' sigma of eps known to +-21 %
* (1/sqrt(2 (12 - 1))), and the .op of all of them in 36 to 58 s a run (inl bench at typ,
* fast_cold and slow_hot, 2026-12-25), by dynamic gmin stepping. The inl bench runs this deck;
* the model-match bench does not.

* The core is drawn, and the netlist holds its extraction, flat: the mirror outputs come from the
* compout schematic, whose devices have the drawn devices' W and L (20u/4u and 10u/2u PMOS,
* 20u/10u and 10u/2u NMOS), which is all that the kit's mismatch depends on. Each device of each
* copy is its own instance, so that ngspice draws its own mismatch for it.

* one copy: comp (replica, amplifier, sense and diode stacks), its own bias and its own compout.
* Own bias: in the IP one bias feeds one comp, and the bias's mismatch reaches the mirror through
* the amplifier's tail (its offset) and the cascode gate lines; a shared bias would leave that out
* of the spread, and bias has one comp output only.
.subckt mirror_copy top vrefl vh vl vdd vss
xcomp top vrefl pg pcg ng ncg icomp vdd vss foot foot comp
xbias ibuf icomp vdd vss bias
xout vh vl pg pcg ng ncg vdd vss compout
* the buffer's bias input held near its diode's level, so that the ibuf outputs stay saturated
vbuf ibuf vss 1.0
.ends mirror_copy

* supply and ideal references: the copies share them, and a source resistance would couple the
* copies through their replica currents
vvdd vdd 0 {vdd}
vvrefh vrefh 0 2.5
vvrefl vrefl 0 0.5

* each copy: a 0 V source into its replica's top reads the replica current; vh and vl held at
* code 512 (position 32: vl = t32 = 1.5 V, vh = t33 = 1.53125 V) read the source and sink currents
vrep1 vrefh top1 0
vvh1 vh1 0 1.53125
vvl1 vl1 0 1.5
xc1 top1 vrefl vh1 vl1 vdd 0 mirror_copy
vrep2 vrefh top2 0
vvh2 vh2 0 1.53125
vvl2 vl2 0 1.5
xc2 top2 vrefl vh2 vl2 vdd 0 mirror_copy
vrep3 vrefh top3 0
vvh3 vh3 0 1.53125
vvl3 vl3 0 1.5
xc3 top3 vrefl vh3 vl3 vdd 0 mirror_copy
vrep4 vrefh top4 0
vvh4 vh4 0 1.53125
vvl4 vl4 0 1.5
xc4 top4 vrefl vh4 vl4 vdd 0 mirror_copy
vrep5 vrefh top5 0
vvh5 vh5 0 1.53125
vvl5 vl5 0 1.5
xc5 top5 vrefl vh5 vl5 vdd 0 mirror_copy
vrep6 vrefh top6 0
vvh6 vh6 0 1.53125
vvl6 vl6 0 1.5
xc6 top6 vrefl vh6 vl6 vdd 0 mirror_copy
vrep7 vrefh top7 0
vvh7 vh7 0 1.53125
vvl7 vl7 0 1.5
xc7 top7 vrefl vh7 vl7 vdd 0 mirror_copy
vrep8 vrefh top8 0
vvh8 vh8 0 1.53125
vvl8 vl8 0 1.5
xc8 top8 vrefl vh8 vl8 vdd 0 mirror_copy
vrep9 vrefh top9 0
vvh9 vh9 0 1.53125
vvl9 vl9 0 1.5
xc9 top9 vrefl vh9 vl9 vdd 0 mirror_copy
vrep10 vrefh top10 0
vvh10 vh10 0 1.53125
vvl10 vl10 0 1.5
xc10 top10 vrefl vh10 vl10 vdd 0 mirror_copy
vrep11 vrefh top11 0
vvh11 vh11 0 1.53125
vvl11 vl11 0 1.5
xc11 top11 vrefl vh11 vl11 vdd 0 mirror_copy
vrep12 vrefh top12 0
vvh12 vh12 0 1.53125
vvl12 vl12 0 1.5
xc12 top12 vrefl vh12 vl12 vdd 0 mirror_copy

* KLU: the .op of the 12 copies in 34 s against 38 s with Sparse, the same currents to six
* digits (typ, 2026-12-25)
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=15

* solve with tight tolerances: the mirror errors are some tenths of a percent of 0.49 uA
option reltol=1e-7 abstol=1e-15 vntol=1e-9
op

* write one row a copy: replica, source and sink currents, the foot and the bias master node
let copy = vector(12) + 1
setscale copy
let irep = vector(12)
let isrc = vector(12)
let isnk = vector(12)
let foot = vector(12)
let nr = vector(12)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let irep[{$k}-1] = i(vrep{$k})
  let isrc[{$k}-1] = i(vvh{$k})
  let isnk[{$k}-1] = -i(vvl{$k})
  let foot[{$k}-1] = v(xc{$k}.foot)
  let nr[{$k}-1] = v(xc{$k}.xbias.nr)
end
wrdata mirror.dat irep isrc isnk foot nr
.endc
.end
