* velt compensation current source
.include replica.spice

* hold the replica foot at vrefl and copy its current to the mirror gate lines
* the amplifier senses pin sense; the level above ties it to foot (velt_path), and the loop-gain
* bench drives it apart (comploop), so that every bench simulates the one drawn cell
.subckt comp vrefh vrefl pg pcg ng ncg ibias vdd vss foot sense

* replica string, 1024 R2 from vrefh to the foot
xrep vrefh foot vss replica

* sense stack, foot held at vrefl
* 20u/10u: 200 um^2, matched to every copy of the current
xms1 ss ng vss vss sg13_hv_nmos w=20u l=10u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
* 10u/2u cascode on ncg, so the sense device sees the same drain voltage as its copies
xms2 foot ncg ss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* loop compensation, Miller capacitor foot to sense gate
* 36u x 36u cmim ~1.95 pF: with ~2.8 uS of amplifier gm, unity gain ~200 kHz, below the foot pole
xcc foot ncc cap_cmim w=36u l=36u
* 1u x 700u rppd ~180 kohm nulling resistor, above 1/gm of the sense device (~120 kohm):
* the zero moves into the left half plane and adds lead near crossover
xrz ncc ng vss rppd w=1u l=700u

* amplifier, PMOS input at 0.5 V
* 2u/10u pair: strong inversion (gm/ID ~4) keeps gm near 2.8 uS at 0.7 uA a side; 20 um^2 for ~1 mV offset
xma1 da sense tail tail sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xma2 ng vrefl tail tail sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* 2u/10u mirror load, diode on the sensing side so foot rising lifts ng
xma3 da da vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xma4 ng da vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* tail, two 2u/4u units on pcg, ~1.4 uA
xmt1 tail pcg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmt2 tail pcg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* PMOS diode branch for pg, fed by a sense copy
xmc1 sc ng vss vss sg13_hv_nmos w=20u l=10u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xmc2 pg ncg sc vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
* twins of the top source in compout; the cascode drain closes the diode
xmd2 pg pcg sd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmd1 sd pg vdd vdd sg13_hv_pmos w=20u l=4u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u

* bias input, sinks ibias in two units of 2.5 uA
* 4u/4u: moderate inversion, long enough to mirror at different drain voltages
xmb1 ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmb2 ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* pcg replica, 2.5 uA into five PMOS units
* each 1.5u/4u unit at 0.5 uA sits ~0.2 V of |VGS| above the top cascode at 0.49 uA
xmb3 pcg ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmq1 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xmq2 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xmq3 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xmq4 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xmq5 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

* ncg replica, ~3.3 uA from five 2u/4u copies on pcg into an NMOS diode
* 2u/2u: ~0.2 V of VGS above the bottom cascode at 0.49 uA
xmr1 ncg pcg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmr2 ncg pcg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmr3 ncg pcg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmr4 ncg pcg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmr5 ncg pcg vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmn ncg ncg vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* wire loads
Cw_foot foot vss 20f
Cw_tail tail vss 5f
Cw_da da vss 5f
.ends comp
