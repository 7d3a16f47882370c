* velt function at one code, from its complement
.include ../spice/velt.spice
.include supplies.inc
.include klu.inc
.param code=341
.csparam code={code}
.csparam supply={vdd}

* code bits, from .param code
.param bit9={floor(code/512) - 2*floor(code/1024)}
.param bit8={floor(code/256) - 2*floor(code/512)}
.param bit7={floor(code/128) - 2*floor(code/256)}
.param bit6={floor(code/64) - 2*floor(code/128)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={floor(code) - 2*floor(code/2)}

* hold the complement in quiet mode, then mode high at 0.5 us and the code at 1.5 us, 1 ns edges
* The buffer's fast current follows the mode line through a ~1 us RC and is on about 0.5 us
* after the mode edge, so the code step 1 us later is a fast-mode step.
vd9 d9_src 0 pwl(0 {vddd*(1-bit9)} 1.5u {vddd*(1-bit9)} 1.501u {vddd*bit9})
vd8 d8_src 0 pwl(0 {vddd*(1-bit8)} 1.5u {vddd*(1-bit8)} 1.501u {vddd*bit8})
vd7 d7_src 0 pwl(0 {vddd*(1-bit7)} 1.5u {vddd*(1-bit7)} 1.501u {vddd*bit7})
vd6 d6_src 0 pwl(0 {vddd*(1-bit6)} 1.5u {vddd*(1-bit6)} 1.501u {vddd*bit6})
vd5 d5_src 0 pwl(0 {vddd*(1-bit5)} 1.5u {vddd*(1-bit5)} 1.501u {vddd*bit5})
vd4 d4_src 0 pwl(0 {vddd*(1-bit4)} 1.5u {vddd*(1-bit4)} 1.501u {vddd*bit4})
vd3 d3_src 0 pwl(0 {vddd*(1-bit3)} 1.5u {vddd*(1-bit3)} 1.501u {vddd*bit3})
vd2 d2_src 0 pwl(0 {vddd*(1-bit2)} 1.5u {vddd*(1-bit2)} 1.501u {vddd*bit2})
vd1 d1_src 0 pwl(0 {vddd*(1-bit1)} 1.5u {vddd*(1-bit1)} 1.501u {vddd*bit1})
vd0 d0_src 0 pwl(0 {vddd*(1-bit0)} 1.5u {vddd*(1-bit0)} 1.501u {vddd*bit0})
vmode mode_src 0 pwl(0 0 0.5u 0 0.501u {vddd})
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

* clear the latch at 4.2 us with the code still on the pins, ld held high; the clear selects
* code 0 in fast mode
vld ld_src 0 {vddd}
rld ld_src ld 1k
vrst rst_src 0 pwl(0 {vddd} 4.2u {vddd} 4.201u 0)
rrst rst_src rst_n 1k

* macro and varactor load
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode ld rst_n out velt
rload out vcap 1k
cload vcap 0 50p

* hold the latch and shifter nodes at the start state (the complement, quiet) for the operating point
.param ic_code={1023-code} ic_mode=0
.include holdlogic.inc

.control
set numdgt=10
save v(vcap) v(out) v(vrefh) v(vrefl) v(xdut.xa.xp.dac) v(xdut.xa.xp.xbias.nr) v(xdut.xa.xp.foot)
save v(xdut.xa.b9) v(xdut.xa.b8) v(xdut.xa.b7) v(xdut.xa.b6) v(xdut.xa.b5) v(xdut.xa.b4) v(xdut.xa.b3) v(xdut.xa.b2) v(xdut.xa.b1) v(xdut.xa.b0)
save v(xdut.xa.bb9) v(xdut.xa.bb8) v(xdut.xa.bb7) v(xdut.xa.bb6) v(xdut.xa.bb5) v(xdut.xa.bb4) v(xdut.xa.bb3) v(xdut.xa.bb2) v(xdut.xa.bb1) v(xdut.xa.bb0)
save v(xdut.xa.fast) v(xdut.xa.fastb)

* run from the operating point at the complement
* The step settles to 1 LSB in at most 1.66 us (step row, slow_cold): read 2.5 us after the code
* edge and 2.5 us after the reset, which is a fast-mode step to code 0. A 10 ns largest step
* leaves the reading at 4.0 us unchanged to six digits (code 1023, slow_cold).
tran 2n 7u 0 10n
let tend = time[length(time) - 1]

if tend lt 6.99u
  echo "transient stopped at $&tend s, running checks failed, no figures"
else
  * check bias, foot and buffer at the start
  meas tran nr_start find v(xdut.xa.xp.xbias.nr) at=0.4u
  meas tran foot_start find v(xdut.xa.xp.foot) at=0.4u
  meas tran refh_start find v(vrefh) at=0.4u
  meas tran refl_start find v(vrefl) at=0.4u
  meas tran out_start find v(out) at=0.4u
  meas tran dac_start find v(xdut.xa.xp.dac) at=0.4u
  let ibias_ua = nr_start/33e3*1e6
  let foot_pct = 100*(foot_start - refl_start)/(refh_start - refl_start)
  let out_mv = 1000*(out_start - dac_start)
  let alive = (ibias_ua gt 1.25) and (ibias_ua lt 5) and (abs(foot_pct) lt 5) and (abs(out_mv) lt 5)
  echo "ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"

  * count shifter lines off their rails, quiet at the complement and fast at the code
  * A high line is wrong below 0.9 vdd, a low line above 0.1 vdd.
  * round the code: .csparam passes it as 1022.99999999999989 at code 1023
  let c = floor(code + 0.5)
  let wrong = 0
  foreach k 0 1 2 3 4 5 6 7 8 9
    let bit = floor(c/2^$k) - 2*floor(c/2^($k + 1))
    meas tran bq find v(xdut.xa.b$k) at=0.4u
    meas tran bbq find v(xdut.xa.bb$k) at=0.4u
    meas tran bf find v(xdut.xa.b$k) at=4.0u
    meas tran bbf find v(xdut.xa.bb$k) at=4.0u
    let wrong = wrong + bit*(bq gt 0.1*supply) + (1 - bit)*(bq lt 0.9*supply)
    let wrong = wrong + bit*(bbq lt 0.9*supply) + (1 - bit)*(bbq gt 0.1*supply)
    let wrong = wrong + bit*(bf lt 0.9*supply) + (1 - bit)*(bf gt 0.1*supply)
    let wrong = wrong + bit*(bbf gt 0.1*supply) + (1 - bit)*(bbf lt 0.9*supply)
  end
  meas tran fastq find v(xdut.xa.fast) at=0.4u
  meas tran fastbq find v(xdut.xa.fastb) at=0.4u
  meas tran fastf find v(xdut.xa.fast) at=4.0u
  meas tran fastbf find v(xdut.xa.fastb) at=4.0u
  let wrong = wrong + (fastq gt 0.1*supply) + (fastbq lt 0.9*supply)
  let wrong = wrong + (fastf lt 0.9*supply) + (fastbf gt 0.1*supply)

  * count lines off code 0 and fast once the reset has cleared the latch
  let cleared = 0
  foreach k 0 1 2 3 4 5 6 7 8 9
    meas tran br find v(xdut.xa.b$k) at=6.7u
    meas tran bbr find v(xdut.xa.bb$k) at=6.7u
    let cleared = cleared + (br gt 0.1*supply) + (bbr lt 0.9*supply)
  end
  meas tran fastr find v(xdut.xa.fast) at=6.7u
  meas tran fastbr find v(xdut.xa.fastb) at=6.7u
  let cleared = cleared + (fastr lt 0.9*supply) + (fastbr gt 0.1*supply)
  echo "lines off code 0 and fast after the reset: $&cleared"
  let wrong = wrong + cleared

  * read vcap against the ideal line
  meas tran vcap_end find v(vcap) at=4.0u
  let lsb = 2/1024
  let err = (vcap_end - (0.5 + c*lsb))/lsb

  * read vcap against code 0, 2.5 us after the reset
  meas tran vcap_reset find v(vcap) at=6.7u
  let reset_err = (vcap_reset - 0.5)/lsb
  echo "vcap after the reset, from code 0: $&reset_err LSB"
  if alive
    echo "lines_wrong = $&wrong"
    echo "err_lsb = $&err"
    echo "reset_err_lsb = $&reset_err"
  else
    echo "running checks failed, no figures"
  end
end
.endc
.end
