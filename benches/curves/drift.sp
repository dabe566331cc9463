majvref VREF drift over 0 to 70 C at codes 0, 6, 15 and the tester's code
* ------------------------------------------------------------------------------
* drift.sp   Box drift at fixed codes and the trimmed code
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

* The production tester's code at this corner, given as --at tester_code=N.
* The default of -1 stops the deck, so that a run without the tester's code
* cannot pass the default code off as the trimmed one.
.param tester_code = -1
.csparam chosen_code = {tester_code}

* KLU moves VREF by under 1 uV against the default solver here.
.option klu
.save v(vref)

.control
if chosen_code < 0 | chosen_code > 15 | chosen_code ne floor(chosen_code)
  echo "tester_code is not a code from 0 to 15: run with --at tester_code=N"
  quit 1
end

* ------------------------------------------------------------------------------
* One start-up transient at each code and temperature
* ------------------------------------------------------------------------------
let temperatures = vector(8)*10
let vref_at = vector(32)
let index = 0
foreach code 0 6 15 $&chosen_code
  alterparam code = $code
  reset
  foreach temperature 0 10 20 30 40 50 60 70
    option temp = $temperature
    tran 2u 2m
    meas tran vref_end avg v(vref) from=1.9m to=2m
    let vref_at[index] = vref_end
    let index = index + 1
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Table and box drift
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
option numdgt=15
setplot new
let temp_c = const.temperatures
let tester_code = 0*temp_c + const.chosen_code
let vref_code0_v = const.vref_at[0,7]
let vref_code6_v = const.vref_at[8,15]
let vref_code15_v = const.vref_at[16,23]
let vref_tester_v = const.vref_at[24,31]
let drift_code0_ppm = 1e6*(maximum(vref_code0_v) - minimum(vref_code0_v))/(mean(vref_code0_v)*70)
let drift_code6_ppm = 1e6*(maximum(vref_code6_v) - minimum(vref_code6_v))/(mean(vref_code6_v)*70)
let drift_code15_ppm = 1e6*(maximum(vref_code15_v) - minimum(vref_code15_v))/(mean(vref_code15_v)*70)
let drift_tester_ppm = 1e6*(maximum(vref_tester_v) - minimum(vref_tester_v))/(mean(vref_tester_v)*70)
print drift_code0_ppm drift_code6_ppm drift_code15_ppm drift_tester_ppm
setscale temp_c
wrdata drift.txt tester_code vref_code0_v vref_code6_v vref_code15_v vref_tester_v
.endc
.end
