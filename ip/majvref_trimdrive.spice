* ------------------------------------------------------------------------------
* majvref_trimdrive.spice   Trim switch drivers on a filtered rail
* ------------------------------------------------------------------------------

.subckt majvref_trimdrive vdd vss trim3 trim2 trim1 trim0 switch3 switch2 switch1 switch0
+ trimb3 trimb2 trimb1 trimb0 bor_gate3 bor_gate2 bor_gate1 bor_gate0

* Rail filter
* The microcontroller drives the trim pins from vdd, so a pin at 1 carries the
* supply's ripple. The switch gates are driven from this rail instead. It
* carries only the drivers' leakage, so it sits within a millivolt of vdd.
XMPF_0  rail_1 vss vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ fully on, about 0.76 Mohm each at ss_cold
XMPF_1  rail_2 vss rail_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF_2  rail_3 vss rail_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF_3  rail_4 vss rail_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF_4  rail_5 vss rail_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF_5  rail   vss rail_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ six in all, l=16 is near the longest that every corner's models bin
XMNF_0  vss rail vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ MOS capacitor, 0.79 pF a finger
XMNF_1  vss rail vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNF_2  vss rail vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNF_3  vss rail vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNF_4  vss rail vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNF_5  vss rail vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 4.7 pF in all, a corner near 7 kHz at ss_cold and 12 kHz at ff_hot

* Drivers
* The first inverter takes the pin on vdd, the second drives the switch gate
* from the rail, so the gate sits at vss or at the rail and never at the pin.
* l=0.5 throughout, because a minimum-length device leaks tens of nA at ff_hot.
XMPA3   trim3_b trim3   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNA3   trim3_b trim3   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB3   switch3 trim3_b rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB3   switch3 trim3_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPA2   trim2_b trim2   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNA2   trim2_b trim2   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB2   switch2 trim2_b rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB2   switch2 trim2_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPA1   trim1_b trim1   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNA1   trim1_b trim1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB1   switch1 trim1_b rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB1   switch1 trim1_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPA0   trim0_b trim0   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNA0   trim0_b trim0   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB0   switch0 trim0_b rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB0   switch0 trim0_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VBOR drivers
* The VBOR switches are pfets, on with their gate at vss, so one inverter on
* vdd takes each pin. An on switch's gate then sits at vss, which is quiet,
* and an off switch's gate follows vdd, as does its leg's drain beside it. A
* gate on the filtered rail held the off legs' drains still at 15 kHz, which
* loaded b through the legs' channels and cost VREF 0.8 dB of wideband
* rejection at ss_cold on the extracted core.
XMPC3   bor_gate3 trimb3 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC3   bor_gate3 trimb3 vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC2   bor_gate2 trimb2 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC2   bor_gate2 trimb2 vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC1   bor_gate1 trimb1 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC1   bor_gate1 trimb1 vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC0   bor_gate0 trimb0 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC0   bor_gate0 trimb0 vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends majvref_trimdrive
