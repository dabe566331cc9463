* ------------------------------------------------------------------------------
* majvref_borgen.spice   Brown-out reference: trim mirror, two stacked diodes
* ------------------------------------------------------------------------------
* VBOR = VSG(MPB1) + VSG(MPB2), near twice VREF and near 1.2 V. Each diode is
* of MP4's kind, so VBOR follows VREF's law with its own density.

.subckt majvref_borgen vdd vss b bor_gate3 bor_gate2 bor_gate1 bor_gate0 vbor rep

* Mirror
* Narrow units at a quarter of the bias mirror unit's width and at its length.
* In this kit a narrow pfet passes far more than its share of current (a
* quarter of the width carries 0.77 of a unit at tt), so each narrow unit adds
* only a quarter of a unit's gate area to b and its start-up time but most of
* a unit's current. The base leg is two narrow units and the two finest legs
* are series stacks of narrow units, which keeps the branch near a quarter of
* VREF's and the gate area on b at 2.75 units in all. With a base of one
* unit, VBOR took 1.3 ms to settle at code 0 and ss_cold.
XMB_0   vbor b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ base leg, two narrow units
XMB_1   vbor b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Test-mode replica current
* One more narrow unit feeds the test mux's replicas, which then track the
* outputs over corners and temperature. Its drain is open in normal mode.
XMBR    rep  b vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one narrow unit, a quarter of a unit's gate on b

* Trim legs
* Meant as a quarter, a half, one and two narrow units. The series stacks
* carry more than their share in weak inversion (0.36 to 0.40 and 0.62 to 0.66
* of a unit in the model's block runs), so the steps at codes 4, 8 and 12 are
* small, but every step still raises VBOR. The range runs from 2 to about
* 6 units, and code 5 sits near its middle in ln, which VBOR follows.
* Each switch is a pfet on the drain side, on with its gate at vss, because an
* nfet with its source near 1.2 V barely conducts at 1.62 V.
XMBT0_0 bd0  b bm02 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg 0, four narrow units in series
XMBT0_1 bm02 b bm01 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT0_2 bm01 b bm00 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT0_3 bm00 b vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT1_0 bd1  b bm10 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg 1, two narrow units in series
XMBT1_1 bm10 b vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT2   bd2  b vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg 2, one narrow unit
XMBT3_0 bd3  b vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg 3, two narrow units
XMBT3_1 bd3  b vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB0   vbor bor_gate0 bd0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ under 10 mV of drop at ff_hot; l=0.5 for low off leakage
XMSB1   vbor bor_gate1 bd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2   vbor bor_gate2 bd2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB3   vbor bor_gate3 bd3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output diodes, each in its own well on its source
* MP4's finger, eight of them against MP4's 34, so each runs near 1.6 times
* MP4's current density. A narrow unit's share of a full unit's current falls
* from 0.75 to 0.58 between 40 and 70 C at ff_hot, as the units leave weak
* inversion, which bends VBOR down at the hot end. The higher density tilts
* it back (82 and 96 ppm/C at ss_cold and ff_hot on the schematic, against
* 197 and 182 at MP4's density).
XMPB2_0 mid mid vbor vbor sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79  $ upper diode, well on vbor
XMPB2_1 mid mid vbor vbor sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB2_2 mid mid vbor vbor sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB2_3 mid mid vbor vbor sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB2_4 mid mid vbor vbor sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB2_5 mid mid vbor vbor sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB2_6 mid mid vbor vbor sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB2_7 mid mid vbor vbor sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB1_0 vss vss mid mid sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79  $ lower diode, well on mid
XMPB1_1 vss vss mid mid sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB1_2 vss vss mid mid sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB1_3 vss vss mid mid sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB1_4 vss vss mid mid sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB1_5 vss vss mid mid sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB1_6 vss vss mid mid sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79
XMPB1_7 vss vss mid mid sky130_fd_pr__pfet_01v8 w=18.5 l=0.5 ad=2.683 as=2.683 pd=18.79 ps=18.79

* Filter
XCB     vbor vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF, the upper diode's well adds its own

.ends majvref_borgen
