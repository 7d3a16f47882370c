* velt compensation current source
.include replica.spice

* hold the replica foot at vrefl and copy its current to the mirror gate lines
* the amplifier senses pin sense; the level above ties it to foot (velt_path), and the loop-gain
* bench drives it apart (comploop), so that every bench simulates the one drawn cell
.subckt comp vrefh vrefl pg pcg ng ncg ibias vdd vss foot sense

* replica string, 1024 R2 from vrefh to the foot
xrep vrefh foot vss replica

* sense stack, foot held at vrefl
* 20u/10u: 200 um^2, matched to every copy of the current; one 20 um finger like its copies
* (xmc1 here, compout's xmn1): halves of 10 um copy ~1.6 % low at 0.49 uA (tt)
xms1 ss ng vss vss sg13_hv_nmos w=20u l=10u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
* 10u/2u cascode on ncg, so the sense device sees the same drain voltage as its copies
xms2 foot ncg ss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* loop compensation, Miller capacitor foot to sense gate
* 36u x 36u cmim ~1.95 pF: with ~2.8 uS of amplifier gm, unity gain ~200 kHz, below the foot pole
xcc foot ncc cap_cmim w=36u l=36u
* ~180 kohm nulling resistor, above 1/gm of the sense device (~120 kohm): the zero moves into
* the left half plane and adds lead near crossover. Drawn as 18 straight 1u x 38.75u rppd units
* in series (~10.1 kohm each, 700 um of body in all, as the former single 1u x 700u), each a
* PCell of its own so that the layout matches
xrz1 ncc nz1 vss rppd w=1u l=38.75u
xrz2 nz1 nz2 vss rppd w=1u l=38.75u
xrz3 nz2 nz3 vss rppd w=1u l=38.75u
xrz4 nz3 nz4 vss rppd w=1u l=38.75u
xrz5 nz4 nz5 vss rppd w=1u l=38.75u
xrz6 nz5 nz6 vss rppd w=1u l=38.75u
xrz7 nz6 nz7 vss rppd w=1u l=38.75u
xrz8 nz7 nz8 vss rppd w=1u l=38.75u
xrz9 nz8 nz9 vss rppd w=1u l=38.75u
xrz10 nz9 nz10 vss rppd w=1u l=38.75u
xrz11 nz10 nz11 vss rppd w=1u l=38.75u
xrz12 nz11 nz12 vss rppd w=1u l=38.75u
xrz13 nz12 nz13 vss rppd w=1u l=38.75u
xrz14 nz13 nz14 vss rppd w=1u l=38.75u
xrz15 nz14 nz15 vss rppd w=1u l=38.75u
xrz16 nz15 nz16 vss rppd w=1u l=38.75u
xrz17 nz16 nz17 vss rppd w=1u l=38.75u
xrz18 nz17 ng vss rppd w=1u l=38.75u

* amplifier, PMOS input at 0.5 V
* 2u/10u pair: strong inversion (gm/ID ~4) keeps gm near 2.8 uS at 0.7 uA a side; 20 um^2 for ~1 mV offset
* each side two 1u/10u halves, drawn common-centroid (xma1a xma2a xma2b xma1b)
xma1a da sense tail tail sg13_hv_pmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xma1b da sense tail tail sg13_hv_pmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xma2a ng vrefl tail tail sg13_hv_pmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xma2b ng vrefl tail tail sg13_hv_pmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* 2u/10u mirror load, diode on the sensing side so foot rising lifts ng
* each side two 1u/10u halves, drawn common-centroid (xma3a xma4a xma4b xma3b)
xma3a da da vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xma3b da da vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xma4a ng da vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xma4b ng da vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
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

* no wire loads: comp is drawn (layout/comp.py), and its extraction gives them
.ends comp
