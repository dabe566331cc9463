* ------------------------------------------------------------------------------
* majvref_bias.spice   Self-biased MOS divider and K1 mirror
* ------------------------------------------------------------------------------

.subckt majvref_bias vdd vss a b

* Divider
* MN1 is kept in weak inversion at ff_hot, because the loop gain of the divider
* passes one once MN1 reaches strong inversion and the current then runs away.
XMN1   a  a  vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ deep weak inversion, evens the drift of ss and ff

* MN2 over MN3, forty 26.5 um fingers each, interdigitated in layout
* Fingers stop at 26.5 um so that every diffusion lies within 15 um of a tap.
XMN2_0  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58  $ S=530 in all sets the divider current
XMN2_1  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58  $ l=2 for the settling of x at ss_cold
XMN2_2  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_3  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_4  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_5  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_6  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_7  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_8  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_9  y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_10 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_11 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_12 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_13 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_14 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_15 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_16 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_17 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_18 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_19 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_20 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_21 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_22 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_23 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_24 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_25 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_26 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_27 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_28 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_29 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_30 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_31 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_32 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_33 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_34 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_35 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_36 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_37 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_38 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN2_39 y  a  x   vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_0  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58  $ matched to MN2
XMN3_1  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_2  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_3  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_4  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_5  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_6  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_7  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_8  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_9  x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_10 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_11 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_12 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_13 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_14 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_15 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_16 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_17 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_18 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_19 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_20 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_21 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_22 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_23 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_24 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_25 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_26 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_27 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_28 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_29 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_30 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_31 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_32 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_33 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_34 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_35 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_36 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_37 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_38 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58
XMN3_39 x  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=2 ad=7.685 as=7.685 pd=53.58 ps=53.58

* Cascode on MN2's drain
* A native device with its gate on vss: its VGS of -0.4 to -0.6 V holds y near
* 0.37 V, above MN2's saturation voltage and clear of b at every corner. A gate
* on a would put y above b.
XMNC   b  vss y  vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a binned size; W 10 and 20 gave no better line and more load on y

* Divider compensation
XCAX   x  a  sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ about 0.4 pF: holds the core current's undershoot after the kick to about 0.5 % at ss_cold; 1 pF slowed start-up to 862 us

* Mirror, unit w=4 l=8
* MP2 is two units, MP1 four, so K1 = 2.
XMP2_0 b  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long channel for rds and matching
XMP2_1 b  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of MP2
XMP1_0 a  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ K1 = 2
XMP1_1 a  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of MP1
XMP1_2 a  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of MP1
XMP1_3 a  b  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of MP1

.ends majvref_bias
