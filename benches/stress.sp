* velt device voltages at four states
.include ../spice/velt_analog.spice
.include supplies.inc
.include codes.inc
.include klu.inc
.param code=0 mode=0

* macro and varactor load
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode out velt_analog
rload out vcap 1k
cload vcap 0 50p

.control
set numdgt=10
set width=400

* list every device's operating point at codes 0 and 1023 in both modes
foreach m 0 1
  foreach c 0 1023
    alterparam code = $c
    alterparam mode = $m
    reset
    op
    set file = stress_m{$m}_c{$c}.txt
    show all > $file
  end
end
.endc
.end
