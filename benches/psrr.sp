majvref supply rejection of VREF and VBOR at 100 Hz and from 10 Hz to 10 MHz, lowest, default and highest codes, pins on the supply
* ------------------------------------------------------------------------------
* psrr.sp   Supply rejection through a 10 ohm source
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and reset: dc values for the operating point and the ac sweep, ramps
* for the start-up transient that checks that operating point. The trim and
* reset pins take their high level from vdd, so they carry its ripple.
Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 dc {vdd} pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

* The self-biased core also has a zero-current solution. The nodeset steers
* the operating point towards the working one, and the start-up check below
* decides whether it got there. The decoder's flip-flops have two solutions
* each with rst_n high. Newton's method from the nodeset leaves them at 0,
* but with the default iteration limit it gave up, and the gmin stepping
* that followed set every flip-flop to 1, which turned the test path on.
.nodeset v(xdut.xcore.a)=0.3 v(xdut.xcore.b)={vdd-0.95} v(vref)=0.59 v(vbor)=1.2
+ v(xdut.xcore.timer)={vdd}
.option itl1=2000

.save v(vref) v(vbor) i(Vsupply)

.control
* Each code is started afresh, checked and swept, and every figure is the
* worst over the lowest, default and highest codes, with the VBOR code taken
* with the VREF code. A code whose operating point is not the running core
* withholds every figure.
let settled = vector(3)
let running = 1
let psrr_100hz_worst = 1000
let psrr_1khz_worst = 1000
let psrr_wideband_worst = 1000
let pins_path_worst = -1000
let vbor_100hz_worst = 1000
let vbor_wideband_worst = 1000
foreach code 0 $&default_code 15
  let bor_code = $code
  if $code = $&default_code
    let bor_code = default_bcode
  end
  alterparam code = $code
  alterparam bcode = $&bor_code
  reset

* ------------------------------------------------------------------------------
* Start-up from a dead supply
* ------------------------------------------------------------------------------
* The transient's own operating point is taken with the ramps at 0 V, where
* every node sits at 0 V, so it owes nothing to the operating point that it
* checks. uic is not used, because ngspice then starts from the nodeset.
  tran 2u 2m
  meas tran vref_settled avg v(vref) from=1.9m to=2m
  meas tran supply_settled avg i(Vsupply) from=1.9m to=2m
  let settled[0] = vref_settled
  let settled[1] = supply_settled
  meas tran vbor_settled avg v(vbor) from=1.9m to=2m
  let settled[2] = vbor_settled

* ------------------------------------------------------------------------------
* Operating point against the settled transient
* ------------------------------------------------------------------------------
  op
  let vref_diff_pct = 100*abs(v(vref) - settled[0])/abs(settled[0])
  let supply_diff_pct = 100*abs(i(Vsupply) - settled[1])/abs(settled[1])
  let i_core_na = -1e9*i(Vsupply)
  let vref_op = v(vref)
  let vref_transient = settled[0]
  let vbor_diff_pct = 100*abs(v(vbor) - settled[2])/abs(settled[2])
  echo "code $code: VREF $&vref_op V against $&vref_transient V, core $&i_core_na nA, differences $&vref_diff_pct % and $&supply_diff_pct %"
  echo "code $code: VBOR code $&bor_code, VBOR differs from the transient by $&vbor_diff_pct %"
  if vref_diff_pct > 2 | supply_diff_pct > 2 | vbor_diff_pct > 2
    let running = 0
  end

* ------------------------------------------------------------------------------
* Rejection
* ------------------------------------------------------------------------------
  ac dec 10 10 10meg
  let rejection_db = -vdb(vref)
  meas ac at_100hz find rejection_db at=100
  meas ac at_1khz find rejection_db at=1k
  meas ac least min rejection_db from=10 to=10meg
  let least_hz = maximum(real(frequency)*(rejection_db le least + 1e-3))
  echo "code $code: $&at_100hz dB at 100 Hz, $&at_1khz dB at 1 kHz, least $&least dB at $&least_hz Hz"
  if at_100hz < psrr_100hz_worst
    let psrr_100hz_worst = at_100hz
  end
  if at_1khz < psrr_1khz_worst
    let psrr_1khz_worst = at_1khz
  end
  if least < psrr_wideband_worst
    let psrr_wideband_worst = least
  end
  let vbor_rejection_db = -vdb(vbor)
  meas ac vbor_100hz find vbor_rejection_db at=100
  meas ac vbor_least min vbor_rejection_db from=10 to=10meg
  let vbor_least_hz = maximum(real(frequency)*(vbor_rejection_db le vbor_least + 1e-3))
  echo "code $code: VBOR $&vbor_100hz dB at 100 Hz, least $&vbor_least dB at $&vbor_least_hz Hz"
  if vbor_100hz < vbor_100hz_worst
    let vbor_100hz_worst = vbor_100hz
  end
  if vbor_least < vbor_wideband_worst
    let vbor_wideband_worst = vbor_least
  end

* ------------------------------------------------------------------------------
* Path through the pins alone
* ------------------------------------------------------------------------------
* The same ripple on the trim and reset pins' logic supply, with vdd quiet,
* shows how much of the rejection those pins carry.
  alter @vsupply[acmag] = 0
  alter @vlogic[acmag] = 1
  ac dec 10 10 10meg
  let pins_gain_db = vdb(vref)
  meas ac pins_peak max pins_gain_db from=10 to=10meg
  let pins_peak_hz = maximum(real(frequency)*(pins_gain_db ge pins_peak - 1e-3))
  echo "code $code: pins-only path peaks at $&pins_peak dB at $&pins_peak_hz Hz"
  let vbor_pins_db = vdb(vbor)
  meas ac vbor_pins_peak max vbor_pins_db from=10 to=10meg
  echo "code $code: pins-only path to VBOR peaks at $&vbor_pins_peak dB"
  if pins_peak > pins_path_worst
    let pins_path_worst = pins_peak
  end
  alter @vsupply[acmag] = 1
  alter @vlogic[acmag] = 0
  destroy all
end

if running = 1
  let psrr_db = psrr_100hz_worst
  let psrr_1khz_db = psrr_1khz_worst
  let psrr_wideband_db = psrr_wideband_worst
  let pins_path_db = pins_path_worst
  let vbor_psrr_db = vbor_100hz_worst
  let vbor_psrr_wideband_db = vbor_wideband_worst
  print psrr_db psrr_1khz_db psrr_wideband_db pins_path_db
  print vbor_psrr_db vbor_psrr_wideband_db
else
  echo "operating point is not the running core: no rejection figure"
end
.endc
.end
