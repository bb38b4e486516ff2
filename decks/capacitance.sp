* epoxy-seam pin capacitance {{cell}} at {{corner}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}

* supplies and inputs
{{sources}}

xcell {{ports}} {{cell}}
{{loads}}

.control
set num_threads=1
{{runs}}
.endc
.end
