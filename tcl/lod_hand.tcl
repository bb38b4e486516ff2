# Diffusion beside each gate, walked in Magic

proc fail {message} {
    puts stderr "lod_hand: error: $message"
    exit 1
}

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# Magic's types of the kits' 1.8 V gates and of the diffusion around them
set gate_types {scnmos scpmoshvt scpmos}
set diffusion_types {ndiff pdiff ndiffc pdiffc scnmos scpmoshvt scpmos}
set grid 0.005

proc probe {x y} {
    box values ${x}um ${y}um [expr {$x + $::grid}]um [expr {$y + $::grid}]um
}

# diffusion types in the grid square at x y
proc diffusion_at {x y} {
    probe $x $y
    select clear
    select area
    set found {}
    foreach type [lindex [what -list] 0] {
        if {[lsearch -exact $::diffusion_types $type] >= 0} {
            lappend found $type
        }
    }
    return $found
}

# walk from a gate edge along one grid row until the diffusion ends
proc walk {edge y step} {
    set position $edge
    set first_gate {}
    while 1 {
        set x [expr {$step < 0 ? $position - $::grid : $position}]
        set types [diffusion_at $x $y]
        if {$types eq {}} {
            return [list [expr {abs($position - $edge)}] $first_gate]
        }
        set type [lindex $types 0]
        if {$first_gate eq {} && [lsearch -exact $::gate_types $type] >= 0} {
            set first_gate [expr {abs($position - $edge)}]
        }

        # jump over the whole tile of that type, which holds the square
        probe $x $y
        select clear
        select chunk $type
        lassign [select bbox] left bottom right top
        set next [expr {$step < 0 ? $left : $right}]
        if {($step < 0 && $next >= $position) || ($step > 0 && $next <= $position)} {
            fail "the walk from $edge at y=$y stopped at $position"
        }
        set position $next
    }
}

proc measure {cell x y} {
    # find the gate rectangle at the device's corner
    set gate {}
    foreach type $::gate_types {
        probe $x $y
        select clear
        if {[catch {select chunk $type}]} continue
        lassign [select bbox] left bottom right top
        # a chunk of no paint reports a box elsewhere, so keep only one that holds the square
        if {$left <= $x && $bottom <= $y && $right >= $x + $::grid && $top >= $y + $::grid} {
            set gate [list $left $bottom $right $top]
            break
        }
    }
    if {$gate eq {}} {
        puts "hand: $cell $x $y none"
        return
    }
    lassign $gate left bottom right top
    puts "hand: $cell $x $y gate $left $bottom $right $top"

    # walk both sides of every grid row across the gate's width
    set rows [expr {round(($top - $bottom) / $::grid)}]
    set spacing {}
    for {set row 0} {$row < $rows} {incr row} {
        set y_row [expr {$bottom + $row * $::grid}]
        lassign [walk $left $y_row -1] low low_gate
        lassign [walk $right $y_row 1] high high_gate
        puts "row: $cell $x $y $low $high"
        if {$row == $rows / 2} {
            set spacing [lsort -real [concat $low_gate $high_gate]]
        }
    }
    puts "spacing: $cell $x $y [expr {$spacing eq {} ? 0 : [lindex $spacing 0]}]"
    puts "done: $cell $x $y"
}

proc main {} {
    set gds [require EPOXY_GDS]
    set points [require EPOXY_POINTS_FILE]
    set channel [open $points r]
    set lines [split [read $channel] "\n"]
    close $channel

    gds read $gds
    set cells [cellname list allcells]
    units microns
    set loaded {}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} {
            fail "garbled line in $points: $line"
        }
        lassign $line cell x y
        if {$cell ne $loaded} {
            if {[lsearch -exact $cells $cell] < 0} {
                fail "$cell is not in $gds"
            }
            load $cell
            set loaded $cell
        }
        measure $cell $x $y
    }
    puts "lod_hand: done"
}

if {[catch main message]} {
    fail $message
}
exit 0
