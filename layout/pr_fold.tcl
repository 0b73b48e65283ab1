# Folded-cascode summing stage (pr_fold)

namespace eval pr_fold {
    variable origin {0 0}
    variable spans {}

    # trunk tracks, x from the block edge (mirrored on the right)
    variable tracks {gate {1.6 2.1} mid {2.5 3.3} rail {3.7 5.2}}
    variable core_x 5.7
    variable gap 0.5
    variable well_gap 3.0
    variable ms_rows 4
    variable mc_rows 2
    variable dummy_nf 2
    variable strap 0.5
}

# Footprint of a generated MOS (guard 1, gate contacts on one side)
proc pr_fold::footprint {model w l nf} {
    set pmos [string match p* $model]
    return [list [expr {$nf * ($l + 0.29) + 1.14}] [expr {$w + ($pmos ? 1.31 : 1.26)}]]
}

# Coordinates here are from the block origin
proc pr_fold::rect {layer x1 y1 x2 y2} {
    variable origin
    lassign $origin x0 y0
    rows::rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

proc pr_fold::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pr_fold::via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Track x range on one side
proc pr_fold::track {side name} {
    variable tracks
    variable width
    lassign [dict get $tracks $name] x1 x2
    if {$side eq "left"} {
        return [list $x1 $x2]
    }
    return [list [expr {$width - $x2}] [expr {$width - $x1}]]
}

proc pr_fold::track_x {side name} {
    lassign [track $side $name] x1 x2
    return [expr {($x1 + $x2) / 2}]
}

# Trunk spans are collected while wiring and drawn at the end
proc pr_fold::reach {side name net y1 y2} {
    variable spans
    set key [list $side $name $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        set y1 [expr {min($low, $y1)}]
        set y2 [expr {max($high, $y2)}]
    }
    dict set spans $key [list $y1 $y2]
}

proc pr_fold::tap {side name net y} {
    via1 [track_x $side $name] $y
    reach $side $name $net [expr {$y - 0.19}] [expr {$y + 0.19}]
}

# Devices

proc pr_fold::place {name model w l nf x y gate} {
    variable origin
    lassign $origin x0 y0
    lassign [footprint $model $w $l $nf] dev_width dev_height
    set dev [dict create model $model w $w l $l nf $nf pitch [expr {$l + 0.29}] x $x y $y \
        width $dev_width height $dev_height]

    # the diffusion sits off centre, away from the gate contacts
    set shift [expr {[string match p* $model] ? 0.18 : 0.155}]
    if {$gate eq "bottom"} {
        set shift [expr {-$shift}]
    }
    set cy [expr {$y + $dev_height / 2}]
    set low [expr {$cy - $w / 2 - $shift}]
    set high [expr {$cy + $w / 2 - $shift}]
    dict set dev cx [expr {$x + $dev_width / 2}]
    dict set dev diff [list $low $high]
    if {$gate eq "top"} {
        dict set dev gate [list [expr {$high + 0.155}] [expr {$high + 0.585}]]
    } else {
        dict set dev gate [list [expr {$low - 0.555}] [expr {$low - 0.155}]]
    }

    box position [rows::snap [expr {$x0 + $x}]]um [rows::snap [expr {$y0 + $y}]]um
    magic::gencell sky130::sky130_fd_pr__$model fold_$name w $w l $l nf $nf \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] guard 1 viagb 100
    return $dev
}

proc pr_fold::column {dev index} {
    dict with dev {
        return [expr {$cx + ($index - $nf / 2.0) * $pitch}]
    }
}

proc pr_fold::finger {dev index} {
    return [expr {[column $dev $index] + [dict get $dev pitch] / 2}]
}

proc pr_fold::mid {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2}]
}

# Strap y range: lower or upper half of the diffusion
proc pr_fold::level {dev which} {
    variable strap
    lassign [dict get $dev diff] low high
    if {$which eq "lower"} {
        return [list [expr {$low + 0.2}] [expr {$low + 0.2 + $strap}]]
    }
    return [list [expr {$high - 0.2 - $strap}] [expr {$high - 0.2}]]
}

# Metal2 strap from x1 to x2 with a via on each listed column
proc pr_fold::strap {dev which x1 x2 columns} {
    lassign [level $dev $which] y1 y2
    rect metal2 $x1 $y1 $x2 $y2
    foreach index $columns {
        via1 [column $dev $index] [expr {($y1 + $y2) / 2}]
    }
    return [expr {($y1 + $y2) / 2}]
}

proc pr_fold::gate_bar {dev {last {}}} {
    if {$last eq ""} {
        set last $dev
    }
    set half [expr {[dict get $dev l] / 2 - 0.02}]
    lassign [dict get $dev gate] y1 y2
    rect metal1 [expr {[finger $dev 0] - $half}] $y1 \
        [expr {[finger $last [expr {[dict get $last nf] - 1}]] + $half}] $y2
}

# Every terminal of a dummy goes to the guard ring bar in one metal1 plate
proc pr_fold::dummy {name model w l x y gate} {
    variable dummy_nf
    set dev [place $name $model $w $l $dummy_nf $x $y $gate]
    lassign [dict get $dev diff] low high
    set top [expr {$gate eq "top" ? [lindex [dict get $dev gate] 1] : $high}]
    rect metal1 [expr {[column $dev 0] - 0.115}] [dict get $dev y] \
        [expr {[column $dev $dummy_nf] + 0.115}] $top
    return $dev
}

# Guard ring bars of a row, joined to both rail trunks
proc pr_fold::rail {dev net} {
    set y [dict get $dev y]
    rect metal1 [lindex [track left rail] 0] [expr {$y - 0.115}] \
        [lindex [track right rail] 1] [expr {$y + 0.115}]
    foreach side {left right} {
        reach $side rail $net [expr {$y - 0.115}] [expr {$y + 0.115}]
    }
}

proc pr_fold::source_to_rail {dev columns} {
    set y [dict get $dev y]
    set low [lindex [dict get $dev diff] 0]
    foreach index $columns {
        set x [column $dev $index]
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$low + 0.01}]
    }
}

# Column roles

# Interdigitated pair: drains alternate between the two nets, and the ends are
# drains when the half count is odd, so each net gets exactly half the fingers.
proc pr_fold::interleave {nf flip} {
    set drain_ends [expr {($nf / 2) % 2}]
    set roles {}
    set count 0
    for {set index 0} {$index <= $nf} {incr index} {
        if {($index % 2 == 0) == $drain_ends} {
            lappend roles [expr {($count + $flip) % 2 ? "b" : "a"}]
            incr count
        } else {
            lappend roles s
        }
    }
    return $roles
}

proc pr_fold::single {nf mirror} {
    set roles {}
    for {set index 0} {$index <= $nf} {incr index} {
        set source [expr {($mirror ? $nf - $index : $index) % 2 == 0}]
        lappend roles [expr {$source ? "s" : "d"}]
    }
    return $roles
}

proc pr_fold::pick {roles role} {
    return [lsearch -all -exact $roles $role]
}

# Interdigitated row: ABAB drains, source on the rail

proc pr_fold::pair_row {name model w l nf y flip nets} {
    variable width
    lassign $nets net_a net_b rail_net
    set row_width [lindex [footprint $model $w $l $nf] 0]
    set dev [place $name $model $w $l $nf [expr {($width - $row_width) / 2}] $y top]
    set roles [interleave $nf $flip]
    set first [expr {[column $dev 0] - 0.13}]
    set last [expr {[column $dev $nf] + 0.13}]

    set upper [expr {$flip ? "lower" : "upper"}]
    set lower [expr {$flip ? "upper" : "lower"}]
    set ya [strap $dev $upper [lindex [track left mid] 0] $last [pick $roles a]]
    tap left mid $net_a $ya
    set yb [strap $dev $lower $first [lindex [track right mid] 1] [pick $roles b]]
    tap right mid $net_b $yb

    source_to_rail $dev [pick $roles s]
    rail $dev $rail_net
    gate_bar $dev
    return $dev
}

# Gate strap in metal2 over the gate bar, out to both gate trunks
proc pr_fold::gate_strap {dev net} {
    lassign [dict get $dev gate] y1 y2
    set y [expr {($y1 + $y2) / 2}]
    rect metal2 [lindex [track left gate] 0] $y1 [lindex [track right gate] 1] $y2
    for {set index 0} {$index < [dict get $dev nf]} {incr index 4} {
        via1 [finger $dev $index] $y
    }
    foreach side {left right} {
        tap $side gate $net $y
    }
    return $y
}

# Gate exit on the right only. A full-length metal2 gate strap would run beside
# the upper drain strap alone and unbalance the two drain nets.
proc pr_fold::gate_exit {dev net} {
    lassign [dict get $dev gate] y1 y2
    set y [expr {($y1 + $y2) / 2}]
    set last [expr {[dict get $dev nf] - 1}]
    rect metal2 [expr {[finger $dev [expr {$last - 2}]] - 0.13}] $y1 [lindex [track right gate] 1] $y2
    for {set index [expr {$last - 2}]} {$index <= $last} {incr index} {
        via1 [finger $dev $index] $y
    }
    tap right gate $net $y
    return $y
}

# Mirrored row: dummy, left device, right device, dummy

proc pr_fold::mirror_row {name model w l nf y gate left_nets right_nets rail_net} {
    variable width
    variable gap
    variable dummy_nf
    set dummy_width [lindex [footprint $model $w $l $dummy_nf] 0]
    set half_width [lindex [footprint $model $w $l $nf] 0]
    set x [expr {$width / 2 - $gap / 2 - $half_width - $gap - $dummy_width}]

    dummy ${name}_dl $model $w $l $x $y $gate
    set x [expr {$x + $dummy_width + $gap}]
    set left [place ${name}_l $model $w $l $nf $x $y $gate]
    set x [expr {$x + $half_width + $gap}]
    set right [place ${name}_r $model $w $l $nf $x $y $gate]
    set x [expr {$x + $half_width + $gap}]
    dummy ${name}_dr $model $w $l $x $y $gate

    foreach side {left right} dev [list $left $right] nets [list $left_nets $right_nets] {
        lassign $nets source drain
        set roles [single $nf [expr {$side eq "right"}]]
        if {$side eq "left"} {
            set x1 [lindex [track left mid] 0]
            set x2 [lindex [track left gate] 0]
            set end [expr {[column $dev $nf] + 0.13}]
        } else {
            set x1 [lindex [track right mid] 1]
            set x2 [lindex [track right gate] 1]
            set end [expr {[column $dev 0] - 0.13}]
        }
        set ys [strap $dev lower $x1 $end [pick $roles s]]
        tap $side mid $source $ys
        set yd [strap $dev upper $x2 $end [pick $roles d]]
        tap $side gate $drain $yd
    }

    rail $left $rail_net
    gate_bar $left $right
    return [list $left $right]
}

# Port stub from its landing via up to the top edge

proc pr_fold::stub {net x y_land stub_width labels} {
    variable height
    variable ports
    set half [expr {$stub_width / 2}]
    rect metal3 [expr {$x - $half}] [expr {$y_land - 0.3}] [expr {$x + $half}] $height
    if {$labels eq "ports"} {
        rect metal3 [expr {$x - $half}] [expr {$height - 0.5}] [expr {$x + $half}] $height
        label $net FreeSans 0.2um 0 0 0 c metal3
        port make
    }
    dict set ports $net [dict create x [rows::snap $x] w $stub_width]
}

# Rail pad: via1 on the trunk top, via2 just above it
proc pr_fold::pad {net side y labels} {
    lassign [track $side rail] x1 x2
    rect metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.85}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y + 0.35}] [expr {$x2 - 0.1}] [expr {$y + 0.75}]
    stub $net [expr {($x1 + $x2) / 2}] [expr {$y + 0.55}] 2.0 $labels
}

proc draw_pr_fold {x0 y0 labels} {
    namespace upvar pr_fold origin origin spans spans width width height height ports ports
    namespace upvar pr_fold core_x core_x gap gap well_gap well_gap ms_rows ms_rows mc_rows mc_rows
    set origin [list $x0 $y0]
    set spans {}
    set ports {}
    set devices [netlist_devices pr_fold]
    foreach name {XMS1 XMS2 XMC1 XMC2 XMB1 XMB2 XMD1 XMD2} {
        set spec [dict get $devices $name]
        set key [string tolower [string range $name 2 end]]
        set model($key) [dict get $spec model]
        set nf($key) [dict get $spec nf]
        set l($key) [dict get $spec l]
        set w($key) [expr {[dict get $spec w] / double($nf($key))}]
        set nets($key) [dict get $spec nets]
    }
    foreach pair {{s1 s2} {c1 c2} {b1 b2} {d1 d2}} {
        lassign $pair a b
        if {$nf($a) != $nf($b) || $l($a) != $l($b) || $w($a) != $w($b)} {
            error "pr_fold: $a and $b differ in size"
        }
    }
    if {(2 * $nf(s1)) % $ms_rows || $nf(c1) % $mc_rows} {
        error "pr_fold: finger counts do not split into rows"
    }
    set ms_nf [expr {2 * $nf(s1) / $ms_rows}]
    set mc_nf [expr {$nf(c1) / $mc_rows}]

    lassign [pr_fold::footprint $model(s1) $w(s1) $l(s1) $ms_nf] ms_width ph_ms
    lassign [pr_fold::footprint $model(c1) $w(c1) $l(c1) $mc_nf] - ph_mc
    lassign [pr_fold::footprint $model(b1) $w(b1) $l(b1) [expr {2 * $nf(b1)}]] mb_width nh_mb
    lassign [pr_fold::footprint $model(d1) $w(d1) $l(d1) $nf(d1)] - nh_md
    set width [rows::snap [expr {2 * $core_x + max($ms_width, $mb_width)}]]
    set center [expr {$width / 2}]

    # rows from the bottom up
    set y_mb 1.9
    set y_md [expr {$y_mb + $nh_mb + $gap}]
    set y_mc [expr {$y_md + $nh_md + $well_gap}]
    set y_ms [expr {$y_mc + $mc_rows * ($ph_mc + $gap)}]
    set y_top [expr {$y_ms + $ms_rows * $ph_ms + ($ms_rows - 1) * $gap}]
    set height [rows::snap [expr {$y_top + 3.5}]]

    # summing sources
    lassign $nets(s1) n1 vbp vdd
    lassign $nets(s2) n2
    for {set row 0} {$row < $ms_rows} {incr row} {
        set y [expr {$y_top - ($row + 1) * $ph_ms - $row * $gap}]
        set dev [pr_fold::pair_row ms$row $model(s1) $w(s1) $l(s1) $ms_nf $y [expr {$row % 2}] \
            [list $n1 $n2 $vdd]]
        set y_gate [pr_fold::gate_strap $dev $vbp]
        if {$row == 0} {
            set land(n1) [pr_fold::mid [pr_fold::level $dev upper]]
            set land(n2) [pr_fold::mid [pr_fold::level $dev lower]]
            set land(vbp) $y_gate
        }
    }

    # PMOS cascodes, gates of the two rows facing each other
    lassign $nets(c1) gp vbpc
    lassign $nets(c2) fa
    set faces {}
    for {set row 0} {$row < $mc_rows} {incr row} {
        set y [expr {$y_ms - ($row + 1) * ($ph_mc + $gap)}]
        set gate [expr {$row % 2 ? "top" : "bottom"}]
        lassign [pr_fold::mirror_row mc$row $model(c1) $w(c1) $l(c1) $mc_nf $y $gate \
            [list $n1 $gp] [list $n2 $fa] $vdd] left right
        lappend faces [pr_fold::mid [dict get $left gate]]
        if {$row == 0} {
            set land(gp) [pr_fold::mid [pr_fold::level $left upper]]
            set land(fa) $land(gp)
        }
    }
    foreach {y_high y_low} $faces {
        foreach x [list [expr {$center - 3}] [expr {$center + 3}]] {
            pr_fold::rect metal2 [expr {$x - 0.3}] [expr {$y_low - 0.215}] [expr {$x + 0.3}] [expr {$y_high + 0.215}]
            pr_fold::via1 $x $y_low
            pr_fold::via1 $x $y_high
        }
    }
    set land(vbpc) [expr {([lindex $faces 0] + [lindex $faces 1]) / 2}]

    # NMOS cascodes
    lassign $nets(d1) gn vbnc p1
    lassign $nets(d2) fb - p2
    set vss [lindex $nets(b1) 2]
    lassign [pr_fold::mirror_row md $model(d1) $w(d1) $l(d1) $nf(d1) $y_md top \
        [list $p1 $gn] [list $p2 $fb] $vss] left right
    set land(gn) [pr_fold::mid [pr_fold::level $left upper]]
    set land(fb) $land(gn)
    set y_vbnc [pr_fold::mid [dict get $left gate]]
    pr_fold::rect metal2 [expr {$center - 0.3}] [expr {$y_vbnc - 0.215}] [expr {$center + 0.3}] [expr {$y_vbnc + 0.7}]
    pr_fold::via1 $center $y_vbnc
    set land(vbnc) [expr {$y_vbnc + 0.45}]

    # bottom mirror
    set dev [pr_fold::pair_row mb $model(b1) $w(b1) $l(b1) [expr {2 * $nf(b1)}] $y_mb 0 \
        [list $p1 $p2 $vss]]
    set y_fb [pr_fold::gate_exit $dev $fb]

    # gn trunk as long as fb's, so p1 and p2 have alike neighbours
    pr_fold::reach left gate $gn [expr {$y_fb - 0.19}] [expr {$y_fb + 0.19}]
    set land(p1) [pr_fold::mid [pr_fold::level $dev upper]]
    set land(p2) [pr_fold::mid [pr_fold::level $dev lower]]

    # trunks
    set y_cut [expr {$y_md + $nh_md + 1.7}]
    foreach side {left right} {
        pr_fold::reach $side rail $vdd [expr {$height - 2.65}] [expr {$height - 2.65}]
        pr_fold::reach $side rail $vss $y_cut $y_cut
    }
    dict for {key span} $spans {
        lassign $key side name net
        lassign [pr_fold::track $side $name] x1 x2
        lassign $span y1 y2
        pr_fold::rect metal1 $x1 $y1 $x2 $y2
    }

    # port stubs
    pr_fold::pad $vdd left [expr {$height - 2.95}] $labels
    foreach {net offset} [list $p1 -15 $gn -12 $gp -9 $n1 -6 $vbp -3 $vbnc 0 \
            $vbpc 3 $n2 6 $fa 9 $fb 12 $p2 15] key {p1 gn gp n1 vbp vbnc vbpc n2 fa fb p2} {
        set x [expr {$center + $offset}]
        pr_fold::via2 $x $land($key)
        pr_fold::stub $net $x $land($key) 0.6 $labels
    }
    pr_fold::pad $vss right [expr {$y_cut - 0.3}] $labels

    return [dict create width $width height $height ports $ports]
}
