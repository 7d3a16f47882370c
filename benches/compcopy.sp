* velt comp: the current of a compout twin against the replica current
.include ../spice/compout.spice

* solve the currents to a few ppm: the row judges tenths of a percent of 0.49 uA. The sign-off's
* rshunt of 1e12 ohm on every node draws ~1.5 pA a node, and the replica's 1024 units hold
* thousands of nodes: 0.6 to 1 % of the replica current would leave the string before the foot
* (compcopy on the schematic at slow_hot, 2026-12-26: copy error 1.04 % with the shunt, 0.03 %
* without it). 1e13 keeps a shunt on every node and its leak near 0.1 %; with 1e14 or 1e15 the
* extraction's ~1300 resistor-body nodes (capacitors only) leave gmin stepping crawling.
.option reltol=1e-7 abstol=1e-15 vntol=1e-9 rshunt=1e13

vvdd vdd 0 {vdd}

* references, each through its 100 ohm source resistance; a 0 V source reads the current into
* comp's vrefh pin, which is the replica's current
vrefh_src refh_src 0 2.5
rrefh refh_src vrefh 100
vrep vrefh vrefh_pin 0
vrefl_src refl_src 0 0.5
rrefl refl_src vrefl 100

* comp's bias: in velt the bias block's icomp output, two 4u/4u units of its ~2.63 uA branch
* (ibias_ua 2.634 in the comploop bench at typ), sourced from vdd into comp's NMOS diodes
iib vdd ibias 5.27u

* comp with its loop closed, foot tied to sense as in velt_path
xdut vrefh_pin vrefl pg pcg ng ncg ibias vdd 0 foot foot comp

* compout's schematic on comp's mirror lines, vh held at 2.5 V and vl at 0.5 V
vvh vh 0 2.5
vvl vl 0 0.5
xout vh vl pg pcg ng ncg vdd 0 compout

* one R2 unit at this corner, under a step's voltage, for the operating-point check
vu u 0 1.953125m
xru u 0 0 rppd w=1u l=15.295u

.control
set numdgt=10
op

* currents: replica into vrefh, source out of the twin's top, sink into its bottom
let irep = i(vrep)
let isrc = i(vvh)
let isnk = -i(vvl)
let r2 = v(u)/(-i(vu))
let iexp = (v(vrefh) - v(vrefl))/(1024*r2)
let rep_pct = 100*(irep/iexp - 1)
let foot_mv = 1000*(v(foot) - v(vrefl))
let irep_ua = irep*1e6
let isrc_ua = isrc*1e6
let isnk_ua = isnk*1e6
let r2_k = r2/1e3
echo "irep_ua $&irep_ua isrc_ua $&isrc_ua isnk_ua $&isnk_ua r2_kohm $&r2_k rep_pct $&rep_pct foot_mv $&foot_mv"

* the figure only on the live operating point: the replica current within 5 % of
* (vrefh - vrefl) / (1024 R2), R2 this corner's unit
if abs(rep_pct) lt 5
  let esrc = 100*abs(isrc/irep - 1)
  let esnk = 100*abs(isnk/irep - 1)
  let worst = max(esrc, esnk)
  echo "source_pct $&esrc sink_pct $&esnk"
  echo "copy_error_pct = $&worst"
else
  echo "replica current off the string's value, no figure"
end
.endc
.end
