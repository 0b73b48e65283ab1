# Device sizes read from the block netlists, so the drawing follows size.py.

set netlist_spice_dir [file normalize [file join [file dirname [info script]] .. spice]]

proc netlist_devices {block} {
    global netlist_spice_dir
    return [netlist_read [file join $netlist_spice_dir $block.spice]]
}

proc netlist_read {path} {
    set handle [open $path]
    set devices [dict create]
    foreach line [split [read $handle] "\n"] {
        if {![regexp {^(X\S+)\s+(.*?)\s+sky130_fd_pr__(\S+)\s+(.*?)\s*(\$.*)?$} $line -> name nets model fields]} {
            continue
        }
        set entry [dict create model $model nets $nets nf 1]
        foreach field $fields {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set entry [string tolower $key] $value
            }
        }
        dict set devices [string toupper $name] $entry
    }
    close $handle
    if {[dict size $devices] == 0} {
        error "no kit devices in $path"
    }
    return $devices
}
