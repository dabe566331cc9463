majvref supply rejection at 100 Hz
* ------------------------------------------------------------------------------
* psrr.sp   Supply rejection through a 10 ohm source
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and reset: dc values for the operating point and the ac sweep, ramps
* for the start-up transient that checks that operating point
Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset 0 dc {vdd} pwl(0 0 100u 0 {100u+5n} {vdd})
Rreset  reset rst_n 1k

* Idle test pins, trim code, device under test and loads
Rclk  test_clk  0 1k
Rdata test_data 0 1k
.include $ROOT/benches/fixture.spice

* The self-biased core also has a zero-current solution. The nodeset steers
* the operating point towards the working one, and the start-up check below
* decides whether it got there.
.nodeset v(xdut.xcore.a)=0.3 v(xdut.xcore.b)={vdd-0.95} v(vref)=0.59
+ v(xdut.xcore.timer)={vdd}

.save v(vref) i(Vsupply)

.control
* ------------------------------------------------------------------------------
* Start-up from a dead supply
* ------------------------------------------------------------------------------
* The transient's own operating point is taken with the ramps at 0 V, where
* every node sits at 0 V, so it owes nothing to the operating point that it
* checks. uic is not used, because ngspice then starts from the nodeset.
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
let i_core_na = -1e9*supply_op
let i_settled_na = -1e9*supply_settled
print vref_op vref_settled vref_diff_pct
print i_core_na i_settled_na supply_diff_pct

* ------------------------------------------------------------------------------
* Rejection
* ------------------------------------------------------------------------------
ac dec 10 1 100k
meas ac vref_gain find vdb(vref) at=100
meas ac vref_gain_1k find vdb(vref) at=1k
let psrr_1k_db = -vref_gain_1k
print psrr_1k_db
if op1.vref_diff_pct < 2 & op1.supply_diff_pct < 2
  let psrr_db = -vref_gain
  print psrr_db
else
  echo "operating point is not the running core: no rejection figure"
end
.endc
.end
