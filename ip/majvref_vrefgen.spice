* ------------------------------------------------------------------------------
* majvref_vrefgen.spice   K2 trim mirror, output diode and filter
* ------------------------------------------------------------------------------

.subckt majvref_vrefgen vdd vss b switch3 switch2 switch1 switch0 vref

* Base leg, four units
XMP3_0  vref b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the bias mirror
XMP3_1  vref b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the base leg
XMP3_2  vref b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the base leg
XMP3_3  vref b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the base leg

* Trim legs, binary weighted in half units
* Leg 0 is two units in series, which halves the unit current with the unit's
* own geometry. Each switch sits on the drain side, runs in triode at vref and
* adds no drop. Its gate comes from the trim drivers' quiet rail.
XMT0_0  d0 b m0  vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 0, half a unit
XMT0_1  m0 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series half of leg 0
XMS0    vref switch0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrow, so that little of the gate's swing reaches vref; l=0.5 for low off leakage
XMT1_0  d1 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 1, one unit
XMS1    vref switch1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XMS0
XMT2_0  d2 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 2, two units
XMT2_1  d2 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 2, two units
XMS2    vref switch2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XMS0
XMT3_0  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, four units
XMT3_1  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, four units
XMT3_2  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, four units
XMT3_3  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, four units
XMS3    vref switch3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XMS0

* Output diode in its own well on vref
* A wide, short MP4 sits deep in weak inversion, where its PTAT term cancels
* the fall of the threshold difference.
XMP4_0  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79  $ 34 fingers, S=1258 balances drift at ss_cold and ff_hot
XMP4_1  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_2  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_3  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_4  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_5  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_6  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_7  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_8  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_9  vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_10 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_11 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_12 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_13 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_14 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_15 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_16 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_17 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_18 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_19 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_20 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_21 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_22 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_23 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_24 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_25 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_26 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_27 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_28 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_29 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_30 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_31 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_32 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMP4_33 vss vss vref vref sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79

* Filter
XCF     vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, MP4's gate and well add their own

.ends majvref_vrefgen
