* velt output noise density, both modes
.include ../spice/velt_analog.spice
.include supplies.inc
.include codes.inc
.param code=512 mode=0

* macro and varactor load; the 0 V source under cload is the noise analysis' input
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_analog
rload out vcap 1k
cload vcap cground 50p
vnoise cground 0 dc 0 ac 1

.control
set numdgt=10

* quiet mode, then fast mode; each with its running checks
foreach m 0 1
  alterparam mode = $m
  reset
  op
  let ibias_ua = v(xdut.xa.xbias.nr)/33e3*1e6
  let foot_pct = 100*(v(xdut.xa.xcomp.foot) - v(vrefl))/(v(vrefh) - v(vrefl))
  let out_mv = 1000*(v(out) - v(xdut.xa.dac))
  echo "mode $m: ibias_ua $&ibias_ua foot_pct $&foot_pct out_mv $&out_mv"
  noise v(vcap) vnoise dec 20 100 10meg
end

* the spectra: noise1 (quiet) and noise3 (fast)
setplot noise1
wrdata noise_quiet.dat onoise_spectrum
setplot noise3
wrdata noise_fast.dat onoise_spectrum
.endc
.end
