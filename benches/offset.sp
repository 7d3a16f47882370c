* velt buffer offset, fast mode
.include ../spice/velt_analog.spice
.include supplies.inc
.include codes.inc
.param code=512 mode=1

* macro and varactor load
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_analog
rload out vcap 1k
cload vcap 0 50p

.control
set numdgt=10
op

* running checks; offset alone must not trip the output check
let ibias_ua = v(xdut.xa.xbias.nr)/33e3*1e6
let foot_pct = 100*(v(xdut.xa.xcomp.foot) - v(vrefl))/(v(vrefh) - v(vrefl))
let out_mv = 1000*(v(out) - v(xdut.xa.dac))
let alive = (ibias_ua gt 1.25) & (ibias_ua lt 5) & (abs(foot_pct) lt 5) & (abs(out_mv) lt 50)
echo "ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"

if alive
  echo "vos_mv = $&out_mv"
else
  echo "running checks fail, no figure"
end
.endc
.end
