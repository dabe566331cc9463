majvref model comparison, the Verilog-A model over temperature at three trim codes
* ------------------------------------------------------------------------------
* model_compare.sp   Fitted model VREF and supply current, three codes
* ------------------------------------------------------------------------------

.control
pre_osdi majvref.osdi
.endc

.include $HEADER
.include model_card.spice

Vsupply vdd 0 {vdd}

* Trim code, set by alterparam for each run
.param code = 0
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}
Etrim3 trim3 0 vdd 0 {bit(code, 3)}
Etrim2 trim2 0 vdd 0 {bit(code, 2)}
Etrim1 trim1 0 vdd 0 {bit(code, 1)}
Etrim0 trim0 0 vdd 0 {bit(code, 0)}

NMODEL vdd 0 trim3 trim2 trim1 trim0 vref majvref_fitted

* Load: the next stage's gate
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
foreach trim_code $CODES
  alterparam code = $trim_code
  reset
  foreach temperature $TEMPERATURES
    option temp = $temperature
    op
    let vref_end = v(vref)
    let supply_end = i(Vsupply)
    echo "model_run $temperature $trim_code $&vref_end $&supply_end"
    destroy all
  end
end
.endc
.end
