* ------------------------------------------------------------------------------
* majvref_startup.spice   Self-releasing kick with reset timer
* ------------------------------------------------------------------------------

.subckt majvref_startup vdd vss rst_n a b timer

* Kick and timer
XMP6   a     timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, caps the kick at a few uA
XMP5   timer b     vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one mirror unit charges the timer
XMN4   vss   timer vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MOS capacitor, about 0.13 pF, holds the kick until the divider is near its point

* Timer re-arm while the core is stopped
* The timer is discharged only while rst_n is low and the core has stopped, so
* a reset pulse at a steady supply leaves a running core alone and a reset
* held low never holds the kick on.
XMN5   timer rst_b disarm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ lvt still conducts at a 0.6 V dip
XMN7   disarm stop vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XMN5, series pair
XMP7   rst_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset inverter, l=0.5 for low leakage
XMN6   rst_b rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset inverter, l=0.5 for low leakage

* Core current sense
* MPR pulls run up with about four mirror units against one unit copied from
* MN1, so run is high whenever the mirror carries current. In a dip the mirror
* collapses while a holds on the divider's gate charge, and run falls. MNT
* opens the copy while the timer is low, because the kick lifts a and would
* otherwise hold run low and the kick on. MNT alone lets the copy back in once
* the timer passes its threshold, while the kick still conducts until the
* timer is within a PMOS threshold of vdd, and at ss, 1.98 V and 0 C a held
* reset then balanced the timer near 0.58 V with the kick on. MPK, MP6's size
* and gate, outpulls the quarter of the kick that MNR copies for as long as
* the kick conducts.
XMPR   run   b     vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four units' W/L, short to keep run light
XMNT   run   timer sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ blocks the copy during the kick
XMPK   run   timer vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ MP6's size: holds run high for as long as the kick conducts
XMNR   sense a     vss   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ MN1/4, one unit
XMPI   stop  run   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ stop inverter
XMNI   stop  run   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ stop inverter

.ends majvref_startup
