* ------------------------------------------------------------------------------
* majvref_bias.spice   Self-biased MOS divider and K1 mirror
* ------------------------------------------------------------------------------

.subckt majvref_bias vdd vss a b

* Divider
* MN1 is kept in weak inversion at ff_hot, because the loop gain of the divider
* passes one once MN1 reaches strong inversion and the current then runs away.
XMN1   a  a  vss vss sky130_fd_pr__nfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8.6 nA/sq at tt, weak inversion to ff_hot

* MN2 over MN3, ten fingers each, interdigitated in layout
XMN2_0 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ S=375 sets 17 nA at tt
XMN2_1 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ l=2 for the settling of x at ss_cold
XMN2_2 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN2
XMN2_3 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN2
XMN2_4 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN2
XMN2_5 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN2
XMN2_6 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN2
XMN2_7 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN2
XMN2_8 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN2
XMN2_9 b  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN2
XMN3_0 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ matched to MN2
XMN3_1 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN3
XMN3_2 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN3
XMN3_3 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN3
XMN3_4 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN3
XMN3_5 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN3
XMN3_6 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN3
XMN3_7 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN3
XMN3_8 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN3
XMN3_9 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=2 ad=10.9 as=10.9 pd=150.58 ps=150.58  $ finger of MN3

* Mirror, unit w=4 l=8
* MP2 is two units, MP1 four, so K1 = 2.
XMP2_0 b  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long channel for rds and matching
XMP2_1 b  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of MP2
XMP1_0 a  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ K1 = 2
XMP1_1 a  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of MP1
XMP1_2 a  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of MP1
XMP1_3 a  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of MP1

* Estimated wire load
Cwire_x x vss 10f

.ends majvref_bias
