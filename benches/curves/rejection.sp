majvref supply rejection of VREF and VBOR against frequency, 1 Hz to 10 MHz, pins on the supply and quiet
* ------------------------------------------------------------------------------
* rejection.sp   Supply rejection curve through a 10 ohm source
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and reset: dc values for the operating point and the ac sweep, ramps
* for the start-up transient that checks that operating point
Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 dc {vdd} pwl(0 0 100u 0 {100u+5n} {vdd})

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

* The nodeset steers the operating point away from the core's zero-current
* solution, and the start-up check below decides whether it got there.
.nodeset v(xdut.xcore.a)=0.3 v(xdut.xcore.b)={vdd-0.95} v(vref)=0.59 v(vbor)=1.2
+ v(xdut.xcore.timer)={vdd}
.option itl1=2000

.save v(vref) v(vbor) i(Vsupply)

.control
* ------------------------------------------------------------------------------
* Start-up from a dead supply
* ------------------------------------------------------------------------------
tran 2u 2m
meas tran vref_settled avg v(vref) from=1.9m to=2m
meas tran vbor_settled avg v(vbor) from=1.9m to=2m
meas tran supply_settled avg i(Vsupply) from=1.9m to=2m

* ------------------------------------------------------------------------------
* Operating point against the settled transient
* ------------------------------------------------------------------------------
op
let vref_op = v(vref)
let vbor_op = v(vbor)
let supply_op = i(Vsupply)
let vref_settled = tran1.vref_settled
let vbor_settled = tran1.vbor_settled
let supply_settled = tran1.supply_settled
let vref_diff_pct = 100*abs(vref_op - vref_settled)/abs(vref_settled)
let vbor_diff_pct = 100*abs(vbor_op - vbor_settled)/abs(vbor_settled)
let supply_diff_pct = 100*abs(supply_op - supply_settled)/abs(supply_settled)
print vref_op vref_settled vref_diff_pct
print vbor_op vbor_settled vbor_diff_pct
print supply_diff_pct

* ------------------------------------------------------------------------------
* Rejection curves
* ------------------------------------------------------------------------------
* The trim and reset pins carry the supply's ripple in the first sweep. The
* second puts the ripple on the pins alone, and the difference of the two is
* the rejection with the pins on a quiet source. The curves are written only
* when the operating point is the running core, so a run on the zero-current
* solution leaves no file behind.
ac dec 20 1 10meg
alter @vsupply[acmag] = 0
alter @vlogic[acmag] = 1
ac dec 20 1 10meg
let rejection_db = -db(ac1.v(vref))
let rejection_quiet_db = -db(ac1.v(vref) - v(vref))
let vbor_rejection_db = -db(ac1.v(vbor))
let vbor_rejection_quiet_db = -db(ac1.v(vbor) - v(vbor))
meas ac rejection_100_db find rejection_db at=100
meas ac rejection_1k_db find rejection_db at=1k
meas ac least_db min rejection_db from=10 to=10meg
meas ac least_quiet_db min rejection_quiet_db from=10 to=10meg
meas ac vbor_rejection_100_db find vbor_rejection_db at=100
meas ac vbor_least_db min vbor_rejection_db from=10 to=10meg
if op1.vref_diff_pct < 2 & op1.vbor_diff_pct < 2 & op1.supply_diff_pct < 2
  set wr_singlescale
  set wr_vecnames
  option numdgt=15
  wrdata rejection.txt rejection_db rejection_quiet_db vbor_rejection_db vbor_rejection_quiet_db
  print rejection_100_db rejection_1k_db least_db least_quiet_db
  print vbor_rejection_100_db vbor_least_db
else
  echo "operating point is not the running core: no rejection curve"
end
.endc
.end
