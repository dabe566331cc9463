majvref line sensitivity from settled start-ups at 1.62 V and 1.98 V, and VBOR at 1.50 V
* ------------------------------------------------------------------------------
* line.sp   Settled outputs at both ends of the supply range and below it
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and power-on reset, ramped to vdd, which the trim pins follow
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

.save v(vref) v(vbor)

.control
* Each code starts afresh at each end of the range, and VREF is read from the
* last 100 us of a 2 ms start-up, as the vref bench does. The trim pins are
* driven from the same supply, as the microcontroller drives them.
let vref_ends = vector(2)
let vbor_ends = vector(2)
let line_mv_per_v = 0
foreach code 0 $&default_code 15
  alterparam code = $code
  let index = 0
  foreach supply 1.62 1.98
    alterparam vdd = $supply
    reset
    tran 2u 2m
    meas tran vref_end avg v(vref) from=1.9m to=2m
    meas tran vbor_end avg v(vbor) from=1.9m to=2m
    let vref_ends[index] = vref_end
    if $code = $&default_code
      let vbor_ends[index] = vbor_end
    end
    let index = index + 1
    destroy all
  end
  let sensitivity = 1000*abs(vref_ends[1] - vref_ends[0])/(1.98 - 1.62)
  let vref_low = vref_ends[0]
  let vref_high = vref_ends[1]
  echo "code $code: VREF $&vref_low V at 1.62 V, $&vref_high V at 1.98 V, $&sensitivity mV/V"
  if sensitivity > line_mv_per_v
    let line_mv_per_v = sensitivity
  end
end
print line_mv_per_v

* ------------------------------------------------------------------------------
* VBOR below the supply range
* ------------------------------------------------------------------------------
* The brown-out comparator trips below 1.62 V, so VBOR at its default code
* must hold at 1.50 V. The VREF code stays at its default, whose 1.62 V run
* above gives the reference value.
alterparam code = $&default_code
alterparam vdd = 1.50
reset
tran 2u 2m
meas tran vbor_low avg v(vbor) from=1.9m to=2m
let vbor_range = vbor_ends[0]
let vbor_low_supply_pct = 100*abs(vbor_low - vbor_range)/vbor_range
let vbor_line = 1000*abs(vbor_ends[1] - vbor_ends[0])/(1.98 - 1.62)
echo "VBOR $&vbor_low V at 1.50 V against $&vbor_range V at 1.62 V, $&vbor_line mV/V from 1.62 to 1.98 V"
print vbor_low_supply_pct
.endc
.end
