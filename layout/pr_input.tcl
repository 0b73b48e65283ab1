# Layout of the poprail input stage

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
    foreach name {MON MDN MSN MRTN MRN MRFP MSP MOP MDP MRFN MRTP MRP} {
        set dev($name) [dict get $specs X$name]
    }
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
    # The switch mirror follows the tail, and the N switch and the replica NMOS follow
    # the upper quad. A source off the guard leaves to the right, so it gets a 1.4 gap.
    set x [expr {$centre - $quad_n / 2.0}]
    set y [expr {$y0 + 2.1}]
    set lower_n [rows::place in [list DN1 $dummy(N) 0.5 MN2b $half(MN2) 1.4 MN1b $half(MN1) 0.5 \
        DN2 $dummy(N) 1.0 MTN $mtn 0.5 MON $dev(MON) 0.5 MDN $dev(MDN) 0] $x $y top]
    foreach {key options} {DN1 {} MN2b {gate 2 drop 3} MN1b {gate 2 drop 3 exit left} DN2 {} MTN {}
            MON {} MDN {}} {
        lappend pins_n {*}[rows::wire [dict get $lower_n $key] VSS {*}$options]
    }
    rows::rect metal1 $x [expr {$y - 0.385}] [rows::extent $lower_n x1] [expr {$y + 0.115}]
    set vss_low [expr {$y - 0.135}]

    set upper_entries [list DN3 $dummy(N) 0.5 MN1a $half(MN1) 1.4 MN2a $half(MN2) 0.5 \
        DN4 $dummy(N) 1.0 MSN $dev(MSN) 1.4 MRTN $dev(MRTN) 0.5 MRN $dev(MRN) 1.4 MRFP $dev(MRFP) 0]
    set n_nets [rows::nets [concat [list $mtn $half(MN1) $half(MN2)] \
        [lmap key {MON MDN MSN MRTN MRN MRFP} {set dev($key)}]] VSS]
    set shared_n {{INP dp} {n1 dn rn} {n2 vsn} {INN vsp}}
    set count [rows::track_count $n_nets $shared_n]
    set channel_n [expr {[rows::extent $lower_n y1] + 0.4 + $track_pitch * ($count + 1)}]
    set upper_n [rows::place in $upper_entries $x [expr {$channel_n + 0.4}] bot]
    foreach {key options} {DN3 {} MN1a {} MN2a {exit left} DN4 {} MSN {} MRTN {} MRN {} MRFP {}} {
        lappend pins_n {*}[rows::wire [dict get $upper_n $key] VSS {*}$options]
    }
    set y [rows::extent $upper_n y1]
    rows::rect metal1 $x [expr {$y - 0.115}] [rows::extent $upper_n x1] [expr {$y + 0.385}]
    set vss_high [expr {$y + 0.135}]

    # P rows in one n-well on tp, the same cross-quad, and the P switch in the well
    set x [expr {$centre - $quad_p / 2.0}]
    set y [expr {$y + 2.0}]
    set lower_p [rows::place in [list DP1 $dummy(P) 0.5 MP2b $half(MP2) 0.5 MP1b $half(MP1) 0.5 \
        DP2 $dummy(P) 0.5 MSP $dev(MSP) 0] $x $y top]
    foreach {key options} {DP1 {} MP2b {gate 8 drop 17} MP1b {gate 8 drop 17} DP2 {} MSP {}} {
        lappend pins_p {*}[rows::wire [dict get $lower_p $key] tp {*}$options]
    }
    set p_nets [rows::nets [list $half(MP1) $half(MP2) $dev(MSP) $dev(MRP)] tp]
    set shared_p {{p1 dp} {p2 vsp} {INP rp}}
    set count [rows::track_count $p_nets $shared_p]
    set channel_p [expr {[rows::extent $lower_p y1] + 0.4 + $track_pitch * ($count + 1)}]
    set upper_p [rows::place in [list DP3 $dummy(P) 0.5 MP1a $half(MP1) 0.5 MP2a $half(MP2) 0.5 \
        DP4 $dummy(P) 0] $x [expr {$channel_p + 0.4}] bot]
    foreach key {DP3 MP1a MP2a DP4} {
        lappend pins_p {*}[rows::wire [dict get $upper_p $key] tp]
    }

    # tp rails under and over the P rows, joined at both ends
    set x1 [expr {max([rows::extent $upper_p x1], [rows::extent $lower_p x1])}]
    set bottom [expr {$y - 0.385}]
    set top [expr {[rows::extent $upper_p y1] + 0.385}]
    rows::rect metal1 [expr {$x - 0.9}] $bottom [expr {$x1 + 0.9}] [expr {$y + 0.115}]
    rows::rect metal1 [expr {$x - 0.9}] [expr {$top - 0.5}] [expr {$x1 + 0.9}] $top
    rows::rect metal1 [expr {$x - 0.9}] $bottom [expr {$x - 0.5}] $top
    rows::rect metal1 [expr {$x1 + 0.5}] $bottom [expr {$x1 + 0.9}] $top
    rows::rect nwell [expr {$x - 1.2}] [expr {$y - 0.6}] [expr {$x1 + 1.2}] [expr {$top + 0.2}]

    # vsp replica beside the upper P row in a well of its own on rp, clear of the tp well
    set replica [rows::mos in_MRP $dev(MRP) [expr {$x1 + 2.8}] [expr {$channel_p + 0.4}] bot]
    lappend pins_p {*}[rows::wire $replica rp]
    lappend pins_p [rows::guard_pin $replica rp]

    # P tail row: the tail with its gate finger under the vtp stub and the switch
    # mirror output beside it
    set top_nets {tp vtp dn}
    set shared_t {{vtp dn}}
    set count [rows::track_count $top_nets $shared_t]
    set channel_t [expr {$top + 0.4 + $track_pitch * ($count + 1)}]
    set finger_pitch [expr {[dict get $mtp l] + 0.29}]
    set finger [expr {round(([dict get $stubs vtp] - $left - 0.57) / $finger_pitch - 0.5)}]
    set drops [lmap share {0.17 0.5 0.83} {expr {int(round($share * [dict get $mtp nf])) | 1}}]
    set tails [rows::place in [list MTP $mtp 0.5 MOP $dev(MOP) 0] \
        $left [expr {$channel_t + 0.4}] bot]
    set pins_t [rows::wire [dict get $tails MTP] VDD gate $finger drop $drops]

    # the tail drains also run straight down to the tp rail
    foreach pin $pins_t {
        lassign $pin net x_pin
        if {$net eq "tp"} {
            lappend pins_t [list tp $x_pin [expr {$top - 0.25}]]
        }
    }
    lappend pins_t {*}[rows::wire [dict get $tails MOP] VDD]

    # second PMOS row back to back with the first on one VDD rail, gates up, the switch
    # mirror diode over its output and the replica sources from the left
    set y [rows::extent $tails y1]
    dict for {key device} $tails {
        if {abs([dict get $device y1] - $y) > 0.001} {
            error "$key misses the VDD rail"
        }
    }
    set lifted [rows::place in [list MRTP $dev(MRTP) 0.5 MRFN $dev(MRFN) 0] $left [expr {$y + 0.5}] top]
    set x_diode [expr {max([dict get $tails MOP x0], [rows::extent $lifted x1] + 0.5)}]
    dict set lifted MDP [rows::mos in_MDP $dev(MDP) $x_diode [expr {$y + 0.5}] top]
    set pins_l {}
    foreach key {MRTP MRFN MDP} {
        lappend pins_l {*}[rows::wire [dict get $lifted $key] VDD]
    }
    set rail_right [expr {max([rows::extent $tails x1], [rows::extent $lifted x1])}]
    rows::rect metal1 $left [expr {$y - 0.115}] $rail_right [expr {$y + 0.615}]
    set vdd_rail [expr {$y + 0.25}]
    rows::rect nwell [expr {$left - 0.265}] [expr {[rows::extent $tails y0] - 0.265}] \
        [expr {[rows::extent $tails x1] + 0.265}] [expr {$y + 0.265}]
    rows::rect nwell [expr {$left - 0.265}] [expr {$y + 0.235}] \
        [expr {[rows::extent $lifted x1] + 0.265}] [expr {[rows::extent $lifted y1] + 0.265}]
    set l_nets [rows::nets [lmap key {MDP MRFN MRTP} {set dev($key)}] VDD]
    set shared_l {{vtp dn}}
    set count [rows::track_count $l_nets $shared_l]
    set channel_l [expr {[rows::extent $lifted y1] + 0.4 + $track_pitch * ($count + 1)}]

    # risers on metal3 join each internal net's tracks across the rows
    set risers [dict create]
    set x_riser [expr {$centre + $quad_p / 2.0 + 2.0}]
    foreach net {dp vsp dn vsn rp} {
        dict set risers $net $x_riser
        set x_riser [expr {$x_riser + 1.2}]
    }
    set ends [dict merge $stubs $risers]
    set tracks_n [rows::route $pins_n $channel_n {tn INP n1 n2 INN vtn} $ends \
        {{n1 n2} {INP INN}} $shared_n]
    set tracks_p [rows::route $pins_p $channel_p {INP p1 p2 INN} $ends {{p1 p2} {INP INN}} $shared_p]
    set tracks_t [rows::route $pins_t $channel_t $top_nets $ends {} $shared_t]
    set tracks_l [rows::route $pins_l $channel_l $l_nets $ends {} $shared_l]
    set tables [list $tracks_n $tracks_p $tracks_t $tracks_l]
    dict for {net x} $risers {
        set contacts [rows::track_contacts $net $x $tables]
        rows::rect metal3 [expr {$x - 0.3}] [expr {[rows::lowest $contacts] - 0.3}] \
            [expr {$x + 0.3}] [expr {[rows::highest $contacts] + 0.3}]
    }

    # outline
    set height [expr {$channel_l + 0.5 - $y0}]
    set right [rows::highest [concat [dict get $replica x1] [lmap devices \
        [list $lower_n $upper_n $lower_p $tails $lifted] {rows::extent $devices x1}]]]
    set width [expr {$right + 1.9 - $x0}]

    # stubs
    set ports [dict create]
    dict for {net x} $stubs {
        set w [expr {$net in {VDD VSS} ? 2.0 : 0.6}]
        set contacts [rows::track_contacts $net $x $tables]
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
        }
        rows::stub $net $x $w [rows::lowest $contacts] [expr {$y0 + $height}] $labels
        dict set ports $net [dict create x [rows::snap [expr {$x - $x0}]] w $w]
    }
    return [dict create width [rows::snap $width] height [rows::snap $height] ports $ports]
}
