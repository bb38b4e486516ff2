* epoxy-seam timing arc {{cell}} {{related}} to {{output}} at {{corner}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}

* supplies and inputs
{{sources}}

xcell {{ports}} {{cell}}
cload {{output}} 0 1f

.control
set num_threads=1
{{runs}}
.endc
.end
