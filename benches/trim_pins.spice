* ------------------------------------------------------------------------------
* trim_pins.spice   Trim code pins through 1 kohm
* ------------------------------------------------------------------------------

* Default code 6 (0110b)
* A deck steps the code with alterparam code = N and reset, or alters the
* four sources in place, and reads the default from the vector default_code.
.param default_code = 6
.param code = {default_code}
.csparam default_code = {default_code}
Vtrim3 trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0_source 0 {vdd*(code - 2*floor(code/2))}
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k
