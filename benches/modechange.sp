* velt mode change, settled and mid-step
.include ../spice/velt_analog.spice
.include supplies.inc
.param start=512 next=512 first=1 cload=50p

* code step at 2.5 us, mode edge at 3 us, 1 ns edges through 1 kohm
vd9 d9_src 0 pwl(0 {vddd*(floor(start/512)-2*floor(start/1024))} 2.5u {vddd*(floor(start/512)-2*floor(start/1024))} 2.501u {vddd*(floor(next/512)-2*floor(next/1024))})
vd8 d8_src 0 pwl(0 {vddd*(floor(start/256)-2*floor(start/512))} 2.5u {vddd*(floor(start/256)-2*floor(start/512))} 2.501u {vddd*(floor(next/256)-2*floor(next/512))})
vd7 d7_src 0 pwl(0 {vddd*(floor(start/128)-2*floor(start/256))} 2.5u {vddd*(floor(start/128)-2*floor(start/256))} 2.501u {vddd*(floor(next/128)-2*floor(next/256))})
vd6 d6_src 0 pwl(0 {vddd*(floor(start/64)-2*floor(start/128))} 2.5u {vddd*(floor(start/64)-2*floor(start/128))} 2.501u {vddd*(floor(next/64)-2*floor(next/128))})
vd5 d5_src 0 pwl(0 {vddd*(floor(start/32)-2*floor(start/64))} 2.5u {vddd*(floor(start/32)-2*floor(start/64))} 2.501u {vddd*(floor(next/32)-2*floor(next/64))})
vd4 d4_src 0 pwl(0 {vddd*(floor(start/16)-2*floor(start/32))} 2.5u {vddd*(floor(start/16)-2*floor(start/32))} 2.501u {vddd*(floor(next/16)-2*floor(next/32))})
vd3 d3_src 0 pwl(0 {vddd*(floor(start/8)-2*floor(start/16))} 2.5u {vddd*(floor(start/8)-2*floor(start/16))} 2.501u {vddd*(floor(next/8)-2*floor(next/16))})
vd2 d2_src 0 pwl(0 {vddd*(floor(start/4)-2*floor(start/8))} 2.5u {vddd*(floor(start/4)-2*floor(start/8))} 2.501u {vddd*(floor(next/4)-2*floor(next/8))})
vd1 d1_src 0 pwl(0 {vddd*(floor(start/2)-2*floor(start/4))} 2.5u {vddd*(floor(start/2)-2*floor(start/4))} 2.501u {vddd*(floor(next/2)-2*floor(next/4))})
vd0 d0_src 0 pwl(0 {vddd*(floor(start/1)-2*floor(start/2))} 2.5u {vddd*(floor(start/1)-2*floor(start/2))} 2.501u {vddd*(floor(next/1)-2*floor(next/2))})
vmode mode_src 0 pwl(0 {vddd*first} 3u {vddd*first} 3.001u {vddd*(1-first)})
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

.control
set numdgt=10

* cases: name, start code, code after the step, starting mode (1 fast)
* The mid-step fast-to-quiet case takes a 16 LSB step: a larger one is still slewing at the
* edge and finishes at the quiet speed.
compose case_start values 0 512 1023 0 512 1023 512 0
compose case_next values 0 512 1023 0 512 1023 528 1023
compose case_from values 1 1 1 0 0 0 1 0
let index = 0
foreach name fq0 fq512 fq1023 qf0 qf512 qf1023 fqmid qfmid
  let s = case_start[index]
  let n = case_next[index]
  let m = case_from[index]
  alterparam start = $&s
  alterparam next = $&n
  alterparam first = $&m
  reset
  * the save list is given after each reset: set before it, every node was kept, about 4 GB a
  * run, and the fast_cold run was killed for want of memory with eight runs at once (2026-12-24)
  save v(vcap) v(out) v(xdut.xa.dac) v(xdut.xa.xbias.nr) v(xdut.xa.xcomp.foot)
  tran 2n 11u

  * running checks on the start, before the code step
  meas tran nr_start find v(xdut.xa.xbias.nr) at=2.4u
  meas tran foot_start find v(xdut.xa.xcomp.foot) at=2.4u
  meas tran out_start find v(out) at=2.4u
  meas tran dac_start find v(xdut.xa.dac) at=2.4u
  let ibias_ua = nr_start/33e3*1e6
  let foot_pct = 100*(foot_start - 0.5)/2
  let out_mv = 1000*(out_start - dac_start)
  let alive = (ibias_ua gt 1.25) & (ibias_ua lt 5) & (abs(foot_pct) lt 5) & (abs(out_mv) lt 5)
  echo "$name: ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"

  * trace for the settling extractor, only from a running start
  if alive
    set file = mc_{$name}.dat
    wrdata $file v(vcap)
  else
    echo "$name: running checks fail, no trace"
  end
  let index = index + 1
end
.endc
.end
