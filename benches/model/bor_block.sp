majvref model fit, VBOR trim mirror against MP2 over current and temperature
* ------------------------------------------------------------------------------
* bor_block.sp   VBOR mirror legs from a forced current in MP2
* ------------------------------------------------------------------------------

.include $HEADER
.include $ROOT/ip/majvref_borgen.spice

* MP2's two units as in majvref_bias, a diode on b
Vsupply vdd 0 {vdd}
XMP2_0 b b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_1 b b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iforce b 0 dc 10n

* Every switch on, so one operating point gives each leg's current into the
* stacked diodes
XBOR vdd 0 b 0 0 0 0 vbor rep majvref_borgen

.control
* At each temperature the current spans the factors about the divider current
* that the bias block gave there, so that the narrow unit's share is seen
* against its inversion level as well as temperature.
setplot const
compose divider_at values $DIVIDER_CURRENTS
let index = 0
foreach temperature $TEMPERATURES
  option temp = $temperature
  foreach factor $FACTORS
    let current = const.divider_at[const.index]*$factor
    alter Iforce dc = $&current
    op
    * One narrow unit of the base leg
    let base = (abs(@m.xbor.xmb_0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbor.xmb_1.msky130_fd_pr__pfet_01v8[id]))/2
    let leg0 = abs(@m.xbor.xmbt0_0.msky130_fd_pr__pfet_01v8[id])
    let leg1 = abs(@m.xbor.xmbt1_0.msky130_fd_pr__pfet_01v8[id])
    let leg2 = abs(@m.xbor.xmbt2.msky130_fd_pr__pfet_01v8[id])
    let leg3 = abs(@m.xbor.xmbt3_0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbor.xmbt3_1.msky130_fd_pr__pfet_01v8[id])
    let v_bor = v(vbor)
    echo "mirror_run $temperature $&current $&base $&leg0 $&leg1 $&leg2 $&leg3 $&v_bor"
  end
  let const.index = const.index + 1
end
.endc
.end
