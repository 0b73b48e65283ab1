# Layout of the poprail input pairs

proc draw_pr_input {x0 y0 labels} {
    namespace upvar ::rows track_pitch track_pitch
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
    set quad_n [expr {2 * [rows::span $dummy(N)] + 2 * [rows::span $half(MN1)] + 2.4}]
    set quad_p [expr {2 * [rows::span $dummy(P)] + 2 * [rows::span $half(MP1)] + 1.5}]
    set centre [expr {$left + [rows::span $mtp] / 2.0}]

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
    set lower_n [rows::place in [list DN1 $dummy(N) 0.5 MN2b $half(MN2) 1.4 MN1b $half(MN1) 0.5 \
        DN2 $dummy(N) 1.0 MTN $mtn 0] $x $y top]
    foreach {key options} {DN1 {} MN2b {gate 2 drop 3} MN1b {gate 2 drop 3 exit left} DN2 {} MTN {}} {
        lappend pins_n {*}[rows::wire [dict get $lower_n $key] VSS {*}$options]
    }
    rows::rect metal1 $x [expr {$y - 0.385}] [rows::extent $lower_n x1] [expr {$y + 0.115}]
    set vss_low [expr {$y - 0.135}]

    set channel_n [expr {[rows::extent $lower_n y1] + 0.4 + $track_pitch * 7}]
    set upper_n [rows::place in [list DN3 $dummy(N) 0.5 MN1a $half(MN1) 1.4 MN2a $half(MN2) 0.5 \
        DN4 $dummy(N) 0] $x [expr {$channel_n + 0.4}] bot]
    foreach {key options} {DN3 {} MN1a {} MN2a {exit left} DN4 {}} {
        lappend pins_n {*}[rows::wire [dict get $upper_n $key] VSS {*}$options]
    }
    set y [rows::extent $upper_n y1]
    rows::rect metal1 $x [expr {$y - 0.115}] [rows::extent $upper_n x1] [expr {$y + 0.385}]
    set vss_high [expr {$y + 0.135}]
    set tracks_n [rows::route $pins_n $channel_n {tn INP n1 n2 INN vtn} $stubs {{n1 n2} {INP INN}}]

    # P rows in one n-well on tp, the same cross-quad
    set x [expr {$centre - $quad_p / 2.0}]
    set y [expr {$y + 2.0}]
    set lower_p [rows::place in [list DP1 $dummy(P) 0.5 MP2b $half(MP2) 0.5 MP1b $half(MP1) 0.5 \
        DP2 $dummy(P) 0] $x $y top]
    foreach {key options} {DP1 {} MP2b {gate 8 drop 17} MP1b {gate 8 drop 17} DP2 {}} {
        lappend pins_p {*}[rows::wire [dict get $lower_p $key] tp {*}$options]
    }
    set channel_p [expr {[rows::extent $lower_p y1] + 0.4 + $track_pitch * 5}]
    set upper_p [rows::place in [list DP3 $dummy(P) 0.5 MP1a $half(MP1) 0.5 MP2a $half(MP2) 0.5 \
        DP4 $dummy(P) 0] $x [expr {$channel_p + 0.4}] bot]
    foreach key {DP3 MP1a MP2a DP4} {
        lappend pins_p {*}[rows::wire [dict get $upper_p $key] tp]
    }
    set tracks_p [rows::route $pins_p $channel_p {INP p1 p2 INN} $stubs {{p1 p2} {INP INN}}]

    # tp rails under and over the P rows, joined at both ends
    set x1 [rows::extent $upper_p x1]
    set bottom [expr {$y - 0.385}]
    set top [expr {[rows::extent $upper_p y1] + 0.385}]
    rows::rect metal1 [expr {$x - 0.9}] $bottom [expr {$x1 + 0.9}] [expr {$y + 0.115}]
    rows::rect metal1 [expr {$x - 0.9}] [expr {$top - 0.5}] [expr {$x1 + 0.9}] $top
    rows::rect metal1 [expr {$x - 0.9}] $bottom [expr {$x - 0.5}] $top
    rows::rect metal1 [expr {$x1 + 0.5}] $bottom [expr {$x1 + 0.9}] $top
    rows::rect nwell [expr {$x - 1.2}] [expr {$y - 0.6}] [expr {$x1 + 1.2}] [expr {$top + 0.2}]

    # P tail above, its gate finger under the vtp stub and its drain dropping on the tp rail
    set finger_pitch [expr {[dict get $mtp l] + 0.29}]
    set finger [expr {round(([dict get $stubs vtp] - $left - 0.57) / $finger_pitch - 0.5)}]
    set drops [lmap share {0.17 0.5 0.83} {expr {int(round($share * [dict get $mtp nf])) | 1}}]
    foreach column $drops {
        if {abs($column - $finger - 0.5) * $finger_pitch < 0.42} {
            error "MTP drain column $column meets the gate pin"
        }
    }
    set tail [rows::mos in_MTP $mtp $left [expr {$top + 2.2}] bot]
    set pins [rows::wire $tail VDD gate $finger drop $drops]
    foreach pin $pins {
        lassign $pin net x y
        if {$net eq "tp"} {
            rows::rect metal1 [expr {$x - 0.13}] [expr {$top - 0.2}] [expr {$x + 0.13}] $y
        } else {
            set vtp_y [expr {[dict get $tail y0] - 1.1}]
            rows::rect metal1 [expr {$x - 0.13}] $vtp_y [expr {$x + 0.13}] $y
            rows::via1 $x $vtp_y
            rows::via2 $x $vtp_y
            dict set stubs vtp $x
        }
    }
    set y [dict get $tail y1]
    rows::rect metal1 [dict get $tail x0] [expr {$y - 0.115}] [dict get $tail x1] [expr {$y + 0.385}]
    set vdd_rail [expr {$y + 0.135}]
    set height [expr {$y + 2.5 - $y0}]
    set width [expr {[dict get $tail x1] + 1.9 - $x0}]

    # stubs
    set ports [dict create]
    dict for {net x} $stubs {
        set w [expr {$net in {VDD VSS} ? 2.0 : 0.6}]
        set contacts [rows::track_contacts $net $x [list $tracks_n $tracks_p]]
        switch $net {
            VDD {
                rows::rail_tap $x $vdd_rail $w
                lappend contacts $vdd_rail
            }
            VSS {
                rows::rail_tap $x $vss_low $w
                rows::rail_tap $x $vss_high $w
                lappend contacts $vss_low
            }
            vtp {
                lappend contacts $vtp_y
            }
        }
        rows::stub $net $x $w [rows::lowest $contacts] [expr {$y0 + $height}] $labels
        dict set ports $net [dict create x [rows::snap [expr {$x - $x0}]] w $w]
    }
    return [dict create width [rows::snap $width] height [rows::snap $height] ports $ports]
}
