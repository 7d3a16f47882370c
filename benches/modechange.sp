* velt mode change, settled and mid-step
.include ../spice/velt_analog.spice
.include supplies.inc
.include klu.inc
.param start=512 next=512 first=1 cload=50p case=0
.csparam case={case}

* code step at 0.5 us, mode edge at 1 us, 1 ns edges through 1 kohm
vd9 d9_src 0 pwl(0 {vddd*(floor(start/512)-2*floor(start/1024))} 0.5u {vddd*(floor(start/512)-2*floor(start/1024))} 0.501u {vddd*(floor(next/512)-2*floor(next/1024))})
vd8 d8_src 0 pwl(0 {vddd*(floor(start/256)-2*floor(start/512))} 0.5u {vddd*(floor(start/256)-2*floor(start/512))} 0.501u {vddd*(floor(next/256)-2*floor(next/512))})
vd7 d7_src 0 pwl(0 {vddd*(floor(start/128)-2*floor(start/256))} 0.5u {vddd*(floor(start/128)-2*floor(start/256))} 0.501u {vddd*(floor(next/128)-2*floor(next/256))})
vd6 d6_src 0 pwl(0 {vddd*(floor(start/64)-2*floor(start/128))} 0.5u {vddd*(floor(start/64)-2*floor(start/128))} 0.501u {vddd*(floor(next/64)-2*floor(next/128))})
vd5 d5_src 0 pwl(0 {vddd*(floor(start/32)-2*floor(start/64))} 0.5u {vddd*(floor(start/32)-2*floor(start/64))} 0.501u {vddd*(floor(next/32)-2*floor(next/64))})
vd4 d4_src 0 pwl(0 {vddd*(floor(start/16)-2*floor(start/32))} 0.5u {vddd*(floor(start/16)-2*floor(start/32))} 0.501u {vddd*(floor(next/16)-2*floor(next/32))})
vd3 d3_src 0 pwl(0 {vddd*(floor(start/8)-2*floor(start/16))} 0.5u {vddd*(floor(start/8)-2*floor(start/16))} 0.501u {vddd*(floor(next/8)-2*floor(next/16))})
vd2 d2_src 0 pwl(0 {vddd*(floor(start/4)-2*floor(start/8))} 0.5u {vddd*(floor(start/4)-2*floor(start/8))} 0.501u {vddd*(floor(next/4)-2*floor(next/8))})
vd1 d1_src 0 pwl(0 {vddd*(floor(start/2)-2*floor(start/4))} 0.5u {vddd*(floor(start/2)-2*floor(start/4))} 0.501u {vddd*(floor(next/2)-2*floor(next/4))})
vd0 d0_src 0 pwl(0 {vddd*(floor(start/1)-2*floor(start/2))} 0.5u {vddd*(floor(start/1)-2*floor(start/2))} 0.501u {vddd*(floor(next/1)-2*floor(next/2))})
vmode mode_src 0 pwl(0 {vddd*first} 1u {vddd*first} 1.001u {vddd*(1-first)})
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

* cases 0 to 7 (row parameter case), one a run: fq0 fq512 fq1023 settled fast to quiet, qf0
* qf512 qf1023 settled quiet to fast, fqmid and qfmid mode edge mid-step (start code, code after
* the step at 0.5 us, starting mode with 1 fast). The mid-step fast-to-quiet case takes a 16 LSB
* step: a larger one is still slewing at the edge and finishes at the quiet speed.
compose case_start values 0 512 1023 0 512 1023 512 0
compose case_next values 0 512 1023 0 512 1023 528 1023
compose case_from values 1 1 1 0 0 0 1 0
let s = case_start[case]
let n = case_next[case]
let m = case_from[case]
alterparam start = $&s
alterparam next = $&n
alterparam first = $&m
reset
* the save list is given after the reset: set before it, every node was kept, about 4 GB a
* run, and the fast_cold run was killed for want of memory with eight runs at once (2026-12-24)
save v(vcap) v(out) v(xdut.xp.dac) v(xdut.xp.xbias.nr) v(xdut.xp.xcomp.foot) v(mode_src)
tran 2n 4u

* running checks on the start, before the code step
meas tran nr_start find v(xdut.xp.xbias.nr) at=0.4u
meas tran foot_start find v(xdut.xp.xcomp.foot) at=0.4u
meas tran out_start find v(out) at=0.4u
meas tran dac_start find v(xdut.xp.dac) at=0.4u
let ibias_ua = nr_start/33e3*1e6
let foot_pct = 100*(foot_start - 0.5)/2
let out_mv = 1000*(out_start - dac_start)
let alive = (ibias_ua gt 1.25) & (ibias_ua lt 5) & (abs(foot_pct) lt 5) & (abs(out_mv) lt 5)
echo "case $&case: start $&s next $&n fast $&m: ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"

* trace for the settling extractor, with the mode source whose edge it times from, only from a running start
if alive
  wrdata mc.dat v(vcap) v(mode_src)
else
  echo "running checks fail, no trace"
end
.endc
.end
