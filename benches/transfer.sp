* velt transfer at one code
.include ../spice/velt.spice
.include latchpins.inc
.include supplies.inc
.include codes.inc
.param code=512 mode=1

* macro and varactor load
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode ld rst_n out velt
rload out vcap 1k
cload vcap 0 50p

.control
set numdgt=10
op

* running checks
let ibias_ua = v(xdut.xa.xp.xbias.nr)/33e3*1e6
let foot_pct = 100*(v(xdut.xa.xp.xcomp.foot) - v(vrefl))/(v(vrefh) - v(vrefl))
let out_mv = 1000*(v(out) - v(xdut.xa.xp.dac))
let alive = (ibias_ua gt 1.25) & (ibias_ua lt 5) & (abs(foot_pct) lt 5) & (abs(out_mv) lt 5)
echo "ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"

* error of vcap from the ideal line
let lsb = 2/1024
let err = (v(vcap) - 0.5 - v(code_in)*lsb)/lsb
if alive
  echo "err_lsb = $&err"
else
  echo "running checks fail, no figure"
end
.endc
.end
