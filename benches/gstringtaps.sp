* velt global string: DNL of its 64 unit steps, the string alone on its references
.include ../spice/gstring.spice
.include supplies.inc

* solve to a nanovolt: a unit step is 31 mV and the row resolves 0.0625 % of it (20 uV)
.option reltol=1e-7 vntol=1e-9

* the string alone, its taps unloaded, fed through the references' 100 ohm (supplies.inc)
xdut vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0 gstring

.control
set numdgt=10
op

* running check: the string current is the references' 2 V over 64 kohm and 200 ohm, +-20 %
let i_ua = 1e6*(v(refh_src) - v(vrefh))/100
echo "string current: $&i_ua uA"
if (i_ua lt 25) or (i_ua gt 38)
  echo "running check fails: string current out of range, no figure"
else
  * each unit step against the mean step, in LSB: one unit is 16 LSB of the DAC
  let mean = (v(vrefh) - v(vrefl))/64
  let prev = v(vrefl)
  let k = 1
  while k le 64
    if k eq 64
      let now = v(vrefh)
    else
      let now = v(t$&k)
    end
    let dnl = 16*((now - prev)/mean - 1)
    echo "dnl_lsb = $&dnl"
    let prev = now
    let k = k + 1
  end
end
.endc
.end
