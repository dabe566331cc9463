majvref pad against internal VREF after test-mode entry
* ------------------------------------------------------------------------------
* pad.sp   Pad error and settling after test-mode entry
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Key 8'hCA, rising clock edges at 1.000 to 1.007 ms
.include $ROOT/benches/key.spice

* Trim code, device under test and loads
.include $ROOT/benches/fixture.spice

.save v(vref) v(pad) v(xdut.test_en)

* A 10 us maximum step keeps the wait before the key cheap. trtol=1
* tightens the step control so that settle_us stays within 0.5 us of a run
* with a 50 ns maximum step, and lets the key's ten segments an edge shift
* the key in correctly. The segment corners are breakpoints and keep their
* own short steps. KLU gives the same figures for less CPU time.
.option trtol=1 klu
.tran 0.1u 1.16m 0 10u

.control
* Entry at the default code, then at code 0, the weakest VREF branch
* The trim levels are altered in place, because alterparam needs a reset,
* which parses the whole deck and the kit's models again.
foreach code $&default_code 0
  if $code ne $&default_code
    alter vtrim3 dc = logic_high*(floor($code/8) - 2*floor($code/16))
    alter vtrim2 dc = logic_high*(floor($code/4) - 2*floor($code/8))
    alter vtrim1 dc = logic_high*(floor($code/2) - 2*floor($code/4))
    alter vtrim0 dc = logic_high*($code - 2*floor($code/2))
  end
  run
  echo "trim code $code"
  * Entry is the rise of test_en on the eighth clock edge, at 1.007 ms.
  meas tran t_entry when v(xdut.test_en)=0.9 rise=1
  meas tran vref_before avg v(vref) from=1.0062m to=1.0069m
  meas tran pad_end avg v(pad) from=1.15m to=1.16m
  let pad_error_mv = 1000*abs(pad_end - vref_before)
  let band = abs(v(pad) - vref_before) - 3m
  meas tran t_settled when band=0 cross=last from=1.0m to=1.16m
  let settle_us = 1e6*(t_settled - t_entry)
  print vref_before pad_end
  print pad_error_mv
  print settle_us
end
.endc
.end
