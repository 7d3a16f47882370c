* velt supply current, fast mode
.include ../spice/velt_analog.spice
.include supplies.inc

* code 0, then 512 at 20 us, then 1023 at 40 us, 1 ns edges through 1 kohm
vd9 d9_src 0 pwl(0 0 20u 0 20.001u {vddd})
vd8 d8_src 0 pwl(0 0 40u 0 40.001u {vddd})
vd7 d7_src 0 pwl(0 0 40u 0 40.001u {vddd})
vd6 d6_src 0 pwl(0 0 40u 0 40.001u {vddd})
vd5 d5_src 0 pwl(0 0 40u 0 40.001u {vddd})
vd4 d4_src 0 pwl(0 0 40u 0 40.001u {vddd})
vd3 d3_src 0 pwl(0 0 40u 0 40.001u {vddd})
vd2 d2_src 0 pwl(0 0 40u 0 40.001u {vddd})
vd1 d1_src 0 pwl(0 0 40u 0 40.001u {vddd})
vd0 d0_src 0 pwl(0 0 40u 0 40.001u {vddd})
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
cload vcap 0 50p

.control
set numdgt=10
tran 20n 56u

* average supply current and bias over 1 us once settled at each code
meas tran ivdd_0 avg i(vvdd) from=14u to=15u
meas tran ivddd_0 avg i(vvddd) from=14u to=15u
meas tran nr_0 avg v(xdut.xa.xbias.nr) from=14u to=15u
meas tran ivdd_512 avg i(vvdd) from=34u to=35u
meas tran ivddd_512 avg i(vvddd) from=34u to=35u
meas tran nr_512 avg v(xdut.xa.xbias.nr) from=34u to=35u
meas tran ivdd_1023 avg i(vvdd) from=54u to=55u
meas tran ivddd_1023 avg i(vvddd) from=54u to=55u
meas tran nr_1023 avg v(xdut.xa.xbias.nr) from=54u to=55u

* print only while the bias runs
foreach c 0 512 1023
  let ibias_ua = nr_$c/33e3*1e6
  let idd_ua = -(ivdd_$c + ivddd_$c)*1e6
  echo "code $c: ibias_ua $&ibias_ua"
  if (ibias_ua gt 1.25) and (ibias_ua lt 5)
    echo "idd_ua = $&idd_ua"
  else
    echo "code $c: bias not running, no figure"
  end
end
.endc
.end
