* ------------------------------------------------------------------------------
* fixture.spice   Trim pins, device under test and loads
* ------------------------------------------------------------------------------

* Trim code, default 6 (0110b)
* A deck steps the code with alterparam code = N and reset, and reads the
* default from the vector default_code.
.param default_code = 6
.param code = {default_code}
.csparam default_code = {default_code}
Vtrim3 trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0_source 0 {vdd*(code - 2*floor(code/2))}
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

XDUT vdd 0 vref trim3 trim2 trim1 trim0 rst_n test_clk test_data pad majvref

* Next stage and tester load
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cpad  pad 0 100p
Rpad  pad 0 1meg
