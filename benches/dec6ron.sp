* velt dec6: on-resistance from each of the 64 inputs to out, at 0.5 to 2.5 V
.include ../spice/dec6.spice

* solve each point to a nanovolt: 1 uA through ~6 kohm drops ~6 mV, and reltol 1e-4 would
* leave a few hundred uV of it
.option reltol=1e-7 vntol=1e-9

vdd vdd 0 {vdd}

* every input at the test voltage: the off gates then carry no current, and the drop from
* the selected input to out is its path's alone (a string-like ramp would add the off gates'
* leakage, which is not the path's resistance)
vin vt 0 1.5

* select lines b0..b5 and bb0..bb5 from the code node, at vdd or 0 through 1 kohm as the
* level shifters hold them (benches/pathbits.inc); bits 0..5 select input in(code)
vcode code_in 0 0
bs0 b0_src 0 v = {vdd}*(floor(floor(v(code_in)+0.5)/1) - 2*floor(floor(v(code_in)+0.5)/2))
bs1 b1_src 0 v = {vdd}*(floor(floor(v(code_in)+0.5)/2) - 2*floor(floor(v(code_in)+0.5)/4))
bs2 b2_src 0 v = {vdd}*(floor(floor(v(code_in)+0.5)/4) - 2*floor(floor(v(code_in)+0.5)/8))
bs3 b3_src 0 v = {vdd}*(floor(floor(v(code_in)+0.5)/8) - 2*floor(floor(v(code_in)+0.5)/16))
bs4 b4_src 0 v = {vdd}*(floor(floor(v(code_in)+0.5)/16) - 2*floor(floor(v(code_in)+0.5)/32))
bs5 b5_src 0 v = {vdd}*(floor(floor(v(code_in)+0.5)/32) - 2*floor(floor(v(code_in)+0.5)/64))
bsb0 bb0_src 0 v = {vdd} - v(b0_src)
bsb1 bb1_src 0 v = {vdd} - v(b1_src)
bsb2 bb2_src 0 v = {vdd} - v(b2_src)
bsb3 bb3_src 0 v = {vdd} - v(b3_src)
bsb4 bb4_src 0 v = {vdd} - v(b4_src)
bsb5 bb5_src 0 v = {vdd} - v(b5_src)
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k
rbb0 bb0_src bb0 1k
rbb1 bb1_src bb1 1k
rbb2 bb2_src bb2 1k
rbb3 bb3_src bb3 1k
rbb4 bb4_src bb4 1k
rbb5 bb5_src bb5 1k

xdut vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt
+ vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt vt
+ out b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 dec6

* the test current, drawn from out
itest out 0 1u

.control
set numdgt=8
save v(vt) v(out) v(code_in)

* codes 0..63 at each test voltage from 0.5 to 2.5 V in 0.1 V steps, which holds the plan's
* 0.5, 1.5 and 2.5 V and the peak between them (near 1.9 V at the slow corners, where the NMOS
* is nearly off and the PMOS not yet fully on); each point from the last
dc vcode 0 63 1 vin 0.5 2.5 0.1

* Ron = (V(in) - V(out)) / I at each point, in kohm; the worst of the 64 inputs is printed
* for each test voltage, and the worst of all with its input and voltage
let ron = (v(vt) - v(out))/1e-6/1e3
let nv = length(ron)/64
let worst = 0
let at = 0
let j = 0
while j lt nv
  let wv = 0
  let k = 0
  while k lt 64
    let n = 64*j + k
    let r = ron[n]
    if r gt wv
      let wv = r
    end
    if r gt worst
      let worst = r
      let at = n
    end
    let k = k + 1
  end
  let vj = v(vt)[64*j]
  echo "at $&vj V: worst of the 64 inputs"
  echo "ron_kohm = $&wv"
  let j = j + 1
end
let code = at - 64*floor(at/64)
let vworst = v(vt)[at]
echo "points $&nv voltages x 64 inputs; worst on-resistance $&worst kohm, from input $&code at $&vworst V"
.endc
.end
