majvref supply current in normal mode
* ------------------------------------------------------------------------------
* idd.sp   Supply current, normal mode, test path off
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Gear keeps the supply current free of trapezoidal ringing.
.option method=gear

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim codes, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

.save v(vref) i(Vsupply)

.control
* Each branch grows with its code, so both trims run together at their lowest,
* default and highest codes, and each is judged.
foreach code 0 $&default_code 15
  let bor_code = $code
  if $code = $&default_code
    let bor_code = default_bcode
  end
  alterparam code = $code
  alterparam bcode = $&bor_code
  reset
  tran 2u 1.5m
  meas tran supply_avg avg i(Vsupply) from=1.3m to=1.5m
  let idd_na = -1e9*supply_avg
  echo "VREF code $code, VBOR code $&bor_code"
  print idd_na
end
.endc
.end
