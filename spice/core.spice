* velt core
.include cstring.spice
.include dec4.spice
.include compout.spice

.subckt core vh vl dac b0 b1 b2 b3 bb0 bb1 bb2 bb3 pg pcg ng ncg vdd vss
xcs vh vl c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss cstring
xd4 vl c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 dac b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd vss dec4
xco vh vl pg pcg ng ncg vdd vss compout
.ends core
