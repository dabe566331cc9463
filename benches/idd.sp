majvref supply current in normal mode
* ------------------------------------------------------------------------------
* idd.sp   Supply current, normal mode, test path off
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset 0 pwl(0 0 100u 0 {100u+5n} {vdd})
Rreset  reset rst_n 1k

* Trim code 4, idle test pins, device under test and loads
.include $ROOT/benches/fixture.spice

.save v(vref) i(Vsupply)
.tran 0.2u 1.5m

.control
run
meas tran supply_avg avg i(Vsupply) from=1.3m to=1.5m
let idd_na = -1e9*supply_avg
print idd_na
.endc
.end
