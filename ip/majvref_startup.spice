* ------------------------------------------------------------------------------
* majvref_startup.spice   Self-releasing kick with reset timer
* ------------------------------------------------------------------------------

.subckt majvref_startup vdd vss rst_n a b timer

* Kick and timer
XMP6   a     timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, caps the kick at a few uA
XMP5   timer b     vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one mirror unit charges the timer
XMN4   vss   timer vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MOS capacitor, about 0.13 pF, holds the kick until the divider is near its point

* Timer re-arm on the falling edge of rst_n
* The timer is discharged only while rst_b has risen and rst_late has not yet
* fallen, so a reset held low never holds the kick on.
XMN5   timer rst_b  disarm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ lvt still conducts at a 0.6 V dip
XMN7   disarm rst_late vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XMN5, series pair
XMP7   rst_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset inverter, l=0.5 for low leakage
XMN6   rst_b rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset inverter, l=0.5 for low leakage

* Pulse width
XMP8   rst_late rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ fast rise re-enables the discharge
XMN8A  rst_late rst_b slow vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-down sets the pulse width
XMN8B  slow rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ second half, models stop at l=20
XMN9   vss rst_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MOS capacitor, about 0.27 pF

.ends majvref_startup
