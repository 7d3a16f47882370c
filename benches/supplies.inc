* bench supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* references through their source resistance
vrefh_src refh_src 0 2.5
rrefh refh_src vrefh 100
vrefl_src refl_src 0 0.5
rrefl refl_src vrefl 100
