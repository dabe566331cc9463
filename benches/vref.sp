majvref settled VREF and VBOR at the default trim codes
* ------------------------------------------------------------------------------
* vref.sp   Settled VREF and VBOR against their recorded nominals
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice
.include $ROOT/benches/nominal.spice
.include $ROOT/benches/nominal_vbor.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

* Recorded nominals as nodes, for the control script
Vnominal      nominal      0 {vref_nominal}
Vnominal_vbor nominal_vbor 0 {vbor_nominal}

.save v(vref) v(nominal) v(vbor) v(nominal_vbor)
.tran 2u 2m

.control
run
meas tran vref_v avg v(vref) from=1.9m to=2m
meas tran nominal_v find v(nominal) at=2m
let vref_error_pct = 100*abs(vref_v - nominal_v)/nominal_v
print vref_v
print vref_error_pct
meas tran vbor_v avg v(vbor) from=1.9m to=2m
meas tran nominal_vbor_v find v(nominal_vbor) at=2m
let vbor_error_pct = 100*abs(vbor_v - nominal_vbor_v)/nominal_vbor_v
print vbor_v
print vbor_error_pct
.endc
.end
