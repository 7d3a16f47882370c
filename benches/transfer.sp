* velt transfer at 33 codes
.include ../spice/velt_analog.spice
.include supplies.inc
.include codes.inc
.param code=0 mode=1

* macro and varactor load
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_analog
rload out vcap 1k
cload vcap 0 50p

.control
set numdgt=10
let lsb = 2/1024
foreach c 0 32 64 96 128 160 192 224 256 288 320 352 384 416 448 480 512 544 576 608 640 672 704 736 768 800 832 864 896 928 960 992 1023
  alterparam code = $c
  reset
  op

  * running checks
  let ibias_ua = v(xdut.xa.xbias.nr)/RNR_OHM*1e6
  let foot_pct = 100*(v(xdut.xa.xcomp.foot) - v(vrefl))/(v(vrefh) - v(vrefl))
  let out_mv = 1000*(v(out) - v(xdut.xa.dac))
  let alive = (ibias_ua > IBIAS_LO) & (ibias_ua < IBIAS_HI) & (abs(foot_pct) < 5) & (abs(out_mv) < 5)
  echo "code $c: ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"

  * error from the ideal line
  let err_lsb = (v(vcap) - (0.5 + $c*lsb))/lsb
  if alive
    echo "err_lsb = $&err_lsb"
  else
    echo "code $c: running checks fail, no figure"
  end
end
.endc
.end
