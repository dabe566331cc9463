majvref model comparison, the drawn core over temperature at three trim codes
* ------------------------------------------------------------------------------
* core_compare.sp   Extracted core VREF and supply current, three codes
* ------------------------------------------------------------------------------

.include $HEADER
.include $NETLIST
.include $ROOT/ip/majvref_mux.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Trim and reset pins, with the code set by alterparam for each run
.include $ROOT/benches/pins.spice

XCORE vdd 0 rst_n trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref vbor majvref_core

* Loads: the mux's open switch and the next stage's gate. The mux has its
* own supply, so Vsupply reads the core alone.
Vmux   mux_supply 0 pwl(0 0 100u {vdd})
Rtest  test_en 0 1k
XMUX   mux_supply 0 test_en vref buf_in majvref_mux
XLOAD  0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADB  0 vbor 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vref) i(Vsupply)

.control
* One start-up transient at each code and temperature. A code step within
* one run would leave the divider recovering for over a millisecond at the
* lowest currents.
foreach trim_code $CODES
  alterparam code = $trim_code
  reset
  foreach temperature $TEMPERATURES
    option temp = $temperature
    tran 2u 2m
    meas tran vref_end avg v(vref) from=1.9m to=2m
    meas tran supply_end avg i(Vsupply) from=1.9m to=2m
    echo "core_run $temperature $trim_code $&vref_end $&supply_end"
    destroy all
  end
end
.endc
.end
