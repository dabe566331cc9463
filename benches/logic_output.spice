* ------------------------------------------------------------------------------
* logic_output.spice   Output stage of the always-on logic
* ------------------------------------------------------------------------------

* Two inverters of the logic's drive strength on its supply, so that a pin at
* 1 sits at that supply
.subckt logic_output in out supply
XPA middle in     supply supply sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA middle in     0      0      sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPB out    middle supply supply sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB out    middle 0      0      sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends logic_output
