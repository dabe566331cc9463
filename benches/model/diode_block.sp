majvref model fit, output diode MP4 against current and temperature
* ------------------------------------------------------------------------------
* diode_block.sp   MP4's source-gate voltage from a forced current
* ------------------------------------------------------------------------------

.include $HEADER
.include $ROOT/ip/majvref_vrefgen.spice

* The mirror gate is tied to vdd and every trim pin is low, so MP4 alone
* carries the forced current.
Vsupply vdd 0 {vdd}
XVREF vdd 0 vdd 0 0 0 0 vref majvref_vrefgen
Iforce 0 vref dc 10n

.control
* At each temperature the current spans the trim codes' range about the
* divider current that the bias block gave there.
setplot const
compose divider_at values $DIVIDER_CURRENTS
let index = 0
foreach temperature $TEMPERATURES
  option temp = $temperature
  foreach factor $FACTORS
    let current = const.divider_at[const.index]*$factor
    alter Iforce dc = $&current
    op
    let v_sg = v(vref)
    echo "diode_run $temperature $&current $&v_sg"
  end
  let const.index = const.index + 1
end
.endc
.end
