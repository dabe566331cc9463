majvref start-up transient after a 100 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp   VREF and supply current during start-up
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Gear integration keeps the supply current free of trapezoidal ringing.
.option method=gear

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

.save v(vref) v(vdd) i(Vsupply)

.control
tran 2u 2m

* Settled VREF and the last sample outside 1 % of it
meas tran vref_end avg v(vref) from=1.9m to=2m
let vref_out = abs(v(vref) - vref_end) gt 0.01*abs(vref_end)
let settle_us = 1e6*maximum(time*vref_out)
print vref_end settle_us

* ------------------------------------------------------------------------------
* Waveforms
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
option numdgt=15
let vdd_v = v(vdd)
let vref_v = v(vref)
let supply_a = -i(Vsupply)
wrdata startup.txt vdd_v vref_v supply_a
.endc
.end
