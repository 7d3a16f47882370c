* velt
* velt_ctrl is the synthesised input latch on the kit's standard cells (make ctrl-netlist);
* decks list it as a cell and include this file for the top.
.include velt_analog.spice

.subckt velt vdd vddd vss vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode ld rst_n out

* code and mode latch at vddd
xctrl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode ld rst_n q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qmode
+ vddd vss velt_ctrl

* analog macro
xa vdd vddd vss vrefh vrefl q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qmode out velt_analog
.ends velt
