# Layout of the poprail input pairs

namespace eval pr_input {
    variable track_pitch 0.7
}

# Geometry primitives

proc pr_input::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc pr_input::lowest {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc pr_input::highest {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc pr_input::rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc pr_input::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pr_input::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Rail to stub contact
proc pr_input::rail_tap {x y width} {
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

proc pr_input::mos {name spec x y side {extra {}}} {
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

proc pr_input::column {device index} {
    return [expr {[dict get $device x0] + 0.57 + $index * [dict get $device pitch]}]
}

# Device straps, returning the channel pins as {net x y}
#
# Sources use the even columns. A terminal on the guard net runs straight to the
# guard metal. The drain strap drops to the channel through the gate side, and a
# source strap off the guard leaves past the device edge named by exit instead,
# because it would cross the drain strap.

proc pr_input::wire {device guard_net args} {
    set options [dict merge {exit right gate -1 drop -1} $args]
    dict with device {}
    lassign $nets drain gate_net source
    set columns {even {} odd {}}
    for {set i 0} {$i <= $nf} {incr i} {
        dict lappend columns [expr {$i % 2 ? "odd" : "even"}] [column $device $i]
    }
    set pins {}

    # dummy, every terminal on the guard net
    if {[lsort -unique [list $drain $gate_net $source]] eq $guard_net} {
        rect metal1 [expr {[column $device 0] - 0.115}] $guard_edge \
            [expr {[column $device $nf] + 0.115}] [expr {$pad + $dir * 0.115}]
        return $pins
    }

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
            set indices [dict get $options drop]
            if {$indices < 0} {
                set indices [expr {int(round(0.75 * $nf)) | 1}]
                if {$indices > $nf} {incr indices -2}
            }
            set drops [lmap index $indices {column $device $index}]
        } else {
            set drops [expr {[dict get $options exit] eq "right" ? $x1 + 0.7 : $x0 - 0.7}]
            set left [expr {min($left, $drops - 0.15)}]
            set right [expr {max($right, $drops + 0.15)}]
        }
        rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        foreach x $drops {
            rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $pin_y
        }
        foreach column $xs {
            via1 $column $y
        }
        foreach x $drops {
            via1 $x $pin_y
            lappend pins [list $net $x $pin_y]
        }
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

proc pr_input::route {pins top prefer stubs {matched {}}} {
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
        dict set spans $net [list [expr {[pr_input::lowest $xs] - 0.3}] [expr {[pr_input::highest $xs] + 0.3}]]
    }
    foreach group $matched {
        set lo [expr {[pr_input::lowest [lmap n $group {lindex [dict get $spans $n] 0}]]}]
        set hi [expr {[pr_input::highest [lmap n $group {lindex [dict get $spans $n] 1}]]}]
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
# via2 from a stub at x to each channel track that carries its net; the track heights
proc pr_input::track_contacts {net x tables} {
    set contacts {}
    foreach table $tables {
        if {[dict exists $table $net]} {
            via2 $x [dict get $table $net]
            lappend contacts [dict get $table $net]
        }
    }
    return $contacts
}

proc pr_input::stub {net x width bottom top labels} {
    rect metal3 [expr {$x - $width / 2.0}] [expr {$bottom - 0.3}] [expr {$x + $width / 2.0}] $top
    if {$labels eq "ports"} {
        box values [snap [expr {$x - $width / 2.0}]]um [snap [expr {$top - 0.6}]]um \
            [snap [expr {$x + $width / 2.0}]]um [snap $top]um
        label $net FreeSans 0.2um 0 0 0 c metal3
        port make
    }
}

# FIXED_BBOX height of a one-row device, as the generator rounds the finger width
proc pr_input::height {spec} {
    set half [expr {round([dict get $spec w] / [dict get $spec nf] / 0.01)}]
    return [expr {$half * 0.01 + ([string match p* [dict get $spec model]] ? 1.31 : 1.26)}]
}

# Row of {key spec gap} entries, left to right
proc pr_input::place {entries x y side} {
    set devices [dict create]
    foreach {key spec gap} $entries {
        set device [mos in_$key $spec $x $y $side]
        dict set devices $key $device
        set x [expr {[dict get $device x1] + $gap}]
    }
    return $devices
}

proc pr_input::span {spec} {
    return [expr {[dict get $spec nf] * ([dict get $spec l] + 0.29) + 1.14}]
}

proc pr_input::extent {devices key} {
    set values [lmap device [dict values $devices] {dict get $device $key}]
    return [expr {$key in {x0 y0} ? [lowest $values] : [highest $values]}]
}

proc draw_pr_input {x0 y0 labels} {
    namespace upvar ::pr_input track_pitch track_pitch
    set specs [netlist_devices pr_input]
    set left [expr {$x0 + 1.9}]
    set pins_n {}
    set pins_p {}

    # Each pair device is drawn as two halves in a cross-quad (A B over B A), with a
    # one-finger dummy at each row end. LVS merges the halves as parallel devices.
    foreach name {MN1 MN2 MP1 MP2} {
        set spec [dict get $specs X$name]
        dict set spec nf [expr {[dict get $spec nf] / 2}]
        dict set spec w [expr {[dict get $spec w] / 2.0}]
        set half($name) $spec
    }
    foreach {type net} {N VSS P tp} {
        set spec [dict get $specs XM${type}1]
        dict set spec w [expr {[dict get $spec w] / [dict get $spec nf]}]
        dict set spec nf 1
        dict set spec nets [list $net $net $net $net]
        set dummy($type) $spec
    }
    set mtp [dict get $specs XMTP]
    set mtn [dict get $specs XMTN]
    set quad_n [expr {2 * [pr_input::span $dummy(N)] + 2 * [pr_input::span $half(MN1)] + 2.4}]
    set quad_p [expr {2 * [pr_input::span $dummy(P)] + 2 * [pr_input::span $half(MP1)] + 1.5}]
    set centre [expr {$left + [pr_input::span $mtp] / 2.0}]

    # port stubs, pairs mirrored about the quad centre
    set order {p1 INP n1 VDD vtp vtn VSS n2 INN p2}
    set widths [lmap net $order {expr {$net in {VDD VSS} ? 2.0 : 0.6}}]
    set x [expr {$centre - ([tcl::mathop::+ {*}$widths] + 1.2 * ([llength $order] - 1)) / 2.0}]
    set stubs [dict create]
    foreach net $order w $widths {
        dict set stubs $net [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + 1.2}]
    }

    # N rows: B A under the channel, A B over it, tail beside the lower row. The lower
    # rows take other gate and drain columns so that their jogs miss the upper ones.
    set x [expr {$centre - $quad_n / 2.0}]
    set y [expr {$y0 + 2.1}]
    set lower_n [pr_input::place [list DN1 $dummy(N) 0.5 MN2b $half(MN2) 1.4 MN1b $half(MN1) 0.5 \
        DN2 $dummy(N) 1.0 MTN $mtn 0] $x $y top]
    foreach {key options} {DN1 {} MN2b {gate 2 drop 3} MN1b {gate 2 drop 3 exit left} DN2 {} MTN {}} {
        lappend pins_n {*}[pr_input::wire [dict get $lower_n $key] VSS {*}$options]
    }
    pr_input::rect metal1 $x [expr {$y - 0.385}] [pr_input::extent $lower_n x1] [expr {$y + 0.115}]
    set vss_low [expr {$y - 0.135}]

    set channel_n [expr {[pr_input::extent $lower_n y1] + 0.4 + $track_pitch * 7}]
    set upper_n [pr_input::place [list DN3 $dummy(N) 0.5 MN1a $half(MN1) 1.4 MN2a $half(MN2) 0.5 \
        DN4 $dummy(N) 0] $x [expr {$channel_n + 0.4}] bot]
    foreach {key options} {DN3 {} MN1a {} MN2a {exit left} DN4 {}} {
        lappend pins_n {*}[pr_input::wire [dict get $upper_n $key] VSS {*}$options]
    }
    set y [pr_input::extent $upper_n y1]
    pr_input::rect metal1 $x [expr {$y - 0.115}] [pr_input::extent $upper_n x1] [expr {$y + 0.385}]
    set vss_high [expr {$y + 0.135}]
    set tracks_n [pr_input::route $pins_n $channel_n {tn INP n1 n2 INN vtn} $stubs {{n1 n2} {INP INN}}]

    # P rows in one n-well on tp, the same cross-quad
    set x [expr {$centre - $quad_p / 2.0}]
    set y [expr {$y + 2.0}]
    set lower_p [pr_input::place [list DP1 $dummy(P) 0.5 MP2b $half(MP2) 0.5 MP1b $half(MP1) 0.5 \
        DP2 $dummy(P) 0] $x $y top]
    foreach {key options} {DP1 {} MP2b {gate 8 drop 17} MP1b {gate 8 drop 17} DP2 {}} {
        lappend pins_p {*}[pr_input::wire [dict get $lower_p $key] tp {*}$options]
    }
    set channel_p [expr {[pr_input::extent $lower_p y1] + 0.4 + $track_pitch * 5}]
    set upper_p [pr_input::place [list DP3 $dummy(P) 0.5 MP1a $half(MP1) 0.5 MP2a $half(MP2) 0.5 \
        DP4 $dummy(P) 0] $x [expr {$channel_p + 0.4}] bot]
    foreach key {DP3 MP1a MP2a DP4} {
        lappend pins_p {*}[pr_input::wire [dict get $upper_p $key] tp]
    }
    set tracks_p [pr_input::route $pins_p $channel_p {INP p1 p2 INN} $stubs {{p1 p2} {INP INN}}]

    # tp rails under and over the P rows, joined at both ends
    set x1 [pr_input::extent $upper_p x1]
    set bottom [expr {$y - 0.385}]
    set top [expr {[pr_input::extent $upper_p y1] + 0.385}]
    pr_input::rect metal1 [expr {$x - 0.9}] $bottom [expr {$x1 + 0.9}] [expr {$y + 0.115}]
    pr_input::rect metal1 [expr {$x - 0.9}] [expr {$top - 0.5}] [expr {$x1 + 0.9}] $top
    pr_input::rect metal1 [expr {$x - 0.9}] $bottom [expr {$x - 0.5}] $top
    pr_input::rect metal1 [expr {$x1 + 0.5}] $bottom [expr {$x1 + 0.9}] $top
    pr_input::rect nwell [expr {$x - 1.2}] [expr {$y - 0.6}] [expr {$x1 + 1.2}] [expr {$top + 0.2}]

    # P tail above, its gate finger under the vtp stub and its drain dropping on the tp rail
    set finger_pitch [expr {[dict get $mtp l] + 0.29}]
    set finger [expr {round(([dict get $stubs vtp] - $left - 0.57) / $finger_pitch - 0.5)}]
    set drops [lmap share {0.17 0.5 0.83} {expr {int(round($share * [dict get $mtp nf])) | 1}}]
    foreach column $drops {
        if {abs($column - $finger - 0.5) * $finger_pitch < 0.42} {
            error "MTP drain column $column meets the gate pin"
        }
    }
    set tail [pr_input::mos in_MTP $mtp $left [expr {$top + 2.2}] bot]
    set pins [pr_input::wire $tail VDD gate $finger drop $drops]
    foreach pin $pins {
        lassign $pin net x y
        if {$net eq "tp"} {
            pr_input::rect metal1 [expr {$x - 0.13}] [expr {$top - 0.2}] [expr {$x + 0.13}] $y
        } else {
            set vtp_y [expr {[dict get $tail y0] - 1.1}]
            pr_input::rect metal1 [expr {$x - 0.13}] $vtp_y [expr {$x + 0.13}] $y
            pr_input::via1 $x $vtp_y
            pr_input::via2 $x $vtp_y
            dict set stubs vtp $x
        }
    }
    set y [dict get $tail y1]
    pr_input::rect metal1 [dict get $tail x0] [expr {$y - 0.115}] [dict get $tail x1] [expr {$y + 0.385}]
    set vdd_rail [expr {$y + 0.135}]
    set height [expr {$y + 2.5 - $y0}]
    set width [expr {[dict get $tail x1] + 1.9 - $x0}]

    # stubs
    set ports [dict create]
    dict for {net x} $stubs {
        set w [expr {$net in {VDD VSS} ? 2.0 : 0.6}]
        set contacts [pr_input::track_contacts $net $x [list $tracks_n $tracks_p]]
        switch $net {
            VDD {
                pr_input::rail_tap $x $vdd_rail $w
                lappend contacts $vdd_rail
            }
            VSS {
                pr_input::rail_tap $x $vss_low $w
                pr_input::rail_tap $x $vss_high $w
                lappend contacts $vss_low
            }
            vtp {
                lappend contacts $vtp_y
            }
        }
        pr_input::stub $net $x $w [pr_input::lowest $contacts] [expr {$y0 + $height}] $labels
        dict set ports $net [dict create x [pr_input::snap [expr {$x - $x0}]] w $w]
    }
    return [dict create width [pr_input::snap $width] height [pr_input::snap $height] ports $ports]
}
