majvref pad against internal VREF after test-mode entry
* ------------------------------------------------------------------------------
* pad.sp   Pad error and settling after test-mode entry
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset 0 pwl(0 0 100u 0 {100u+5n} {vdd})
Rreset  reset rst_n 1k

* Key 8'hCA, rising clock edges at 1.000 to 1.007 ms
.include $ROOT/benches/key.spice

* Default trim code 4
Rtrim3 trim3 0   1k
Rtrim2 trim2 vdd 1k
Rtrim1 trim1 0   1k
Rtrim0 trim0 0   1k

XDUT vdd 0 vref trim3 trim2 trim1 trim0 rst_n test_clk test_data pad majvref

* Next stage and tester load
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cpad  pad 0 100p
Rpad  pad 0 1meg

.save v(vref) v(pad) v(xdut.test_en)
.tran 0.1u 1.16m

.control
run

* Entry is the rise of test_en on the eighth clock edge, at 1.007 ms.
meas tran t_entry when v(xdut.test_en)=0.9 rise=1
meas tran vref_before avg v(vref) from=1.0062m to=1.0069m
meas tran pad_end avg v(pad) from=1.15m to=1.16m
let pad_error_mv = 1000*abs(pad_end - vref_before)
let band = abs(v(pad) - vref_before) - 3m
meas tran t_settled when band=0 cross=last from=1.0m to=1.16m
let settle_us = 1e6*(t_settled - t_entry)
print vref_before pad_end
print pad_error_mv
print settle_us
.endc
.end
