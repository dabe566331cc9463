majvref VREF through reset pulses at a steady supply
* ------------------------------------------------------------------------------
* reset.sp   VREF excursion through rst_n pulses, supply steady
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Gear keeps the 1 kohm reset edges from ringing on vref.
.option method=gear

* ------------------------------------------------------------------------------
* Supply and reset
* ------------------------------------------------------------------------------
* rst_n is released after the ramp, then pulsed low for 1 us at 1.5 ms, 10 us
* at 2 ms and 200 us at 2.5 ms, with the supply steady throughout.
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd}
+ 1.5m {vdd} {1.5m+5n} 0 {1.5m+1u} 0 {1.5m+1u+5n} {vdd}
+ 2m {vdd} {2m+5n} 0 {2m+10u} 0 {2m+10u+5n} {vdd}
+ 2.5m {vdd} {2.5m+5n} 0 {2.5m+200u} 0 {2.5m+200u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

.save v(vref)

.control
* ------------------------------------------------------------------------------
* Pulses
* ------------------------------------------------------------------------------
* Each pulse is judged against VREF over the 100 us before it, through the
* 500 us that follow it.
compose pulse_at    values 1.5m 2m 2.5m
compose pulse_width values 1u 10u 200u
let reset_disturbance_pct = 0
foreach code 0 $&default_code 15
  alterparam code = $code
  reset
  tran 2u 3m
  let index = 0
  while index < 3
    let start = pulse_at[index]
    let before = start - 100u
    let stop = start + 500u - 10u
    meas tran vref_before avg v(vref) from=$&before to=$&start
    meas tran vref_high max v(vref) from=$&start to=$&stop
    meas tran vref_low min v(vref) from=$&start to=$&stop
    let excursion_pct = 100*max(vref_high - vref_before, vref_before - vref_low)/vref_before
    let width_us = 1e6*pulse_width[index]
    echo "code $code, $&width_us us pulse: VREF $&vref_before V, excursion $&excursion_pct %"
    if excursion_pct > reset_disturbance_pct
      let reset_disturbance_pct = excursion_pct
    end
    let index = index + 1
  end
end
print reset_disturbance_pct
.endc
.end
