# Extract parallel lines with coupling and resistance

proc fail {message} {
    puts stderr "parallel_lines: error: $message"
    exit 1
}

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc read_lines {path} {
    if {![file exists $path]} {
        fail "magic wrote no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text "\n"]
}

# draw the lines, bottom to top
proc draw {layer width spacing count length} {
    cellname create lines
    load lines
    for {set index 1} {$index <= $count} {incr index} {
        set bottom [expr {($index - 1) * ($width + $spacing)}]
        set top [expr {$bottom + $width}]
        box values 0um ${bottom}um ${length}um ${top}um
        paint $layer

        # Both ends carry one port name, so that extresist drives the net from both.
        # Two port names on one net crash extresist in Magic 8.3.629.
        foreach x [list 0 $length] {
            box values ${x}um ${bottom}um ${x}um ${top}um
            label line$index c $layer
            port make
        }
    }
    select top cell
}

proc check_drc {} {
    drc check
    drc catchup
    set errors [drc listall why]
    if {[llength $errors] > 0} {
        fail "the layout is not DRC clean: [lindex $errors 0]"
    }
}

# read ground and coupling capacitance in attofarads
proc read_capacitance {path} {
    set ground [dict create]
    set coupling [dict create]
    set substrate ""
    foreach line [read_lines $path] {
        if {[regexp {^substrate "([^"]+)"} $line -> name]} {
            set substrate $name
        }
    }
    foreach line [read_lines $path] {
        if {[regexp {^node "([^"]+)" \S+ (\S+) } $line -> name farads]} {
            dict set ground $name [expr {[dict_value $ground $name] + $farads}]
        } elseif {[regexp {^cap "([^"]+)" "([^"]+)" (\S+)} $line -> first second farads]} {
            if {$first eq $substrate} {
                dict set ground $second [expr {[dict_value $ground $second] + $farads}]
            } elseif {$second eq $substrate} {
                dict set ground $first [expr {[dict_value $ground $first] + $farads}]
            } else {
                set pair [lsort [list $first $second]]
                dict set coupling $pair [expr {[dict_value $coupling $pair] + $farads}]
            }
        }
    }
    return [list $ground $coupling]
}

proc dict_value {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return 0
}

# read the port rectangles of each net
proc read_ports {path} {
    set ports [dict create]
    foreach line [read_lines $path] {
        if {[regexp {^port "([^"]+)" \S+ (\S+) (\S+) (\S+) (\S+)} $line -> name left bottom right top]} {
            dict lappend ports $name [list $left $bottom $right $top]
        }
    }
    return $ports
}

# resistance between two nodes of a resistor network
proc network_resistance {resistors from to} {
    set nodes [list]
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            if {[lsearch -exact $nodes $node] < 0} {
                lappend nodes $node
            }
        }
    }
    if {[lsearch -exact $nodes $from] < 0 || [lsearch -exact $nodes $to] < 0} {
        fail "no resistor reaches $from or $to"
    }

    # build conductances with `from` grounded
    set unknowns [list]
    foreach node $nodes {
        if {$node ne $from} {
            lappend unknowns $node
        }
    }
    set size [llength $unknowns]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach resistor $resistors {
        lassign $resistor first second ohms
        if {$ohms <= 0} {
            fail "resistor $first $second has $ohms ohms"
        }
        set conductance [expr {1.0 / $ohms}]
        set a [lsearch -exact $unknowns $first]
        set b [lsearch -exact $unknowns $second]
        if {$a >= 0} {
            lset matrix $a $a [expr {[lindex $matrix $a $a] + $conductance}]
        }
        if {$b >= 0} {
            lset matrix $b $b [expr {[lindex $matrix $b $b] + $conductance}]
        }
        if {$a >= 0 && $b >= 0} {
            lset matrix $a $b [expr {[lindex $matrix $a $b] - $conductance}]
            lset matrix $b $a [expr {[lindex $matrix $b $a] - $conductance}]
        }
    }

    # inject one ampere at `to`
    set target [lsearch -exact $unknowns $to]
    lset matrix $target $size 1.0

    # eliminate with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) == 0.0} {
            fail "the resistor network between $from and $to is not connected"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            if {$factor == 0.0} continue
            for {set entry $column} {$entry <= $size} {incr entry} {
                lset matrix $row $entry \
                    [expr {[lindex $matrix $row $entry] - $factor * [lindex $matrix $column $entry]}]
            }
        }
    }
    return [expr {[lindex $matrix $target $size] / [lindex $matrix $target $target]}]
}

# resistance of each net between its two port ends
proc read_resistance {path ports} {
    set locations [dict create]
    set resistors [dict create]
    foreach line [read_lines $path] {
        if {[regexp {^rnode "([^"]+)" \S+ \S+ (\S+) (\S+)} $line -> node x y]} {
            dict set locations $node [list $x $y]
        } elseif {[regexp {^resist "([^"]+)" "([^"]+)" (\S+)} $line -> first second ohms]} {
            set net [lindex [split $first .] 0]
            dict lappend resistors $net [list $first $second $ohms]
        }
    }
    set result [dict create]
    dict for {net rectangles} $ports {
        if {[llength $rectangles] != 2} {
            fail "net $net has [llength $rectangles] port ends, not 2"
        }
        if {![dict exists $resistors $net]} {
            fail "extresist wrote no resistors for net $net"
        }

        # find the node at each end
        set ends [list]
        foreach rectangle $rectangles {
            lassign $rectangle left bottom right top
            set found ""
            dict for {node location} $locations {
                lassign $location x y
                if {[lindex [split $node .] 0] eq $net && $x >= $left && $x <= $right && $y >= $bottom && $y <= $top} {
                    set found $node
                }
            }
            if {$found eq ""} {
                fail "extresist wrote no node at the end $rectangle of net $net"
            }
            lappend ends $found
        }
        if {[lindex $ends 0] eq [lindex $ends 1]} {
            fail "extresist left net $net as one node, [lindex $ends 0]"
        }
        dict set result $net [network_resistance [dict get $resistors $net] {*}$ends]
    }
    return $result
}

proc main {} {
    set layer [require EPOXY_LAYER]
    set width [require EPOXY_WIDTH]
    set spacing [require EPOXY_SPACING]
    set count [require EPOXY_LINES]
    set length [require EPOXY_LENGTH]
    set work [file normalize [require EPOXY_WORK]]
    cd $work

    puts "parallel_lines: draw $count lines of $layer, $width um wide, $spacing um apart, $length um long"
    draw $layer $width $spacing $count $length
    check_drc

    # extract capacitance at the nominal style
    extract style ngspice
    extract path $work
    extract all
    set style [lindex [lsearch -inline -regexp [read_lines lines.ext] {^style }] 1]
    if {$style ne "ngspice()"} {
        fail "lines.ext has style '$style', not the nominal ngspice()"
    }
    puts "parallel_lines: extracted coupling and ground capacitance at style $style"
    lassign [read_capacitance lines.ext] ground coupling
    set ports [read_ports lines.ext]

    # extract resistance
    puts "parallel_lines: extract resistance between the line ends with extresist"
    extresist all
    set resistance [read_resistance lines.res.ext $ports]

    # write per-unit-length values
    set channel [open values.txt w]
    for {set index 1} {$index <= $count} {incr index} {
        set net line$index
        foreach {values what} [list $ground "ground capacitance" $resistance "resistance"] {
            if {![dict exists $values $net]} {
                fail "no $what for $net"
            }
        }
        set ohms [dict get $resistance $net]
        set attofarads [dict get $ground $net]
        puts $channel [format "%s ohms_per_um %.6g ground_ff_per_um %.6g ohms %.6g ground_ff %.6g" \
            $net [expr {$ohms / $length}] [expr {$attofarads * 1e-3 / $length}] $ohms [expr {$attofarads * 1e-3}]]
    }
    foreach pair [lsort [dict keys $coupling]] {
        lassign $pair first second
        set attofarads [dict get $coupling $pair]
        set kind [expr {abs([string range $first 4 end] - [string range $second 4 end]) == 1 ? "" : " not neighbours"}]
        puts $channel [format "coupling %s %s ff_per_um %.6g ff %.6g%s" \
            $first $second [expr {$attofarads * 1e-3 / $length}] [expr {$attofarads * 1e-3}] $kind]
    }
    close $channel
    puts "parallel_lines: done"
}

if {[catch main message]} {
    fail $message
}
exit 0
