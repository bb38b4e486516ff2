# Net capacitance of a SPEF as OpenSTA reads it

proc fail {message} {
    puts "spef_totals: error: $message"
    exit 1
}

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

set liberty [require SPEF_LIBERTY]
set verilog [require SPEF_VERILOG]
set design [require SPEF_DESIGN]
set spef [require SPEF_FILE]
set nets [require SPEF_NETS]

# read library, netlist and parasitics
puts "spef_totals: liberty $liberty"
read_liberty $liberty
puts "spef_totals: verilog $verilog"
read_verilog $verilog
link_design $design
puts "spef_totals: spef $spef"
read_spef $spef

# report units, then every net
report_units
foreach net $nets {
    report_net -digits 6 $net
}
puts "spef_totals: done, [llength $nets] nets"
