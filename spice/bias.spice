* velt bias

* constant-gm master: I = 2 / (KP W/L R^2) (1 - 1/sqrt(4))^2 in strong inversion, ~5 uA outputs
.subckt bias ibuf icomp vdd vss

* PMOS mirror, 2.5 uA units
* 4u/4u: long for output resistance, |VGS| ~1.1 V
xm3 vp vp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xm4 vn vp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* NMOS pair, 1 : 4
* 8u/4u diode; the four twins with the resistor under them set the current
xm1 vn vn vss vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xm2a vp vn nr vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xm2b vp vn nr vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xm2c vp vn nr vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xm2d vp vn nr vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u

* master resistor, nr to vss
* 2u x 254u rppd, 33.0 kohm at typ: sets the 4x pair's gm to ~1/R and ~2.6 uA a branch
xrm nr vss vss rppd w=2u l=254u

* start-up
* 0.5u/50u pull-up: a few hundred nA while the master is off, then held low by xs2
xs1 su vss vdd vdd sg13_hv_pmos w=0.5u l=50u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* 4u/1u detector, pulls su to ground once vn carries the master current
xs2 su vn vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* 2u/1u kick, from vp into vn while su is high
xs3 vp su vn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* outputs, two units each, sourced into the consumers' diodes
xob1 ibuf vp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xob2 ibuf vp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xoc1 icomp vp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xoc2 icomp vp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* wire loads
Cw_vp vp vss 20f
Cw_vn vn vss 10f
.ends bias
