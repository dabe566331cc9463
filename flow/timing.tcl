# ------------------------------------------------------------------------------
# timing.tcl   Routed decoder timing at one Liberty corner
# ------------------------------------------------------------------------------

foreach name {TIMING_LIBERTY TIMING_RESULTS TIMING_SDC TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing.tcl: $name is not set"
    }
}
set results $::env(TIMING_RESULTS)

read_liberty $::env(TIMING_LIBERTY)
read_verilog [file join $results 6_final.v]
link_design majvref_unlock
read_sdc $::env(TIMING_SDC)
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Every driver must carry its extracted parasitics. A driver on no net has
# none to carry and is let through. CTS adds such a driver, a clock buffer
# with a floating output (clkload), as a dummy load that balances the tree.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found \d+ unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers} \
          $annotation -> listed partial]} {
    error "timing.tcl: cannot read the parasitic annotation report\n$annotation"
}
set unannotated {}
foreach line [split [string trim $listed] "\n"] {
    set name [string trim $line]
    set pin  [get_pins -quiet $name]
    if {[llength $pin] != 1 || [$pin net] ne "NULL"} {
        lappend unannotated $name
    }
}
if {[llength $unannotated] > 0 || $partial != 0} {
    error "timing.tcl: drivers without parasitics\n$annotation"
}

# Reports
set report [open $::env(TIMING_REPORT) w]
puts $report $annotation
close $report
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap} \
    -format full_clock_expanded >> $::env(TIMING_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(TIMING_REPORT)

# A slack of 1e30 means that nothing was timed.
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e20} {
        error "timing.tcl: no timed path (slack $slack)"
    }
}
puts [format "worst_setup_ns %.4f" $setup]
puts [format "worst_hold_ns %.4f" $hold]
