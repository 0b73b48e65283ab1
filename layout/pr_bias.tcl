# Layout of the poprail bias block

proc draw_pr_bias {x0 y0 labels} {
    namespace upvar ::rows track_pitch track_pitch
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
        set device [rows::mos bias_$name [dict get $specs $name] $x $y top {min_allc 0 min_effl 0.3}]
        dict set bottom $name $device
        set x [expr {[dict get $device x1] + $gap}]
        set options [expr {$name eq "XSN2" ? {exit left} : {}}]
        lappend pins {*}[rows::wire $device VSS {*}$options]
    }
    set right $x
    rows::rect metal1 $left [expr {$y - 0.385}] $x [expr {$y + 0.115}]
    set vss_rail [expr {$y - 0.135}]
    set nmos_top [expr {[rows::highest [lmap d [dict values $bottom] {dict get $d y1}]]}]

    # main channel, one track a net
    set channel_nets {vtn IBIAS pdb PD pdbuf vbp vtp vbpc vbnc vabp vabn sn sp}
    set channel_top [expr {$nmos_top + 0.4 + $track_pitch * ([llength $channel_nets] + 1)}]

    # lower PMOS row, gates down, hanging from the VDD rail
    set lower {XDT XOFFTP XOFFBP XI1P XI2P XDPC XOFFPC XOFFAP XSP1}
    set tallest [expr {[rows::highest [lmap n $lower {rows::height [dict get $specs $n]}]]}]
    set rail_low [expr {$channel_top + 0.4 + max($tallest, [rows::height [dict get $specs XSP2]] + 2.0)}]
    set x $left
    set middle [dict create]
    foreach name $lower {
        set spec [dict get $specs $name]
        set device [rows::mos bias_$name $spec $x [expr {$rail_low - [rows::height $spec]}] bot]
        if {abs([dict get $device y1] - $rail_low) > 0.001} {
            error "$name misses the VDD rail"
        }
        dict set middle $name $device
        set x [expr {[dict get $device x1] + 0.5}]
        lappend pins {*}[rows::wire $device VDD]
    }
    set well_right [expr {$x - 0.5 + 0.265}]
    set well_bottom [expr {[rows::lowest [lmap d [dict values $middle] {dict get $d y0}]] - 0.265}]

    # XSP2 hangs 2 um under the rail because its own well (on sp) must clear the VDD well
    set spec [dict get $specs XSP2]
    set xsp2 [rows::mos bias_XSP2 $spec [expr {$x + 1.3}] \
        [expr {$rail_low - 2.0 - [rows::height $spec]}] bot]
    lappend pins {*}[rows::wire $xsp2 sp]
    lappend pins [rows::guard_pin $xsp2 sp]
    set right [expr {max($right, [dict get $xsp2 x1])}]

    # upper PMOS row, gates up, standing on the VDD rail
    set upper_y [expr {$rail_low + 0.5}]
    set x $left
    set top_pins {}
    foreach name {XDP XSRC XSRAB} {
        set device [rows::mos bias_$name [dict get $specs $name] $x $upper_y top]
        set x [expr {[dict get $device x1] + 0.5}]
        lappend top_pins {*}[rows::wire $device VDD]
    }
    set upper_top [dict get $device y1]
    set right [expr {max($right, $x - 0.5)}]
    rows::rect metal1 $left [expr {$rail_low - 0.115}] [expr {$x - 0.5}] [expr {$upper_y + 0.115}]
    set vdd_rail [expr {$rail_low + 0.25}]

    # VDD n-well over both rows
    rows::rect nwell [expr {$left - 0.265}] $well_bottom $well_right [expr {$rail_low + 0.265}]
    rows::rect nwell [expr {$left - 0.265}] [expr {$upper_y - 0.265}] [expr {$x - 0.5 + 0.265}] \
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
    set tracks [rows::route $pins $channel_top $channel_nets $stubs]
    set top_channel [expr {$upper_top + 0.4 + $track_pitch * 4}]
    set upper_tracks [rows::route $top_pins $top_channel {vabn vbnc vbp} $stubs]
    set height [expr {$top_channel + 2.0 - $y0}]
    set top [expr {$y0 + $height}]

    set ports [dict create]
    dict for {net x} $stubs {
        set w [expr {$net in {VDD VSS} ? 2.0 : 0.6}]
        set contacts [rows::track_contacts $net $x [list $tracks $upper_tracks]]
        if {$net eq "VDD"} {
            rows::rail_tap $x $vdd_rail $w
            lappend contacts $vdd_rail
        } elseif {$net eq "VSS"} {
            rows::rail_tap $x $vss_rail $w
            lappend contacts $vss_rail
        }
        rows::stub $net $x $w [expr {[rows::lowest $contacts]}] $top $labels
        dict set ports $net [dict create x [rows::snap [expr {$x - $x0}]] w $w]
    }
    return [dict create width [rows::snap [expr {$right + 1.9 - $x0}]] height [rows::snap $height] \
        ports $ports]
}
