* velt output noise density, both modes
.include ../spice/velt_path.spice
.include supplies.inc
.param code=512 mode=0

* code and mode lines
vcode code_in 0 {code}
.include pathbits.inc

* analog path and varactor load; the 0 V source under cload is the noise analysis' input
xdut vdd 0 vrefh vrefl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bb9 bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ fast fastb out out velt_path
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
  let ibias_ua = v(xdut.xbias.nr)/33e3*1e6
  let foot_pct = 100*(v(xdut.foot) - v(vrefl))/(v(vrefh) - v(vrefl))
  let out_mv = 1000*(v(out) - v(xdut.dac))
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
