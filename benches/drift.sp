majvref VREF and VBOR drift over 0 to 70 C by the box method
* ------------------------------------------------------------------------------
* drift.sp   VREF and VBOR drift, box method, untrimmed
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

.save v(vref) v(vbor)

.control
* One start-up transient at each temperature, settled VREF and VBOR from its
* end, each at its default code
let vref_at = vector(8)
let vbor_at = vector(8)
let index = 0
foreach temperature 0 10 20 30 40 50 60 70
  option temp = $temperature
  tran 2u 2m
  meas tran vref_end avg v(vref) from=1.9m to=2m
  meas tran vbor_end avg v(vbor) from=1.9m to=2m
  let vref_at[index] = vref_end
  let vbor_at[index] = vbor_end
  let index = index + 1
  destroy all
end

let vref_max = maximum(vref_at)
let vref_min = minimum(vref_at)
let vref_mean = mean(vref_at)
let tc_ppm = 1e6*(vref_max - vref_min)/(vref_mean*70)
print vref_at
print vref_min vref_max
print tc_ppm
let vbor_tc_ppm = 1e6*(maximum(vbor_at) - minimum(vbor_at))/(mean(vbor_at)*70)
print vbor_at
print vbor_tc_ppm
.endc
.end
