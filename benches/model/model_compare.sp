majvref model comparison, the Verilog-A model over temperature at pairs of trim codes
* ------------------------------------------------------------------------------
* model_compare.sp   Fitted model VREF, VBOR and supply current, code pairs
* ------------------------------------------------------------------------------

.control
pre_osdi majvref.osdi
.endc

.include $HEADER
.include model_card.spice

Vsupply vdd 0 {vdd}

* Trim codes, set by alterparam for each run
.param code = 0
.param bcode = 0
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}
Etrim3 trim3 0 vdd 0 {bit(code, 3)}
Etrim2 trim2 0 vdd 0 {bit(code, 2)}
Etrim1 trim1 0 vdd 0 {bit(code, 1)}
Etrim0 trim0 0 vdd 0 {bit(code, 0)}
Etrimb3 trimb3 0 vdd 0 {bit(bcode, 3)}
Etrimb2 trimb2 0 vdd 0 {bit(bcode, 2)}
Etrimb1 trimb1 0 vdd 0 {bit(bcode, 1)}
Etrimb0 trimb0 0 vdd 0 {bit(bcode, 0)}

NMODEL vdd 0 trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref vbor majvref_fitted

* Loads: the next stage's gates
XLOAD  0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_vbor vbor 0 32f

.control
* Each VREF code runs with the VBOR code of the same place in its list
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
    op
    let vref_end = v(vref)
    let vbor_end = v(vbor)
    let supply_end = i(Vsupply)
    echo "model_run $temperature $trim_code $&bor_code $&vref_end $&vbor_end $&supply_end"
    destroy all
  end
  let const.index = const.index + 1
end
.endc
.end
