* velt transfer at 33 codes
.include ../spice/velt_analog.spice
.include supplies.inc
.include codebits.inc
.param mode=1

* sweep index n = 0..32 gives codes 0, 32 .. 992 and 1023
vindex index 0 0
bcode code_in 0 v = 32*v(index) - floor(v(index)/32 + 0.01)

* macro and varactor load
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_analog
rload out vcap 1k
cload vcap 0 50p

.control
set numdgt=10
dc vindex 0 32 1

* running checks over the sweep
let ibias_ua = v(xdut.xa.xbias.nr)/33e3*1e6
let foot_pct = 100*(v(xdut.xa.xcomp.foot) - v(vrefl))/(v(vrefh) - v(vrefl))
let out_mv = 1000*(v(out) - v(xdut.xa.dac))
let ibias_min = vecmin(ibias_ua)
let ibias_max = vecmax(ibias_ua)
let foot_worst = vecmax(abs(foot_pct))
let out_worst = vecmax(abs(out_mv))
echo "checks: ibias_ua $&ibias_min .. $&ibias_max, foot_pct $&foot_worst, out_mv $&out_worst"

* error of vcap from the ideal line
let lsb = 2/1024
let err = (v(vcap) - 0.5 - v(code_in)*lsb)/lsb
if (ibias_min gt 1.25) and (ibias_max lt 5) and (foot_worst lt 5) and (out_worst lt 5)
  let n = 0
  while n lt 33
    let e = err[n]
    echo "err_lsb = $&e"
    let n = n + 1
  end
else
  echo "transfer: running checks fail, no figure"
end
.endc
.end
