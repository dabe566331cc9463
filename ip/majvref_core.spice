* ------------------------------------------------------------------------------
* majvref_core.spice   Reference core: start-up, bias, VREF, VBOR and trim drive
* ------------------------------------------------------------------------------

.include majvref_startup.spice
.include majvref_bias.spice
.include majvref_vrefgen.spice
.include majvref_borgen.spice
.include majvref_trimdrive.spice

.subckt majvref_core vdd vss rst_n trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref vbor rep
XSTART  vdd vss rst_n a b timer                                     majvref_startup
XBIAS   vdd vss a b                                                 majvref_bias
XDRIVE  vdd vss trim3 trim2 trim1 trim0 switch3 switch2 switch1 switch0
+       trimb3 trimb2 trimb1 trimb0 bor_gate3 bor_gate2 bor_gate1 bor_gate0 majvref_trimdrive
XVREF   vdd vss b switch3 switch2 switch1 switch0 vref              majvref_vrefgen
XBOR    vdd vss b bor_gate3 bor_gate2 bor_gate1 bor_gate0 vbor rep majvref_borgen
.ends majvref_core
