* velt core: DNL of its 16 channel taps, at the dac output of the 4-bit tree
.include ../spice/core.spice
.include ../spice/gstring.spice
.include supplies.inc
.include klu.inc

* solve each point to a nanovolt: the tap steps are 2 mV, and reltol 1e-4 leaves tens of uV
.option reltol=1e-7 vntol=1e-9

* global string on the references; the core's ends take its mid-scale taps t32 (vl) and t33
* (vh), where the tree paths' resistance is highest
xglob vrefh vrefl u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20
+ u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42
+ u43 u44 u45 u46 u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 0 gstring

* one gate of a 6-level tree, on: dec6's 8u/0.6u NMOS and 16u/0.5u PMOS
.subckt bench_tg a z vdd vss
xmn a vdd z vss sg13_hv_nmos w=8u l=0.6u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xmp a vss z vdd sg13_hv_pmos w=16u l=0.5u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
.ends bench_tg

* the 6-level tree path from each global tap to the core's end, six gates in series
.subckt bench_path a z vdd vss
x1 a n1 vdd vss bench_tg
x2 n1 n2 vdd vss bench_tg
x3 n2 n3 vdd vss bench_tg
x4 n3 n4 vdd vss bench_tg
x5 n4 n5 vdd vss bench_tg
x6 n5 z vdd vss bench_tg
.ends bench_path
xpl u32 vl vdd 0 bench_path
xph u33 vh vdd 0 bench_path

* mirror gate bias: comp's diode devices, fed by bench currents
* pg: comp's PMOS diode branch (20u/4u and 10u/2u cascode), sinking I = 2 V / (1024 x 4 kohm)
xbp1 bsp pg vdd vdd sg13_hv_pmos w=20u l=4u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xbp2 pg pcg bsp vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
ibp pg 0 0.488u
* ng: comp's sense stack (20u/10u and 10u/2u cascode) in diode connection, fed I
xbn1 bsn ng 0 0 sg13_hv_nmos w=20u l=10u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xbn2 ng ncg bsn 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
ibn vdd ng 0.488u
* pcg: comp's five 1.5u/4u PMOS diodes on 2.5 uA
xbq1 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xbq2 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xbq3 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xbq4 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xbq5 pcg pcg vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
ibq pcg 0 2.5u
* ncg: comp's 2u/2u NMOS diode on the ~3.3 uA of its five PMOS copies
xbr ncg ncg 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
ibr vdd ncg 3.3u

* code bits b0..b3 and their complements from 0 / vdd through 1 kohm, code_in in volts
vcode code_in 0 0
bb0 b0_src 0 v = {vdd}*(floor(v(code_in)+0.5) - 2*floor(floor(v(code_in)+0.5)/2))
bb1 b1_src 0 v = {vdd}*(floor(floor(v(code_in)+0.5)/2) - 2*floor(floor(v(code_in)+0.5)/4))
bb2 b2_src 0 v = {vdd}*(floor(floor(v(code_in)+0.5)/4) - 2*floor(floor(v(code_in)+0.5)/8))
bb3 b3_src 0 v = {vdd}*(floor(floor(v(code_in)+0.5)/8) - 2*floor(floor(v(code_in)+0.5)/16))
bbb0 bb0_src 0 v = {vdd} - v(b0_src)
bbb1 bb1_src 0 v = {vdd} - v(b1_src)
bbb2 bb2_src 0 v = {vdd} - v(b2_src)
bbb3 bb3_src 0 v = {vdd} - v(b3_src)
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rbb0 bb0_src bb0 1k
rbb1 bb1_src bb1 1k
rbb2 bb2_src bb2 1k
rbb3 bb3_src bb3 1k

* the core, its dac output unloaded as at the buffer's input gate
xdut vh vl dac b0 b1 b2 b3 bb0 bb1 bb2 bb3 pg pcg ng ncg vdd 0 core

.control
set numdgt=10
save v(code_in) v(dac) v(vh) v(vl) v(u32) v(u33)

* step the codes 0..15, each point from the last
dc vcode 0 15 1

* running checks at every code: the compensation current carries the channel current, so
* the global taps see less than 1 mV across the tree paths (2 to 4 mV with compout dead)
let failed = 0
let n = 0
while n lt 16
  let dh_mv = 1000*(v(u33)[n] - v(vh)[n])
  let dl_mv = 1000*(v(u32)[n] - v(vl)[n])
  if (abs(dh_mv) gt 1) or (abs(dl_mv) gt 1)
    echo "code $&n: running checks fail: vh $&dh_mv mV and vl $&dl_mv mV from their taps"
    let failed = failed + 1
  end
  let n = n + 1
end
echo "codes failing the running checks: $&failed"

* DNL of each tap step, endpoint LSB, printed only while the checks hold
if failed eq 0
  let lsbe = (v(dac)[15] - v(dac)[0])/15
  let lsb_uv = 1e6*lsbe
  echo "endpoint LSB of the channel: $&lsb_uv uV"
  let k = 1
  while k lt 16
    let dnl = (v(dac)[k] - v(dac)[k-1])/lsbe - 1
    echo "dnl_lsb = $&dnl"
    let k = k + 1
  end
end
.endc
.end
