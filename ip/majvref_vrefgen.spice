* ------------------------------------------------------------------------------
* majvref_vrefgen.spice   K2 trim mirror, output diode and filter
* ------------------------------------------------------------------------------

.subckt majvref_vrefgen vdd vss b trim3 trim2 trim1 trim0 vref

* Base leg, four units
XMP3_0  vref b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the bias mirror
XMP3_1  vref b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the base leg
XMP3_2  vref b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the base leg
XMP3_3  vref b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the base leg

* Trim legs, binary weighted
* Each switch sits on the drain side and is driven by its trim pin directly,
* so no inverter is needed. The switch runs in triode at vref and adds no drop.
XMT0_0  d0 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 0, one unit
XMS0    vref trim0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l=0.5 for low off leakage
XMT1_0  d1 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 1, two units
XMT1_1  d1 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 1, two units
XMS1    vref trim1 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMS0
XMT2_0  d2 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 2, four units
XMT2_1  d2 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 2, four units
XMT2_2  d2 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 2, four units
XMT2_3  d2 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 2, four units
XMS2    vref trim2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMS0
XMT3_0  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, eight units
XMT3_1  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, eight units
XMT3_2  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, eight units
XMT3_3  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, eight units
XMT3_4  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, eight units
XMT3_5  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, eight units
XMT3_6  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, eight units
XMT3_7  d3 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg 3, eight units
XMS3    vref trim3 d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMS0

* Output diode in its own well on vref
* A wide, short MP4 sits deep in weak inversion, where its PTAT term cancels
* the fall of the threshold difference.
XMP4_0  vss vss vref vref sky130_fd_pr__pfet_01v8 w=550 l=0.5 ad=159.5 as=159.5 pd=1100.58 ps=1100.58  $ S=2200 from drift runs at ss_cold and ff_hot
XMP4_1  vss vss vref vref sky130_fd_pr__pfet_01v8 w=550 l=0.5 ad=159.5 as=159.5 pd=1100.58 ps=1100.58  $ second finger of MP4

* Filter
XCF     vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, MP4's gate and well add their own
Cwire_b b vss 20f

.ends majvref_vrefgen
