* velt carry DNL at the buffer input: the whole macro stepped through the carry codes
.include ../spice/velt_analog.spice
.include supplies.inc
.param cload=50p tslot=2u

* reltol 1e-3 in place of the project's 1e-4: 2.5 times faster, and the carry DNL moved by
* 0.0015 LSB at most between the two (typ, sample 1, codes 0 to 880; ngspice on the
* deck that signoff sim wrote, 2026-12-24); the KLU solver runs the
* transient about 1.6 times faster than the default one (it is not used where .noise runs)
.option reltol=1e-3 klu

* One transient visits, one slot of tslot each: code 0, then 15 16 31 32 ... 1007 1008, then 1023.
* The upper six bits count floor(t / 2 tslot); the lower four are high in every other slot.
* Code pins at the corner's vddd through 1 kohm, 1 ns edges, fast mode. Most runs stop at a code
* edge with "timestep too small" (docs/failures.md, F3 and F5); such a run writes no code and fails.
vd0 d0_src 0 pulse(0 {vddd} {tslot} 1n 1n {tslot-1n} {2*tslot})
vd1 d1_src 0 pulse(0 {vddd} {tslot} 1n 1n {tslot-1n} {2*tslot})
vd2 d2_src 0 pulse(0 {vddd} {tslot} 1n 1n {tslot-1n} {2*tslot})
vd3 d3_src 0 pulse(0 {vddd} {tslot} 1n 1n {tslot-1n} {2*tslot})
vd4 d4_src 0 pulse(0 {vddd} {2*tslot} 1n 1n {2*tslot-1n} {4*tslot})
vd5 d5_src 0 pulse(0 {vddd} {4*tslot} 1n 1n {4*tslot-1n} {8*tslot})
vd6 d6_src 0 pulse(0 {vddd} {8*tslot} 1n 1n {8*tslot-1n} {16*tslot})
vd7 d7_src 0 pulse(0 {vddd} {16*tslot} 1n 1n {16*tslot-1n} {32*tslot})
vd8 d8_src 0 pulse(0 {vddd} {32*tslot} 1n 1n {32*tslot-1n} {64*tslot})
vd9 d9_src 0 pulse(0 {vddd} {64*tslot} 1n 1n {64*tslot-1n} {128*tslot})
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
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_analog
rload out vcap 1k
cload vcap 0 {cload}

.control
set numdgt=12
set dot = "."
set exponent = "e-3"
shell rm -f carry.txt
save v(xdut.xa.dac) v(out) v(xdut.xa.xbias.nr) v(xdut.xa.xcomp.foot)

* the slot length, equal to .param tslot, kept as a vector for the sample times
let tslot = 2e-6
let tstop = 128 * tslot
tran 20n $&tstop 0 200n
let tend = time[length(time) - 1]
let complete = tend gt (tstop - 1e-9)
if complete eq 0
  echo "transient stopped at $&tend s: no code is written"
  let slot = 128
else
  let slot = 0
end

* running checks at the end of every slot; a slot that fails them writes no line, so dnl.py
* finds the code missing and the run fails. The window is wide enough that buffer offset
* from mismatch cannot trip it (|out - dac| < 50 mV). A stopped transient skips the loop.
let failed = 0
while slot lt 128
  let at = (slot + 1) * tslot - 10e-9
  let s = slot - 1
  let code = 0
  if slot gt 0
    let code = 16 * floor((s + 1) / 2) + 15 * (1 - (s - 2 * floor(s / 2)))
  end
  meas tran vdac find v(xdut.xa.dac) at=$&at
  meas tran vout find v(out) at=$&at
  meas tran vnr find v(xdut.xa.xbias.nr) at=$&at
  meas tran vfoot find v(xdut.xa.xcomp.foot) at=$&at
  let ibias_ua = vnr / 33e3 * 1e6
  let foot_pct = 100 * (vfoot - 0.5) / 2
  let out_mv = 1000 * (vout - vdac)
  let alive = (ibias_ua gt 1.25) and (ibias_ua lt 5) and (abs(foot_pct) lt 5) and (abs(out_mv) lt 50)

  * spell vdac to the nanovolt, since echo gives six significant digits
  let millivolts = floor(vdac * 1e3)
  let nano = floor((vdac * 1e3 - millivolts) * 1e6)
  set nanotext = "$&nano"
  if nano lt 100000
    set nanotext = "0$&nano"
  end
  if nano lt 10000
    set nanotext = "00$&nano"
  end
  if nano lt 1000
    set nanotext = "000$&nano"
  end
  if nano lt 100
    set nanotext = "0000$&nano"
  end
  if nano lt 10
    set nanotext = "00000$&nano"
  end
  if alive
    echo "$&code $&millivolts$dot$nanotext$exponent" >> carry.txt
  else
    echo "code $&code: running checks fail: ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"
    let failed = failed + 1
  end
  let slot = slot + 1
end
echo "carry slots failing the running checks: $&failed"
.endc
.end
