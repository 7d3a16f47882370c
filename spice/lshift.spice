* velt level shifter

* out follows in, 1.2 V input to vdd output; no static current once flipped
.subckt lshift in out outb vddd vdd vss

* invert the input on vddd
* gates see vddd only, so minimum lengths
xmn0 inb in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmp0 inb in vddd vddd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* pull down one side of the latch
* nmos driven from vddd sit near threshold at ss, -40 C and 1.08 V (vgs 0.70 V at gm/ID 15,
* tables/hv_nmos.csv), so their W/L of 18 faces a pmos W/L of 0.25
xmn1 x in vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xmn2 y inb vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u

* hold the other side high
* long narrow pmos: weak enough to lose to the nmos, strong enough for a few ns rise into the next inverter
xmp1 x y vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xmp2 y x vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* buffer both latch nodes
xmn3 x1 x vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xmp3 x1 x vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmn4 y1 y vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xmp4 y1 y vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* drive the decoder bit lines
* two tap decoders load each line with ~2.6 pF of gates; 6u/12u gives 3.5 ns edges at ss, -40 C
xmn5 outb x1 vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
xmp5 outb x1 vdd vdd sg13_hv_pmos w=12u l=0.5u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u
xmn6 out y1 vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
xmp6 out y1 vdd vdd sg13_hv_pmos w=12u l=0.5u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u
.ends lshift
