* ------------------------------------------------------------------------------
* fixture.spice   Trim pins, device under test and loads
* ------------------------------------------------------------------------------

.include pins.spice

XDUT vdd 0 vref vbor trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 rst_n test_clk test_data pad
+ majvref

* Next stage and tester load
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The brown-out comparator's input gate (nfet_01v8 4/1 um, 32 fF at VBOR) is
* a capacitor. Drawn as that nfet on vbor, ngspice's noise analysis at ff_hot
* lost the core's flicker noise and gave the mux's off switches 1e11 times
* their noise.
Cload_vbor vbor 0 32f
Cpad  pad 0 100p
Rpad  pad 0 1meg
