# ------------------------------------------------------------------------------
# majvref_core.tcl   Drawn reference core for Magic
# ------------------------------------------------------------------------------

# Sizes
set mn1_w        16
set mn1_l        2
set mn23_w       106
set mn23_l       2
set mn23_count   10
set cascode_w    4
set cascode_l    0.5
set mp4_w        314.5
set mp4_l        0.5
set mp4_count    2
set unit_w       4
set unit_l       8
set narrow_w     1
set cap_side     10
set comp_side    14
set bor_fingers  8
set bor_cap_side 7

# Finger limits
# MN fingers are kept short enough that no n-diffusion lies 15 um from a tap
# (LU.2), which the two rows' rings then provide.
set mn_finger_max  27
# MP4's limit gives 34 fingers of 18.5 um, the fingers that the schematic lists.
set mp4_finger_max 19

# Mirror units, at the unit's length and either its width or the narrow width
# of VBOR's units. A row holds units of one width, and its end columns and the
# ring row beside it are dummies of that width.
# kind     drain  gate  source  width
set unit_kinds {
    mp1    a      b     vdd     4
    mp2    b      b     vdd     4
    mp3    vref   b     vdd     4
    leg0a  d0     b     m0      4
    leg0b  m0     b     vdd     4
    leg1   d1     b     vdd     4
    leg2   d2     b     vdd     4
    leg3   d3     b     vdd     4
    mp5    timer  b     vdd     4
    dummy  vdd    vdd   vdd     4
    bor    vbor   b     vdd     1
    bleg0a bd0    b     bm02    1
    bleg0b bm02   b     bm01    1
    bleg0c bm01   b     bm00    1
    bleg0d bm00   b     vdd     1
    bleg1a bd1    b     bm10    1
    bleg1b bm10   b     vdd     1
    bleg2  bd2    b     vdd     1
    bleg3  bd3    b     vdd     1
    brep   rep    b     vdd     1
    ndummy vdd    vdd   vdd     1
}

# Track order in each row of the array, bottom to top, with empty places (-).
# b, m0, timer and an off trim leg's drain follow vdd at high frequency, and
# the tracks run the width of the array. Each bundle ends in nets that follow
# vdd, because the b gate tracks of its own row and of the row below lie
# beside its ends, and b's wiring must follow vdd too, but not the timer's.
# Each leg's drain lies between two tracks of its own inverted pin, which is
# vss while the leg is on and the drain is vref, and vdd while the leg is off
# and the drain follows vdd. A still neighbour of an off leg's drain loads b
# through the leg's channel. The last row has room for one shield between its
# two legs' drains, so that one is vss. vss shields keep a and vref from the
# legs' drains, because a leg's drain moves by about 1 V when its leg switches
# and a is the divider's slow gate node.
# The two narrow rows above hold VBOR's mirror. Each VBOR leg's drain lies
# between two tracks of its own switch gate, which is vss while the leg is on
# and vdd while it is off, and vbor lies between vss shields. The series
# nodes bm00 to bm10 follow vdd and end the bundles beside the b gate tracks.
# The lower narrow row's second track is vdd, over the n-tap strip that keeps
# the middle rows within 15 um of a tap (LU.3). rep, the test mux's mirror
# unit, swings by about 1 V at each test-mode entry, so its track lies
# between bm00 and bm01 and not at a bundle's end beside b.
set mirror_tracks {
    {vdd m0 vss vref a vss trim3_b d3 trim3_b vdd vdd b}
    {vdd timer vss a vss trim2_b d2 trim2_b trim1_b d1 trim1_b vdd}
    {vdd vss vref a vss trim3_b d3 vss d0 trim0_b m0 b}
    {vdd vdd bor_gate2 bd2 bor_gate2 bor_gate3 bd3 bor_gate3 vss vbor vss vdd}
    {vdd bm00 rep bm01 bor_gate0 bd0 bor_gate0 bor_gate1 bd1 bor_gate1 bm10 bm02}
}

# Point symmetric about leg1, the one unit that can sit at the centre. MP5 is
# at the end nearest the spine, to keep the timer net short. VBOR's base
# units and leg 3 sit either side of leg 2 at the centre of the lower narrow
# row, and legs 0 and 1 share that centroid in the upper narrow row, about
# the rep unit at its centre.
set mirror_map {
    {mp1    mp3    leg3   leg0b  leg3   mp3    mp2}
    {dummy  mp1    leg2   leg1   leg2   mp1    mp5}
    {mp2    mp3    leg3   leg0a  leg3   mp3    mp1}
    {ndummy bleg3  bor    bleg2  bor    bleg3  ndummy}
    {bleg0d bleg1b bleg0c brep   bleg0b bleg1a bleg0a}
}

# Start-up, core sense and trim switches, VBOR's switches first in the row's
# n-well, and the timer devices nearest the spine. A vss shield stub keeps
# bd3's stub from MP7's rst_b stub, which runs down past every lower track.
# name  type               w     l    fingers  wiring    left      right   gate
set startup_devices {
    MN6   nfet_01v8        0.42  0.5  1        parallel  rst_b     vss     rst_n
    MN7   nfet_01v8_lvt    0.42  1    1        parallel  disarm    vss     stop
    MNI   nfet_01v8        0.42  0.5  1        parallel  stop      vss     run
    MNR   nfet_01v8_lvt    4     2    1        parallel  sense     vss     a
    MNT   nfet_01v8        1     0.5  1        parallel  run       sense   timer
    MS0   nfet_01v8        0.42  0.5  1        parallel  vref      d0      switch0
    MS1   nfet_01v8        0.42  0.5  1        parallel  vref      d1      switch1
    MS2   nfet_01v8        0.42  0.5  1        parallel  vref      d2      switch2
    MS3   nfet_01v8        0.42  0.5  1        parallel  vref      d3      switch3
    MN4   nfet_01v8        4     4    1        parallel  vss       vss     timer
    MN5   nfet_01v8_lvt    0.42  1    1        parallel  timer     disarm  rst_b
    MSB0  pfet_01v8        1     0.5  1        parallel  vbor      bd0     bor_gate0
    MSB1  pfet_01v8        1     0.5  1        parallel  vbor      bd1     bor_gate1
    MSB2  pfet_01v8        1     0.5  1        parallel  vbor      bd2     bor_gate2
    MSB3  pfet_01v8        1     0.5  1        parallel  vbor      bd3     bor_gate3
    -     shield           1     0    0        parallel  vss       vss     vss
    MP7   pfet_01v8        0.42  0.5  1        parallel  rst_b     vdd     rst_n
    MPI   pfet_01v8        0.42  0.5  1        parallel  stop      vdd     run
    MPR   pfet_01v8        4     2    1        parallel  run       vdd     b
    MPK   pfet_01v8        0.42  4    1        parallel  run       vdd     timer
    MP6   pfet_01v8        0.42  4    1        parallel  a         vdd     timer
}

# Trim drivers at the top edge, where the pins come in. The rail filter's
# fingers are one series chain, joined at its ends only.
# name  type               w     l    fingers  wiring    left      right   gate
set filter_devices {
    MPF   pfet_01v8        0.42  16   6        series    vdd       rail    vss
}
set driver_devices {
    MNF   nfet_01v8        10    10   6        parallel  vss       vss     rail
    MNA0  nfet_01v8        0.42  0.5  1        parallel  trim0_b   vss     trim0
    MNB0  nfet_01v8        0.42  0.5  1        parallel  switch0   vss     trim0_b
    MNA1  nfet_01v8        0.42  0.5  1        parallel  trim1_b   vss     trim1
    MNB1  nfet_01v8        0.42  0.5  1        parallel  switch1   vss     trim1_b
    MNA2  nfet_01v8        0.42  0.5  1        parallel  trim2_b   vss     trim2
    MNB2  nfet_01v8        0.42  0.5  1        parallel  switch2   vss     trim2_b
    MNA3  nfet_01v8        0.42  0.5  1        parallel  trim3_b   vss     trim3
    MNB3  nfet_01v8        0.42  0.5  1        parallel  switch3   vss     trim3_b
    MNC0  nfet_01v8        0.42  0.5  1        parallel  bor_gate0 vss     trimb0
    MNC1  nfet_01v8        0.42  0.5  1        parallel  bor_gate1 vss     trimb1
    MNC2  nfet_01v8        0.42  0.5  1        parallel  bor_gate2 vss     trimb2
    MNC3  nfet_01v8        0.42  0.5  1        parallel  bor_gate3 vss     trimb3
    MPA0  pfet_01v8        0.42  0.5  1        parallel  trim0_b   vdd     trim0
    MPB0  pfet_01v8        0.42  0.5  1        parallel  switch0   rail    trim0_b
    MPA1  pfet_01v8        0.42  0.5  1        parallel  trim1_b   vdd     trim1
    MPB1  pfet_01v8        0.42  0.5  1        parallel  switch1   rail    trim1_b
    MPA2  pfet_01v8        0.42  0.5  1        parallel  trim2_b   vdd     trim2
    MPB2  pfet_01v8        0.42  0.5  1        parallel  switch2   rail    trim2_b
    MPA3  pfet_01v8        0.42  0.5  1        parallel  trim3_b   vdd     trim3
    MPB3  pfet_01v8        0.42  0.5  1        parallel  switch3   rail    trim3_b
    MPC0  pfet_01v8        0.42  0.5  1        parallel  bor_gate0 vdd     trimb0
    MPC1  pfet_01v8        0.42  0.5  1        parallel  bor_gate1 vdd     trimb1
    MPC2  pfet_01v8        0.42  0.5  1        parallel  bor_gate2 vdd     trimb2
    MPC3  pfet_01v8        0.42  0.5  1        parallel  bor_gate3 vdd     trimb3
}

# Spine order, left to right
# Nets that follow vdd at high frequency sit left. Each leg's drain lies
# between straps of its own inverted pin, as in the mirror array. A net named
# more than once gets a shield strap at each earlier place, tied to every
# track of its own that passes under it. The divider's gates lie between stop
# and vss, away from every leg's drain. VBOR's series nodes follow vdd beside
# b, its legs' drains lie between straps of their own switch gates, and vbor
# lies right of vref between vss shields, so that no vref track passes under
# a VBOR strap. mid, the diodes' joint, ends the spine beside vss.
set spine_nets {
    vdd b bm00 bm01 bm02 bm10 rep run sense m0 timer disarm rst_n rst_b
    switch0 switch1 switch2 switch3
    vss trim0_b d0 trim0_b trim1_b d1 trim1_b trim2_b d2 trim2_b trim3_b d3 trim3_b
    vss bor_gate0 bd0 bor_gate0 bor_gate1 bd1 bor_gate1 bor_gate2 bd2 bor_gate2
    bor_gate3 bd3 bor_gate3
    vss stop y a x vss vref vss vbor vss mid
}

# The pins and the drivers' rail are strapped at the cell's left edge, so
# that no pin track reaches the spine.
set edge_nets {trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 rail}
set ports {vdd vss rst_n trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vref vbor rep}

# Inner nets are labelled with their flattened schematic names, so the benches
# still find them when a planted fault breaks the match.
set probes {a a b b x xbias_x timer timer run xstart_run stop xstart_stop rail xdrive_rail mid xbor_mid}

# Rules in use
set track_pitch  0.5
set track_width  0.3
set strap_pitch  1.0
set strap_width  0.4
set ring_margin  0.8
set block_gap    2.0

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc device {name type x y args} {
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0
    set cell [instance list celldef $name]
    delete
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# Track bookkeeping: each track is a net at a height, and collects the places
# where a via lands on it.
set tracks [dict create]

proc on_track {net y x} {
    global tracks
    dict lappend tracks "$net [grid $y]" $x
}

# Metal1 from a terminal to its track, then via1. The pad is longer than the
# via along the terminal, as via.5a asks.
proc attach {net x y0 y1 track_y {along_x 0}} {
    if {$track_y < $y0 + 0.16} {
        rect metal1 [expr {$x - 0.13}] $track_y [expr {$x + 0.13}] [expr {$y0 + 0.2}]
    } elseif {$track_y > $y1 - 0.16} {
        rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.2}] [expr {$x + 0.13}] $track_y
    }
    if {$along_x} {
        rect metal1 [expr {$x - 0.16}] [expr {$track_y - 0.13}] [expr {$x + 0.16}] [expr {$track_y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$track_y - 0.16}] [expr {$x + 0.13}] [expr {$track_y + 0.16}]
    }
    square via1 $x $track_y 0.13
    on_track $net $track_y $x
}

# ------------------------------------------------------------------------------
# Transistor with its wiring
# ------------------------------------------------------------------------------

# Columns alternate between the left and the right net, and are widened to the
# via pads so that no notch is left beside a pad. A gate on the net of a
# neighbouring column is tied to it in metal1, any other goes to its track. In
# a series chain only the end columns are wired, left and right.
proc transistor {name type x y w l nf left right gate {bottom_contact 1} {series 0}} {
    global sd_tracks gate_tracks
    set pitch [expr {$l + 0.29}]
    set gate_offset [expr {[string match pfet* $type] ? 0.32 : 0.275}]

    # Without a bottom contact the generator centres the poly, not the
    # diffusion, and rounds the shift up to its grid.
    set shift 0.0
    if {!$bottom_contact} {
        set shift [expr {round(($gate_offset + 0.035) * 100.0 + 1e-6) / 200.0}]
    }
    device $name $type $x [expr {$y + $shift}] w $w l $l nf $nf m 1 topc 1 botc $bottom_contact
    set strip_y [expr {$y + $w / 2.0 + $gate_offset}]
    set top [expr {$y + $w / 2.0}]

    for {set j 0} {$j <= $nf} {incr j} {
        if {$series} {
            if {$j > 0 && $j < $nf} continue
            set net [expr {$j ? $right : $left}]
        } else {
            set net [expr {$j % 2 ? $right : $left}]
        }
        set column_x [expr {$x + ($j - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$column_x - 0.13}] [expr {$y - $w / 2.0}] [expr {$column_x + 0.13}] $top
        attach $net $column_x [expr {$y - $w / 2.0}] $top [dict get $sd_tracks $net]
    }

    for {set f 0} {$f < $nf} {incr f} {
        set finger_x [expr {$x + ($f + 0.5 - $nf / 2.0) * $pitch}]
        set left_net  [expr {$f % 2 ? $right : $left}]
        set right_net [expr {$f % 2 ? $left : $right}]
        set edge [expr {$l / 2.0 - 0.2}]
        if {$series} {
            set track_y [dict get $gate_tracks $gate]
            attach $gate $finger_x [expr {$strip_y - 0.115}] [expr {$strip_y + 0.115}] \
                $track_y [expr {abs($track_y - $strip_y) < 0.01}]
        } elseif {$gate eq $right_net} {
            rect metal1 [expr {$finger_x + $edge}] [expr {$top - 0.3}] \
                [expr {$finger_x + $pitch / 2.0}] [expr {$strip_y + 0.115}]
        } elseif {$gate eq $left_net} {
            rect metal1 [expr {$finger_x - $pitch / 2.0}] [expr {$top - 0.3}] \
                [expr {$finger_x - $edge}] [expr {$strip_y + 0.115}]
        } else {
            set track_y [dict get $gate_tracks $gate]
            attach $gate $finger_x [expr {$strip_y - 0.115}] [expr {$strip_y + 0.115}] \
                $track_y [expr {abs($track_y - $strip_y) < 0.01}]
        }
    }
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

# Tap, contact and local interconnect only, so metal1 can cross it. The ring is
# tied on its right side, by default at the corner, to its own track.
proc ring {kind net x0 y0 x1 y1 {tie_y {}}} {
    if {$tie_y eq {}} {set tie_y $y0}
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact   [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach {layer half} [list $diffusion 0.205 locali 0.165 $contact 0.085] {
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    }
    square mcon $x1 $tie_y 0.085
    square metal1 $x1 $tie_y 0.16
    square via1 $x1 $tie_y 0.13
    on_track $net $tie_y $x1
}

# A MIM capacitor centred at x y. Its top plate reaches the track at top_y
# through metal4 left of the bottom plate, and its bottom plate drops to the
# track at bottom_y beside its own contact.
proc mim_cap {name side x y top top_y bottom bottom_y} {
    device $name cap_mim_m3_1 $x $y w $side l $side
    set plate_half [expr {$side / 2.0}]
    set link_x [expr {$x - $plate_half - 2.8}]
    rect metal4 [expr {$link_x - 0.25}] [expr {$top_y - 0.2}] [expr {$x - $plate_half + 0.5}] [expr {$top_y + 0.2}]
    square via3 $link_x $top_y 0.16
    square metal3 $link_x $top_y 0.3
    square via2 $link_x $top_y 0.14
    on_track $top $top_y $link_x
    square via2 [expr {$x + $plate_half - 0.3}] $bottom_y 0.14
    on_track $bottom $bottom_y [expr {$x + $plate_half - 0.3}]
}

proc box_around {devices margin} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach {x y half_width half_height} $devices {
        set x0 [expr {min($x0, $x - $half_width)}]
        set x1 [expr {max($x1, $x + $half_width)}]
        set y0 [expr {min($y0, $y - $half_height)}]
        set y1 [expr {max($y1, $y + $half_height)}]
    }
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
                [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

# Tracks centred on a row
proc row_tracks {nets y} {
    global track_pitch
    set result [dict create]
    set count [llength $nets]
    set i 0
    foreach net $nets {
        dict set result $net [expr {$y + ($i - ($count - 1) / 2.0) * $track_pitch}]
        incr i
    }
    return $result
}

# Tracks centred on a row, where a listed net that no device of the row uses,
# or a used net listed again, is a shield from x0 to its strap, and - is a
# free place. A bundle wider than span closes up to a pitch of 0.45 um, which
# still keeps metal2 spacing.
proc shielded_tracks {nets y used x0 {span 1e9}} {
    global track_pitch
    set result [dict create]
    set i 0
    set count [llength $nets]
    set pitch $track_pitch
    if {$count > 1} {set pitch [expr {max(0.45, min($track_pitch, $span / ($count - 1)))}]}
    foreach net $nets {
        set track_y [expr {$y + ($i - ($count - 1) / 2.0) * $pitch}]
        if {$net eq "-"} {
        } elseif {$net in $used && ![dict exists $result $net]} {
            dict set result $net $track_y
        } else {
            on_track $net $track_y $x0
        }
        incr i
    }
    return $result
}

# A row of small devices from x, NMOS first, with their source and drain
# tracks centred at sd_y below and their gate tracks centred at gate_y above.
# The PMOS share one n-well on vdd, and a vss ring holds the row. A shield
# entry is a metal1 stub of its left net, as tall as its w from the row's
# centre down to that net's track, between its neighbours' stubs. Returns the
# ring's box.
proc device_row {label devices x y sd_nets sd_y gate_nets gate_y} {
    global sd_tracks gate_tracks ring_margin
    set sd_used {}
    set gate_used {}
    foreach {name type w l fingers wiring left right gate} $devices {
        foreach net [list $left $right] {
            if {$net ni $sd_nets} {error "$label: net $net has no track"}
        }
        if {$type eq "shield"} {lappend sd_used $left; continue}
        if {$gate ni $gate_nets} {error "$label: gate $gate has no track"}
        lappend sd_used $left $right
        lappend gate_used $gate
    }
    set sd_tracks [shielded_tracks $sd_nets $sd_y $sd_used $x]
    set gate_tracks [shielded_tracks $gate_nets $gate_y $gate_used $x]

    set pmos {}
    set nmos {}
    foreach {name type w l fingers wiring left right gate} $devices {
        if {$type eq "shield"} {
            set x [expr {$x - 0.145}]
            set track_y [dict get $sd_tracks $left]
            rect metal1 [expr {$x - 0.1}] $track_y [expr {$x + 0.1}] [expr {$y + $w / 2.0}]
            square metal1 $x $track_y 0.16
            square via1 $x $track_y 0.13
            on_track $left $track_y $x
            set x [expr {$x + 0.6}]
            continue
        }
        set half_width [expr {$fingers * ($l + 0.29) / 2.0 + 0.145}]
        if {[string match pfet* $type]} {
            # clear of the n-well
            if {[llength $pmos] == 0} {set x [expr {$x + 3.0}]}
            set x [expr {$x + $half_width}]
            lappend pmos $x $y $half_width [expr {$w / 2.0 + 0.485}]
        } else {
            set x [expr {$x + $half_width}]
            lappend nmos $x $y $half_width [expr {$w / 2.0 + 0.44}]
        }
        transistor $name $type $x $y $w $l $fingers $left $right $gate 0 [expr {$wiring eq "series"}]
        set x [expr {$x + $half_width + 0.6}]
    }
    if {[llength $pmos]} {
        lassign [box_around $pmos $ring_margin] x0 y0 x1 y1
        ring n vdd $x0 $y0 $x1 $y1
        rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    }
    lassign [box_around [concat $pmos $nmos] [expr {$ring_margin + 1.5}]] x0 y0 x1 y1
    ring p vss $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

cellname create majvref_core
load majvref_core
units internal
snap internal
# The generators need a box to start from.
box values 0 0 0 0
set cursor 0.0
set right_edge 0.0

# MN2 and MN3, interdigitated between dummies in two rows, then MN1
# The second row starts with MN3, so that both devices share one centroid.
set fingers [expr {int(ceil(double($mn23_w) / $mn_finger_max))}]
set finger_w [expr {round(double($mn23_w) / $fingers * 100.0) / 100.0}]
set pitch [expr {$mn23_l + 0.58 + 0.27}]
set half_width [expr {$mn23_l / 2.0 + 0.29}]
set half_height [expr {$finger_w / 2.0 + 0.44}]
set row_pitch [expr {2 * ($half_height + $ring_margin)}]
set per_row [expr {$mn23_count * $fingers}]
for {set r 0} {$r < 2} {incr r} {
    set y [expr {$cursor + $ring_margin + $half_height + $r * $row_pitch}]
    set sd_tracks [row_tracks {b y x vss a} $y]
    set gate_tracks [dict create a [expr {$y + $finger_w / 2.0 + 0.275}] \
        vss [expr {$y + $cascode_w / 2.0 + 0.275}]]
    set x [expr {$ring_margin + 1.5 + $half_width}]
    set row [list $x $y $half_width $half_height]
    transistor MND${r}_0 nfet_01v8_lvt $x $y $finger_w $mn23_l 1 vss vss vss
    for {set i 0} {$i < $per_row} {incr i} {
        set x [expr {$x + $pitch}]
        if {($i + $r) % 2 == 0} {
            transistor MN2_${r}_$i nfet_01v8_lvt $x $y $finger_w $mn23_l 1 x y a
        } else {
            transistor MN3_${r}_$i nfet_01v8_lvt $x $y $finger_w $mn23_l 1 x vss x
        }
    }
    set x [expr {$x + $pitch}]
    transistor MND${r}_1 nfet_01v8_lvt $x $y $finger_w $mn23_l 1 vss vss vss
    lappend row $x $y $half_width $half_height
    if {$r == 0} {
        set x [expr {$x + ($mn23_l + $mn1_l) / 2.0 + 0.85}]
        transistor MN1 nfet_01v8_lvt $x $y $mn1_w $mn1_l 1 a vss a
        lappend row $x $y [expr {$mn1_l / 2.0 + 0.29}] [expr {$mn1_w / 2.0 + 0.44}]
    } else {
        # The native cascode's thick oxide keeps its distance from the thin
        # devices of the row.
        set x [expr {$x + ($mn23_l + $cascode_l) / 2.0 + 2.5}]
        transistor MNC nfet_03v3_nvt $x $y $cascode_w $cascode_l 1 y b vss
        lappend row $x $y [expr {$cascode_l / 2.0 + 0.29}] [expr {$cascode_w / 2.0 + 0.44}]
    }
    lassign [box_around $row $ring_margin] x0 y0 x1 y1
    ring p vss $x0 $y0 $x1 $y1
    set right_edge [expr {max($right_edge, $x1)}]
}
set cursor [expr {$y1 + $block_gap}]

# Divider compensation over the second row
# The top plate joins the x track and the bottom plate the a track beneath it.
set center_x [expr {$ring_margin + 1.5 + $comp_side / 2.0 + 20.0}]
set center_y $y
mim_cap CAX $comp_side $center_x $center_y x [dict get $sd_tracks x] a [dict get $sd_tracks a]

# MP4 with its filter, and beside it the start-up row
# The start-up devices are too short to take a via for every net, so their
# tracks run below and above the row. The tracks of MP4 and its rings cross the
# row between those, where it has no via.
# Tracks in a fixed order. Below the row vdd shields the reset nets from
# timer, a and vref, because a reset edge 0.2 um beside the vref track put a
# 9 mV step on vref at ss_cold. Below the row each leg's drain lies between
# tracks of its own inverted pin, as in the mirror array, and a lies at the
# end beside vss. Above it the reset nets lie nearest the row, behind a vss
# shield, because a reset edge beside the b track lifted b by 5 mV and moved
# VREF by 0.6 % at ss_cold. b lies between vdd shields, and vss shields keep
# the timer from b and a from b, the timer and the switch gates, which step by
# the rail when the code changes. A timer beside b or an inverted pin rises
# with them during the supply ramp and weakens the kick.
# VBOR's legs' drains lie between tracks of their own switch gates below the
# row, as the VREF legs' do, and vbor between vss shields, apart from vref and
# a. Their switch gates lie above the row with the VREF switch gates.
set sd_nets   {
    rst_b disarm stop vdd run sense timer vss trim3_b d3 trim3_b trim2_b d2 trim2_b
    trim1_b d1 trim1_b trim0_b d0 trim0_b vss bor_gate3 bd3 bor_gate3
    bor_gate2 bd2 bor_gate2 bor_gate1 bd1 bor_gate1 bor_gate0 bd0 bor_gate0
    vss vbor vss vref vss a
}
set gate_nets {
    rst_n rst_b vss timer run vss vdd b vdd vss stop switch0 switch1 switch2 switch3
    bor_gate0 bor_gate1 bor_gate2 bor_gate3 vss a
}
set lower_height [expr {[llength $sd_nets] * $track_pitch}]
set fingers [expr {int(ceil(double($mp4_w) * $mp4_count / $mp4_finger_max))}]
set finger_w [expr {round(double($mp4_w) * $mp4_count / $fingers * 100.0) / 100.0}]
set pitch [expr {$mp4_l + 0.29}]
set half_width [expr {$fingers * $pitch / 2.0 + 0.145}]
set half_height [expr {$finger_w / 2.0 + 0.485}]
set reach [expr {$half_height + $ring_margin + 1.8}]

# VBOR's output diodes under MP4, each of MP4's finger, MPB1 left (drawn as
# MPBL) and MPB2 right (MPBU), named apart from the trim drivers. Each has
# its own well and n-tap ring on its source, inside a vss p-ring, and its
# rings tie to its own tracks. The filter sits over MPB2, with its top
# plate's link between the two p-rings. The tracks run below the
# start-up row's lower tracks to the spine: vbor lies between vss shields,
# and mid beside vss at the bottom.
set bor_half_width [expr {$bor_fingers * $pitch / 2.0 + 0.145}]
set bor_ring [expr {$bor_half_width + $ring_margin + 1.5}]
set bor_y [expr {$cursor + $reach}]
set bor_x1 [expr {2 * $ring_margin + 1.5 + $bor_half_width}]
set bor_x2 [expr {$bor_x1 + 2 * $bor_ring + 3.0}]
set sd_tracks [shielded_tracks {mid vss vbor vss} $bor_y {mid vss vbor} \
    [expr {$bor_x1 - $bor_ring}]]
set gate_tracks {}
# name  x        source  drain  well
set diodes [list \
    MPBL  $bor_x1  mid     vss    mid \
    MPBU  $bor_x2  vbor    mid    vbor]
foreach {name x source drain well} $diodes {
    transistor $name pfet_01v8 $x $bor_y $finger_w $mp4_l $bor_fingers $drain $source $drain
    lassign [box_around [list $x $bor_y $bor_half_width $half_height] $ring_margin] x0 y0 x1 y1
    ring n $well $x0 $y0 $x1 $y1 [dict get $sd_tracks $well]
    rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    ring p vss [expr {$x0 - 1.5}] [expr {$y0 - 1.5}] [expr {$x1 + 1.5}] [expr {$y1 + 1.5}] \
        [dict get $sd_tracks vss]
}
mim_cap CB $bor_cap_side $bor_x2 $bor_y vbor [dict get $sd_tracks vbor] vss [dict get $sd_tracks vss]
set bor_top [expr {$bor_y + 0.75}]

# MP4 clears the diodes, and the start-up row's lower tracks clear theirs.
set center_x [expr {2 * $ring_margin + 1.5 + $half_width}]
set center_y [expr {$cursor + max($reach, $lower_height + 6.0)}]
set center_y [expr {max($center_y, $bor_y + 2 * $reach + $block_gap)}]
set center_y [expr {max($center_y, $bor_top + 1.5 + $lower_height + 6.0 - $track_pitch / 2.0)}]

set sd_tracks [row_tracks {vss vref} $center_y]
set gate_tracks {}
transistor MP4 pfet_01v8 $center_x $center_y $finger_w $mp4_l $fingers vss vref vss
lassign [box_around [list $center_x $center_y $half_width $half_height] $ring_margin] x0 y0 x1 y1
ring n vref $x0 $y0 $x1 $y1 [expr {$center_y + 1.0}]
rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
ring p vss [expr {$x0 - 1.5}] [expr {$y0 - 1.5}] [expr {$x1 + 1.5}] [expr {$y1 + 1.5}] \
    [expr {$center_y + 1.5}]

# The filter joins the vref and vss tracks.
mim_cap CF $cap_side $center_x $center_y vref [dict get $sd_tracks vref] vss [dict get $sd_tracks vss]
set top_edge [expr {$center_y + $reach}]

set gate_y [expr {$center_y + 5.0 + [llength $gate_nets] * $track_pitch / 2.0}]
lassign [device_row "start-up row" $startup_devices [expr {$x1 + 1.5 + 1.2 + $ring_margin + 1.5}] \
    $center_y $sd_nets [expr {$center_y - $lower_height / 2.0 - 6.0}] $gate_nets $gate_y] x0 y0 x1 y1
set right_edge [expr {max($right_edge, $x1)}]
set top_edge [expr {max($top_edge, [tcl::mathfunc::max {*}[dict values $gate_tracks]] + 1.0)}]
set cursor [expr {$top_edge + $block_gap}]

# Mirror array with a ring of dummies
# Each row's units are of one width, and the row's end columns and the ring
# row beside it are dummies of that width. A narrow row keeps the pitch and
# the gate track's height of a full row, with its units at the top, under
# their gate track, so that it too has twelve tracks.
set columns [expr {[llength [lindex $mirror_map 0]] + 2}]
set rows    [expr {[llength $mirror_map] + 2}]
set unit_width [dict create]
foreach {name drain gate source width} $unit_kinds {dict set unit_width $name $width}
set row_widths {}
foreach map_row $mirror_map {
    set width [dict get $unit_width [lindex $map_row 0]]
    foreach kind $map_row {
        if {[dict get $unit_width $kind] != $width} {error "mirror array: row $map_row mixes widths"}
    }
    lappend row_widths $width
}
set row_widths [concat [lindex $row_widths 0] $row_widths [lindex $row_widths end]]
set pitch_x [expr {$unit_l + 1.0}]
# The pitch gives twelve tracks a row. The ring's taps and an n-tap strip
# under the first narrow row keep every row's diffusion within 15 um of a tap
# (LU.3).
set pitch_y [expr {$unit_w + 1.85}]
set origin_x [expr {2 * $ring_margin + 1.5 + $unit_l / 2.0 + 0.29}]
set origin_y [expr {$cursor + 2 * $ring_margin + 1.5 + $unit_w / 2.0 + 0.485}]
set strip_y {}
for {set r 0} {$r < $rows} {incr r} {
    set width [lindex $row_widths $r]
    set kinds {}
    for {set c 0} {$c < $columns} {incr c} {
        set kind [lindex $mirror_map [expr {$r - 1}] [expr {$c - 1}]]
        if {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1} {
            set kind [expr {$width == $unit_w ? "dummy" : "ndummy"}]
        }
        lappend kinds $kind
    }
    set used {}
    foreach kind $kinds {
        foreach {name drain gate source w} $unit_kinds {
            if {$name ne $kind} continue
            lappend used $drain $source
        }
    }
    set nets [expr {$r == 0 || $r == $rows - 1 ? "vdd" : [lindex $mirror_tracks [expr {$r - 1}]]}]
    foreach net $used {
        if {$net ni $nets} {error "mirror array: net $net has no track in row $r"}
    }
    # The units have no bottom gate contact, so a bundle runs from just above
    # the b gate track of the row below to just below the row's own.
    set gate_y [expr {$origin_y + $r * $pitch_y + $unit_w / 2.0 + 0.32}]
    set y [expr {$gate_y - $width / 2.0 - 0.32}]
    set span [expr {$pitch_y - 0.9}]
    set sd_tracks [shielded_tracks $nets [expr {$gate_y - 0.45 - $span / 2.0}] $used \
        [expr {$origin_x - $unit_l / 2.0}] $span]
    set gate_tracks [dict create b $gate_y]
    for {set c 0} {$c < $columns} {incr c} {
        set kind [lindex $kinds $c]
        foreach {name drain gate source w} $unit_kinds {
            if {$name ne $kind} continue
            transistor U${r}_$c pfet_01v8 [expr {$origin_x + $c * $pitch_x}] $y \
                $w $unit_l 1 $drain $source $gate 0
        }
    }
    # The strip lies under the second track of the first narrow row.
    if {$strip_y eq {} && $width != $unit_w && $r > 0 && $r < $rows - 1} {
        set strip_y [expr {$gate_y - $pitch_y + 0.9}]
    }
}
lassign [box_around [list \
    $origin_x $origin_y [expr {$unit_l / 2.0 + 0.29}] [expr {$unit_w / 2.0 + 0.485}] \
    [expr {$origin_x + ($columns - 1) * $pitch_x}] [expr {$origin_y + ($rows - 1) * $pitch_y}] \
    [expr {$unit_l / 2.0 + 0.29}] [expr {$unit_w / 2.0 + 0.485}]] $ring_margin] x0 y0 x1 y1
ring n vdd $x0 $y0 $x1 $y1
if {$strip_y ne {}} {
    foreach {layer half} [list nsd 0.205 locali 0.165 nsc 0.085] {
        rect $layer $x0 [expr {$strip_y - $half}] $x1 [expr {$strip_y + $half}]
    }
}
rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
ring p vss [expr {$x0 - 1.5}] [expr {$y0 - 1.5}] [expr {$x1 + 1.5}] [expr {$y1 + 1.5}]
set right_edge [expr {max($right_edge, $x1 + 1.5)}]
set top_edge [expr {$y1 + 1.5}]
set cursor [expr {$top_edge + $block_gap}]

# Trim drivers and their rail filter, at the top edge
# Each row is placed right of the edge straps. Below the driver row the
# switch gates, VBOR's with them, lie between vss and the rail, away from vdd
# and the inverted pins. The pins' own tracks lie above the row, at the cell's
# edge.
set edge_x [expr {[llength $edge_nets] * $strap_pitch + 1.0}]
set filter_sd   {vdd rail}
set filter_gate {vss}
set center_y [expr {$cursor + 6.0}]
lassign [device_row "filter row" $filter_devices $edge_x $center_y \
    $filter_sd [expr {$center_y - 4.0}] $filter_gate [expr {$center_y + 3.5}]] x0 y0 x1 y1
set right_edge [expr {max($right_edge, $x1)}]
set cursor [expr {$center_y + 3.5 + 1.0 + $block_gap}]

set driver_sd   {
    vdd trim0_b trim1_b trim2_b trim3_b vss switch0 switch1 switch2 switch3
    bor_gate0 bor_gate1 bor_gate2 bor_gate3 rail
}
set driver_gate {rail trim0_b trim1_b trim2_b trim3_b trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3}
set center_y [expr {$cursor + [llength $driver_sd] * $track_pitch + 9.0}]
lassign [device_row "driver row" $driver_devices $edge_x $center_y \
    $driver_sd [expr {$center_y - [llength $driver_sd] * $track_pitch / 2.0 - 9.0}] \
    $driver_gate [expr {$center_y + 8.0 + [llength $driver_gate] * $track_pitch / 2.0}]] x0 y0 x1 y1
set right_edge [expr {max($right_edge, $x1)}]
set top_edge [expr {[tcl::mathfunc::max {*}[dict values $gate_tracks]] + 1.0}]

# ------------------------------------------------------------------------------
# Tracks and spine
# ------------------------------------------------------------------------------

set spine_x [expr {$right_edge + 2.0}]
set strap_x [dict create]
set shields [dict create]
set i 0
foreach net $spine_nets {
    if {[dict exists $strap_x $net]} {dict lappend shields $net [dict get $strap_x $net]}
    dict set strap_x $net [expr {$spine_x + $i * $strap_pitch}]
    incr i
}
set i 0
foreach net $edge_nets {
    dict set strap_x $net [expr {0.5 + $i * $strap_pitch}]
    incr i
}

# A track runs from its places to its strap, and drops a via onto each of its
# net's shield straps that it passes.
set levels [dict create]
dict for {key places} $tracks {
    lassign $key net y
    set x [dict get $strap_x $net]
    set x0 [expr {min([tcl::mathfunc::min {*}$places], $x)}]
    set x1 [expr {max([tcl::mathfunc::max {*}$places], $x)}]
    rect metal2 [expr {$x0 - 0.25}] [expr {$y - $track_width / 2.0}] \
        [expr {$x1 + 0.25}] [expr {$y + $track_width / 2.0}]
    square via2 $x $y 0.14
    dict lappend levels $net $y
    if {[dict exists $shields $net]} {
        foreach shield_x [dict get $shields $net] {
            if {$shield_x < $x0 || $shield_x > $x1} continue
            square via2 $shield_x $y 0.14
            dict lappend levels "$net $shield_x" $y
        }
    }
}

dict for {key heights} $levels {
    lassign $key net shield_x
    set x [expr {$shield_x eq "" ? [dict get $strap_x $net] : $shield_x}]
    set y0 [expr {[tcl::mathfunc::min {*}$heights] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$heights] + 0.3}]
    if {$shield_x eq "" && $net in $ports} {set y1 [expr {max($y1, $top_edge)}]}
    rect metal3 [expr {$x - $strap_width / 2.0}] $y0 [expr {$x + $strap_width / 2.0}] $y1
    if {$shield_x ne ""} continue
    set name [expr {[dict exists $probes $net] ? [dict get $probes $net] : $net}]
    if {$net in $ports || [dict exists $probes $net]} {
        rect metal3 [expr {$x - $strap_width / 2.0}] [expr {$y1 - 0.4}] [expr {$x + $strap_width / 2.0}] $y1
        label $name c metal3
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/majvref_core.gds
quit -noprompt
