majvref settled VREF and VBOR against supply, 1.40 to 1.98 V
* ------------------------------------------------------------------------------
* supply.sp   VREF and VBOR against supply, line sensitivity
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
* One start-up transient at each supply
* ------------------------------------------------------------------------------
* Each point starts from a dead supply at its own vdd, as in vref.sp, so that
* no point inherits the state of the one before. The sweep starts at 1.40 V
* because the brown-out comparator trips below the 1.62 V minimum and needs
* VBOR there. The supply range proper starts at index 5.
let supplies = vector(18)
let vref_at = vector(18)
let vbor_at = vector(18)
let index = 0
foreach supply 1.40 1.45 1.50 1.55 1.60 1.62 1.65 1.68 1.71 1.74 1.77 1.80 1.83 1.86 1.89 1.92 1.95 1.98
  alterparam vdd = $supply
  reset
  tran 2u 2m
  meas tran vref_end avg v(vref) from=1.9m to=2m
  meas tran vbor_end avg v(vbor) from=1.9m to=2m
  let supplies[index] = $supply
  let vref_at[index] = vref_end
  let vbor_at[index] = vbor_end
  let index = index + 1
  destroy all
end

* Line sensitivity from the two ends of the range
let line_mv_per_v = 1000*(vref_at[17] - vref_at[5])/(supplies[17] - supplies[5])
print line_mv_per_v

* VBOR below the range and at its minimum
let vbor_1v50 = vbor_at[2]
let vbor_1v62 = vbor_at[5]
print vbor_1v50 vbor_1v62

* ------------------------------------------------------------------------------
* Ends of the range at codes 0 and 15
* ------------------------------------------------------------------------------
let vref_ends = vector(4)
let index = 0
foreach code 0 15
  alterparam code = $code
  foreach supply 1.62 1.98
    alterparam vdd = $supply
    reset
    tran 2u 2m
    meas tran vref_end avg v(vref) from=1.9m to=2m
    let vref_ends[index] = vref_end
    let index = index + 1
    destroy all
  end
end

let line_code0_mv_per_v = 1000*(vref_ends[1] - vref_ends[0])/0.36
let line_code15_mv_per_v = 1000*(vref_ends[3] - vref_ends[2])/0.36
print line_code0_mv_per_v line_code15_mv_per_v

* ------------------------------------------------------------------------------
* Curves
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
option numdgt=15
setplot new
let vdd_v = const.supplies
let vref_v = const.vref_at
let vbor_v = const.vbor_at
setscale vdd_v
wrdata supply.txt vref_v vbor_v

setplot new
let vdd_v = vector(2)*0.36 + 1.62
let vref_code0_v = const.vref_ends[0,1]
let vref_code6_v = vector(2)
let vref_code6_v[0] = const.vref_at[5]
let vref_code6_v[1] = const.vref_at[17]
let vref_code15_v = const.vref_ends[2,3]
setscale vdd_v
wrdata line.txt vref_code0_v vref_code6_v vref_code15_v
.endc
.end
