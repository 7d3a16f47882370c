* velt analog macro
.include velt_path.spice

.subckt velt_analog vdd vddd vss vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out

* code and mode level shifters
xls0 d0 b0 bb0 vddd vdd vss lshift
xls1 d1 b1 bb1 vddd vdd vss lshift
xls2 d2 b2 bb2 vddd vdd vss lshift
xls3 d3 b3 bb3 vddd vdd vss lshift
xls4 d4 b4 bb4 vddd vdd vss lshift
xls5 d5 b5 bb5 vddd vdd vss lshift
xls6 d6 b6 bb6 vddd vdd vss lshift
xls7 d7 b7 bb7 vddd vdd vss lshift
xls8 d8 b8 bb8 vddd vdd vss lshift
xls9 d9 b9 bb9 vddd vdd vss lshift
xlsm mode fast fastb vddd vdd vss lshift

* analog path, buffer closed as a follower
xp vdd vss vrefh vrefl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bb9 bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ fast fastb out out velt_path
.ends velt_analog
