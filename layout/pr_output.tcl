# Push-pull output stage with its two Miller branches and the power-down clamps.

# device and via helpers
if {[namespace which -command pr_classab::mos] eq ""} {
    source [file join [file dirname [info script]] pr_classab.tcl]
}

namespace eval pr_output {

    # High-po resistor, contacted along its top ring. Returns the centre x,
    # the y of its bottom and top pad centres and the ring's met1 {y1 y2}.
    proc resistor {name device x y} {
        select top cell
        box position [rows::snap $x]um [rows::snap $y]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name \
            w [dict get $device w] l [dict get $device l] guard 1 viagt 100
        set half [expr {[dict get $device l] / 2.0}]
        set cy [expr {$y + $half + 2.645}]
        return [dict create cx [expr {$x + 1.27}] \
            pads [list [expr {$cy - $half - 0.995}] [expr {$cy + $half + 0.995}]] \
            ring [list [expr {$cy + $half + 2.53}] [expr {$cy + $half + 2.76}]]]
    }

    # via1 (and via2) on a resistor pad
    proc pad_stack {x y {metal3 0}} {
        rows::rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rows::rect via1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        if {$metal3} {
            rows::rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }

    # MIM with its bottom plate's lower-left at x y. Mirrored, its bottom
    # plate contact (a via3 column) lands on the left side.
    proc mim {name device x y mirror} {
        select top cell
        box position [rows::snap $x]um [rows::snap $y]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
            w [dict get $device w] l [dict get $device l]
        if {$mirror} {
            select cell $name
            sideways
        }
    }

    # met4 from the top plate up to a via3 at the stub's foot
    proc top_link {x plate_top foot} {
        rows::rect metal4 [expr {$x - 0.3}] [expr {$plate_top - 0.3}] [expr {$x + 0.3}] [expr {$foot + 0.5}]
        rows::rect via3 [expr {$x - 0.16}] [expr {$foot + 0.05}] [expr {$x + 0.16}] [expr {$foot + 0.37}]
    }
}

proc draw_pr_output {x0 y0 labels} {
    set devices [netlist_devices pr_output]

    # Miller branches as mirror images: CCP, RZP | RZN, CCN
    set cap [dict get $devices XCCP]
    set plate_width [expr {[dict get $cap w] + 1.86}]
    set plate_y [expr {$y0 + 1.5}]
    set ccp_x [expr {$x0 + 1.5}]
    set rzp_x [expr {$ccp_x + $plate_width + 1.44}]
    set rzn_x [expr {$rzp_x + 3.04}]
    set rail_x [expr {$rzn_x + 2.96}]
    set ccn_x [expr {$rail_x + 1.3}]
    pr_output::mim output_CCP $cap $ccp_x $plate_y 1
    set rzp [pr_output::resistor output_RZP [dict get $devices XRZP] $rzp_x [expr {$y0 + 1.8}]]
    set rzn [pr_output::resistor output_RZN [dict get $devices XRZN] $rzn_x [expr {$y0 + 1.8}]]
    pr_output::mim output_CCN [dict get $devices XCCN] $ccn_x $plate_y 0
    set width [rows::snap [expr {$ccn_x + $plate_width + 1.5 - $x0}]]

    # bottom plate straps
    set strap_y [rows::snap [lindex [dict get $rzp pads] 0]]
    foreach {resistor edge} [list $rzp [expr {$ccp_x + $plate_width}] $rzn $ccn_x] {
        set rx [dict get $resistor cx]
        pr_output::pad_stack $rx $strap_y 1
        rows::rect metal3 [expr {min($rx - 0.4, $edge - 0.2)}] [expr {$strap_y - 0.5}] \
            [expr {max($rx + 0.4, $edge + 0.2)}] [expr {$strap_y + 0.5}]
    }

    # The gp and gn stubs stop 1.4 um above the MIMs (capm.11 asks 1.34 to
    # unrelated met3), and a met4 link climbs from each top plate to them.
    set mim_top [expr {$plate_y + [dict get $cap l] + 0.2}]
    set foot [expr {$mim_top + 1.4}]

    # output devices in two rows, MP split into two halves
    set mp [dict get $devices XMP]
    set mp_half [dict replace $mp nf [expr {[dict get $mp nf] / 2}] w [expr {[dict get $mp w] / 2.0}]]
    set row1 [expr {$foot + 1.0}]
    set mp1 [pr_classab::mos output_MP1 $mp_half [expr {$x0 + 1.8}] $row1 1]
    set row2 [expr {[dict get $mp1 y2] + 1.5}]
    set mp2 [pr_classab::mos output_MP2 $mp_half [expr {$x0 + 1.8}] $row2 1]
    set mn [pr_classab::mos output_MN [dict get $devices XMN] [expr {$ccn_x + 2.0}] $row1 1]
    rows::rect nwell [expr {[dict get $mp1 x1] - 0.265}] [expr {$row1 - 0.265}] \
        [expr {[dict get $mp1 x2] + 0.265}] [expr {[dict get $mp2 y2] + 0.265}]

    set out_x [expr {[dict get $mp1 cx] - 5.0}]
    set vdd_x [expr {[dict get $mp1 cx] + 1.0}]
    set gp_x [expr {$ccp_x + $plate_width - 0.8}]
    set gn_x [expr {[dict get $mn cx] + 2.25}]
    set vss_x [expr {[dict get $mn cx] + 5.75}]

    # clamps above MN
    set clp [pr_classab::mos output_CLP [dict get $devices XCLP] [expr {$ccn_x + 1.5}] $row2 1]
    set cln [pr_classab::mos output_CLN [dict get $devices XCLN] [expr {$gn_x - 4.0}] $row2 1]

    set height [rows::snap [expr {[lindex [dict get $mp2 gate] 1] + 2.17 - $y0}]]
    set top [expr {$y0 + $height}]

    # OUT: MP1 and MN drains share one bar, the resistor tops rise to it
    pr_classab::bar [dict get $mp1 drain] [dict get $mp1 cx] [dict get $mn cx]
    set out_y [rows::snap [lindex [dict get $rzp pads] 1]]
    foreach resistor [list $rzp $rzn] {
        pr_output::pad_stack [dict get $resistor cx] $out_y
    }
    rows::rect metal2 [dict get $rzp cx] [expr {$out_y - 0.4}] [dict get $rzn cx] [expr {$out_y + 0.4}]
    set riser_x [expr {([dict get $rzp cx] + [dict get $rzn cx]) / 2.0}]
    rows::rect metal2 [expr {$riser_x - 0.2}] $out_y [expr {$riser_x + 0.2}] [lindex [dict get $mp1 drain] 1]

    # resistor rings to the MN ring
    set ring [dict get $rzp ring]
    rows::rect metal1 [expr {[dict get $rzp cx] - 1.0}] [lindex $ring 0] [expr {$rail_x + 0.4}] [lindex $ring 1]
    rows::rect metal1 $rail_x [lindex $ring 0] [expr {$rail_x + 0.4}] [expr {$row1 + 0.2}]
    rows::rect metal1 $rail_x [expr {$row1 - 0.2}] [expr {[dict get $mn cx] - [dict get $mn ring] + 0.2}] \
        [expr {$row1 + 0.2}]

    # gp: MP gates and the CLP drain, VDD: MP2 and CLP sources
    pr_classab::bar [dict get $mp1 gate] [dict get $mp1 cx] [expr {$gp_x + 0.3}]
    pr_classab::bar [dict get $mp2 gate] [dict get $mp2 cx] [expr {$gp_x + 0.3}]
    pr_classab::bar [dict get $clp drain] [expr {$gp_x - 0.3}] [dict get $clp cx]
    pr_classab::bar [dict get $mp2 source] [dict get $mp2 cx] [dict get $clp cx]

    # gn and VSS from CLN
    pr_classab::bar [dict get $cln drain] [dict get $cln cx] [expr {$gn_x + 0.3}]
    pr_classab::bar [dict get $cln source] [dict get $cln cx] [expr {$vss_x + 1.0}]

    # top plates
    pr_output::top_link $gp_x [expr {$mim_top - 0.2}] $foot
    pr_output::top_link $gn_x [expr {$mim_top - 0.2}] $foot

    # stubs
    set ports [pr_classab::stubs [list \
        OUT $out_x 0.6 {} [list $mp1 drain $mp2 drain] \
        VDD $vdd_x 2.0 {} [list $mp1 source $mp2 source] \
        gp $gp_x 0.6 $foot [list $mp1 gate $mp2 gate $clp drain] \
        pdb [dict get $clp cx] 0.6 {} [list $clp gate] \
        pdbuf [dict get $cln cx] 0.6 {} [list $cln gate] \
        gn $gn_x 0.6 $foot [list $mn gate $cln drain] \
        VSS $vss_x 2.0 {} [list $mn source $cln source]] $top $labels $x0]

    return [dict create width $width height $height ports $ports]
}
