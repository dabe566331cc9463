majvref model fit, divider current of the bias block with its start-up
* ------------------------------------------------------------------------------
* bias_block.sp   Divider current over temperature and supply
* ------------------------------------------------------------------------------

.include $HEADER
.include $ROOT/ip/majvref_startup.spice
.include $ROOT/ip/majvref_bias.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})
.include $ROOT/benches/pins.spice

* Bias block with its start-up, as in the core
XSTART vdd 0 rst_n a b timer majvref_startup
XBIAS  vdd 0 a b majvref_bias

* MP2's two units carry the divider current of MN2
.save i(Vsupply) v(xbias.x)
+ @m.xbias.xmp2_0.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmp2_1.msky130_fd_pr__pfet_01v8[id]

.control
* ------------------------------------------------------------------------------
* Temperature, one start-up transient each
* ------------------------------------------------------------------------------
foreach temperature $TEMPERATURES
  option temp = $temperature
  tran 2u 2m
  let divider = abs(@m.xbias.xmp2_0.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmp2_1.msky130_fd_pr__pfet_01v8[id])
  meas tran i_mn2 avg divider from=1.9m to=2m
  meas tran supply avg i(Vsupply) from=1.9m to=2m
  meas tran v_x avg v(xbias.x) from=1.9m to=2m
  echo "bias_run $temperature $&i_mn2 $&supply $&v_x"
  destroy all
end

* ------------------------------------------------------------------------------
* Supply ends at the line temperature
* ------------------------------------------------------------------------------
* reset returns the temperature to the header's, so it is set after it
foreach supply_level 1.62 1.98
  alterparam vdd = $supply_level
  reset
  option temp = $LINE_TEMPERATURE
  tran 2u 2m
  let divider = abs(@m.xbias.xmp2_0.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmp2_1.msky130_fd_pr__pfet_01v8[id])
  meas tran i_mn2 avg divider from=1.9m to=2m
  meas tran supply avg i(Vsupply) from=1.9m to=2m
  meas tran v_x avg v(xbias.x) from=1.9m to=2m
  echo "line_run $LINE_TEMPERATURE $supply_level $&i_mn2 $&supply $&v_x"
  destroy all
end
.endc
.end
