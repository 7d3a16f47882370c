* velt output buffer
.subckt buffer inp fb out fast fastb ibias vdd vss

* bias input, 5 uA from the bias block
XMB0 ibias ibias vss vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ long, as the sink it sets

* first-stage reference current, 0.8 uA quiet, 16 uA fast
XMQ pt ibias vss vss sg13_hv_nmos w=2u l=6u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ long: quiet gm1 ~16 uS at mid-rail
XMF fsw ibias vss vss sg13_hv_nmos w=24u l=4u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u $ 3x the master, fast only
XMSW pt slow fsw vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ full-swing gate, L >= 0.6 um
XMPD pt pt vdd vdd sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u $ 0.67 uA/um fast

* fast current off before the quiet capacitor is connected
* A fast-to-quiet edge sets the latch (cl, below); slow then falls through 100 kohm and 4 pF
* (tau 0.4 us) and MSW drops the first-stage current to the quiet 0.8 uA in ~0.5 us, while the
* loop still runs on the 3.5 pF capacitor alone (GBW ~0.7 MHz at the quiet current), which
* removes the charge and the offset change of that drop in well under 1 us. Only then (slow2,
* ~0.1 us later, below the NOR's threshold) is the 50 pF capacitor connected, so the quiet loop
* is left with the plate's small charge error alone. MFC charges slow at once when the latch
* resets, so quiet-to-fast acts at once.
XRS1 clb sl1 vss rppd w=1u l=190u $ two 50 kohm units, 100 kohm
XRS2 sl1 slow vss rppd w=1u l=190u
XCS slow vss cap_cmim w=52u l=52u $ 4 pF: tau 0.4 us
XMFC slow cl clb vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ fast charge of slow
XRS3 slow slow2 vss rppd w=1u l=190u $ 50 kohm
XCS2 slow2 vss cap_cmim w=26u l=26u $ ~1 pF: slow2 lags slow by ~0.05 us
XMFC2 slow2 cl clb vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ fast charge of slow2

* NMOS side reference
XMPN nt pt vdd vdd sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u $ copy of the reference
XMND nt nt vss vss sg13_hv_nmos w=8u l=2u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ 2 uA/um fast

* PMOS cascode gate bias, half the reference
XMNPC pc nt vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ half current
XMPB pc pc vdd vdd sg13_hv_pmos w=1u l=3u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ narrow and long: top sources stay saturated in quiet

* NMOS input pair, on above ~1.2 V
XMNT tn nt vss vss sg13_hv_nmos w=8u l=2u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ tail = reference
XMN1A tr inp tn vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ 0.8 uA/um: gm/ID ~9 fast, gm/ID table (tables/hv_nmos.csv); slew 2 pi GBW x 2/(gm/ID)
XMN1B tl fb tn vss sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ matched to MN1A

* PMOS input pair, on below ~1.9 V
XMPT tp pt vdd vdd sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u $ tail = reference
XMP1A br inp tp vdd sg13_hv_pmos w=30u l=2u ng=1 as=11.4p ad=11.4p ps=60.76u pd=60.76u $ 0.27 uA/um: gm/ID ~9 fast, gm/ID table (tables/hv_pmos.csv)
XMP1B bl fb tp vdd sg13_hv_pmos w=30u l=2u ng=1 as=11.4p ad=11.4p ps=60.76u pd=60.76u $ matched to MP1A

* folded cascode, top current sources
XMSA tl pt vdd vdd sg13_hv_pmos w=36u l=2u ng=1 as=13.68p ad=13.68p ps=72.76u pd=72.76u $ 1.5x: carries a whole NMOS tail in slew
XMSB tr pt vdd vdd sg13_hv_pmos w=36u l=2u ng=1 as=13.68p ad=13.68p ps=72.76u pd=72.76u $ matched to MSA
XMCA nm pc tl vdd sg13_hv_pmos w=24u l=1u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u $ cascode
XMCB g1 pc tr vdd sg13_hv_pmos w=24u l=1u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u $ cascode

* folded cascode, self-biased cascode NMOS mirror
XMNCA nm nm bl vss sg13_hv_nmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ cascode, diode: tracks in both modes
XMNCB g1 nm br vss sg13_hv_nmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ cascode
XMNMA bl bl vss vss sg13_hv_nmos w=12u l=2u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u $ 1.5x reference, 2 uA/um fast
XMNMB br bl vss vss sg13_hv_nmos w=12u l=2u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u $ matched to MNMA

* sink gate filter, ~20 kHz
* Filter the sink gate because the mirror multiplies the master's and the bias block's noise by 30.
XRF1 ibias sf1 vss rppd w=1u l=190u $ four 50 kohm units, 200 kohm
XRF2 sf1 sf2 vss rppd w=1u l=190u
XRF3 sf2 sf3 vss rppd w=1u l=190u
XRF4 sf3 sg vss rppd w=1u l=190u
XCF sg vss cap_cmim w=163u l=163u $ 40 pF

* class-A output, 150 uA in both modes
XMOUT out g1 vdd vdd sg13_hv_pmos w=160u l=1u ng=8 as=60.8p ad=60.8p ps=320.76u pd=320.76u $ 0.94 uA/um: gm/ID ~7.4, gm/ID table (tables/hv_pmos.csv); saturated at 2.5 V out, vdd 3.0 V
XMSINK out sg vss vss sg13_hv_nmos w=240u l=4u ng=24 as=91.2p ad=91.2p ps=480.76u pd=480.76u $ 30x the master; long, so the replica tracks at 0.5 V out

* fast Miller capacitor and nulling resistor
XCCF g1 cz cap_cmim w=48u l=48u $ 3.5 pF: GBW ~3.4 MHz with one pair on
XRZ cz out vss rppd w=2u l=7u $ ~0.93 kohm, about 1/gm of the output device

* quiet Miller capacitor, gate plate switched
* The output plate stays on out in both modes: the output stage, which drives the load anyway,
* holds it through a fast hop, so that no charge of the hop is left on the capacitor.
XCQ qg out cap_cmim w=182u l=182u $ 50 pF: quiet loop ~50 kHz
XMQN g1 conn qg vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ quiet switch
XMQP g1 connb qg vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ quiet switch, carries at ~2.3 V

* gate plate holder while the capacitor is out of the loop
* A hop moves up to 50 pF x 4.6 V/us = 230 uA through the plate: the replica diode sources it,
* the clamp MCL sinks it; both idle at the replica's 45 uA.
XMHN vg connb qg vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ hold switch, near 2 V only weakly on
XMHP vg conn qg vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=15.2p ad=15.2p ps=80.76u pd=80.76u $ hold switch: ~0.3 kohm, 70 mV at 230 uA

* output gate replica, holds the quiet plate in fast mode
XMR vg vg vdd vdd sg13_hv_pmos w=48u l=1u ng=6 as=18.24p ad=18.24p ps=96.76u pd=96.76u $ 3/10 of the output device, 45 uA in all: its gm sets how fast the plate returns after a hop
XMRS vg sg vss vss sg13_hv_nmos w=65u l=4u ng=4 as=24.7p ad=24.7p ps=130.76u pd=130.76u $ 40.6 uA: with MCL and MVT the replica carries 3/10 of the sink

* the replica's gate at the output device's drain voltage
* The replica's diode sits at its own VDS (~0.9 V), the output device at vdd - out (0.5 to 3.1 V)
* and the sink at out, so with a fixed replica current g1's settled value moved 8.7 mV against
* vg over the output range (+5.2 mV at code 0, -3.5 mV at code 1023, slow_hot), and the quiet
* capacitor took that charge at each connection. MVT draws (out - VGS)/RVT more through the
* replica as out rises, which moves vg with g1: 2.9 uA over the range, ~3 mV/uA at vg. With
* MRS 1.4 uA below 3/10 of the sink, g1 - vg stays within -0.5 to +2.7 mV at every corner and
* code (fast-mode .dc of the buffer alone, 0.5 to 2.5 V); under 0.8 V out MVT is off.
XMVT vg out svt vss sg13_hv_nmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ follower: wide, so RVT sets its current
XRVT1 svt vt1 vss rppd w=1u l=200u $ ten 52 kohm units, 520 kohm: ~0.3 uA per 100 mV of out
XRVT2 vt1 vt2 vss rppd w=1u l=200u
XRVT3 vt2 vt3 vss rppd w=1u l=200u
XRVT4 vt3 vt4 vss rppd w=1u l=200u
XRVT5 vt4 vt5 vss rppd w=1u l=200u
XRVT6 vt5 vt6 vss rppd w=1u l=200u
XRVT7 vt6 vt7 vss rppd w=1u l=200u
XRVT8 vt7 vt8 vss rppd w=1u l=200u
XRVT9 vt8 vt9 vss rppd w=1u l=200u
XRVT10 vt9 vss vss rppd w=1u l=200u

* class-AB clamp on vg: MR2 and MB set the clamp gate one VSG below an unloaded copy of vg;
* MCL, 2x MB, idles at 3 uA and sinks the plate current once vg rises above the copy (square
* law, ~0.2 V at 230 uA)
XMR2 vr vr vdd vdd sg13_hv_pmos w=1.6u l=1u ng=1 as=0.61p ad=0.61p ps=4.36u pd=4.36u $ 1/100 of the output device at 1.5 uA: vr = vg
XMB vb vb vr vr sg13_hv_pmos w=20u l=0.5u ng=2 as=7.6p ad=7.6p ps=40.76u pd=40.76u $ own well: no body effect against MCL
XMBS vb sg vss vss sg13_hv_nmos w=2.4u l=4u ng=1 as=0.91p ad=0.91p ps=5.56u pd=5.56u $ 1.5 uA from the sink gate
XMCL vss vb vg vg sg13_hv_pmos w=40u l=0.5u ng=4 as=15.2p ad=15.2p ps=80.76u pd=80.76u $ 2x MB

* falling-slew boost: when g1 rises far enough that the output device carries under half its
* 150 uA, MSNS drops below the 3.75 uA of MREF and the difference, mirrored 1:4 and 1:24, sinks
* up to 360 uA from out; class B, off at rest, so the quiet capacitor on out in fast mode still
* falls at the fast loop's slew
XMSNS ys g1 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ 1/20 of the output device, 7.5 uA at rest
XMREF ys sg vss vss sg13_hv_nmos w=6u l=4u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u $ 1/40 of the sink, 3.75 uA
XMPD1 ys ys vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ takes what MSNS cannot give
XMPM1 yn ys vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ 4x
XMND1 yn yn vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ diode of the boost
XMNL yn sg vss vss sg13_hv_nmos w=0.8u l=4u ng=1 as=0.3p ad=0.3p ps=2.36u pd=2.36u $ 0.5 uA: empties yn once the boost ends, so MBST does not linger in weak inversion
XMBST out yn vss vss sg13_hv_nmos w=96u l=1u ng=8 as=36.48p ad=36.48p ps=192.76u pd=192.76u $ 24x

* connection of the quiet capacitor
* A fast-to-quiet edge drops the fast current and then connects the capacitor only once the
* output is not slewing, so that a hop in the same latch event finishes at the fast speed once
* fw has armed the detector (fast high long enough for fw to cross the threshold of MWI1 and
* MWI2; after a shorter fast period, a reset's included, the capacitor connects mid-slew and the
* hop finishes at the quiet loop's speed): a set-reset latch (cl), reset by fast at once, set
* when fast has been low for ~0.15 us (fd0; covers the code path's delay to g1) and the slew
* detector yb is low. yb rises while the output device carries over twice its 150 uA (MSNS3
* against MYS) or the falling-slew boost is on (MDP1).
XRD1 fast fd1 vss rppd w=1u l=190u $ two 50 kohm units: 100 kohm
XRD2 fd1 fd0 vss rppd w=1u l=190u
XCD fd0 vss cap_cmim w=37u l=37u $ 2 pF: tau 0.2 us
XMSNS3 yb g1 vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 1/40 of the output device, 3.75 uA at rest
XMDP1 yb ys vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ 4x MPD1: trips once MPD1 carries ~1.9 uA
XMYS yb sg vss vss sg13_hv_nmos w=12u l=4u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u $ 1/20 of the sink, 7.5 uA
* hold the detector ~0.3 us past the slew, through the ringing that ends it
XMYI1 ybb yb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ minimum logic
XMYI2 ybb yb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMYH yh ybb ye vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ charges yh at once
XMYE ye fwb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ arms the detector inside the window only
XMYK yh fwb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ holds yh low outside the window, bias or not
* detector window, ~2.4 us after a fast-to-quiet edge: fw follows fast through 400 kohm and
* 8 pF (tau 3.2 us), so the detector can block the set only while a hop of that edge slews.
* Outside the window yh is low and the set is not blocked whatever the amplifier and the bias
* do, so in quiet mode the latch has the one state (conn high) that the transient reaches, and
* the operating point is found (design failures, F26).
XRW1 fast fw1 vss rppd w=1u l=190u $ eight 50 kohm units: 400 kohm
XRW2 fw1 fw2 vss rppd w=1u l=190u
XRW3 fw2 fw3 vss rppd w=1u l=190u
XRW4 fw3 fw4 vss rppd w=1u l=190u
XRW5 fw4 fw5 vss rppd w=1u l=190u
XRW6 fw5 fw6 vss rppd w=1u l=190u
XRW7 fw6 fw7 vss rppd w=1u l=190u
XRW8 fw7 fw vss rppd w=1u l=190u
XCW fw vss cap_cmim w=73u l=73u $ 8 pF
XMWI1 fwb fw vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ minimum logic
XMWI2 fwb fw vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMYD yh sg vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 2.5 uA: 0.5 pF past the NOR threshold in ~0.3 us
XCY yh vss cap_cmim w=18u l=18u $ 0.5 pF
* set = NOR(yh, fd0)
XMS1 s1 yh vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ minimum logic, series pair
XMS2 set fd0 s1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMS3 set yh vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMS4 set fd0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* cl = NOR(fast, clq), clq = NOR(set, cl)
XMC1 c1 fast vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMC2 cl clq c1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMC3 cl fast vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMC4 cl clq vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMQ1 q1 set vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMQ2 clq cl q1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMQ3 clq set vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMQ4 clq cl vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* clb = NOT cl, for the slow RC
XMI1 clb cl vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ drives the RC
XMI2 clb cl vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* conn = NOR(clb, slow2): the capacitor is connected once the latch is set and the fast current
* is off; it drops at once with cl
XMN1 n1 clb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ series pair, drives connb's inverter
XMN2 conn slow2 n1 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMN3 conn clb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMN4 conn slow2 vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ long: the NOR turns at slow2 ~1 V, with MSW off
* connb = NOT conn, for the switches' other gates
XMI3 connb conn vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ drives four gates
XMI4 connb conn vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* estimated wire loads
Cw_g1 g1 vss 40f
Cw_qg qg vss 60f
Cw_vg vg vss 20f
.ends buffer
