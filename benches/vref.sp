majvref settled VREF at the default trim code
* ------------------------------------------------------------------------------
* vref.sp   Settled VREF against the recorded nominal
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice
.include $ROOT/benches/nominal.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset 0 pwl(0 0 100u 0 {100u+5n} {vdd})
Rreset  reset rst_n 1k

* Default trim code 4, test pins idle
Rtrim3 trim3 0   1k
Rtrim2 trim2 vdd 1k
Rtrim1 trim1 0   1k
Rtrim0 trim0 0   1k
Rclk   test_clk  0 1k
Rdata  test_data 0 1k

XDUT vdd 0 vref trim3 trim2 trim1 trim0 rst_n test_clk test_data pad majvref

* Next stage and tester load
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cpad  pad 0 100p
Rpad  pad 0 1meg

* Recorded nominal as a node, for the control script
Vnominal nominal 0 {vref_nominal}

.save v(vref) v(nominal)
.tran 0.5u 2m

.control
run
meas tran vref_v avg v(vref) from=1.9m to=2m
meas tran nominal_v find v(nominal) at=2m
let vref_error_pct = 100*abs(vref_v - nominal_v)/nominal_v
print vref_v
print vref_error_pct
.endc
.end
