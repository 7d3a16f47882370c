* velt code staircase, fast mode
.include ../spice/velt.spice
.include latchpins.inc
.include supplies.inc

* codes 0, 128, ..., 896 every 4 us, then 1023 at 32 us
vd9 d9_src 0 pwl(0 0 16u 0 16.001u {vddd})
vd8 d8_src 0 pwl(0 0 8u 0 8.001u {vddd} 16u {vddd} 16.001u 0 24u 0 24.001u {vddd})
vd7 d7_src 0 pwl(0 0 4u 0 4.001u {vddd} 8u {vddd} 8.001u 0 12u 0 12.001u {vddd} 16u {vddd} 16.001u 0
+ 20u 0 20.001u {vddd} 24u {vddd} 24.001u 0 28u 0 28.001u {vddd})
vd6 d6_src 0 pwl(0 0 32u 0 32.001u {vddd})
vd5 d5_src 0 pwl(0 0 32u 0 32.001u {vddd})
vd4 d4_src 0 pwl(0 0 32u 0 32.001u {vddd})
vd3 d3_src 0 pwl(0 0 32u 0 32.001u {vddd})
vd2 d2_src 0 pwl(0 0 32u 0 32.001u {vddd})
vd1 d1_src 0 pwl(0 0 32u 0 32.001u {vddd})
vd0 d0_src 0 pwl(0 0 32u 0 32.001u {vddd})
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
xdut vdd vddd 0 vrefh vrefl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 mode ld rst_n out velt
rload out vcap 1k
cload vcap 0 50p

.control
set numdgt=10
save v(vcap) v(xdut.xa.xp.dac)
tran 10n 40u
wrdata staircase.dat v(vcap) v(xdut.xa.xp.dac)

* settled level at the end of each step
foreach t 3.9u 7.9u 11.9u 15.9u 19.9u 23.9u 27.9u 31.9u 39.9u
  meas tran level find v(vcap) at=$t
  echo "vcap at $t: $&level"
end
.endc
.end
