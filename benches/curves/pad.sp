majvref pad and VREF around test-mode entry
* ------------------------------------------------------------------------------
* pad.sp   Pad and VREF waveforms at test-mode entry
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Key 8'hCA from 1.000 ms, and the pad bench's later key and bit after the end
.include $ROOT/benches/key.spice

* Trim code, device under test and loads
.include $ROOT/benches/fixture.spice

.save v(vref) v(pad) v(xdut.test_en)

* Step control as in benches/pad.sp, which holds settle_us within 0.5 us of a
* run with a 50 ns maximum step.
.option trtol=1 klu
.tran 0.1u 1.16m 0 2u

.control
run

* Entry and settling as benches/pad.sp measures them
meas tran t_entry when v(xdut.test_en)=0.9 rise=1
meas tran vref_before avg v(vref) from=1.0062m to=1.0069m
let band = abs(v(pad) - vref_before) - 3m
meas tran t_settled when band=0 cross=last from=1.0m to=1.16m
let settle_us = 1e6*(t_settled - t_entry)
print settle_us

* ------------------------------------------------------------------------------
* Waveforms
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
option numdgt=15
let test_en_v = v(xdut.test_en)
let vref_v = v(vref)
let pad_v = v(pad)
wrdata pad.txt test_en_v vref_v pad_v
.endc
.end
