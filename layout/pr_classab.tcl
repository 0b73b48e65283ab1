# Floating class-AB source and its twin, plus the device helpers that pr_output uses too.

namespace eval pr_classab {

    # met2 bar over {y1 y2} from x1 to x2
    proc bar {span x1 x2} {
        rows::rect metal2 $x1 [lindex $span 0] $x2 [lindex $span 1]
    }

    # via1 with its met1 pad long in y and its met2 pad long in x
    proc via1 {x y} {
        rows::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
        rows::rect metal2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
        rows::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # via2 from a met2 bar {y1 y2} up to a stub of this width centred on x
    proc via2 {x width span} {
        lassign $span y1 y2
        set half [expr {max(0.14, ($y2 - $y1) / 2.0 - 0.05)}]
        set yc [expr {($y1 + $y2) / 2.0}]
        bar $span [expr {$x - $width / 2.0 - 0.05}] [expr {$x + $width / 2.0 + 0.05}]
        rows::rect via2 [expr {$x - $width / 2.0 + 0.05}] [expr {$yc - $half}] \
            [expr {$x + $width / 2.0 - 0.05}] [expr {$yc + $half}]
    }

    # met3 port stub from bottom up to the block's top edge
    proc stub {net x width bottom top labels} {
        set x1 [expr {$x - $width / 2.0}]
        set x2 [expr {$x + $width / 2.0}]
        rows::rect metal3 $x1 $bottom $x2 $top
        if {$labels eq "ports"} {
            box values [rows::snap $x1]um [rows::snap [expr {$top - 1.0}]]um \
                [rows::snap $x2]um [rows::snap $top]um
            label $net FreeSans 0.2um 0 0 0 c metal3
            port make
        }
    }

    # Generated MOS with its lower-left at x y and the guard ring contacted
    # along the bottom. Gates rise in met1 over the top ring (left bare) to a
    # met2 bar, and sources and drains land on two met2 bars across the
    # fingers. With tie set the sources also drop onto the ring.
    # Returns the outline, centre, half length of the ring's met1 and the
    # {y1 y2} of the gate, source and drain bars.
    proc mos {name device x y {tie 0}} {
        set model [dict get $device model]
        set nf [dict get $device nf]
        set l [dict get $device l]
        set w [expr {[dict get $device w] / double($nf)}]
        set pmos [string match p* $model]

        select top cell
        box position [rows::snap $x]um [rows::snap $y]um
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
            topc 1 botc 0 guard 1 viagb 100

        # generator geometry, measured on its output
        set pitch [expr {$l + 0.29}]
        set span [expr {$nf * $pitch}]
        set cx [expr {$x + $span / 2.0 + 0.57}]
        set top [expr {$y + $w + ($pmos ? 1.31 : 1.26)}]
        set low [expr {$y + 0.475}]
        set high [expr {$low + $w}]

        # gate strap
        set pad [expr {max($l - 0.04, 0.29) / 2.0}]
        set first [expr {$cx - $span / 2.0 + $pitch / 2.0}]
        set last [expr {$cx + $span / 2.0 - $pitch / 2.0}]
        set gate_low [expr {$high + ($pmos ? 0.205 : 0.16)}]
        rows::rect metal1 [expr {$first - $pad}] $gate_low [expr {$last + $pad}] [expr {$gate_low + 0.23}]
        for {set finger 0} {$finger < $nf} {incr finger} {
            if {$finger % 6 == 0 || $finger == $nf - 1} {
                set fx [expr {$first + $finger * $pitch}]
                rows::rect metal1 [expr {$fx - 0.15}] $gate_low [expr {$fx + 0.15}] [expr {$top + 0.67}]
                via1 $fx [expr {$top + 0.48}]
            }
        }
        set gate [list [expr {$top + 0.25}] [expr {$top + 0.71}]]
        bar $gate [expr {$first - $pad}] [expr {$last + $pad}]

        # source and drain straps
        set half [expr {min(0.35, $w / 4.0 - 0.08)}]
        set source_y [expr {$low + $w / 4.0}]
        set drain_y [expr {$high - $w / 4.0}]
        for {set column 0} {$column <= $nf} {incr column} {
            set sx [expr {$cx - $span / 2.0 + $column * $pitch}]
            if {$column % 2} {
                via1 $sx $drain_y
            } else {
                via1 $sx $source_y
                if {$tie} {
                    rows::rect metal1 [expr {$sx - 0.115}] $y [expr {$sx + 0.115}] $low
                }
            }
        }
        set source [list [expr {$source_y - $half}] [expr {$source_y + $half}]]
        set drain [list [expr {$drain_y - $half}] [expr {$drain_y + $half}]]
        bar $source [expr {$cx - $span / 2.0 - 0.2}] [expr {$cx + $span / 2.0 + 0.2}]
        bar $drain [expr {$cx - $span / 2.0 - 0.2}] [expr {$cx + $span / 2.0 + 0.2}]

        return [dict create x1 $x x2 [expr {$x + $span + 1.14}] y1 $y y2 $top cx $cx \
            ring [expr {$span / 2.0 + 0.545}] gate $gate source $source drain $drain]
    }

    # one stub a net, with a via2 onto each listed {device bar} pair
    proc stubs {list top labels x0} {
        set ports [dict create]
        foreach {net x width bottom parts} $list {
            if {$bottom eq ""} {
                set bottom $top
            }
            foreach {device part} $parts {
                set span [dict get $device $part]
                via2 $x $width $span
                set bottom [expr {min($bottom, [lindex $span 0])}]
            }
            stub $net $x $width $bottom $top $labels
            dict set ports $net [dict create x [rows::snap [expr {$x - $x0}]] w $width]
        }
        return $ports
    }
}

proc draw_pr_classab {x0 y0 labels} {
    set devices [netlist_devices pr_classab]

    # PMOS pair over NMOS pair, each device beside its twin
    set pmos_y [expr {$y0 + 7.0}]
    set map [pr_classab::mos classab_MAP [dict get $devices XMAP] [expr {$x0 + 1.8}] $pmos_y 1]
    # separate wells on gp and fa (nwell.2a)
    set mtp [pr_classab::mos classab_MTP [dict get $devices XMTP] [expr {[dict get $map x2] + 1.8}] $pmos_y 1]
    set man_device [dict get $devices XMAN]
    set nmos_width [rows::span $man_device]
    set nmos_y [expr {$y0 + 1.8}]
    set man [pr_classab::mos classab_MAN $man_device [expr {[dict get $map cx] - $nmos_width / 2.0}] $nmos_y]
    set mtn [pr_classab::mos classab_MTN [dict get $devices XMTN] \
        [expr {[dict get $mtp cx] - $nmos_width / 2.0}] $nmos_y]

    set width [rows::snap [expr {[dict get $mtp x2] + 1.8 - $x0}]]
    set height [rows::snap [expr {[lindex [dict get $map gate] 1] + 2.1 - $y0}]]
    set top [expr {$y0 + $height}]
    set centre [expr {$x0 + $width / 2.0}]

    # shared gate bars
    pr_classab::bar [dict get $map gate] [dict get $map cx] [dict get $mtp cx]
    pr_classab::bar [dict get $man gate] [dict get $man cx] [dict get $mtn cx]

    # NMOS rings joined under the VSS stub
    set ring_bar [list [expr {$nmos_y - 0.2}] [expr {$nmos_y + 0.2}]]
    rows::rect metal1 [expr {[dict get $man cx] + [dict get $man ring] - 0.2}] [lindex $ring_bar 0] \
        [expr {[dict get $mtn cx] - [dict get $mtn ring] + 0.2}] [lindex $ring_bar 1]
    pr_classab::bar $ring_bar [expr {$centre - 1.0}] [expr {$centre + 1.0}]
    rows::rect via1 [expr {$centre - 0.9}] [expr {$nmos_y - 0.13}] [expr {$centre + 0.9}] [expr {$nmos_y + 0.13}]
    set rings [dict create bar $ring_bar]

    # stubs
    set left [dict get $map cx]
    set right [dict get $mtp cx]
    set ports [pr_classab::stubs [list \
        gp [expr {$left - 3.0}] 0.6 {} [list $map source $man drain] \
        gn $left 0.6 {} [list $map drain $man source] \
        vabp [expr {$left + 3.0}] 0.6 {} [list $map gate] \
        VSS $centre 2.0 {} [list $rings bar] \
        fa [expr {$right - 3.0}] 0.6 {} [list $mtp source $mtn drain] \
        fb $right 0.6 {} [list $mtp drain $mtn source] \
        vabn [expr {$right + 3.0}] 0.6 {} [list $mtn gate]] $top $labels $x0]

    return [dict create width $width height $height ports $ports]
}
