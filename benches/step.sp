* velt full-scale step, fast mode
.include ../spice/velt.spice
.include latchpins.inc
.include supplies.inc
.include klu.inc
.param up=1 cload=50p
.param low={vddd*(1-up)} high={vddd*up}

* all ten code pins edge together at 0.5 us, 1 ns, through 1 kohm
vd9 d9_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vd8 d8_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vd7 d7_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vd6 d6_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vd5 d5_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vd4 d4_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vd3 d3_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vd2 d2_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vd1 d1_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vd0 d0_src 0 pwl(0 {low} 0.5u {low} 0.501u {high})
vmode mode_src 0 {vddd}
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
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode ld rst_n out velt
rload out vcap 1k
cload vcap 0 {cload}

* hold the latch and shifter nodes at the start state for the operating point
.param ic_code={1023*(1-up)} ic_mode=1
.include holdlogic.inc

.control
set numdgt=10
foreach dir 1 0
  alterparam up = $dir
  reset
  * the save list is given after each reset, which would otherwise leave every node saved
  save v(vcap) v(out) v(xdut.xa.xp.dac) v(xdut.xa.xp.xbias.nr) v(xdut.xa.xp.foot) v(vrefh) v(vrefl) v(d0_src)
  * 4.5 us after the edge: the slower edge settles in 1.66 us (slow_cold), and settle.py counts the
  * final value only over a flat last 2 us (0.01 mV of drift there at slow_cold, against 0.49 mV
  * allowed). A 10 ns largest step in place of 2 ns leaves the settling times unchanged to the
  * row's digits (slow_cold).
  tran 2n 5u 0 10n

  * running checks on the start, just before the edge
  meas tran nr_start find v(xdut.xa.xp.xbias.nr) at=0.4u
  meas tran foot_start find v(xdut.xa.xp.foot) at=0.4u
  meas tran out_start find v(out) at=0.4u
  meas tran dac_start find v(xdut.xa.xp.dac) at=0.4u
  let ibias_ua = nr_start/33e3*1e6
  let foot_pct = 100*(foot_start - 0.5)/2
  let out_mv = 1000*(out_start - dac_start)
  let alive = (ibias_ua gt 1.25) & (ibias_ua lt 5) & (abs(foot_pct) lt 5) & (abs(out_mv) lt 5)
  echo "up $dir: ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"

  * traces for the settling extractor, with the bit-0 source whose edge it times from, only from a running start
  if alive & ($dir eq 1)
    wrdata step.dat v(vcap) v(d0_src)
  end
  if alive & ($dir eq 0)
    wrdata down.dat v(vcap) v(d0_src)
  end
  if alive eq 0
    echo "up $dir: running checks fail, no trace"
  end
end
.endc
.end
