* ------------------------------------------------------------------------------
* fixture.spice   Trim pins, device under test and loads
* ------------------------------------------------------------------------------

.include pins.spice

XDUT vdd 0 vref trim3 trim2 trim1 trim0 rst_n test_clk test_data pad majvref

* Next stage and tester load
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cpad  pad 0 100p
Rpad  pad 0 1meg
