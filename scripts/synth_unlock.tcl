# ------------------------------------------------------------------------------
# synth_unlock.tcl   Synthesis of the unlock decoder to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "synth_unlock.tcl: PDK_ROOT is not set"
    exit 1
}

set root    [file normalize [file join [file dirname [info script]] ..]]
set top     majvref_unlock
set rtl     [file join $root rtl $top.sv]
set out_dir [file join $root build logic]
set lib     [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                 sky130_fd_sc_hd__tt_025C_1v80.lib]

foreach f [list $rtl $lib] {
    if {![file readable $f]} {
        puts stderr "synth_unlock.tcl: cannot read $f"
        exit 1
    }
}
file mkdir $out_dir

# Cells the netlist must not use: low-power cells with extra supply pins,
# probe cells, and the kit's delay and clock-gating cells, which have no place
# in this block.
set dont_use {
    sky130_fd_sc_hd__lpflow_*
    sky130_fd_sc_hd__probe_*
    sky130_fd_sc_hd__probec_*
    sky130_fd_sc_hd__dlygate*
    sky130_fd_sc_hd__dlymetal*
    sky130_fd_sc_hd__clkdly*
    sky130_fd_sc_hd__dlclkp_*
    sky130_fd_sc_hd__sdlclkp_*
}
set dont_use_args {}
foreach c $dont_use {
    lappend dont_use_args -dont_use $c
}

# The kit's cells as black boxes, so that checks know their pin directions.
read_liberty -lib $lib
read_slang $rtl
hierarchy -check -top $top
synth -flatten -top $top

# Flip-flops first
dfflibmap -liberty $lib {*}$dont_use_args

# One clock buffer between test_clk and the flip-flops. The pin comes with
# 5 ns edges, beyond the flip-flops' 1.5 ns clock transition, and with such an
# edge mismatch lets a stage take its neighbour's new bit.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__*/CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A

# Combinational logic
abc -liberty $lib {*}$dont_use_args

# Don't-care (x) bits become 0, then every constant goes to a kit tie cell so
# that the netlist has no bare 1'b0 or 1'b1. Undriven nets that are read are
# not patched: check -assert below stops on them.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Keep only the kit cells in use, as black boxes: the JSON then carries their
# pin directions for scripts/unlock_spice.py.
hierarchy -check -top $top -purge_lib
check -assert -noinit

# Short names (_N_) for cells and nets with private names, the same in both
# outputs and so in the SPICE netlist ("yosys" because Tcl has a rename of its
# own).
yosys rename -enumerate
tee -o [file join $out_dir synth_unlock.stat] stat -liberty $lib

write_verilog -noattr -noexpr [file join $out_dir $top.v]
write_json [file join $out_dir $top.json]
