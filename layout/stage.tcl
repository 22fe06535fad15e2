# Renvra stage layout

# pump cell devices, branch A, innermost first: name, device, finger width, length, fingers, drain gate source body
# Branch B is drawn as the mirror image, with every net swapped by twin. The
# reset and gate-tracking switches sit next to the axis, so that the HA, HB,
# GA and GB tracks stay short, because every femtofarad on HA takes a share of
# the reset pulse.
set pump_devices {
    MHA nfet_g5v0d10v5 0.5  0.5 1 VIN   HB HA   PWELL
    MXA nfet_g5v0d10v5 4    0.5 8 GA    HA A    A
    MIA nfet_g5v0d10v5 7    0.5 4 VIN   GA A    A
    MOA nfet_g5v0d10v5 10   0.5 6 A     B  VOUT PWELL
    MWA nfet_g5v0d10v5 2    0.5 1 PWELL B  A    PWELL
}

# pump cell capacitors, branch A: name, top, middle, bottom, width, length, units
# Each unit is cap_mim_m3_1 with cap_mim_m3_2 stacked above it. The first row
# is the flying capacitor array, the others single units between the arrays,
# innermost first.
set pump_caps {
    CFA A  FA CA 30 30 33
    CBA GA SA BA 9  30 1
    CRA HA TA RA 12 30 1
}

# bypass switch and latch, in their own isolated p-well at VOUT
set bypass_devices {
    XMN  nfet_g5v0d10v5 10   0.5 15 VSS X   VOUT VOUT
    XN1  nfet_g5v0d10v5 0.42 4   1  X   Y   VOUT VOUT
    XN2  nfet_g5v0d10v5 0.42 4   1  Y   X   VOUT VOUT
    XKX1 nfet_g5v0d10v5 4    0.5 1  X   X   KX1  VOUT
    XKX2 nfet_g5v0d10v5 4    0.5 1  KX1 KX1 KX2  VOUT
    XKX3 nfet_g5v0d10v5 4    0.5 1  KX2 KX2 VOUT VOUT
    XKY1 nfet_g5v0d10v5 4    0.5 1  Y   Y   KY1  VOUT
    XKY2 nfet_g5v0d10v5 4    0.5 1  KY1 KY1 KY2  VOUT
    XKY3 nfet_g5v0d10v5 4    0.5 1  KY2 KY2 VOUT VOUT
}

# level shifter front end, on the substrate and in n-wells at VDD
set shifter_devices {
    XIN  nfet_01v8      0.42 0.5 1 BYPB BYP  VSS VSS
    XNX  nfet_01v8      0.42 0.5 1 SX   BYPB VSS VSS
    XDN  nfet_01v8      0.42 0.5 1 D    BYP  VSS VSS
    XNY  nfet_01v8      0.42 0.5 1 SY   BYP  VSS VSS
    XIP  pfet_01v8      0.42 0.5 1 BYPB BYP  VDD VDD
    XPX  pfet_01v8      2    0.5 1 SX   BYPB VDD VDD
    XDP  pfet_01v8      0.42 16  1 D    BYP  VDD VDD
    XPYD pfet_01v8      1    0.15 1 PYM D    VDD VDD
    XPY  pfet_01v8      1    0.5 1 SY   BYP  PYM VDD
    XHY1 pfet_g5v0d10v5 0.42 20  1 HY   BYP  VDD VDD
    XHY2 pfet_g5v0d10v5 0.42 20  1 SY   BYP  HY  VDD
    XCX  pfet_g5v0d10v5 10   0.5 1 X    VSS  SX  VDD
    XCY  pfet_g5v0d10v5 10   0.5 1 Y    VSS  SY  VDD
}

# set-pulse timing capacitor: name, top, bottom, width, length
set shifter_cap {XCD D VSS 5 5}

# channel tracks on metal 2, bottom up: net and width
# The flying nodes, VIN, VOUT and VSS carry the transfer and bypass currents.
set tracks {
    HA 0.4 HB 0.4 GA 0.4 GB 0.4 VOUT 3 VIN 3 A 3 B 3 PWELL 1 VSS 3 X 0.6 Y 0.6
    KX1 0.5 KX2 0.5 KY1 0.5 KY2 0.5 VDD 2 BYP 0.6 BYPB 0.5 SX 0.5 SY 0.5
    D 0.5 PYM 0.5 HY 0.5
}

# terminals with wide straps
set wide_nets {A B VIN VOUT VSS}

# MIM unit pitch and the offset of the upper cap
# The upper cap sits 1.9 um left so that its metal 4 plate clears the lower
# cap's bottom-plate contact, and the two contact arrays are kept apart
# (cap2m.8) by covering opposite sides of each unit.
set unit_pitch_x 36
set unit_pitch_y 33
set upper_shift -1.9

# Seven columns of five units give the smallest box for the present row: the
# arrays then span about the width of the row below them, and the short
# column of each array sits outermost.
set flying_columns 7

# well margins around the isolated p-wells
set dnw_margin 3
set well_gap 4
set guard_margin 2.2
set channel_gap 12

# ring ties along the top side: largest spacing, and the VSS tie's offset
# from the VDD tie beside it
set tie_spacing 45
set tie_offset 1.6

proc twin {name} {
    set pairs {A B B A GA GB GB GA HA HB HB HA FA FB FB FA CA CB CB CA
               SA SB SB SA BA BB BB BA TA TB TB TA RA RB RB RA}
    if {[dict exists $pairs $name]} {return [dict get $pairs $name]}
    return [regsub {A$} $name B]
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# draw a via centred on x y with its metals around it
proc via {kind x y width height} {
    set layers {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    set margin {via1 0.03 via2 0.05 via3 0.06 via4 0.2}
    set half_w [expr {$width / 2.0}]
    set half_h [expr {$height / 2.0}]
    set grow [dict get $margin $kind]
    foreach metal [dict get $layers $kind] {
        rect $metal [expr {$x - $half_w - $grow}] [expr {$y - $half_h - $grow}] \
            [expr {$x + $half_w + $grow}] [expr {$y + $half_h + $grow}]
    }
    rect $kind [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

proc label_port {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# generate one device cell per parameter set
proc device_cell {kind args} {
    global made_cells
    set key "$kind $args"
    if {[info exists made_cells($key)]} {return $made_cells($key)}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind generated {*}$args
    set cell [instance list celldef generated]
    select cell generated
    delete
    set made_cells($key) $cell
    return $cell
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# device geometry from the generator's rules
proc fet_geometry {kind w l nf} {
    set gate_to_contact 0.275
    set tap_space 0.28
    set gate_space 0.20
    if {[string match pfet* $kind]} {set gate_to_contact 0.32}
    if {[string match *g5v0d10v5 $kind]} {
        set tap_space 0.38
        set gate_space 0.38
    }
    set pitch [expr {$l + 0.29}]
    set finger [expr {$l + 0.58}]
    set ring_x [expr {(($nf - 1) * $pitch + $finger) / 2.0 + $tap_space + 0.145}]
    set ring_y [expr {($w + 2 * $gate_to_contact + 0.33) / 2.0 + $gate_space + 0.145}]
    set gate_y [expr {$w / 2.0 + $gate_to_contact}]
    return [list $pitch $ring_x $ring_y $gate_y]
}

# stub widths: source and drain, then gate and body
proc fet_widths {drain source} {
    global wide_nets
    set strap_d 0.4
    set strap_s 0.4
    if {$drain in $wide_nets} {set strap_d 2.0}
    if {$source in $wide_nets} {set strap_s 2.0}
    return [list $strap_d $strap_s 0.4 0.4]
}

proc fet_span {kind w l nf drain source} {
    lassign [fet_geometry $kind $w $l $nf] pitch ring_x
    lassign [fet_widths $drain $source] strap_d strap_s strap_g strap_b
    set left [expr {$ring_x + 0.7 + $strap_s + 0.6 + $strap_b + 1.2}]
    set right [expr {$ring_x + 0.7 + $strap_d + 0.6 + $strap_g + 1.2}]
    return [list $left $right]
}

# place one transistor at x, mirrored when side is -1, and record its stubs
# Stubs are vertical metal 3 wires from each terminal up to its track: body
# and source on one side of the guard ring, drain and gate on the other.
proc fet {kind w l nf drain gate source body x side} {
    global stubs
    set cell [device_cell $kind w $w l $l nf $nf guard 1 topc 1 botc 1]
    place $cell $x 0
    lassign [fet_geometry $kind $w $l $nf] pitch ring_x ring_y gate_y
    lassign [fet_widths $drain $source] strap_d strap_s strap_g strap_b

    set x_s [expr {$x - $side * ($ring_x + 0.7 + $strap_s / 2.0)}]
    set x_b [expr {$x_s - $side * ($strap_s / 2.0 + 0.6 + $strap_b / 2.0)}]
    set x_d [expr {$x + $side * ($ring_x + 0.7 + $strap_d / 2.0)}]
    set x_g [expr {$x_d + $side * ($strap_d / 2.0 + 0.6 + $strap_g / 2.0)}]

    # Source and drain bars of a short device sit at two heights, because
    # their via landings side by side would break the metal 2 spacing.
    if {$nf == 1 && $pitch < 0.6} {
        set y_s 0.3
        set y_d -0.3
        set bar 0.4
    } elseif {$nf == 1} {
        set y_s 0
        set y_d 0
        set bar 0.4
    } else {
        set y_s [expr {$w / 4.0}]
        set y_d [expr {-$w / 4.0}]
        set bar 1.0
    }

    # source and drain stripes onto metal 2 bars
    for {set k 0} {$k <= $nf} {incr k} {
        set stripe [expr {$x + $side * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            set y_bar $y_s
            set x_end $x_s
            set strap $strap_s
        } else {
            set y_bar $y_d
            set x_end $x_d
            set strap $strap_d
        }
        rect m1 [expr {$stripe - 0.13}] [expr {$y_bar - $bar / 2.0 + 0.02}] \
            [expr {$stripe + 0.13}] [expr {$y_bar + $bar / 2.0 - 0.02}]
        via via1 $stripe $y_bar 0.26 [expr {$bar - 0.1}]
        rect m2 $stripe [expr {$y_bar - $bar / 2.0}] \
            [expr {$x_end - $side * $strap / 2.0 * ($k % 2 == 0 ? 1 : -1)}] [expr {$y_bar + $bar / 2.0}]
    }
    via via2 $x_s $y_s [expr {$strap_s - 0.12}] [expr {$bar - 0.12}]
    via via2 $x_d $y_d [expr {$strap_d - 0.12}] [expr {$bar - 0.12}]
    lappend stubs [list $source $x_s $strap_s [expr {$y_s - $bar / 2.0}]]
    lappend stubs [list $drain $x_d $strap_d [expr {$y_d - $bar / 2.0}]]

    # gate pads joined on metal 1, out to the gate stub on metal 2
    set first [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    set y_jog [expr {$gate_y + 0.3}]
    rect m1 [expr {$first - 0.23}] [expr {$gate_y - 0.115}] [expr {$last + 0.23}] [expr {$y_jog + 0.2}]
    rect m1 [expr {$first - 0.23}] [expr {-$gate_y - 0.3}] [expr {$last + 0.23}] [expr {-$gate_y + 0.115}]
    set x_pad [expr {$side > 0 ? $last : $first}]
    via via1 $x_pad $y_jog 0.26 0.26
    rect m2 $x_pad [expr {$y_jog - 0.2}] [expr {$x_g + $side * $strap_g / 2.0}] [expr {$y_jog + 0.2}]
    via via2 $x_g $y_jog 0.3 0.3
    lappend stubs [list $gate $x_g $strap_g [expr {$y_jog - 0.2}]]

    # guard ring onto metal 1, out to the body stub
    set x_ring [expr {$x - $side * $ring_x}]
    rect mcon [expr {$x_ring - 0.085}] -0.135 [expr {$x_ring + 0.085}] 0.135
    rect m1 [expr {$x_ring + $side * 0.145}] -0.2 $x_b 0.2
    via via1 $x_b 0 0.3 0.3
    via via2 $x_b 0 0.3 0.3
    lappend stubs [list $body $x_b $strap_b -0.2]
}

# strap a tap line in metal 1 from one end of its centreline to the other
# The contact strip stops 0.3 um short of each end, as the tap's own contacts
# do, so that the strips of two sides never meet at a corner.
proc strap {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y2 + 0.145}]
    } else {
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 0.145}]
    }
}

proc strap_ring {x1 y1 x2 y2} {
    strap $x1 $y1 $x1 $y2
    strap $x2 $y1 $x2 $y2
    strap $x1 $y1 $x2 $y1
    strap $x1 $y2 $x2 $y2
}

# a via stack from metal 5 down to a metal 2 track
proc stack {x y} {
    via via4 $x $y 1.2 1.2
    via via3 $x $y 0.5 0.5
    via via2 $x $y 0.3 0.3
}

# one series MIM unit: lower cap origin at x y
proc mim_unit {w l x y} {
    global upper_shift
    set lower [device_cell cap_mim_m3_1 w $w l $l nx 1 ny 1 ccov +45]
    set upper [device_cell cap_mim_m3_2 w $w l $l nx 1 ny 1 ccov -45]
    place $lower $x $y
    place $upper [expr {$x + $upper_shift}] $y
}

# footprint of a unit around its lower cap origin: left, right, half height
proc mim_footprint {w l} {
    global upper_shift
    return [list [expr {-($w + 3.49) / 2.0 + $upper_shift}] [expr {$w / 2.0 + 0.93}] \
        [expr {$l / 2.0 + 0.41}]]
}

# top plate of the upper cap on metal 5, over its contact: left and right edge
proc mim_top_plate {w} {
    global upper_shift
    set right [expr {$w / 2.0 - 1.425 + $upper_shift}]
    return [list [expr {$right - 0.45 * ($w - 0.4) - 0.24}] $right]
}

# ---------------------------------------------------------------------------

load stage -silent
set stubs {}
set points {}

# row of slots, pump branch B right of the axis
set slots {}
set x 0
foreach {name top middle bottom w l units} [lrange $pump_caps 7 end] {
    lappend slots [list stack [twin $top] [expr {$x + 2}] 1]
    lappend slots [list stack $top [expr {-$x - 2}] -1]
    set x [expr {$x + 4}]
}
set row_start $x
set inner_body [lindex $pump_devices 8]
if {$inner_body ne [twin $inner_body]} {
    error "the innermost pump devices share one well, so their body must be its own twin"
}

# each half outward from the axis, branch A mirrored on the left
# An n-well bar splits the p-well wherever the body net changes, and a tie
# slot is let in wherever the ring ties would lie more than tie_spacing apart.
set bars {}
set ties {}
foreach side {1 -1} {
    set entries {}
    foreach {name kind w l nf drain gate source body} $pump_devices {
        if {$side > 0} {
            set nets [list [twin $name] $kind $w $l $nf [twin $drain] [twin $gate] [twin $source] [twin $body]]
        } else {
            set nets [list $name $kind $w $l $nf $drain $gate $source $body]
        }
        lappend entries [list fet {*}$nets]
    }
    lappend entries [list stack [expr {$side > 0 ? "B" : "A"}]]
    if {$side > 0} {
        foreach {name kind w l nf drain gate source body} $bypass_devices {
            lappend entries [list fet $name $kind $w $l $nf $drain $gate $source $body]
        }
    }

    set x $row_start
    set well_body $inner_body
    set last_tie [expr {-$tie_spacing / 2.0}]
    foreach entry $entries {
        if {[lindex $entry 0] eq "stack"} {
            lappend slots [list stack [lindex $entry 1] [expr {$side * ($x + 2)}] $side]
            set x [expr {$x + 4}]
            continue
        }
        lassign $entry - name kind w l nf drain gate source body
        lassign [fet_span $kind $w $l $nf $drain $source] left right
        if {$body ne $well_body} {
            set bar [expr {$x + $well_gap}]
            lappend bars [expr {$side * $bar}]
            lappend ties [list VDD [expr {$side * $bar}]] [list VSS [expr {$side * ($bar + $tie_offset)}]]
            set last_tie $bar
            set x [expr {$bar + $well_gap}]
            set well_body $body
        } elseif {$x + $left + $right - $last_tie > $tie_spacing} {
            lappend ties [list VDD [expr {$side * ($x + 0.4)}]] [list VSS [expr {$side * ($x + 0.4 + $tie_offset)}]]
            set last_tie [expr {$x + 0.4}]
            set x [expr {$x + 0.8 + $tie_offset}]
        }
        set centre [expr {$x + $left}]
        lappend slots [list fet $name $kind $w $l $nf $drain $gate $source $body [expr {$side * $centre}] $side]
        set x [expr {$centre + $right}]
    }
    if {$side > 0} {
        set pwell_right [expr {$x + $dnw_margin}]
    } else {
        set pwell_left [expr {-$x - $dnw_margin}]
    }
}

# level shifter front end to the left, outside the deep n-well
set x [expr {$pwell_left - $guard_margin - $channel_gap}]
foreach {name kind w l nf drain gate source body} $shifter_devices {
    lassign [fet_span $kind $w $l $nf $drain $source] left right
    set centre [expr {$x - $right}]
    lappend slots [list fet $name $kind $w $l $nf $drain $gate $source $body $centre 1]
    set x [expr {$centre - $left}]
}
set shifter_cap_x [expr {$x - 8}]
set row_left [expr {$shifter_cap_x - 8}]

# draw the devices
foreach slot $slots {
    if {[lindex $slot 0] eq "fet"} {
        lassign $slot - name kind w l nf drain gate source body centre side
        puts "stage: $name $kind w=$w l=$l nf=$nf at x=[grid $centre]"
        fet $kind $w $l $nf $drain $gate $source $body $centre $side
    }
}

# deep n-well ring at VDD around the isolated p-wells, substrate ring outside
set ring_top 9
box [grid $pwell_left]um -${ring_top}um [grid $pwell_right]um ${ring_top}um
sky130::mvdeep_nwell_draw

# n-well bars between the p-wells, tapped like the ring sides
foreach bar $bars {
    rect nwell [expr {$bar - 0.79}] [expr {-$ring_top - 0.55}] [expr {$bar + 0.79}] [expr {$ring_top + 0.55}]
    rect li [expr {$bar - 0.085}] [expr {-$ring_top - 0.03}] [expr {$bar + 0.085}] [expr {$ring_top + 0.03}]
    rect mvnsd [expr {$bar - 0.185}] [expr {-$ring_top - 0.03}] [expr {$bar + 0.185}] [expr {$ring_top + 0.03}]
    rect mvnsc [expr {$bar - 0.085}] [expr {-$ring_top + 0.3}] [expr {$bar + 0.085}] [expr {$ring_top - 0.3}]
    strap $bar [expr {-$ring_top - 0.03}] $bar [expr {$ring_top + 0.03}]
}
set guard_left [expr {$pwell_left - $guard_margin}]
set guard_right [expr {$pwell_right + $guard_margin}]
set guard_top [expr {$ring_top + $guard_margin}]
box [grid $guard_left]um -[grid $guard_top]um [grid $guard_right]um [grid $guard_top]um
sky130::mvsubconn_guard_draw

# widen the substrate ring's diffusion so that its thick-oxide layer meets hvi.1
foreach offset {-0.2 0.085} {
    set inner [expr {$offset + 0.115}]
    foreach y [list $guard_top -$guard_top] {
        rect mvpsd $guard_left [expr {$y + $offset}] $guard_right [expr {$y + $inner}]
    }
    foreach x [list $guard_left $guard_right] {
        rect mvpsd [expr {$x + $offset}] -$guard_top [expr {$x + $inner}] $guard_top
    }
}

# rings strapped in metal 1 along every side
set dnw_line [expr {$ring_top + 0.03}]
strap_ring [expr {$pwell_left - 0.03}] -$dnw_line [expr {$pwell_right + 0.03}] $dnw_line
strap_ring $guard_left -$guard_top $guard_right $guard_top

# tie both rings up to their tracks at the ends and along the top side
lappend ties [list VDD [expr {$pwell_left + 1}]] [list VDD [expr {$pwell_right - 1}]] \
    [list VSS [expr {$guard_left + 1}]] [list VSS [expr {$guard_right - 1}]]
foreach net {VDD VSS} y_ring [list $dnw_line $guard_top] {
    set xs {}
    foreach tie $ties {
        if {[lindex $tie 0] eq $net} {lappend xs [lindex $tie 1]}
    }
    set xs [lsort -real $xs]
    set widest 0
    foreach x_ring $xs {
        via via1 $x_ring $y_ring 0.6 0.3
        via via2 $x_ring $y_ring 0.6 0.3
        lappend stubs [list $net $x_ring 0.8 [expr {$y_ring - 0.25}]]
        if {[info exists x_last]} {set widest [expr {max($widest, $x_ring - $x_last)}]}
        set x_last $x_ring
    }
    unset x_last
    puts "stage: [llength $xs] $net ties, at most [format %.1f $widest] um apart"
}

# channel tracks above the row
set channel_bottom [expr {$guard_top + 2.5}]
set y $channel_bottom
set track_y [dict create]
foreach {net width} $tracks {
    dict set track_y $net [list $y $width]
    set y [expr {$y + $width + 0.8}]
}
set channel_top $y

# timing capacitor, both plates carried up on metal 4
lassign $shifter_cap name top bottom w l
place [device_cell cap_mim_m3_1 w $w l $l nx 1 ny 1] $shifter_cap_x 0
set plate_left [expr {$shifter_cap_x - $w / 2.0 - 0.73 + 0.2}]
foreach {net x1 x2} [list $top $plate_left [expr {$plate_left + 1.0}] \
        $bottom [expr {$shifter_cap_x + $w / 2.0 + 0.45}] [expr {$shifter_cap_x + $w / 2.0 + 0.93}]] {
    lassign [dict get $track_y $net] y_track width
    set x_mid [expr {($x1 + $x2) / 2.0}]
    rect m4 $x1 [expr {$l / 2.0 - 1}] $x2 [expr {$y_track + $width}]
    via via3 $x_mid [expr {$y_track + $width / 2.0}] 0.4 0.4
    via via2 $x_mid [expr {$y_track + $width / 2.0}] 0.3 0.3
    lappend points [list $net $x_mid]
}

# stubs and tracks
foreach stub $stubs {
    lassign $stub net x width y_from
    if {![dict exists $track_y $net]} {error "net $net has no track"}
    lappend points [list $net [expr {$x - $width / 2.0}]] [list $net [expr {$x + $width / 2.0}]]
}
foreach slot $slots {
    if {[lindex $slot 0] eq "stack"} {
        lassign $slot - net x
        lappend points [list $net [expr {$x - 1}]] [list $net [expr {$x + 1}]]
    }
}
foreach {net width} $tracks {
    set xs {}
    foreach point $points {
        if {[lindex $point 0] eq $net} {lappend xs [lindex $point 1]}
    }
    if {$xs eq {}} {error "track $net has no terminal"}
    set xs [lsort -real $xs]
    lassign [dict get $track_y $net] y_track
    rect m2 [lindex $xs 0] $y_track [lindex $xs end] [expr {$y_track + $width}]
    dict set track_ends $net [list [lindex $xs 0] $y_track $width]
}
foreach stub $stubs {
    lassign $stub net x width y_from
    lassign [dict get $track_y $net] y_track track_width
    rect m3 [expr {$x - $width / 2.0}] $y_from [expr {$x + $width / 2.0}] [expr {$y_track + $track_width}]
    via via2 $x [expr {$y_track + $track_width / 2.0}] [expr {$width - 0.12}] [expr {$track_width - 0.12}]
}

# flying capacitor arrays above the channel, CFA left and CFB right
lassign [lrange $pump_caps 0 6] name top middle bottom w l units
lassign [mim_footprint $w $l] foot_left foot_right foot_half
set centre_gap 2
foreach {- - - - small_w small_l -} [lrange $pump_caps 7 end] {
    lassign [mim_footprint $small_w $small_l] small_left small_right
    set centre_gap [expr {$centre_gap + $small_right - $small_left + 2}]
}
set rows [expr {int(ceil(double($units) / $flying_columns))}]
set array_bottom [expr {$channel_top + 10}]
set array_width [expr {($flying_columns - 1) * $unit_pitch_x + $foot_right - $foot_left}]

foreach branch {A B} {
    if {$branch eq "A"} {
        set x0 [expr {-$centre_gap - $foot_right - ($flying_columns - 1) * $unit_pitch_x}]
        set nets [list $top $middle $bottom]
    } else {
        set x0 [expr {$centre_gap - $foot_left}]
        set nets [list [twin $top] [twin $middle] [twin $bottom]]
    }
    lassign $nets net_top net_middle net_bottom
    set y0 [expr {$array_bottom + 6 + $foot_half}]
    set y_top [expr {$y0 + ($rows - 1) * $unit_pitch_y + $l / 2.0 + $foot_half + 3}]
    set placed 0
    for {set column 0} {$column < $flying_columns} {incr column} {
        set slot_x [expr {$branch eq "A" ? $flying_columns - 1 - $column : $column}]
        set cx [expr {$x0 + $slot_x * $unit_pitch_x}]
        set column_rows [expr {min($rows, $units - $placed)}]
        for {set row 0} {$row < $column_rows} {incr row} {
            mim_unit $w $l $cx [expr {$y0 + $row * $unit_pitch_y}]
        }
        set placed [expr {$placed + $column_rows}]

        # join the units of a column on all three plates
        set y_first [expr {$y0 - $l / 2.0}]
        set y_last [expr {$y0 + ($column_rows - 1) * $unit_pitch_y + $l / 2.0}]
        rect m3 [expr {$cx - 4}] [expr {$array_bottom + 2}] [expr {$cx + 4}] $y_last
        lassign [mim_top_plate $w] plate_left plate_right
        set plate_mid [expr {$cx + ($plate_left + $plate_right) / 2.0}]
        rect m5 [expr {$plate_mid - 4}] $array_bottom [expr {$plate_mid + 4}] $y_last
        rect m4 [expr {$cx - 4 + $upper_shift}] $y_first [expr {$cx + 4 + $upper_shift}] $y_top
    }

    # bars under and over the array
    set x_left [expr {$x0 - 4}]
    set x_right [expr {$x0 + ($flying_columns - 1) * $unit_pitch_x + 4}]
    rect m3 $x_left [expr {$array_bottom + 2}] $x_right [expr {$array_bottom + 4}]
    set bar_left [expr {$x_left + $upper_shift}]
    set bar_right [expr {$x_right + $upper_shift}]
    foreach slot $slots {
        lassign $slot kind net x
        if {$kind eq "stack" && $net eq $net_top} {
            set bar_left [expr {min($bar_left, $x - 0.8)}]
            set bar_right [expr {max($bar_right, $x + 0.8)}]
        }
    }
    rect m5 $bar_left $array_bottom $bar_right [expr {$array_bottom + 2}]
    rect m4 [expr {$x_left + $upper_shift}] [expr {$y_top - 2}] [expr {$x_right + $upper_shift}] $y_top
    label_port $net_bottom m3 [expr {($x_left + $x_right) / 2.0}] [expr {$array_bottom + 3}]

    # top plates down to the channel
    foreach slot $slots {
        lassign $slot kind net x
        if {$kind eq "stack" && $net eq $net_top} {
            lassign [dict get $track_y $net] y_track width
            set y_mid [expr {$y_track + $width / 2.0}]
            rect m5 [expr {$x - 0.8}] [expr {$y_mid - 0.8}] [expr {$x + 0.8}] [expr {$array_bottom + 2}]
            stack $x $y_mid
        }
    }
}

# single capacitors in the gap between the arrays
# Their top plates reach the channel through metal 5 L-shaped straps, each
# one lower than the strap inside it, so that no two cross.
foreach branch {A B} {
    set sign [expr {$branch eq "A" ? -1 : 1}]
    set edge [expr {$sign * 2}]
    set jog [expr {[llength $pump_caps] / 7 - 2}]
    foreach {name top middle bottom w l units} [lrange $pump_caps 7 end] {
        if {$branch eq "B"} {
            set top [twin $top]
            set bottom [twin $bottom]
        }
        lassign [mim_footprint $w $l] left right
        if {$sign < 0} {
            set x_cap [expr {$edge - $right}]
            set edge [expr {$x_cap + $left - 2}]
        } else {
            set x_cap [expr {$edge - $left}]
            set edge [expr {$x_cap + $right + 2}]
        }
        set y_unit [expr {$array_bottom + 6 + $l / 2.0}]
        mim_unit $w $l $x_cap $y_unit
        set x_label [expr {$x_cap + $w / 2.0 + 0.5}]
        rect m3 [expr {$x_label - 0.3}] [expr {$y_unit - 0.3}] [expr {$x_label + 0.3}] [expr {$y_unit + 0.3}]
        label_port $bottom m3 $x_label $y_unit

        lassign [mim_top_plate $w] plate_left plate_right
        set x_drop [expr {$x_cap + ($plate_left + $plate_right) / 2.0}]
        foreach slot $slots {
            lassign $slot kind net x
            if {$kind eq "stack" && $net eq $top} {
                lassign [dict get $track_y $net] y_track width
                set y_mid [expr {$y_track + $width / 2.0}]
                set y_jog [expr {$channel_top + 1 + $jog * 3.5}]
                rect m5 [expr {$x_drop - 0.8}] $y_unit [expr {$x_drop + 0.8}] $y_jog
                rect m5 [expr {$x_drop - 0.8}] $y_jog [expr {$x + 0.8}] [expr {$y_jog + 1.6}]
                rect m5 [expr {$x - 0.8}] [expr {$y_mid - 0.8}] [expr {$x + 0.8}] [expr {$y_jog + 1.6}]
                stack $x $y_mid
            }
        }
        incr jog -1
    }
}

# ports at the left ends of their tracks
foreach net {VIN VOUT PWELL VDD VSS BYP} {
    lassign [dict get $track_ends $net] x_end y_track width
    rect m2 [expr {$x_end - 2}] $y_track $x_end [expr {$y_track + $width}]
    label_port $net m2 [expr {$x_end - 1}] [expr {$y_track + $width / 2.0}]
}

select top cell
puts "stage: [box width] x [box height] (internal units of 5 nm)"
gds write stage.gds
puts "stage: wrote stage.gds"
quit -noprompt
