# Layout of the poprail bias block

namespace eval pr_bias {
    variable track_pitch 0.7
}

# Geometry primitives

proc pr_bias::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc pr_bias::lowest {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc pr_bias::highest {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc pr_bias::rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc pr_bias::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pr_bias::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Rail to stub contact
proc pr_bias::rail_tap {x y width} {
    set half [expr {$width / 2.0 - 0.1}]
    rect metal2 [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
    for {set at [expr {$x - $half + 0.25}]} {$at < $x - 0.2} {set at [expr {$at + 0.5}]} {
        rect via1 [expr {$at - 0.13}] [expr {$y - 0.13}] [expr {$at + 0.13}] [expr {$y + 0.13}]
    }
    for {set at [expr {$x + 0.3}]} {$at < $x + $half - 0.2} {set at [expr {$at + 0.5}]} {
        rect via2 [expr {$at - 0.14}] [expr {$y - 0.14}] [expr {$at + 0.14}] [expr {$y + 0.14}]
    }
}

# Generated transistor, FIXED_BBOX lower-left at (x, y)
#
# Gate contacts face the channel on the given side and the guard ring has metal
# on the other side only. The offsets were read from the generator's output.

proc pr_bias::mos {name spec x y side {extra {}}} {
    set model [dict get $spec model]
    set nf [dict get $spec nf]
    set l [dict get $spec l]
    set finger [expr {[dict get $spec w] / $nf}]
    set top [expr {$side eq "top"}]
    set guard [expr {$top ? "viagb" : "viagt"}]
    box position [snap $x]um [snap $y]um
    magic::gencell sky130::sky130_fd_pr__$model $name w $finger l $l nf $nf guard 1 \
        topc $top botc [expr {!$top}] $guard 100 {*}$extra
    lassign [instance list abutment $name] x0 y0 x1 y1
    foreach key {x0 y0 x1 y1} {
        set $key [expr [set $key] * 0.005]
    }
    set dir [expr {$top ? 1 : -1}]
    set gate_edge [expr {$top ? $y1 : $y0}]
    set guard_edge [expr {$top ? $y0 : $y1}]
    set pfet [string match p* $model]
    set pad [expr {$gate_edge - $dir * ($pfet ? 0.515 : 0.51)}]
    set diff_gate [expr {$gate_edge - $dir * ($pfet ? 0.835 : 0.785)}]
    set diff_guard [expr {$guard_edge + $dir * 0.475}]
    return [dict create name $name nets [dict get $spec nets] nf $nf \
        x0 $x0 y0 $y0 x1 $x1 y1 $y1 dir $dir pitch [expr {($x1 - $x0 - 1.14) / $nf}] \
        pad $pad diff_gate $diff_gate diff_guard $diff_guard guard_edge $guard_edge \
        pin_y [expr {$gate_edge + $dir * 0.4}]]
}

proc pr_bias::column {device index} {
    return [expr {[dict get $device x0] + 0.57 + $index * [dict get $device pitch]}]
}

# Device straps, returning the channel pins as {net x y}
#
# Sources use the even columns. A terminal on the guard net runs straight to the
# guard metal. The drain strap drops to the channel through the gate side, and a
# source strap off the guard leaves past the device edge named by exit instead,
# because it would cross the drain strap.

proc pr_bias::wire {device guard_net args} {
    set options [dict merge {exit right gate -1 drop -1} $args]
    dict with device {}
    lassign $nets drain gate_net source
    set columns {even {} odd {}}
    for {set i 0} {$i <= $nf} {incr i} {
        dict lappend columns [expr {$i % 2 ? "odd" : "even"}] [column $device $i]
    }
    set pins {}

    # terminals on the guard
    foreach {net key} [list $source even $drain odd] {
        if {$net ne $guard_net} continue
        foreach x [dict get $columns $key] {
            rect metal1 [expr {$x - 0.115}] $guard_edge [expr {$x + 0.115}] $diff_guard
        }
    }

    # drain and source straps
    set centre [expr {($diff_gate + $diff_guard) / 2.0}]
    set quarter [expr {($diff_gate - $diff_guard) / 4.0}]
    set straps {}
    if {$drain ne $guard_net} {
        lappend straps $drain odd
    }
    if {$source ne $guard_net} {
        lappend straps $source even
    }
    set count [expr {[llength $straps] / 2}]
    foreach {net key} $straps {
        set near [expr {$key eq [lindex $straps 1]}]
        set y [expr {$count == 1 ? $centre : ($near ? $centre + $quarter : $centre - $quarter)}]
        set xs [dict get $columns $key]
        set left [expr {[lindex $xs 0] - 0.19}]
        set right [expr {[lindex $xs end] + 0.19}]
        if {$near} {
            set index [dict get $options drop]
            if {$index < 0} {
                set index [expr {int(round(0.75 * $nf)) | 1}]
                if {$index > $nf} {incr index -2}
            }
            set x [column $device $index]
        } else {
            set x [expr {[dict get $options exit] eq "right" ? $x1 + 0.7 : $x0 - 0.7}]
            set left [expr {min($left, $x - 0.15)}]
            set right [expr {max($right, $x + 0.15)}]
        }
        rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $pin_y
        foreach column $xs {
            via1 $column $y
        }
        via1 $x $pin_y
        lappend pins [list $net $x $pin_y]
    }

    # gate strap
    set first [expr {[column $device 0] + $pitch / 2.0}]
    set last [expr {[column $device $nf] - $pitch / 2.0}]
    rect metal1 [expr {$first - 0.1}] [expr {$pad - 0.115}] [expr {$last + 0.1}] [expr {$pad + 0.115}]
    if {$nf == 1} {
        # step over the source column to stay clear of the drain pin
        set x [expr {$first - 0.45}]
        rect metal1 [expr {$x - 0.13}] [expr {$pad - 0.115}] $first [expr {$pad + 0.115}]
    } else {
        set index [dict get $options gate]
        if {$index < 0} {
            set index [expr {$nf / 4}]
        }
        set x [expr {[column $device $index] + $pitch / 2.0}]
    }
    lappend pins [list $gate_net $x $pad]
    return $pins
}

# Channel router
#
# Every net gets its own met2 track, reached by met1 jogs. Pins at or above top
# come from the row over the channel. Tracks follow prefer unless two jogs from
# opposite sides would meet, and nets in one matched group get equal spans.

proc pr_bias::route {pins top prefer stubs {matched {}}} {
    variable track_pitch
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    set above [dict create]
    foreach net $nets {
        dict set above $net {}
    }
    foreach p $pins {
        lassign $p net_p x_p y_p
        foreach q $pins {
            lassign $q net_q x_q y_q
            if {$net_p eq $net_q || abs($x_p - $x_q) >= 0.42} continue
            if {($y_p > $top - 0.01) == ($y_q > $top - 0.01)} {
                error "pins $p and $q too close (channel top $top)"
            }
            if {$y_p > $top - 0.01} {
                dict lappend above $net_q $net_p
            }
        }
    }

    # order the tracks: a net goes below every net that must stay above it
    set order {}
    set rank [concat $prefer $nets]
    while {[llength $order] < [llength $nets]} {
        set picked ""
        foreach net $rank {
            if {$net ni $nets || $net in $order} continue
            set ready 1
            foreach upper [lsort -unique [dict get $above $net]] {
                if {$upper ni $order} {set ready 0}
            }
            if {$ready} {
                set picked $net
                break
            }
        }
        if {$picked eq ""} {
            error "channel order has a cycle, placed so far: $order"
        }
        lappend order $picked
    }

    set tracks [dict create]
    set spans [dict create]
    foreach net $order {
        set y [expr {$top - $track_pitch * ([dict size $tracks] + 1)}]
        dict set tracks $net $y
        set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
        if {[dict exists $stubs $net]} {
            lappend xs [dict get $stubs $net]
        }
        dict set spans $net [list [expr {[pr_bias::lowest $xs] - 0.3}] [expr {[pr_bias::highest $xs] + 0.3}]]
    }
    foreach group $matched {
        set lo [expr {[pr_bias::lowest [lmap n $group {lindex [dict get $spans $n] 0}]]}]
        set hi [expr {[pr_bias::highest [lmap n $group {lindex [dict get $spans $n] 1}]]}]
        foreach net $group {
            dict set spans $net [list $lo $hi]
        }
    }
    dict for {net y} $tracks {
        lassign [dict get $spans $net] lo hi
        rect metal2 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
    }
    foreach pin $pins {
        lassign $pin net x y
        set track [dict get $tracks $net]
        rect metal1 [expr {$x - 0.13}] [expr {min($y, $track - 0.19)}] \
            [expr {$x + 0.13}] [expr {max($y, $track + 0.19)}]
        via1 $x $track
    }
    return $tracks
}

# Port stub from its lowest contact to the top edge
proc pr_bias::stub {net x width bottom top labels} {
    rect metal3 [expr {$x - $width / 2.0}] [expr {$bottom - 0.3}] [expr {$x + $width / 2.0}] $top
    if {$labels eq "ports"} {
        box values [snap [expr {$x - $width / 2.0}]]um [snap [expr {$top - 0.6}]]um \
            [snap [expr {$x + $width / 2.0}]]um [snap $top]um
        label $net FreeSans 0.2um 0 0 0 c metal3
        port make
    }
}

# FIXED_BBOX height of a one-row device, as the generator rounds the finger width
proc pr_bias::height {spec} {
    set half [expr {round([dict get $spec w] / [dict get $spec nf] / 0.01)}]
    return [expr {$half * 0.01 + ([string match p* [dict get $spec model]] ? 1.31 : 1.26)}]
}

proc draw_pr_bias {x0 y0 labels} {
    namespace upvar ::pr_bias track_pitch track_pitch
    set specs [netlist_devices pr_bias]
    set left [expr {$x0 + 1.9}]
    set pins {}

    # NMOS row, gates up, sources on the VSS rail below
    set y [expr {$y0 + 2.1}]
    set x $left
    set bottom [dict create]
    foreach {name gap} {XI1N 0.5 XI2N 0.5 XOFFTN 0.5 XOFFNC 0.5 XDNC 0.5 XMREF 0.5 XSKP 0.5
            XSKT 0.5 XSKC 0.5 XSKAB 0.5 XSWREF 1.4 XOFFAN 0.5 XSN1 1.4 XSN2 0} {
        # One gate contact row even at l = 0.15, with the fingers spread to keep poly
        # contacts apart, since interleaved contacts would need a strap on the rail side.
        set device [pr_bias::mos bias_$name [dict get $specs $name] $x $y top {min_allc 0 min_effl 0.3}]
        dict set bottom $name $device
        set x [expr {[dict get $device x1] + $gap}]
        set options [expr {$name eq "XSN2" ? {exit left} : {}}]
        lappend pins {*}[pr_bias::wire $device VSS {*}$options]
    }
    set right $x
    pr_bias::rect metal1 $left [expr {$y - 0.385}] $x [expr {$y + 0.115}]
    set vss_rail [expr {$y - 0.135}]
    set nmos_top [expr {[pr_bias::highest [lmap d [dict values $bottom] {dict get $d y1}]]}]

    # main channel, one track a net
    set channel_nets {vtn IBIAS pdb PD pdbuf vbp vtp vbpc vbnc vabp vabn sn sp}
    set channel_top [expr {$nmos_top + 0.4 + $track_pitch * ([llength $channel_nets] + 1)}]

    # lower PMOS row, gates down, hanging from the VDD rail
    set lower {XDT XOFFTP XOFFBP XI1P XI2P XDPC XOFFPC XOFFAP XSP1}
    set tallest [expr {[pr_bias::highest [lmap n $lower {pr_bias::height [dict get $specs $n]}]]}]
    set rail_low [expr {$channel_top + 0.4 + max($tallest, [pr_bias::height [dict get $specs XSP2]] + 2.0)}]
    set x $left
    set middle [dict create]
    foreach name $lower {
        set spec [dict get $specs $name]
        set device [pr_bias::mos bias_$name $spec $x [expr {$rail_low - [pr_bias::height $spec]}] bot]
        if {abs([dict get $device y1] - $rail_low) > 0.001} {
            error "$name misses the VDD rail"
        }
        dict set middle $name $device
        set x [expr {[dict get $device x1] + 0.5}]
        lappend pins {*}[pr_bias::wire $device VDD]
    }
    set well_right [expr {$x - 0.5 + 0.265}]
    set well_bottom [expr {[pr_bias::lowest [lmap d [dict values $middle] {dict get $d y0}]] - 0.265}]

    # XSP2 hangs 2 um under the rail because its own well (on sp) must clear the VDD
    # well. Its guard reaches the channel down a strip outside the ring, since guard
    # metal on two sides of one ring breaks mcon spacing at the corner.
    set spec [dict get $specs XSP2]
    set xsp2 [pr_bias::mos bias_XSP2 $spec [expr {$x + 1.3}] \
        [expr {$rail_low - 2.0 - [pr_bias::height $spec]}] bot]
    lappend pins {*}[pr_bias::wire $xsp2 sp]
    set edge [dict get $xsp2 x1]
    set ceiling [dict get $xsp2 y1]
    set floor [dict get $xsp2 y0]
    pr_bias::rect metal1 [expr {$edge - 0.1}] [expr {$ceiling - 0.115}] [expr {$edge + 0.53}] [expr {$ceiling + 0.115}]
    pr_bias::rect metal1 [expr {$edge + 0.27}] $floor [expr {$edge + 0.53}] $ceiling
    lappend pins [list sp [expr {$edge + 0.4}] $floor]
    set right [expr {max($right, [dict get $xsp2 x1])}]

    # upper PMOS row, gates up, standing on the VDD rail
    set upper_y [expr {$rail_low + 0.5}]
    set x $left
    set top_pins {}
    foreach name {XDP XSRC XSRAB} {
        set device [pr_bias::mos bias_$name [dict get $specs $name] $x $upper_y top]
        set x [expr {[dict get $device x1] + 0.5}]
        lappend top_pins {*}[pr_bias::wire $device VDD]
    }
    set upper_top [dict get $device y1]
    set right [expr {max($right, $x - 0.5)}]
    pr_bias::rect metal1 $left [expr {$rail_low - 0.115}] [expr {$x - 0.5}] [expr {$upper_y + 0.115}]
    set vdd_rail [expr {$rail_low + 0.25}]

    # VDD n-well over both rows
    pr_bias::rect nwell [expr {$left - 0.265}] $well_bottom $well_right [expr {$rail_low + 0.265}]
    pr_bias::rect nwell [expr {$left - 0.265}] [expr {$upper_y - 0.265}] [expr {$x - 0.5 + 0.265}] \
        [expr {$upper_top + 0.265}]

    # port stubs, spread from the left
    set stubs [dict create]
    set x [expr {$left + 0.5}]
    foreach net {IBIAS PD vbnc vbp vbpc vtn vtp vabn vabp pdbuf pdb VDD VSS} {
        set w [expr {$net in {VDD VSS} ? 2.0 : 0.6}]
        set x [expr {$x + $w / 2.0}]
        dict set stubs $net $x
        set x [expr {$x + $w / 2.0 + 1.0}]
    }

    # channels (the upper row's nets are all ports, and their stubs join both channels)
    set tracks [pr_bias::route $pins $channel_top $channel_nets $stubs]
    set top_channel [expr {$upper_top + 0.4 + $track_pitch * 4}]
    set upper_tracks [pr_bias::route $top_pins $top_channel {vabn vbnc vbp} $stubs]
    set height [expr {$top_channel + 2.0 - $y0}]
    set top [expr {$y0 + $height}]

    set ports [dict create]
    dict for {net x} $stubs {
        set w [expr {$net in {VDD VSS} ? 2.0 : 0.6}]
        set contacts {}
        foreach table [list $tracks $upper_tracks] {
            if {[dict exists $table $net]} {
                pr_bias::via2 $x [dict get $table $net]
                lappend contacts [dict get $table $net]
            }
        }
        if {$net eq "VDD"} {
            pr_bias::rail_tap $x $vdd_rail $w
            lappend contacts $vdd_rail
        } elseif {$net eq "VSS"} {
            pr_bias::rail_tap $x $vss_rail $w
            lappend contacts $vss_rail
        }
        pr_bias::stub $net $x $w [expr {[pr_bias::lowest $contacts]}] $top $labels
        dict set ports $net [dict create x [pr_bias::snap [expr {$x - $x0}]] w $w]
    }
    return [dict create width [pr_bias::snap [expr {$right + 1.9 - $x0}]] height [pr_bias::snap $height] \
        ports $ports]
}
