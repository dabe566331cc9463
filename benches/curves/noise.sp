majvref output noise density on vref, 0.1 Hz to 100 kHz
* ------------------------------------------------------------------------------
* noise.sp   Output noise density at the running operating point
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and reset: dc values for the operating point and the noise sweep,
* ramps for the start-up transient that checks that operating point. The
* noise analysis aborts unless its input source has an ac value.
Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 dc {vdd} pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

* The nodeset steers the operating point away from the core's zero-current
* solution, and the start-up check below decides whether it got there.
.nodeset v(xdut.xcore.a)=0.3 v(xdut.xcore.b)={vdd-0.95} v(vref)=0.59
+ v(xdut.xcore.timer)={vdd}
.option itl1=2000

* The deck has no .save line and no KLU option, because ngspice refuses the
* noise analysis under either ("no data saved", "not (yet) supported").
.control
* ------------------------------------------------------------------------------
* Start-up from a dead supply
* ------------------------------------------------------------------------------
tran 2u 2m
meas tran vref_settled avg v(vref) from=1.9m to=2m
meas tran supply_settled avg i(Vsupply) from=1.9m to=2m

* ------------------------------------------------------------------------------
* Operating point against the settled transient
* ------------------------------------------------------------------------------
op
let vref_op = v(vref)
let supply_op = i(Vsupply)
let vref_settled = tran1.vref_settled
let supply_settled = tran1.supply_settled
let vref_diff_pct = 100*abs(vref_op - vref_settled)/abs(vref_settled)
let supply_diff_pct = 100*abs(supply_op - supply_settled)/abs(supply_settled)
print vref_op vref_settled vref_diff_pct
print supply_diff_pct

* ------------------------------------------------------------------------------
* Noise density
* ------------------------------------------------------------------------------
* Points 60 and 80 of the sweep are 100 Hz and 1 kHz.
noise v(vref) Vsupply dec 20 0.1 100k
setplot noise1
let density_v_rthz = onoise_spectrum
let density_100_nv = 1e9*density_v_rthz[60]
let density_1k_nv = 1e9*density_v_rthz[80]
if op1.vref_diff_pct < 2 & op1.supply_diff_pct < 2
  set wr_singlescale
  set wr_vecnames
  option numdgt=15
  wrdata noise.txt density_v_rthz
  print density_100_nv density_1k_nv
  setplot noise2
  let noise_total_uv = 1e6*onoise_total
  print noise_total_uv
else
  echo "operating point is not the running core: no noise curve"
end
.endc
.end
