majvref VREF shift from the test path's leakage, test mode off
* ------------------------------------------------------------------------------
* leakage.sp   Whole IP against the core alone, test mode off
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Two equal supplies and resets, one for each device under test
Vsupply     supply 0 pwl(0 0 100u {vdd})
Rsupply     supply vdd 10
Vsupply_ref supply_ref 0 pwl(0 0 100u {vdd})
Rsupply_ref supply_ref vdd_ref 10
Vreset      reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})
Rreset_ref  reset rst_n_ref 1k

* Whole IP, default trim code, test pins idle
.include $ROOT/benches/pins.spice
Rclk   test_clk  0 1k
Rdata  test_data 0 1k
XDUT vdd 0 vref vbor trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 rst_n test_clk test_data pad
+ majvref
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_vbor vbor 0 32f
Cpad  pad 0 100p
Rpad  pad 0 1meg

* Core alone, same code pins and load
XREF vdd_ref 0 rst_n_ref trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref_ref vbor_ref rep_ref
+ majvref_core
XLOAD_REF 0 vref_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_vbor_ref vbor_ref 0 32f

.save v(vref) v(vref_ref)
.tran 2u 2m

.control
run
meas tran vref_ip avg v(vref) from=1.9m to=2m
meas tran vref_core avg v(vref_ref) from=1.9m to=2m
let shift_mv = 1000*abs(vref_ip - vref_core)
print vref_ip vref_core
print shift_mv
.endc
.end
