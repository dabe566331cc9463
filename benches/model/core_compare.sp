majvref model comparison, the drawn core over temperature at three pairs of trim codes
* ------------------------------------------------------------------------------
* core_compare.sp   Core VREF, VBOR and supply current, three code pairs
* ------------------------------------------------------------------------------

.include $HEADER
.include $NETLIST
.include $ROOT/ip/majvref_mux.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Trim and reset pins, with both codes set by alterparam for each run
.include $ROOT/benches/pins.spice

XCORE vdd 0 rst_n trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref vbor rep majvref_core

* Loads: the mux's open switch and the next stage's gate. The mux has its
* own supply, so Vsupply reads the core alone.
Vmux   mux_supply 0 pwl(0 0 100u {vdd})
Rtest  test_en 0 1k
Rsel   test_sel 0 1k
XMUX   mux_supply 0 test_en test_sel vref vbor rep buf_in majvref_mux
XLOAD  0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_vbor vbor 0 32f

.save v(vref) v(vbor) i(Vsupply)

.control
* One start-up transient at each pair of codes and temperature. A code step
* within one run would leave the divider recovering for over a millisecond at
* the lowest currents. The VBOR code of each run is taken from its own list by
* the run's index, so that VBOR adds no transient.
setplot const
compose bor_codes values $BOR_CODES
let index = 0
foreach trim_code $CODES
  let bor_code = const.bor_codes[const.index]
  alterparam code = $trim_code
  alterparam bcode = $&bor_code
  reset
  foreach temperature $TEMPERATURES
    option temp = $temperature
    tran 2u 2m
    meas tran vref_end avg v(vref) from=1.9m to=2m
    meas tran vbor_end avg v(vbor) from=1.9m to=2m
    meas tran vbor_before avg v(vbor) from=1.8m to=1.9m
    meas tran supply_end avg i(Vsupply) from=1.9m to=2m
    echo "core_run $temperature $trim_code $&bor_code $&vref_end $&vbor_end $&vbor_before $&supply_end"
    destroy all
  end
  let const.index = const.index + 1
end
.endc
.end
