* ------------------------------------------------------------------------------
* majvref.spice   Top level: core, test path and unlock decoder
* ------------------------------------------------------------------------------

* majvref_core is the leaf that sign-off lists, so it is included by the
* testbench beside this file and not from here.
.include majvref_mux.spice
.include majvref_buffer.spice
.include ../build/logic/majvref_unlock.spice

.subckt majvref vdd vss vref vbor trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 rst_n test_clk
+ test_data pad
XCORE   vdd vss rst_n trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref vbor rep
+       majvref_core
XUNLOCK vdd vss test_clk test_data rst_n test_en test_sel
+       majvref_unlock
XMUX    vdd vss test_en test_sel vref vbor rep buf_in  majvref_mux
XBUF    vdd vss test_en buf_in pad pad              majvref_buffer

* Estimated wire loads
Cwire_vref     vref     vss 30f
Cwire_vbor     vbor     vss 30f
Cwire_test_en  test_en  vss 20f
Cwire_test_sel test_sel vss 20f
Cwire_buf_in   buf_in   vss 10f
Cwire_rep      rep      vss 20f
Cwire_pad      pad      vss 50f
.ends majvref
