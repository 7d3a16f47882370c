* velt compensation residue
.include ../spice/cstring.spice
.include ../spice/dec4.spice
.include ../spice/compout.spice
.param mode=1 cload=10p hold=10u

* supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefh_src refh_src 0 2.5
rrefh refh_src vrefh 100
vrefl_src refl_src 0 0.5
rrefl refl_src vrefl 100

* code steps: the six upper bits count k = 0..63, one position per hold with 1 ns edges;
* the four lower bits stay low
vd4 d4_src 0 pwl(0 0 {1*hold} 0 {1*hold+1n} {vddd} {2*hold} {vddd} {2*hold+1n} 0
+ {3*hold} 0 {3*hold+1n} {vddd} {4*hold} {vddd} {4*hold+1n} 0 {5*hold} 0 {5*hold+1n} {vddd}
+ {6*hold} {vddd} {6*hold+1n} 0 {7*hold} 0 {7*hold+1n} {vddd} {8*hold} {vddd} {8*hold+1n} 0
+ {9*hold} 0 {9*hold+1n} {vddd} {10*hold} {vddd} {10*hold+1n} 0 {11*hold} 0 {11*hold+1n} {vddd}
+ {12*hold} {vddd} {12*hold+1n} 0 {13*hold} 0 {13*hold+1n} {vddd} {14*hold} {vddd} {14*hold+1n} 0
+ {15*hold} 0 {15*hold+1n} {vddd} {16*hold} {vddd} {16*hold+1n} 0 {17*hold} 0 {17*hold+1n} {vddd}
+ {18*hold} {vddd} {18*hold+1n} 0 {19*hold} 0 {19*hold+1n} {vddd} {20*hold} {vddd} {20*hold+1n} 0
+ {21*hold} 0 {21*hold+1n} {vddd} {22*hold} {vddd} {22*hold+1n} 0 {23*hold} 0 {23*hold+1n} {vddd}
+ {24*hold} {vddd} {24*hold+1n} 0 {25*hold} 0 {25*hold+1n} {vddd} {26*hold} {vddd} {26*hold+1n} 0
+ {27*hold} 0 {27*hold+1n} {vddd} {28*hold} {vddd} {28*hold+1n} 0 {29*hold} 0 {29*hold+1n} {vddd}
+ {30*hold} {vddd} {30*hold+1n} 0 {31*hold} 0 {31*hold+1n} {vddd} {32*hold} {vddd} {32*hold+1n} 0
+ {33*hold} 0 {33*hold+1n} {vddd} {34*hold} {vddd} {34*hold+1n} 0 {35*hold} 0 {35*hold+1n} {vddd}
+ {36*hold} {vddd} {36*hold+1n} 0 {37*hold} 0 {37*hold+1n} {vddd} {38*hold} {vddd} {38*hold+1n} 0
+ {39*hold} 0 {39*hold+1n} {vddd} {40*hold} {vddd} {40*hold+1n} 0 {41*hold} 0 {41*hold+1n} {vddd}
+ {42*hold} {vddd} {42*hold+1n} 0 {43*hold} 0 {43*hold+1n} {vddd} {44*hold} {vddd} {44*hold+1n} 0
+ {45*hold} 0 {45*hold+1n} {vddd} {46*hold} {vddd} {46*hold+1n} 0 {47*hold} 0 {47*hold+1n} {vddd}
+ {48*hold} {vddd} {48*hold+1n} 0 {49*hold} 0 {49*hold+1n} {vddd} {50*hold} {vddd} {50*hold+1n} 0
+ {51*hold} 0 {51*hold+1n} {vddd} {52*hold} {vddd} {52*hold+1n} 0 {53*hold} 0 {53*hold+1n} {vddd}
+ {54*hold} {vddd} {54*hold+1n} 0 {55*hold} 0 {55*hold+1n} {vddd} {56*hold} {vddd} {56*hold+1n} 0
+ {57*hold} 0 {57*hold+1n} {vddd} {58*hold} {vddd} {58*hold+1n} 0 {59*hold} 0 {59*hold+1n} {vddd}
+ {60*hold} {vddd} {60*hold+1n} 0 {61*hold} 0 {61*hold+1n} {vddd} {62*hold} {vddd} {62*hold+1n} 0
+ {63*hold} 0 {63*hold+1n} {vddd})
vd5 d5_src 0 pwl(0 0 {2*hold} 0 {2*hold+1n} {vddd} {4*hold} {vddd} {4*hold+1n} 0
+ {6*hold} 0 {6*hold+1n} {vddd} {8*hold} {vddd} {8*hold+1n} 0 {10*hold} 0 {10*hold+1n} {vddd}
+ {12*hold} {vddd} {12*hold+1n} 0 {14*hold} 0 {14*hold+1n} {vddd} {16*hold} {vddd} {16*hold+1n} 0
+ {18*hold} 0 {18*hold+1n} {vddd} {20*hold} {vddd} {20*hold+1n} 0 {22*hold} 0 {22*hold+1n} {vddd}
+ {24*hold} {vddd} {24*hold+1n} 0 {26*hold} 0 {26*hold+1n} {vddd} {28*hold} {vddd} {28*hold+1n} 0
+ {30*hold} 0 {30*hold+1n} {vddd} {32*hold} {vddd} {32*hold+1n} 0 {34*hold} 0 {34*hold+1n} {vddd}
+ {36*hold} {vddd} {36*hold+1n} 0 {38*hold} 0 {38*hold+1n} {vddd} {40*hold} {vddd} {40*hold+1n} 0
+ {42*hold} 0 {42*hold+1n} {vddd} {44*hold} {vddd} {44*hold+1n} 0 {46*hold} 0 {46*hold+1n} {vddd}
+ {48*hold} {vddd} {48*hold+1n} 0 {50*hold} 0 {50*hold+1n} {vddd} {52*hold} {vddd} {52*hold+1n} 0
+ {54*hold} 0 {54*hold+1n} {vddd} {56*hold} {vddd} {56*hold+1n} 0 {58*hold} 0 {58*hold+1n} {vddd}
+ {60*hold} {vddd} {60*hold+1n} 0 {62*hold} 0 {62*hold+1n} {vddd})
vd6 d6_src 0 pwl(0 0 {4*hold} 0 {4*hold+1n} {vddd} {8*hold} {vddd} {8*hold+1n} 0
+ {12*hold} 0 {12*hold+1n} {vddd} {16*hold} {vddd} {16*hold+1n} 0 {20*hold} 0 {20*hold+1n} {vddd}
+ {24*hold} {vddd} {24*hold+1n} 0 {28*hold} 0 {28*hold+1n} {vddd} {32*hold} {vddd} {32*hold+1n} 0
+ {36*hold} 0 {36*hold+1n} {vddd} {40*hold} {vddd} {40*hold+1n} 0 {44*hold} 0 {44*hold+1n} {vddd}
+ {48*hold} {vddd} {48*hold+1n} 0 {52*hold} 0 {52*hold+1n} {vddd} {56*hold} {vddd} {56*hold+1n} 0
+ {60*hold} 0 {60*hold+1n} {vddd})
vd7 d7_src 0 pwl(0 0 {8*hold} 0 {8*hold+1n} {vddd} {16*hold} {vddd} {16*hold+1n} 0
+ {24*hold} 0 {24*hold+1n} {vddd} {32*hold} {vddd} {32*hold+1n} 0 {40*hold} 0 {40*hold+1n} {vddd}
+ {48*hold} {vddd} {48*hold+1n} 0 {56*hold} 0 {56*hold+1n} {vddd})
vd8 d8_src 0 pwl(0 0 {16*hold} 0 {16*hold+1n} {vddd} {32*hold} {vddd} {32*hold+1n} 0
+ {48*hold} 0 {48*hold+1n} {vddd})
vd9 d9_src 0 pwl(0 0 {32*hold} 0 {32*hold+1n} {vddd})
vd0 d0_src 0 0
vd1 d1_src 0 0
vd2 d2_src 0 0
vd3 d3_src 0 0
vmode mode_src 0 {vddd*mode}
rd9 d9_src d9 1k
rd8 d8_src d8 1k
rd7 d7_src d7 1k
rd6 d6_src d6 1k
rd5 d5_src d5 1k
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k
rmode mode_src mode 1k

* macro rebuilt from its cells with ammeters at the channel string's ends
.subckt velt_probe vdd vddd vss vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out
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
xgs vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss gstring
xvl vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vlt b4 b5 b6 b7 b8 b9 bb4 bb5 bb6 bb7 bb8 bb9 vdd vss dec6
xvh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vrefh vht b4 b5 b6 b7 b8 b9 bb4 bb5 bb6 bb7 bb8 bb9 vdd vss dec6

* decoder currents: vah from tap k+1 into vh, val from vl into tap k
vah vht vh 0
val vl vlt 0

* channel string, fine decoder and compensation outputs, as in core
xcs vh vl c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss cstring
xd4 vl c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 dac b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd vss dec4
xco vhc vlc pg pcg ng ncg vdd vss compout
vac vhc vh 0
vas vl vlc 0
xcomp vrefh vrefl pg pcg ng ncg icomp vdd vss comp
xbias ibuf icomp vdd vss bias
xbuf dac out out fast fastb ibuf vdd vss buffer
Cw_vh vh vss 40f
Cw_vl vl vss 40f
Cw_dac dac vss 30f
Cw_pg pg vss 30f
Cw_pcg pcg vss 30f
Cw_ng ng vss 30f
Cw_ncg ncg vss 30f
.ends velt_probe

* macro and varactor load
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_probe
rload out vcap 1k
cload vcap 0 {cload}

.control
set numdgt=10
foreach m 0 1
  * hold 30 us in quiet mode, where the buffer settles a 31 mV step in ~20 us, 10 us in fast mode
  let hold_us = 10 + 20*($m eq 0)
  let hold_s = hold_us*1e-6
  let stop_s = 64*hold_s
  alterparam mode = $m
  alterparam hold = $&hold_s
  reset

  * step through the 64 positions, each settled from the last
  tran 50n $&stop_s 0 500n

  * tap currents over the channel current, (vh - vl)/16 R2 taken from the string's ends
  let ich = i(v.xdut.vac) + i(v.xdut.vah)
  let eps_top = 100*0.25*abs(i(v.xdut.vah))/ich
  let eps_bottom = 100*0.25*abs(i(v.xdut.val))/ich

  * running checks at the end of every hold
  let ibias_ua = v(xdut.xbias.nr)/33e3*1e6
  let foot_pct = 100*(v(xdut.xcomp.foot) - v(vrefl))/(v(vrefh) - v(vrefl))
  let out_mv = 1000*(v(out) - v(xdut.dac))
  let alive_all = 1
  let ibias_lo = 1e9
  let ibias_hi = 0
  let foot_worst = 0
  let out_worst = 0
  let worst = 0

  * sample 0.2 us before each code edge
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let at = (($k + 1)*hold_us - 0.2)*1u
    meas tran top_at find eps_top at=$&at
    meas tran bottom_at find eps_bottom at=$&at
    meas tran ibias_at find ibias_ua at=$&at
    meas tran foot_at find foot_pct at=$&at
    meas tran out_at find out_mv at=$&at
    if top_at gt worst
      let worst = top_at
    end
    if bottom_at gt worst
      let worst = bottom_at
    end
    if ibias_at lt ibias_lo
      let ibias_lo = ibias_at
    end
    if ibias_at gt ibias_hi
      let ibias_hi = ibias_at
    end
    if abs(foot_at) gt foot_worst
      let foot_worst = abs(foot_at)
    end
    if abs(out_at) gt out_worst
      let out_worst = abs(out_at)
    end
    echo "mode $m k $k: eps_top_pct $&top_at eps_bottom_pct $&bottom_at ibias_ua $&ibias_at foot_pct $&foot_at out_mv $&out_at"
  end
  echo "mode $m checks: ibias_ua $&ibias_lo .. $&ibias_hi foot_pct_worst $&foot_worst out_mv_worst $&out_worst"
  let alive_all = (ibias_lo gt 1.25) & (ibias_hi lt 5) & (foot_worst lt 5) & (out_worst lt 5)

  * figure for this mode only when every position held the checks
  if alive_all
    echo "residue_pct = $&worst"
  else
    echo "mode $m: running checks failed, no figure"
  end
end
.endc
.end
