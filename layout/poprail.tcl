# poprail core: the five blocks in one row, joined on metal4 tracks above them

set layout_dir [file dirname [file normalize [info script]]]
set blocks {pr_bias pr_input pr_fold pr_classab pr_output}
source [file join $layout_dir netlist.tcl]
source [file join $layout_dir rows.tcl]
foreach block $blocks {
    source [file join $layout_dir $block.tcl]
}

set ports {INP INN OUT IBIAS PD VDD VSS}
set block_gap 3.0
set signal_width 0.6
set power_width 2.0
set track_space 0.6

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

load poprail
select top cell
snap internal

# blocks, left to right
set x 0.0
set top 0.0
set stubs [dict create]
foreach block $blocks {
    set info [draw_$block $x 0 none]
    set height [dict get $info height]
    if {$height > $top} {
        set top $height
    }
    dict for {net stub} [dict get $info ports] {
        dict lappend stubs $net [list [expr {$x + [dict get $stub x]}] [dict get $stub w] $height]
    }
    set x [expr {$x + [dict get $info width] + $block_gap}]
}
set core_width [expr {$x - $block_gap}]

# one track a net, power on top
set y [expr {$top + 2.0}]
set nets [lsort [dict keys $stubs]]
foreach net {VDD VSS} {
    set nets [concat [lsearch -all -inline -not -exact $nets $net] $net]
}
foreach net $nets {
    set width [expr {$net in {VDD VSS} ? $power_width : $signal_width}]
    set left $core_width
    set right 0.0
    foreach stub [dict get $stubs $net] {
        lassign $stub xc w height
        set left [expr {min($left, $xc - $w / 2.0)}]
        set right [expr {max($right, $xc + $w / 2.0)}]

        # stub up to its track, via3 inside the crossing
        paint_box metal3 [expr {$xc - $w / 2.0}] $height [expr {$xc + $w / 2.0}] [expr {$y + $width}]
        paint_box via3 [expr {$xc - $w / 2.0 + 0.1}] [expr {$y + 0.1}] \
            [expr {$xc + $w / 2.0 - 0.1}] [expr {$y + $width - 0.1}]
    }
    paint_box metal4 $left $y $right [expr {$y + $width}]

    # label at the first stub
    set xc [lindex [dict get $stubs $net] 0 0]
    box [expr {$xc - 0.1}]um [expr {$y + 0.1}]um [expr {$xc + 0.1}]um [expr {$y + $width - 0.1}]um
    label $net FreeSans 0.2um 0 0 0 c metal4
    if {$net in $ports} {
        port make
    }
    set y [expr {$y + $width + $track_space}]
}
foreach port $ports {
    if {![dict exists $stubs $port]} {
        error "no block leaves port $port"
    }
}

gds write poprail.gds
quit -noprompt
