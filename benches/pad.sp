majvref pad against internal VREF and VBOR through test-mode entry and exit
* ------------------------------------------------------------------------------
* pad.sp   Pad error, settling and output disturbance in test mode
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Key 8'hCA from 1.000 ms, key 8'h95 from 1.160 ms, one more bit at 1.330 ms
.include $ROOT/benches/key.spice

* Trim code, device under test and loads
.include $ROOT/benches/fixture.spice

.save v(vref) v(vbor) v(pad) v(xdut.test_en)

* trtol=1 tightens the step control so that settle_us stays within 0.5 us
* of a run with a 50 ns maximum step, and lets the key's ten segments an
* edge shift the key in correctly. The segment corners are breakpoints and
* keep their own short steps. The maximum step is 2 us, because at 10 us and
* at 5 us the solver settled a decoder flip-flop, whose inner nodes have no
* capacitance in the kit's netlists, in its other state between clock edges
* at ff_hot. KLU gives the same figures for less CPU time.
.option trtol=1 klu

.control
* The first run enters at the default codes with 8'hCA, leaves for VBOR with
* 8'h95, whose first bit ends the VREF mode, and leaves VBOR's with one more
* bit. The second enters and leaves VREF's mode at code 0, the weakest VREF
* branch, and stops 2.5 us after the first bit of 8'h95 has ended it. The trim levels are
* altered in place, because alterparam needs a reset, which parses the whole
* deck and the kit's models again.
foreach code $&default_code 0
  if $code ne $&default_code
    alter vtrim3 dc = logic_high*(floor($code/8) - 2*floor($code/16))
    alter vtrim2 dc = logic_high*(floor($code/4) - 2*floor($code/8))
    alter vtrim1 dc = logic_high*(floor($code/2) - 2*floor($code/4))
    alter vtrim0 dc = logic_high*($code - 2*floor($code/2))
    tran 0.1u 1.1625m 0 2u
  else
    tran 0.1u 1.36m 0 2u
  end
  echo "trim code $code"

  * VREF entry is the rise of test_en on the eighth clock edge, at 1.007 ms.
  meas tran t_entry when v(xdut.test_en)=0.9 rise=1
  meas tran vref_before avg v(vref) from=1.0062m to=1.0069m
  meas tran vbor_before avg v(vbor) from=1.0062m to=1.0069m
  meas tran pad_end avg v(pad) from=1.15m to=1.16m
  let pad_error_mv = 1000*abs(pad_end - vref_before)
  let band = abs(v(pad) - vref_before) - 3m
  meas tran t_settled when band=0 cross=last from=1.0m to=1.16m
  let settle_us = 1e6*(t_settled - t_entry)
  print vref_before pad_end
  print pad_error_mv
  print settle_us

  * VBOR entry is the second rise of test_en, at 1.167 ms. VBOR is read
  * against its level before the first entry, because VREF's exit 7 us
  * earlier may still be fading.
  if $code eq $&default_code
    meas tran t_entry_vbor when v(xdut.test_en)=0.9 rise=2
    meas tran vbor_pad_end avg v(pad) from=1.32m to=1.33m
    let vbor_pad_error_mv = 1000*abs(vbor_pad_end - vbor_before)
    let band_vbor = abs(v(pad) - vbor_before) - 3m
    meas tran t_settled_vbor when band_vbor=0 cross=last from=1.167m to=1.33m
    let vbor_settle_us = 1e6*(t_settled_vbor - t_entry_vbor)
    print vbor_before vbor_pad_end
    print vbor_pad_error_mv
    print vbor_settle_us
  end

  * Each output against its level before the first entry, to the run's end
  meas tran vref_high max v(vref) from=1.007m
  meas tran vref_low  min v(vref) from=1.007m
  meas tran vbor_high max v(vbor) from=1.007m
  meas tran vbor_low  min v(vbor) from=1.007m
  let vref_rise = vref_high - vref_before
  let vref_fall = vref_before - vref_low
  let vref_disturbance_pct = 50*(vref_rise + vref_fall + abs(vref_rise - vref_fall))/vref_before
  let vbor_rise = vbor_high - vbor_before
  let vbor_fall = vbor_before - vbor_low
  let vbor_disturbance_pct = 50*(vbor_rise + vbor_fall + abs(vbor_rise - vbor_fall))/vbor_before
  let entry_disturbance_pct = (vref_disturbance_pct + vbor_disturbance_pct + abs(vref_disturbance_pct - vbor_disturbance_pct))/2
  print vref_disturbance_pct vbor_disturbance_pct
  print entry_disturbance_pct
end
.endc
.end
