* velt 4-bit channel decoder

* pass one input while on is high
* same 8u/0.6u and 16u/0.5u gates as the tap decoders: four in series stay near 4 kohm,
* a small share of the buffer input noise (tables/tg_ron.csv)
.subckt dec4_gate a z on onb vdd vss
xmn a on z vss sg13_hv_nmos w=8u l=0.6u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xmp a onb z vdd sg13_hv_pmos w=16u l=0.5u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
.ends dec4_gate

* select in1 while s is high
.subckt dec4_mux in0 in1 out s sb vdd vss
xg0 in0 out sb s vdd vss dec4_gate
xg1 in1 out s sb vdd vss dec4_gate
.ends dec4_mux

.subckt dec4 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ out b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd vss

* select on bit 0
xm0 in0 in1 p0 b0 bb0 vdd vss dec4_mux
xm1 in2 in3 p1 b0 bb0 vdd vss dec4_mux
xm2 in4 in5 p2 b0 bb0 vdd vss dec4_mux
xm3 in6 in7 p3 b0 bb0 vdd vss dec4_mux
xm4 in8 in9 p4 b0 bb0 vdd vss dec4_mux
xm5 in10 in11 p5 b0 bb0 vdd vss dec4_mux
xm6 in12 in13 p6 b0 bb0 vdd vss dec4_mux
xm7 in14 in15 p7 b0 bb0 vdd vss dec4_mux

* select on bit 1
xm8 p0 p1 q0 b1 bb1 vdd vss dec4_mux
xm9 p2 p3 q1 b1 bb1 vdd vss dec4_mux
xm10 p4 p5 q2 b1 bb1 vdd vss dec4_mux
xm11 p6 p7 q3 b1 bb1 vdd vss dec4_mux

* select on bit 2
xm12 q0 q1 r0 b2 bb2 vdd vss dec4_mux
xm13 q2 q3 r1 b2 bb2 vdd vss dec4_mux

* select on bit 3
xm14 r0 r1 out b3 bb3 vdd vss dec4_mux
.ends dec4
