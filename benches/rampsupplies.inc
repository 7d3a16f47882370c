* bench supplies and references for a start-up transient before small-signal analyses
* DC values for the operating points, ac and noise analyses; in the start-up transient vdd and
* vddd ramp from zero in 10 us and the references follow, in the power-up order
vvdd vdd 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
vvddd vddd 0 dc {vddd} pwl(0 0 1u 0 11u {vddd})

* references through their source resistance
vrefh_src refh_src 0 dc 2.5 pwl(0 0 12u 0 17u 2.5)
rrefh refh_src vrefh 100
vrefl_src refl_src 0 dc 0.5 pwl(0 0 12u 0 17u 0.5)
rrefl refl_src vrefl 100
