majvref start-up after a supply ramp and after a dip
* ------------------------------------------------------------------------------
* startup.sp   Start-up time after a ramp and after a dip
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* ------------------------------------------------------------------------------
* Supply: 100 us ramp, then a dip to 0.6 V for 50 us at 2 ms
* ------------------------------------------------------------------------------
.param t_dip = 2m
Vsupply supply 0 pwl(0 0 100u {vdd} {t_dip} {vdd} {t_dip+1u} 0.6 {t_dip+51u} 0.6 {t_dip+52u} {vdd})
Rsupply supply vdd 10

* Power-on reset: low through the ramp and the dip
Vreset reset 0 pwl(0 0 100u 0 {100u+5n} {vdd} {t_dip} {vdd} {t_dip+5n} 0 {t_dip+62u} 0 {t_dip+62u+5n} {vdd})
Rreset reset rst_n 1k

* Trim code 4, idle test pins, device under test and loads
.include $ROOT/benches/fixture.spice

.save v(vref)
+ @m.xdut.xcore.xstart.xmp6.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmp1_0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmp1_1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmp1_2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmp1_3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmp2_0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmp2_1.msky130_fd_pr__pfet_01v8[id]
.tran 0.2u 4m

.control
run

* Kick against the divider current
let kick = abs(@m.xdut.xcore.xstart.xmp6.msky130_fd_pr__pfet_01v8[id])
let divider = abs(@m.xdut.xcore.xbias.xmp1_0.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xbias.xmp1_1.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xbias.xmp1_2.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xbias.xmp1_3.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xbias.xmp2_0.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xbias.xmp2_1.msky130_fd_pr__pfet_01v8[id])
let kick_excess = kick - 0.01*divider

* Ramp
meas tran vref_ramp find v(vref) at=1.99m
let band_ramp = abs(v(vref) - vref_ramp) - 0.01*vref_ramp
meas tran t_vref_ramp when band_ramp=0 cross=last from=0 to=1.99m
meas tran t_kick_ramp when kick_excess=0 cross=last from=0 to=1.99m
let settle_ramp_us = 1e6*t_vref_ramp
if t_kick_ramp > t_vref_ramp
  let settle_ramp_us = 1e6*t_kick_ramp
end

* Dip, timed from the start of the supply's return
meas tran vref_dip find v(vref) at=4m
let band_dip = abs(v(vref) - vref_dip) - 0.01*vref_dip
meas tran t_vref_dip when band_dip=0 cross=last from=2.0m to=4m
meas tran t_kick_dip when kick_excess=0 cross=last from=2.0m to=4m
let settle_dip_us = 1e6*(t_vref_dip - 2.051m)
if t_kick_dip > t_vref_dip
  let settle_dip_us = 1e6*(t_kick_dip - 2.051m)
end

let settle_us = settle_ramp_us
print settle_us
let settle_us = settle_dip_us
print settle_us
print settle_ramp_us settle_dip_us vref_ramp vref_dip
.endc
.end
