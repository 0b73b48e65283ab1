# Row, device and channel helpers for blocks drawn as rows of generated transistors

namespace eval rows {
    variable track_pitch 0.7
}

# Geometry primitives

proc rows::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rows::lowest {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc rows::highest {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc rows::rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc rows::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc rows::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Rail to stub contact
proc rows::rail_tap {x y width} {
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

proc rows::mos {name spec x y side {extra {}}} {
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

proc rows::column {device index} {
    return [expr {[dict get $device x0] + 0.57 + $index * [dict get $device pitch]}]
}

# Device straps, returning the channel pins as {net x y}
#
# Sources use the even columns. A terminal on the guard net runs straight to the
# guard metal. The drain strap drops to the channel through the gate side, and a
# source strap off the guard leaves past the device edge named by exit instead,
# because it would cross the drain strap.

proc rows::wire {device guard_net args} {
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

# Guard net of a ring with metal on its far side only, brought to the channel down a
# strip past the right edge. Guard metal on both sides of one ring breaks mcon spacing
# at the corner. Returns the pin at the gate-side edge.
proc rows::guard_pin {device net} {
    dict with device {}
    set far [expr {$dir > 0 ? $y0 : $y1}]
    set near [expr {$dir > 0 ? $y1 : $y0}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$far - 0.115}] [expr {$x1 + 0.53}] [expr {$far + 0.115}]
    rect metal1 [expr {$x1 + 0.27}] $y0 [expr {$x1 + 0.53}] $y1
    return [list $net [expr {$x1 + 0.4}] $near]
}

# Nets that a row of specs brings to its channel (terminals off the guard)
proc rows::nets {specs guard} {
    set nets {}
    foreach spec $specs {
        foreach net [lrange [dict get $spec nets] 0 2] {
            if {$net ne $guard && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Channel router
#
# Every net gets its own met2 track, reached by met1 jogs. Pins at or above top
# come from the row over the channel. Tracks follow prefer unless two jogs from
# opposite sides would meet, and nets in one matched group get equal spans. Nets in
# one shared group take one track between them, so their spans must not overlap.

proc rows::track_count {nets shared} {
    set keys {}
    foreach net $nets {
        set key [track_key $net $nets $shared]
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    return [llength $keys]
}

proc rows::track_key {net nets shared} {
    foreach group $shared {
        if {$net in $group} {
            foreach member $group {
                if {$member in $nets} {
                    return $member
                }
            }
        }
    }
    return $net
}

proc rows::route {pins top prefer stubs {matched {}} {shared {}}} {
    variable track_pitch
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    set key [dict create]
    foreach net $nets {
        dict set key $net [track_key $net $nets $shared]
    }
    set keys [lsort -unique [dict values $key]]
    set above [dict create]
    foreach k $keys {
        dict set above $k {}
    }
    foreach p $pins {
        lassign $p net_p x_p y_p
        foreach q $pins {
            lassign $q net_q x_q y_q
            if {$net_p eq $net_q || abs($x_p - $x_q) >= 0.42} continue
            set key_p [dict get $key $net_p]
            set key_q [dict get $key $net_q]
            if {$key_p eq $key_q || ($y_p > $top - 0.01) == ($y_q > $top - 0.01)} {
                error "pins $p and $q too close (channel top $top)"
            }
            if {$y_p > $top - 0.01} {
                dict lappend above $key_q $key_p
            }
        }
    }

    # order the tracks: a net goes below every net that must stay above it
    set order {}
    set rank [concat [lmap net $prefer {expr {[dict exists $key $net] ? [dict get $key $net] : $net}}] $keys]
    while {[llength $order] < [llength $keys]} {
        set picked ""
        foreach k $rank {
            if {$k ni $keys || $k in $order} continue
            set ready 1
            foreach upper [lsort -unique [dict get $above $k]] {
                if {$upper ni $order} {set ready 0}
            }
            if {$ready} {
                set picked $k
                break
            }
        }
        if {$picked eq ""} {
            error "channel order has a cycle, placed so far: $order"
        }
        lappend order $picked
    }

    # spans, then one track a key
    set spans [dict create]
    foreach net $nets {
        set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
        if {[dict exists $stubs $net]} {
            lappend xs [dict get $stubs $net]
        }
        dict set spans $net [list [expr {[lowest $xs] - 0.3}] [expr {[highest $xs] + 0.3}]]
    }
    foreach group $matched {
        set lo [expr {[lowest [lmap n $group {lindex [dict get $spans $n] 0}]]}]
        set hi [expr {[highest [lmap n $group {lindex [dict get $spans $n] 1}]]}]
        foreach net $group {
            dict set spans $net [list $lo $hi]
        }
    }
    set tracks [dict create]
    set index 0
    foreach k $order {
        incr index
        set y [expr {$top - $track_pitch * $index}]
        set taken {}
        foreach net $nets {
            if {[dict get $key $net] ne $k} continue
            lassign [dict get $spans $net] lo hi
            foreach span $taken {
                if {$lo < [lindex $span 1] + 0.3 && [lindex $span 0] < $hi + 0.3} {
                    error "$net overlaps another net on its shared track"
                }
            }
            lappend taken [list $lo $hi]
            dict set tracks $net $y
            rect metal2 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
        }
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

# via2 from a stub at x to each channel track that carries its net; the track heights
proc rows::track_contacts {net x tables} {
    set contacts {}
    foreach table $tables {
        if {[dict exists $table $net]} {
            via2 $x [dict get $table $net]
            lappend contacts [dict get $table $net]
        }
    }
    return $contacts
}

# Port stub from its lowest contact to the top edge
proc rows::stub {net x width bottom top labels} {
    rect metal3 [expr {$x - $width / 2.0}] [expr {$bottom - 0.3}] [expr {$x + $width / 2.0}] $top
    if {$labels eq "ports"} {
        box values [snap [expr {$x - $width / 2.0}]]um [snap [expr {$top - 0.6}]]um \
            [snap [expr {$x + $width / 2.0}]]um [snap $top]um
        label $net FreeSans 0.2um 0 0 0 c metal3
        port make
    }
}

# Footprints

# FIXED_BBOX height of a one-row device, as the generator rounds the finger width
proc rows::height {spec} {
    set half [expr {round([dict get $spec w] / [dict get $spec nf] / 0.01)}]
    return [expr {$half * 0.01 + ([string match p* [dict get $spec model]] ? 1.31 : 1.26)}]
}

proc rows::span {spec} {
    return [expr {[dict get $spec nf] * ([dict get $spec l] + 0.29) + 1.14}]
}

# Placement

# Row of {key spec gap} entries, left to right, each instance named prefix_key
proc rows::place {prefix entries x y side} {
    set devices [dict create]
    foreach {key spec gap} $entries {
        set device [mos ${prefix}_$key $spec $x $y $side]
        dict set devices $key $device
        set x [expr {[dict get $device x1] + $gap}]
    }
    return $devices
}

proc rows::extent {devices key} {
    set values [lmap device [dict values $devices] {dict get $device $key}]
    return [expr {$key in {x0 y0} ? [lowest $values] : [highest $values]}]
}
