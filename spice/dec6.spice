* velt 6-bit tap decoder
* drawn by layout/dec6.py: the benches simulate the drawn block's extraction (capacitance
* only), which gives the wire loads; none are estimated here

* pass one input while on is high
* nmos 8u/0.6u and pmos 16u/0.5u: 1.10 kohm worst over 0.5..2.5 V at ss, 3.0 V, 85 C
* (tables/tg_ron.csv), so six in series stay under 8 kohm at both slow corners (the drawn
* tree: 6.48 kohm worst, slow_hot, 1.9 V, dec6_ron in signoff run signoff/dec6.toml);
* pmos twice as wide to carry the upper half of the range, where the nmos is nearly off;
* junction areas and perimeters as drawn: the kit's PCells' 0.34 um source and drain strips
.subckt dec6_gate a z on onb vdd vss
xmn a on z vss sg13_hv_nmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp a onb z vdd sg13_hv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
.ends dec6_gate

* select in1 while s is high
.subckt dec6_mux in0 in1 out s sb vdd vss
xg0 in0 out sb s vdd vss dec6_gate
xg1 in1 out s sb vdd vss dec6_gate
.ends dec6_mux

* select in(2 s1 + s0)
.subckt dec6_quad in0 in1 in2 in3 out s0 s1 s0b s1b vdd vss
xm0 in0 in1 n0 s0 s0b vdd vss dec6_mux
xm1 in2 in3 n1 s0 s0b vdd vss dec6_mux
xm2 n0 n1 out s1 s1b vdd vss dec6_mux
.ends dec6_quad

.subckt dec6 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ in32 in33 in34 in35 in36 in37 in38 in39 in40 in41 in42 in43 in44 in45 in46 in47
+ in48 in49 in50 in51 in52 in53 in54 in55 in56 in57 in58 in59 in60 in61 in62 in63
+ out b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd vss

* select on bits 0 and 1
xq0 in0 in1 in2 in3 p0 b0 b1 bb0 bb1 vdd vss dec6_quad
xq1 in4 in5 in6 in7 p1 b0 b1 bb0 bb1 vdd vss dec6_quad
xq2 in8 in9 in10 in11 p2 b0 b1 bb0 bb1 vdd vss dec6_quad
xq3 in12 in13 in14 in15 p3 b0 b1 bb0 bb1 vdd vss dec6_quad
xq4 in16 in17 in18 in19 p4 b0 b1 bb0 bb1 vdd vss dec6_quad
xq5 in20 in21 in22 in23 p5 b0 b1 bb0 bb1 vdd vss dec6_quad
xq6 in24 in25 in26 in27 p6 b0 b1 bb0 bb1 vdd vss dec6_quad
xq7 in28 in29 in30 in31 p7 b0 b1 bb0 bb1 vdd vss dec6_quad
xq8 in32 in33 in34 in35 p8 b0 b1 bb0 bb1 vdd vss dec6_quad
xq9 in36 in37 in38 in39 p9 b0 b1 bb0 bb1 vdd vss dec6_quad
xq10 in40 in41 in42 in43 p10 b0 b1 bb0 bb1 vdd vss dec6_quad
xq11 in44 in45 in46 in47 p11 b0 b1 bb0 bb1 vdd vss dec6_quad
xq12 in48 in49 in50 in51 p12 b0 b1 bb0 bb1 vdd vss dec6_quad
xq13 in52 in53 in54 in55 p13 b0 b1 bb0 bb1 vdd vss dec6_quad
xq14 in56 in57 in58 in59 p14 b0 b1 bb0 bb1 vdd vss dec6_quad
xq15 in60 in61 in62 in63 p15 b0 b1 bb0 bb1 vdd vss dec6_quad

* select on bits 2 and 3
xq16 p0 p1 p2 p3 r0 b2 b3 bb2 bb3 vdd vss dec6_quad
xq17 p4 p5 p6 p7 r1 b2 b3 bb2 bb3 vdd vss dec6_quad
xq18 p8 p9 p10 p11 r2 b2 b3 bb2 bb3 vdd vss dec6_quad
xq19 p12 p13 p14 p15 r3 b2 b3 bb2 bb3 vdd vss dec6_quad

* select on bits 4 and 5
xq20 r0 r1 r2 r3 out b4 b5 bb4 bb5 vdd vss dec6_quad

.ends dec6
