majvref start-up after a supply ramp, with reset held, and after a dip
* ------------------------------------------------------------------------------
* startup.sp   Start-up time after a ramp, a held reset and a dip
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Gear integration keeps the supply current free of trapezoidal ringing, which
* its 1 % band would otherwise catch.
.option method=gear

* ------------------------------------------------------------------------------
* Supply and reset
* ------------------------------------------------------------------------------
* 100 us ramp, rst_n released at t_release, then a dip to 0.6 V for 50 us at
* t_dip with rst_n low through it
.param t_release = 100u
.param t_dip     = 2m
Vsupply supply 0 pwl(0 0 100u {vdd} {t_dip} {vdd} {t_dip+1u} 0.6 {t_dip+51u} 0.6 {t_dip+52u} {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd} {t_dip} {vdd} {t_dip+5n} 0 {t_dip+62u} 0 {t_dip+62u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

.save v(vref) v(vbor) v(vdd) i(Vsupply) v(xdut.xcore.timer)

.control
* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* Run 1 releases rst_n with the ramp and dips the supply at 2 ms. Run 2 holds
* rst_n low until 2 ms after the ramp. Each case has a window for VREF, a
* window for the supply current, ending before any later reset edge, and the
* instant its time counts from (the dip counts from the supply's return).
*                          ramp dip    held
compose case_run   values 1    1      2
compose vref_start values 0    2m     0
compose vref_stop  values 2m   4m     2.5m
compose idd_stop   values 2m   4m     2.09m
compose origin     values 0    2.051m 0

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* A case settles at the later of VREF entering 1 % of its end value for good
* and the supply current entering 1 % of its end value for good. The second
* holds only once the kick and the timer charge have stopped. A kick that
* never releases also leaves a steady supply current, so the timer must end
* within 0.2 V of vdd or the case gives no value. VBOR's own time is the
* instant it enters 1 % of its end value for good. Both trims run at their
* default codes and then at code 0.
foreach code $&default_code 0
  let bor_code = 0
  if $code = $&default_code
    let bor_code = default_bcode
  end
  alterparam code = $code
  alterparam bcode = $&bor_code
  foreach run 1 2
    if $run = 1
      alterparam t_release = 100u
      alterparam t_dip = 2m
      reset
      tran 2u 4m
    else
      alterparam t_release = 2.1m
      alterparam t_dip = 10m
      reset
      tran 2u 2.5m
    end

    let index = 0
    while index < 3
      if case_run[index] = $run
        let start = vref_start[index]
        let stop = vref_stop[index]
        let stop_idd = idd_stop[index]
        let end_from = stop - 100u
        let end_from_idd = stop_idd - 100u
        meas tran vref_end avg v(vref) from=$&end_from to=$&stop
        meas tran supply_end avg i(Vsupply) from=$&end_from_idd to=$&stop_idd
        meas tran timer_end avg v(xdut.xcore.timer) from=$&end_from_idd to=$&stop_idd
        meas tran vdd_end avg v(vdd) from=$&end_from_idd to=$&stop_idd

        meas tran vbor_end avg v(vbor) from=$&end_from to=$&stop
        let vref_out = abs(v(vref) - vref_end) gt 0.01*abs(vref_end)
        let vbor_out = abs(v(vbor) - vbor_end) gt 0.01*abs(vbor_end)
        let t_vbor = maximum(time*vbor_out*(time ge start)*(time le stop))
        let supply_out = abs(i(Vsupply) - supply_end) gt 0.01*abs(supply_end)
        let t_vref = maximum(time*vref_out*(time ge start)*(time le stop))
        let t_supply = maximum(time*supply_out*(time ge start)*(time le stop_idd))
        let settle_us = 1e6*(t_vref - origin[index])
        if t_supply > t_vref
          let settle_us = 1e6*(t_supply - origin[index])
        end
        let idd_end_na = -1e9*supply_end
        echo "code $code case $&index: VREF $&vref_end V, VBOR $&vbor_end V at code $&bor_code, supply $&idd_end_na nA"
        if vdd_end - timer_end < 0.2
          let vbor_settle_us = 1e6*(t_vbor - origin[index])
          print settle_us
          print vbor_settle_us
        else
          echo "kick not released: timer $&timer_end V against vdd $&vdd_end V, no start-up time"
        end
      end
      let index = index + 1
    end
  end
end
.endc
.end
