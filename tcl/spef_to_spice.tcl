# SPEF network to ngspice elements

proc fail {message} {
    puts stderr "spef_to_spice: error: $message"
    exit 1
}

proc fail_at {message} {
    fail "$::source:$::line_number: $message"
}

proc words_of {text} {
    return [regexp -all -inline {\S+} $text]
}

# undo backslash escapes
proc plain {name} {
    return [regsub -all {\\(.)} $name {\1}]
}

proc number_of {word what} {
    if {[string first ":" $word] >= 0} {
        fail_at "$what '$word' is a triplet; only single values are read"
    }
    if {![string is double -strict $word]} {
        fail_at "$what '$word' is not a number"
    }
    return [expr {double($word)}]
}

# read unit lines
proc unit_scale {words} {
    if {[llength $words] != 3} {
        fail_at "unit line needs a number and a unit: [join $words]"
    }
    lassign $words keyword scale unit
    set scale [number_of $scale "unit scale"]
    if {$scale <= 0} {
        fail_at "unit scale $scale is not positive"
    }
    set unit [string toupper $unit]
    switch -- $keyword {
        *T_UNIT {set table {NS 1e-9 PS 1e-12}}
        *C_UNIT {set table {PF 1e-12 FF 1e-15}}
        *R_UNIT {set table {OHM 1 KOHM 1e3}}
        *L_UNIT {set table {HENRY 1 MH 1e-3 UH 1e-6}}
    }
    if {![dict exists $table $unit]} {
        fail_at "unknown unit '$unit' in $keyword (known: [join [dict keys $table] {, }])"
    }
    return [expr {$scale * [dict get $table $unit]}]
}

# resolve name map references
proc resolve {word} {
    if {[string index $word 0] ne "*"} {
        return [plain $word]
    }
    set delimiter [string first $::delimiter $word]
    if {$delimiter < 0} {
        set key $word
        set rest ""
    } else {
        set key [string range $word 0 [expr {$delimiter - 1}]]
        set rest [string range $word $delimiter end]
    }
    if {![dict exists $::name_map $key]} {
        fail_at "name map has no entry $key"
    }
    return "[dict get $::name_map $key][plain $rest]"
}

# name ngspice nodes
proc spice_node {node} {
    if {[dict exists $::spice_names $node]} {
        return [dict get $::spice_names $node]
    }
    set base "n_[string tolower [regsub -all {[^A-Za-z0-9_]} $node _]]"
    set name $base
    set count 1
    while {[dict exists $::taken $name]} {
        set name "${base}_[incr count]"
    }
    dict set ::taken $name 1
    dict set ::spice_names $node $name
    lappend ::node_order $node
    return $name
}

proc own_node {node} {
    if {![dict exists $::node_net $node]} {
        dict set ::node_net $node $::net
    } elseif {[dict get $::node_net $node] ne $::net} {
        fail_at "node $node belongs to net [dict get $::node_net $node] and to net $::net"
    }
    spice_node $node
}

proc format_value {value} {
    return [format %.12g $value]
}

# check arguments
if {$argc != 3} {
    puts stderr "usage: tclsh spef_to_spice.tcl IN.spef OUT.sp OUT.map"
    exit 2
}
lassign $argv source element_path map_path
if {[catch {open $source r} channel]} {
    fail "cannot read $source: $channel"
}
set text [read $channel]
close $channel
puts "spef_to_spice: reading $source"

set delimiter ":"
set name_map [dict create]
set spice_names [dict create]
set taken [dict create]
set node_order {}
set node_net [dict create]
set farads ""
set ohms ""
set section header
set net ""
set nets {}
set elements {}
set conns {}
set resistor_count 0
set capacitor_count 0
set ground_count 0
set couplings [dict create]
set coupling_order {}
set spef_seen 0

# read line by line
set line_number 0
foreach raw [split $text "\n"] {
    incr line_number
    set content [string trim [regsub {//.*$} $raw ""]]
    if {$content eq ""} continue
    set words [words_of $content]
    set keyword [lindex $words 0]

    switch -exact -- $keyword {
        *SPEF {set spef_seen 1; continue}
        *DESIGN - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW - *DIVIDER - *BUS_DELIMITER {
            if {!$spef_seen} {fail_at "$keyword before the *SPEF line"}
            continue
        }
        *DELIMITER {
            if {[llength $words] != 2 || [string length [lindex $words 1]] != 1} {
                fail_at "*DELIMITER needs one character"
            }
            set delimiter [lindex $words 1]
            continue
        }
        *T_UNIT - *L_UNIT {unit_scale $words; continue}
        *C_UNIT {set farads [unit_scale $words]; continue}
        *R_UNIT {set ohms [unit_scale $words]; continue}
        *NAME_MAP - *PORTS - *CONN - *CAP - *RES {
            if {[llength $words] != 1} {fail_at "$keyword takes nothing on its line"}
            if {$keyword in {*CONN *CAP *RES} && $net eq ""} {fail_at "$keyword outside a *D_NET"}
            if {$keyword in {*NAME_MAP *PORTS} && $net ne ""} {fail_at "$keyword inside *D_NET $net"}
            set section [string range $keyword 1 end]
            continue
        }
        *POWER_NETS - *GROUND_NETS {set section skip; continue}
        *D_NET {
            if {!$spef_seen} {fail_at "*D_NET before the *SPEF line"}
            if {$net ne ""} {fail_at "*D_NET inside *D_NET $net, which has no *END"}
            if {$farads eq "" || $ohms eq ""} {fail_at "*D_NET before the *C_UNIT and *R_UNIT lines"}
            if {[llength $words] != 3} {fail_at "*D_NET needs a net and its total capacitance"}
            set net [resolve [lindex $words 1]]
            number_of [lindex $words 2] "total capacitance"
            if {$net in $nets} {fail_at "net $net appears twice"}
            lappend nets $net
            lappend elements "* net $net"
            set section net
            continue
        }
        *END {
            if {$net eq ""} {fail_at "*END outside a *D_NET"}
            set net ""
            set section between
            continue
        }
        *R_NET - *RNET - *D_PNET - *R_PNET - *INDUC {
            fail_at "$keyword is not read (only *D_NET with *CONN, *CAP and *RES)"
        }
    }

    switch -- $section {
        NAME_MAP {
            if {[llength $words] != 2 || ![regexp {^\*[0-9]+$} $keyword]} {
                fail_at "name map line is not '*INDEX NAME': $content"
            }
            dict set name_map $keyword [plain [lindex $words 1]]
        }
        PORTS {
            if {[llength $words] < 2 || [lindex $words 1] ni {I O B}} {
                fail_at "port line is not 'NAME I|O|B': $content"
            }
        }
        skip {}
        CONN {
            # skip an inner node's coordinates
            if {$keyword eq "*N"} {
                if {!([llength $words] == 2 || ([llength $words] == 5 && [lindex $words 2] eq "*C"))} {
                    fail_at "inner node line is not '*N NODE \[*C X Y\]': $content"
                }
                continue
            }
            if {[llength $words] < 3 || $keyword ni {*P *I} || [lindex $words 2] ni {I O B}} {
                fail_at "connection line is not '*P|*I NODE I|O|B': $content"
            }
            set node [resolve [lindex $words 1]]
            own_node $node
            lappend conns [list $net $node [string index $keyword 1] [lindex $words 2]]
        }
        CAP {
            if {[llength $words] == 3} {
                lassign $words id node value
                set node [resolve $node]
                set value [expr {[number_of $value "capacitance"] * $farads}]
                if {$value < 0} {fail_at "capacitance $id is negative"}
                own_node $node
                lappend elements "C[incr capacitor_count] [spice_node $node] 0 [format_value $value]"
                incr ground_count
            } elseif {[llength $words] == 4} {
                lassign $words id node other value
                set node [resolve $node]
                set other [resolve $other]
                set value [expr {[number_of $value "capacitance"] * $farads}]
                if {$value < 0} {fail_at "capacitance $id is negative"}
                if {$node eq $other} {fail_at "capacitance $id joins node $node to itself"}
                own_node $node
                spice_node $other
                set pair [lsort [list $node $other]]
                if {![dict exists $couplings $pair]} {
                    lappend coupling_order $pair
                    dict set couplings $pair [dict create]
                }
                set listed [dict get $couplings $pair]
                dict lappend listed $net [list $value $line_number]
                dict set couplings $pair $listed
            } else {
                fail_at "capacitance line is not 'ID NODE \[NODE\] VALUE': $content"
            }
        }
        RES {
            if {[llength $words] != 4} {
                fail_at "resistance line is not 'ID NODE NODE VALUE': $content"
            }
            lassign $words id from to value
            set from [resolve $from]
            set to [resolve $to]
            set value [expr {[number_of $value "resistance"] * $ohms}]
            if {$value <= 0} {fail_at "resistance $id is not positive"}
            if {$from eq $to} {fail_at "resistance $id joins node $from to itself"}
            own_node $from
            own_node $to
            lappend elements "R[incr resistor_count] [spice_node $from] [spice_node $to] [format_value $value]"
        }
        default {
            fail_at "unexpected line: $content"
        }
    }
}
set line_number "end"
if {$net ne ""} {fail_at "*D_NET $net has no *END"}
if {[llength $nets] == 0} {fail_at "no *D_NET"}

# emit each coupling capacitor once
# Both nets may list one capacitor, so a pair listed by two nets must agree in count and value.
set coupling_lines {}
foreach pair $coupling_order {
    foreach node $pair {
        if {![dict exists $node_net $node]} {
            set line_number [lindex [dict get $couplings $pair] 1 0 1]
            fail_at "node $node has a coupling capacitor but belongs to no *D_NET"
        }
    }
    set listed [dict get $couplings $pair]
    set sides [dict keys $listed]
    set values [lsort -real -index 0 [dict get $listed [lindex $sides 0]]]
    if {[llength $sides] == 2} {
        set others [lsort -real -index 0 [dict get $listed [lindex $sides 1]]]
        set line_number [lindex $others 0 1]
        if {[llength $values] != [llength $others]} {
            fail_at "nets [lindex $sides 0] and [lindex $sides 1] list [llength $values] and\
                [llength $others] coupling capacitors between [join $pair { and }]"
        }
        foreach first $values second $others {
            set left [lindex $first 0]
            set right [lindex $second 0]
            if {abs($left - $right) > 1e-6 * max(abs($left), abs($right))} {
                fail_at "coupling capacitor between [join $pair { and }] is $right F here but $left F at line\
                    [lindex $first 1]"
            }
        }
    }
    foreach entry $values {
        lassign $pair node other
        lappend coupling_lines "C[incr capacitor_count] [spice_node $node] [spice_node $other]\
            [format_value [lindex $entry 0]]"
    }
}

# write elements
if {[catch {
    set channel [open $element_path w]
    puts $channel "* elements of $source"
    foreach element $elements {puts $channel $element}
    if {[llength $coupling_lines] > 0} {
        puts $channel "* coupling"
        foreach element $coupling_lines {puts $channel $element}
    }
    close $channel
} message]} {
    fail "cannot write $element_path: $message"
}

# write node map
if {[catch {
    set channel [open $map_path w]
    puts $channel "# node SPEF_NODE NGSPICE_NODE NET and conn NET SPEF_NODE P|I DIRECTION, from $source"
    foreach node $node_order {
        puts $channel "node $node [dict get $spice_names $node] [dict get $node_net $node]"
    }
    foreach conn $conns {puts $channel "conn [join $conn]"}
    close $channel
} message]} {
    fail "cannot write $map_path: $message"
}

puts "spef_to_spice: [llength $nets] nets, $resistor_count resistors, $ground_count ground and\
    [llength $coupling_lines] coupling capacitors, [llength $node_order] nodes"
