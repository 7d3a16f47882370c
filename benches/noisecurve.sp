* velt output noise density, both modes
.include ../spice/velt_analog.spice
.include supplies.inc
.include codes.inc
.param code=512 mode=0

* macro and varactor load
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_analog
rload out vcap 1k
cload vcap 0 50p

.control
set numdgt=10

* quiet mode
noise v(vcap) vrefh_src dec 20 100 10meg
setplot noise1
wrdata noise_quiet.dat onoise_spectrum

* fast mode
alterparam mode = 1
reset
noise v(vcap) vrefh_src dec 20 100 10meg
setplot noise3
wrdata noise_fast.dat onoise_spectrum
.endc
.end
