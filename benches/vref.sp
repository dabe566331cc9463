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
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

* Recorded nominal as a node, for the control script
Vnominal nominal 0 {vref_nominal}

.save v(vref) v(nominal) v(vbor)
.tran 2u 2m

.control
run
meas tran vref_v avg v(vref) from=1.9m to=2m
meas tran nominal_v find v(nominal) at=2m
let vref_error_pct = 100*abs(vref_v - nominal_v)/nominal_v
print vref_v
print vref_error_pct
meas tran vbor_v avg v(vbor) from=1.9m to=2m
print vbor_v
.endc
.end
