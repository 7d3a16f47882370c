* velt channel string

* 16 x R2 = 4.0 kohm, vl (c0) up to vh
* rppd w=1u l=15.295u: 258 ohm/um plus 2 x 35 ohm heads gives 4.000 kohm at typ (tables/rppd.csv);
* the comp replica uses this same unit, so the channel current tracks (vh - vl)/16 R2
.subckt cstring vh vl c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss
xr1 c1 vl vss rppd w=1u l=15.295u
xr2 c2 c1 vss rppd w=1u l=15.295u
xr3 c3 c2 vss rppd w=1u l=15.295u
xr4 c4 c3 vss rppd w=1u l=15.295u
xr5 c5 c4 vss rppd w=1u l=15.295u
xr6 c6 c5 vss rppd w=1u l=15.295u
xr7 c7 c6 vss rppd w=1u l=15.295u
xr8 c8 c7 vss rppd w=1u l=15.295u
xr9 c9 c8 vss rppd w=1u l=15.295u
xr10 c10 c9 vss rppd w=1u l=15.295u
xr11 c11 c10 vss rppd w=1u l=15.295u
xr12 c12 c11 vss rppd w=1u l=15.295u
xr13 c13 c12 vss rppd w=1u l=15.295u
xr14 c14 c13 vss rppd w=1u l=15.295u
xr15 c15 c14 vss rppd w=1u l=15.295u
xr16 vh c15 vss rppd w=1u l=15.295u
.ends cstring
