majvref test buffer loop gain in test mode
* ------------------------------------------------------------------------------
* loop.sp   Buffer loop gain and phase margin into the pad load
* ------------------------------------------------------------------------------

.include $ROOT/ip/majvref_core.spice
.include $ROOT/ip/majvref.spice

* Supply, reset released, test mode forced on the test path, VREF selected
* first and VBOR second
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Vreset  reset_level 0 {vdd}
Vtest   test 0 {vdd}
Rtest   test test_en 1k
Vsel    select 0 0
Rsel    select test_sel 1k

* Default trim code and the reset pin, driven from the supply
.include $ROOT/benches/pins.spice

* Pad load, 100 pF unless a run sets cpad
.param cpad = 100p
.csparam vdd_level = {vdd}

* The top level without its decoder, so that the loop can be opened
XCORE vdd 0 rst_n trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref vbor rep majvref_core
XMUX  vdd 0 test_en test_sel vref vbor rep buf_in majvref_mux
XBUF  vdd 0 test_en buf_in fb pad majvref_buffer
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_vbor vbor 0 32f
Cpad  pad 0 {cpad}
Rpad  pad 0 1meg

* Loop opened for ac only: closed at dc through the inductor, driven through
* the capacitor
Lbreak pad fb 1e8
Cinject inject fb 10m
Vinject inject 0 dc 0 ac 1

.nodeset v(xcore.a)=0.3 v(xcore.b)={vdd-0.95}
+ v(vref)=0.59 v(vbor)=1.2 v(xcore.timer)={vdd}

.control
* 0 selects VREF and 1 VBOR
foreach selected 0 1
  alter vsel dc = $selected*vdd_level
  op
  let i_test_ua = -1e6*i(Vsupply)
  echo "selection $selected"
  print v(vref) v(vbor) v(pad) i_test_ua

  ac dec 20 1 100meg
  let loop_gain = -v(pad)/v(fb)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  meas ac gain_dc_db find gain_db at=1
  meas ac ugf when gain_db=0 fall=1
  meas ac phase_ugf find phase_deg at=ugf
  let ugf_khz = ugf/1000
  let phase_margin_deg = 180 + phase_ugf
  print gain_dc_db ugf_khz
  print phase_margin_deg
end
.endc
.end
