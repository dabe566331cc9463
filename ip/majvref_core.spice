* ------------------------------------------------------------------------------
* majvref_core.spice   Reference core: start-up, bias and VREF
* ------------------------------------------------------------------------------

.include majvref_startup.spice
.include majvref_bias.spice
.include majvref_vrefgen.spice

.subckt majvref_core vdd vss rst_n trim3 trim2 trim1 trim0 vref
XSTART  vdd vss rst_n a b timer                majvref_startup
XBIAS   vdd vss a b                            majvref_bias
XVREF   vdd vss b trim3 trim2 trim1 trim0 vref majvref_vrefgen
.ends majvref_core
