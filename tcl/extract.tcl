# Extract cells into flat netlists with capacitance

proc fail {message} {
    puts stderr "extract: error: $message"
    exit 1
}

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# join continuation lines
proc read_spice_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc words_of {line} {
    return [regexp -all -inline {\S+} $line]
}

# map cells to schematic ports
proc read_schematic_ports {path} {
    set ports [dict create]
    foreach line [read_spice_lines $path] {
        if {![regexp -nocase {^\s*\.subckt\s} $line]} continue
        set words [words_of $line]
        set names {}
        foreach word [lrange $words 2 end] {
            if {[string first "=" $word] < 0} {lappend names $word}
        }
        dict set ports [string tolower [lindex $words 1]] $names
    }
    return $ports
}

# promote stray labels to ports
proc promote_labels {names} {
    # port texts outside their pin rectangle, which gds read leaves as labels
    foreach name $names {
        if {[port $name exists] ne "0"} continue
        # find the label first since port NAME make hangs
        findlabel $name
        port make
    }
}

proc find_port {names wanted} {
    return [lsearch -exact -nocase $names $wanted]
}

# write the netlist in schematic order
proc reorder_ports {cell source target schematic_ports} {
    set lines [read_spice_lines $source]
    set subckt [lsearch -regexp -nocase $lines {^\s*\.subckt\s}]
    if {$subckt < 0} {
        fail "$cell: no .subckt line in the extracted netlist"
    }
    set extracted_ports [lrange [words_of [lindex $lines $subckt]] 2 end]
    set missing {}
    set ordered {}
    foreach name $schematic_ports {
        set index [find_port $extracted_ports $name]
        if {$index < 0} {
            lappend missing $name
        } else {
            lappend ordered [lindex $extracted_ports $index]
        }
    }
    set extra {}
    foreach name $extracted_ports {
        if {[find_port $schematic_ports $name] < 0} {lappend extra $name}
    }
    if {[llength $missing] > 0} {
        fail "$cell: schematic ports missing from the layout: [join $missing]"
    }
    if {[llength $extra] > 0} {
        fail "$cell: layout ports missing from the schematic: [join $extra]"
    }
    set body [lrange $lines [expr {$subckt + 1}] end]
    set devices [llength [lsearch -all -regexp -nocase $body {^X}]]
    set capacitors [llength [lsearch -all -regexp -nocase $body {^C}]]
    if {$devices == 0} {
        fail "$cell: the extracted netlist has no devices"
    }
    set channel [open $target w]
    puts $channel "* $cell extracted by magic with coupling and ground capacitance"
    puts $channel ".subckt $cell [join $ordered]"
    puts -nonewline $channel [join $body "\n"]
    close $channel
    return "ports [llength $ordered] devices $devices capacitors $capacitors"
}

# have ext2spice write each device's position
proc add_positions {path} {
    # ext2spice writes x= and y= (a gate corner, in um) only for devices whose
    # parameters line maps x and y, which the kit's tech file leaves out
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set mapped 0
    foreach line [split $text "\n"] {
        if {[regexp {^parameters\s} $line]} {
            append line " x=x y=y"
            incr mapped
        }
        lappend lines $line
    }
    if {$mapped == 0} {
        fail "$path has no parameters line to map positions in"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
}

proc main {} {
    set gds [require EPOXY_GDS]
    set schematic [require EPOXY_SCHEMATIC]
    set cells [require EPOXY_CELLS]
    set out [file normalize [require EPOXY_OUT]]
    set work [file normalize [require EPOXY_WORK]]
    file mkdir $out $work

    # read the schematic ports
    set ports [read_schematic_ports $schematic]
    foreach cell $cells {
        if {![dict exists $ports [string tolower $cell]]} {
            fail "$cell: not in the schematic $schematic"
        }
    }

    # read the layout
    gds read $gds
    set layout_cells [cellname list allcells]
    foreach cell $cells {
        if {[lsearch -exact $layout_cells $cell] < 0} {
            fail "$cell: not in the layout $gds"
        }
    }

    # set the netlist options
    # work in the scratch folder, where ext2spice looks for .ext files
    cd $work
    extract path $work
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuits top on
    ext2spice cthresh 0
    ext2spice format ngspice

    # extract each cell
    foreach cell $cells {
        set schematic_ports [dict get $ports [string tolower $cell]]
        load $cell
        select top cell
        promote_labels $schematic_ports
        extract all
        add_positions [file join $work $cell.ext]
        set target [file join $out $cell.spice]
        file delete $target
        set source [file join $work $cell.spice]
        file delete $source
        ext2spice -o $source
        if {![file exists $source]} {
            fail "$cell: ext2spice wrote no netlist"
        }
        puts "extract: $cell [reorder_ports $cell $source $target $schematic_ports]"
    }
}

if {[catch main message]} {
    fail $message
}
exit 0
