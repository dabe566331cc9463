* ------------------------------------------------------------------------------
* pins.spice   Trim and reset pins driven from the supply
* ------------------------------------------------------------------------------

.include logic_output.spice

* Logic supply
* The microcontroller's always-on logic sits on vdd after its source
* impedance, so a pin at 1 carries the supply's ripple. The copy of vdd keeps
* the logic's own current out of the supply current, and logic_ac puts an ac
* source on the pins alone. The copy is a transconductance into 1 ohm,
* because ngspice's noise analysis lost the core's flicker noise with a
* voltage-controlled voltage source here.
.param logic_ac = 0
Glogic 0 logic_supply vdd 0 1
Rlogic logic_supply 0 1
Vlogic logic logic_supply dc 0 ac {logic_ac}

* Trim code, default 6 (0110b)
* A deck steps the code with alterparam code = N and reset, or alters the
* four levels in place with logic_high, and reads the default from the vector
* default_code.
.param default_code = 6
.param code = {default_code}
.csparam default_code = {default_code}
.csparam logic_high = {vdd}
Vtrim3 trim3_level 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2_level 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1_level 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0_level 0 {vdd*(code - 2*floor(code/2))}
XTRIM3 trim3_level trim3_source logic logic_output
XTRIM2 trim2_level trim2_source logic logic_output
XTRIM1 trim1_level trim1_source logic logic_output
XTRIM0 trim0_level trim0_source logic logic_output
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* VBOR trim code, default 5 (0101b)
* Stepped with alterparam bcode = N and reset, or in place with logic_high,
* as the VREF code; the default is in the vector default_bcode.
.param default_bcode = 5
.param bcode = {default_bcode}
.csparam default_bcode = {default_bcode}
Vtrimb3 trimb3_level 0 {vdd*(floor(bcode/8) - 2*floor(bcode/16))}
Vtrimb2 trimb2_level 0 {vdd*(floor(bcode/4) - 2*floor(bcode/8))}
Vtrimb1 trimb1_level 0 {vdd*(floor(bcode/2) - 2*floor(bcode/4))}
Vtrimb0 trimb0_level 0 {vdd*(bcode - 2*floor(bcode/2))}
XTRIMB3 trimb3_level trimb3_source logic logic_output
XTRIMB2 trimb2_level trimb2_source logic logic_output
XTRIMB1 trimb1_level trimb1_source logic logic_output
XTRIMB0 trimb0_level trimb0_source logic logic_output
Rtrimb3 trimb3_source trimb3 1k
Rtrimb2 trimb2_source trimb2 1k
Rtrimb1 trimb1_source trimb1 1k
Rtrimb0 trimb0_source trimb0 1k

* Power-on reset, from the deck's reset_level waveform
XRESET reset_level reset logic logic_output
Rreset reset rst_n 1k
