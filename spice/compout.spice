* velt compensation outputs

* source I into vh from vdd, sink I out of vl to vss, I = (vrefh - vrefl) / 1024 R2
* main devices copy comp's sense and diode stacks device for device, so the cascodes set equal drain voltages
.subckt compout vh vl pg pcg ng ncg vdd vss

* top source
* 20u/4u: 80 um^2 for mirror matching, wide enough to stay near weak inversion (|Vdsat| ~0.1 V)
xmp1 sp pg vdd vdd sg13_hv_pmos w=20u l=4u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
* 10u/2u cascode: gain ~300 lifts rout to gigaohms with ~0.25 V across it at vh = 2.5 V
xmp2 vh pcg sp vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* bottom sink
* 20u/10u: 200 um^2 for mirror matching, the sense device's twin
xmn1 sn ng vss vss sg13_hv_nmos w=20u l=10u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
* 10u/2u cascode, the sense cascode's twin
xmn2 vl ncg sn vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* no wire loads: the core is drawn, and its extraction gives them
.ends compout
