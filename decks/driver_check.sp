* epoxy-seam driver check {{cell}} at {{corner}}
* the cell and one table source an arc share the input ramp, each into its own load of the same value
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}

* supplies and inputs
{{sources}}

xcell {{ports}} {{cell}}
{{loads}}

* table sources
{{tables}}

.control
set num_threads=1
{{runs}}
.endc
.end
