* epoxy-seam driver stages {{cell}} at {{corner}}
* each arc sets its side inputs with alter, sweeps its input and output, then ramps one of them at fixed bias
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}

* supplies, inputs and the sources that hold the outputs
{{sources}}

xcell {{ports}} {{cell}}

.control
set num_threads=1
{{runs}}
.endc
.end
