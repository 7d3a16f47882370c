* velt compensation loop gain
.include ../spice/velt_path.spice
.include supplies.inc
.param code=512 mode=1 cload=10p

* code and mode lines
vcode code_in 0 {code}
.include pathbits.inc

* analog path rebuilt with the comp loop opened at the amplifier's sensing input
.subckt path_loop vdd vss vrefh vrefl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bb9 bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 fast fastb out foot sense
xgs vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss gstring
xvl vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vl b4 b5 b6 b7 b8 b9 bb4 bb5 bb6 bb7 bb8 bb9 vdd vss dec6
xvh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vrefh vh b4 b5 b6 b7 b8 b9 bb4 bb5 bb6 bb7 bb8 bb9 vdd vss dec6
xcore vh vl dac b0 b1 b2 b3 bb0 bb1 bb2 bb3 pg pcg ng ncg vdd vss core
xcomp vrefh vrefl pg pcg ng ncg icomp vdd vss foot sense comp
xbias ibuf icomp vdd vss bias
xbuf dac out out fast fastb ibuf vdd vss buffer
Cw_vh vh vss 40f
Cw_vl vl vss 40f
Cw_dac dac vss 30f
Cw_pg pg vss 30f
Cw_pcg pcg vss 30f
Cw_ng ng vss 30f
Cw_ncg ncg vss 30f
.ends path_loop

* analog path and varactor load
xdut vdd 0 vrefh vrefl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bb9 bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ fast fastb out foot sense path_loop
rload out vcap 1k
cload vcap 0 {cload}

* voltage injection into the amplifier's gate, closed at dc
vinj sense foot dc 0 ac 1

.control
set numdgt=10
op

* running checks
let ibias_ua = v(xdut.xbias.nr)/33e3*1e6
let foot_pct = 100*(v(foot) - v(vrefl))/(v(vrefh) - v(vrefl))
let out_mv = 1000*(v(out) - v(xdut.dac))
let alive = (ibias_ua gt 1.25) & (ibias_ua lt 5) & (abs(foot_pct) lt 5) & (abs(out_mv) lt 5)
echo "ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"
set alive_op = $&alive

* loop gain, returned over injected
ac dec 50 1 100meg
let loop = -v(foot)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let npts = length(loop_db)
let db_low = loop_db[0]
let db_high = loop_db[npts-1]
let deg_low = loop_deg[0]
let crosses = (db_low gt 0) & (db_high lt 0)
let alive = $alive_op
echo "loop_db_1hz $&db_low loop_deg_1hz $&deg_low loop_db_100meg $&db_high"

* phase margin at the first unity crossing
if alive & crosses
  meas ac ugf when loop_db=0 cross=1
  meas ac phase find loop_deg when loop_db=0 cross=1
  let wrap = 360*floor((deg_low + 180)/360)
  let pm = 180 + phase - wrap
  let ugf_k = ugf/1e3
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugf_k"
else
  echo "running checks failed or no crossover, no figure"
end
.endc
.end
