majvref settled VREF against temperature, 0 to 70 C
* ------------------------------------------------------------------------------
* temperature.sp   VREF against temperature for the datasheet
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
.save v(vref)

.control
* ------------------------------------------------------------------------------
* One start-up transient at each temperature
* ------------------------------------------------------------------------------
* As in drift.sp, each point is the settled VREF at the end of its own
* start-up, because an operating point can land on the zero-current solution.
* 27 C is a point of its own, so the datasheet reads it without interpolation.
let temperatures = vector(16)
let vref_at = vector(16)
let index = 0
foreach temperature 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70
  option temp = $temperature
  tran 2u 2m
  meas tran vref_end avg v(vref) from=1.9m to=2m
  let temperatures[index] = $temperature
  let vref_at[index] = vref_end
  let index = index + 1
  destroy all
end

let vref_max = maximum(vref_at)
let vref_min = minimum(vref_at)
let tc_ppm = 1e6*(vref_max - vref_min)/(mean(vref_at)*70)
print tc_ppm

* ------------------------------------------------------------------------------
* Curve
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
option numdgt=15
setplot new
let temp_c = const.temperatures
let vref_v = const.vref_at
setscale temp_c
wrdata temperature.txt vref_v
.endc
.end
