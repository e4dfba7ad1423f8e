# Pelvane core resistance extraction

set cell pelvane_core
set flat ${cell}_flat
set paths {GP GN S1P S1N D2P D2N D1P D1N S2P S2N}

proc fail {message} {
    puts "resistance: error: $message"
    exit 1
}

proc read_lines {path} {
    if {![file exists $path]} {
        fail "Magic wrote no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text "\n"]
}

# Find the node that the channels of devices gated by a net share, other than a named net
proc channel_node {sim gate other} {
    set found {}
    foreach line [read_lines $sim] {
        if {[lindex $line 0] ne "x" || [lindex $line 1] ne $gate || ![string match *fet* [lindex $line end]]} {
            continue
        }
        foreach node [lrange $line 2 3] {
            if {$node ne $other && [lsearch $found $node] < 0} {
                lappend found $node
            }
        }
    }
    if {[llength $found] != 1} {
        fail "devices gated by $gate share [llength $found] nodes besides $other, expected one"
    }
    return [lindex $found 0]
}

# Make a net a port at the box, as extresist roots a net's network at a port
proc make_port {name} {
    port make
    if {[port $name index] eq ""} {
        fail "no port $name after port make"
    }
    puts "resistance: port $name at [box values]"
}

proc extract_flat {flat} {
    extract all
    ext2sim labels on
    ext2sim
    if {![file exists $flat.sim] || ![file exists $flat.nodes]} {
        fail "ext2sim wrote no $flat.sim or $flat.nodes"
    }
}

# Magic leaves a failed script with status 0, so every error ends in exit 1
if {[catch {
    if {![file exists layout/pelvane_core.tcl]} {
        fail "run from the project root"
    }
    set gds [file normalize build/layout/$cell.gds]
    if {![file exists $gds]} {
        fail "no $gds; run make layout first"
    }
    set root [pwd]
    file mkdir build/resistance
    cd build/resistance
    foreach stale [glob -nocomplain *.ext *.sim *.nodes *.al *.spice *.res.*] {
        file delete $stale
    }

    # Flatten the drawn core, so that every device terminal lies in one cell
    gds read $gds
    if {[cellname list exists $cell] ne $cell} {
        fail "$gds holds no cell $cell"
    }
    load $cell
    flatten $flat
    load $flat
    select top cell
    box values 0 0 0 0
    foreach name {GP GN S1P S1N D2P D2N} {
        if {[port $name index] eq ""} {
            fail "the drawn core has no port $name"
        }
    }

    # Make ports of the stage-1 drains at their labels
    foreach name {D1P D1N} {
        box values 0 0 0 0
        findlabel $name
        if {[box values] eq {0 0 0 0}} {
            fail "no label $name in the drawn core"
        }
        make_port $name
    }

    # Make ports of the stage-2 sources at one of their nodes, which carry no label
    extract do resistance
    extract_flat $flat
    foreach {name gate drain} {S2P D1P D2P S2N D1N D2N} {
        set node [channel_node $flat.sim $gate $drain]
        set layer [goto $node]
        if {$layer eq ""} {
            fail "no node $node for $name"
        }
        label $name FreeSans 0.4 0 0 0 c $layer
        make_port $name
    }

    # Resistor networks of every port's net between its devices and the port
    extract_flat $flat
    extresist tolerance 10
    extresist simplify off
    extresist all
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice -o $cell.spice

    # Check that each path's net came out as a network
    set text [join [read_lines $cell.spice] "\n"]
    foreach name $paths {
        if {![regexp -line "^R\\S* $name\[. \]" $text] && ![regexp -line "^R\\S* \\S+ $name\[. \]" $text]} {
            fail "$cell.spice has no resistor on $name"
        }
    }
    puts "resistance: wrote build/resistance/$cell.spice"
} message]} {
    puts $::errorInfo
    fail $message
}
cd $root
quit -noprompt
