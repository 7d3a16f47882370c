* velt output buffer
.subckt buffer inp fb out fast fastb ibias vdd vss

* bias input, 5 uA from the bias block
XMB0 ibias ibias vss vss sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ long, as the sink it sets

* first-stage reference current, 0.8 uA quiet, 16 uA fast
XMQ pt ibias vss vss sg13_hv_nmos w=2u l=6u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ long: quiet gm1 ~16 uS at mid-rail
XMF fsw ibias vss vss sg13_hv_nmos w=24u l=4u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u $ 3x the master, fast only
XMSW pt slow fsw vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ full-swing gate, L >= 0.6 um
XMPD pt pt vdd vdd sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u $ 0.67 uA/um fast

* slow edge of the fast current, ~1 us
* Keep the fast current for ~1 us after a fast-to-quiet edge, so that the reconnected quiet
* capacitor's charge error is removed at the fast loop's speed.
XRS1 fast sl1 vss rppd w=1u l=190u $ four 50 kohm units, 200 kohm
XRS2 sl1 sl2 vss rppd w=1u l=190u
XRS3 sl2 sl3 vss rppd w=1u l=190u
XRS4 sl3 slow vss rppd w=1u l=190u
XCS slow vss cap_cmim w=58u l=58u $ 5 pF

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

* quiet Miller capacitor, both plates switched
XCQ qg qo cap_cmim w=182u l=182u $ 50 pF: quiet loop ~50 kHz
XMQN g1 fastb qg vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ quiet switch
XMQP g1 fast qg vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ quiet switch, carries at ~2.3 V
XMON out fastb qo vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ quiet switch, output side
XMOP out fast qo vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ quiet switch, output side

* plate holders while the quiet capacitor is out
* Track out through 200 kohm so that the plate's charge current (<= 10 uA) never turns the replica off.
XMHN vg fast qg vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ hold switch
XMHP vg fastb qg vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ hold switch
XRO1 out qo1 vss rppd w=1u l=190u $ four 50 kohm units, 200 kohm
XRO2 qo1 qo2 vss rppd w=1u l=190u
XRO3 qo2 qo3 vss rppd w=1u l=190u
XRO4 qo3 qo vss rppd w=1u l=190u

* output gate replica, holds the quiet plate in fast mode
XMR vg vg vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ 1/10 of the output device
XMRS vg sg vss vss sg13_hv_nmos w=24u l=4u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u $ 1/10 of the sink, 15 uA

* estimated wire loads
Cw_g1 g1 vss 40f
Cw_qg qg vss 60f
Cw_qo qo vss 60f
.ends buffer
