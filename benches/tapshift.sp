* velt global tap shift
.include ../spice/velt_analog.spice
.param mode=1 cload=10p

* supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefh_src refh_src 0 2.5
rrefh refh_src vrefh 100
vrefl_src refl_src 0 0.5
rrefl refl_src vrefl 100

* code steps: the six upper bits count k = 0..63, one position every 10 us with 1 ns edges,
* the four lower bits stay low
vd4 d4_src 0 pwl(0 0 10u 0 10.001u {vddd} 20u {vddd} 20.001u 0 30u 0 30.001u {vddd}
+ 40u {vddd} 40.001u 0 50u 0 50.001u {vddd} 60u {vddd} 60.001u 0 70u 0 70.001u {vddd}
+ 80u {vddd} 80.001u 0 90u 0 90.001u {vddd} 100u {vddd} 100.001u 0 110u 0 110.001u {vddd}
+ 120u {vddd} 120.001u 0 130u 0 130.001u {vddd} 140u {vddd} 140.001u 0 150u 0 150.001u {vddd}
+ 160u {vddd} 160.001u 0 170u 0 170.001u {vddd} 180u {vddd} 180.001u 0 190u 0 190.001u {vddd}
+ 200u {vddd} 200.001u 0 210u 0 210.001u {vddd} 220u {vddd} 220.001u 0 230u 0 230.001u {vddd}
+ 240u {vddd} 240.001u 0 250u 0 250.001u {vddd} 260u {vddd} 260.001u 0 270u 0 270.001u {vddd}
+ 280u {vddd} 280.001u 0 290u 0 290.001u {vddd} 300u {vddd} 300.001u 0 310u 0 310.001u {vddd}
+ 320u {vddd} 320.001u 0 330u 0 330.001u {vddd} 340u {vddd} 340.001u 0 350u 0 350.001u {vddd}
+ 360u {vddd} 360.001u 0 370u 0 370.001u {vddd} 380u {vddd} 380.001u 0 390u 0 390.001u {vddd}
+ 400u {vddd} 400.001u 0 410u 0 410.001u {vddd} 420u {vddd} 420.001u 0 430u 0 430.001u {vddd}
+ 440u {vddd} 440.001u 0 450u 0 450.001u {vddd} 460u {vddd} 460.001u 0 470u 0 470.001u {vddd}
+ 480u {vddd} 480.001u 0 490u 0 490.001u {vddd} 500u {vddd} 500.001u 0 510u 0 510.001u {vddd}
+ 520u {vddd} 520.001u 0 530u 0 530.001u {vddd} 540u {vddd} 540.001u 0 550u 0 550.001u {vddd}
+ 560u {vddd} 560.001u 0 570u 0 570.001u {vddd} 580u {vddd} 580.001u 0 590u 0 590.001u {vddd}
+ 600u {vddd} 600.001u 0 610u 0 610.001u {vddd} 620u {vddd} 620.001u 0 630u 0 630.001u {vddd})
vd5 d5_src 0 pwl(0 0 20u 0 20.001u {vddd} 40u {vddd} 40.001u 0 60u 0 60.001u {vddd}
+ 80u {vddd} 80.001u 0 100u 0 100.001u {vddd} 120u {vddd} 120.001u 0 140u 0 140.001u {vddd}
+ 160u {vddd} 160.001u 0 180u 0 180.001u {vddd} 200u {vddd} 200.001u 0 220u 0 220.001u {vddd}
+ 240u {vddd} 240.001u 0 260u 0 260.001u {vddd} 280u {vddd} 280.001u 0 300u 0 300.001u {vddd}
+ 320u {vddd} 320.001u 0 340u 0 340.001u {vddd} 360u {vddd} 360.001u 0 380u 0 380.001u {vddd}
+ 400u {vddd} 400.001u 0 420u 0 420.001u {vddd} 440u {vddd} 440.001u 0 460u 0 460.001u {vddd}
+ 480u {vddd} 480.001u 0 500u 0 500.001u {vddd} 520u {vddd} 520.001u 0 540u 0 540.001u {vddd}
+ 560u {vddd} 560.001u 0 580u 0 580.001u {vddd} 600u {vddd} 600.001u 0 620u 0 620.001u {vddd})
vd6 d6_src 0 pwl(0 0 40u 0 40.001u {vddd} 80u {vddd} 80.001u 0 120u 0 120.001u {vddd}
+ 160u {vddd} 160.001u 0 200u 0 200.001u {vddd} 240u {vddd} 240.001u 0 280u 0 280.001u {vddd}
+ 320u {vddd} 320.001u 0 360u 0 360.001u {vddd} 400u {vddd} 400.001u 0 440u 0 440.001u {vddd}
+ 480u {vddd} 480.001u 0 520u 0 520.001u {vddd} 560u {vddd} 560.001u 0 600u 0 600.001u {vddd})
vd7 d7_src 0 pwl(0 0 80u 0 80.001u {vddd} 160u {vddd} 160.001u 0 240u 0 240.001u {vddd}
+ 320u {vddd} 320.001u 0 400u 0 400.001u {vddd} 480u {vddd} 480.001u 0 560u 0 560.001u {vddd})
vd8 d8_src 0 pwl(0 0 160u 0 160.001u {vddd} 320u {vddd} 320.001u 0 480u 0 480.001u {vddd})
vd9 d9_src 0 pwl(0 0 320u 0 320.001u {vddd})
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

* macro and varactor load
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_analog
rload out vcap 1k
cload vcap 0 {cload}

* unloaded twin of the global string on its own references
vrefh_twin refh_twin_src 0 2.5
rrefh_twin refh_twin_src refh_twin 100
vrefl_twin refl_twin_src 0 0.5
rrefl_twin refl_twin_src refl_twin 100
xtwin refh_twin refl_twin u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 0 gstring

.control
set numdgt=10
let lsb = 2/1024

* step through the 64 positions, each settled from the last
tran 50n 640u 0 200n

* largest shift over the 65 taps, ends at the reference pins
let shift = abs(v(vrefl) - v(refl_twin))
let shift_tap = abs(v(vrefh) - v(refh_twin))
let shift = shift + (shift_tap - shift)*(shift_tap gt shift)
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let shift_tap = abs(v(xdut.xa.t$n) - v(u$n))
  let shift = shift + (shift_tap - shift)*(shift_tap gt shift)
end

* running checks at the end of every hold
let ibias_ua = v(xdut.xa.xbias.nr)/33e3*1e6
let foot_pct = 100*(v(xdut.xa.xcomp.foot) - v(vrefl))/(v(vrefh) - v(vrefl))
let out_mv = 1000*(v(out) - v(xdut.xa.dac))
let alive_all = 1
let ibias_lo = 1e9
let ibias_hi = 0
let foot_worst = 0
let out_worst = 0
let worst = 0

* sample 0.2 us before each code edge
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let at = ($k + 1)*10u - 0.2u
  meas tran shift_at find shift at=$&at
  meas tran ibias_at find ibias_ua at=$&at
  meas tran foot_at find foot_pct at=$&at
  meas tran out_at find out_mv at=$&at
  let shift_k = shift_at/lsb
  if shift_k gt worst
    let worst = shift_k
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
  echo "k $k: shift_lsb_k $&shift_k ibias_ua $&ibias_at foot_pct $&foot_at out_mv $&out_at"
end
echo "checks: ibias_ua $&ibias_lo .. $&ibias_hi foot_pct_worst $&foot_worst out_mv_worst $&out_worst"
let alive_all = (ibias_lo gt 1.25) & (ibias_hi lt 5) & (foot_worst lt 5) & (out_worst lt 5)

* figure only when every position held the checks
if alive_all
  echo "shift_lsb = $&worst"
else
  echo "running checks failed, no figure"
end
.endc
.end
