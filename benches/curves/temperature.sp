majvref settled VREF and VBOR against temperature, 0 to 70 C
* ------------------------------------------------------------------------------
* temperature.sp   VREF and VBOR against temperature for the datasheet
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

* KLU moves VREF by under 1 uV against the default solver here, for a quarter
* less CPU time.
.option klu
.save v(vref) v(vbor)

.control
* ------------------------------------------------------------------------------
* One start-up transient at each temperature
* ------------------------------------------------------------------------------
* As in drift.sp, each point is the settled output at the end of its own
* start-up, because an operating point can land on the zero-current solution.
* 27 C is a point of its own, so the datasheet reads it without interpolation.
let temperatures = vector(16)
let vref_at = vector(16)
let vbor_at = vector(16)
let index = 0
foreach temperature 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70
  option temp = $temperature
  tran 2u 2m
  meas tran vref_end avg v(vref) from=1.9m to=2m
  meas tran vbor_end avg v(vbor) from=1.9m to=2m
  let temperatures[index] = $temperature
  let vref_at[index] = vref_end
  let vbor_at[index] = vbor_end
  let index = index + 1
  destroy all
end

* Box drift over 0 to 70 C
let tc_ppm = 1e6*(maximum(vref_at) - minimum(vref_at))/(mean(vref_at)*70)
let vbor_tc_ppm = 1e6*(maximum(vbor_at) - minimum(vbor_at))/(mean(vbor_at)*70)
print tc_ppm vbor_tc_ppm

* ------------------------------------------------------------------------------
* Curves
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
option numdgt=15
setplot new
let temp_c = const.temperatures
let vref_v = const.vref_at
let vbor_v = const.vbor_at
setscale temp_c
wrdata temperature.txt vref_v vbor_v
.endc
.end
