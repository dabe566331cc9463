majvref output impedance near dc and VREF under a 1 nA load
* ------------------------------------------------------------------------------
* output.sp   Output resistance and load regulation of vref
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and reset: dc values for the operating point and the ac sweep, ramps
* for the start-up transients
Vsupply supply 0 dc {vdd} ac 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 dc {vdd} pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

* Test current into vref for the impedance, and the dc load out of it
.param load = 0
Itest 0    vref dc 0 ac 1
Iload vref 0    dc {load}

* The nodeset steers the operating point away from the core's zero-current
* solution, and the start-up check below decides whether it got there.
.nodeset v(xdut.xcore.a)=0.3 v(xdut.xcore.b)={vdd-0.95} v(vref)=0.59
+ v(xdut.xcore.timer)={vdd}
.option itl1=2000

.save v(vref) i(Vsupply)

.control
* ------------------------------------------------------------------------------
* Start-up from a dead supply, unloaded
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
* Output impedance
* ------------------------------------------------------------------------------
ac dec 10 0.1 10
let impedance_ohm = mag(v(vref))
meas ac rout_ohm find impedance_ohm at=1
if op1.vref_diff_pct < 2 & op1.supply_diff_pct < 2
  set wr_singlescale
  set wr_vecnames
  option numdgt=15
  wrdata impedance.txt impedance_ohm
  let rout_mohm = 1e-6*rout_ohm
  print rout_mohm
else
  echo "operating point is not the running core: no output impedance"
end

* ------------------------------------------------------------------------------
* Start-up again with 1 nA out of vref
* ------------------------------------------------------------------------------
alterparam load = 1n
reset
tran 2u 2m
meas tran vref_loaded avg v(vref) from=1.9m to=2m
let load_shift_mv = 1e3*(vref_loaded - tran1.vref_settled)
print load_shift_mv

set wr_singlescale
set wr_vecnames
option numdgt=15
setplot new
let load_a = vector(2)*1n
let vref_v = vector(2)
let vref_v[0] = tran1.vref_settled
let vref_v[1] = tran2.vref_loaded
setscale load_a
wrdata load.txt vref_v
.endc
.end
