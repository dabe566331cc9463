majvref_core VREF drift of the core alone over 0 to 70 C
* ------------------------------------------------------------------------------
* core.sp   Core drift, box method, default trim code
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref_mux.spice

* Supply and power-on reset
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vdd 10
Vreset  reset_level 0 pwl(0 0 100u 0 {100u+5n} {vdd})

* Default trim code and the reset pin, driven from the supply
.include $ROOT/benches/pins.spice

XCORE vdd 0 rst_n trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref vbor rep majvref_core

* Loads: the mux's open switch and the next stage's gate
Rtest test_en 0 1k
Rsel  test_sel 0 1k
XMUX  vdd 0 test_en test_sel vref vbor rep buf_in majvref_mux
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_vbor vbor 0 32f

.save v(vref)

.control
* One start-up transient at each temperature, settled VREF from its end
let vref_at = vector(8)
let index = 0
foreach temperature 0 10 20 30 40 50 60 70
  option temp = $temperature
  tran 2u 2m
  meas tran vref_end avg v(vref) from=1.9m to=2m
  let vref_at[index] = vref_end
  let index = index + 1
  destroy all
end

let vref_max = maximum(vref_at)
let vref_min = minimum(vref_at)
let tc_ppm = 1e6*(vref_max - vref_min)/(mean(vref_at)*70)
print vref_at
print vref_min vref_max
print tc_ppm
.endc
.end
