* epoxy-seam table drivers {{title}}
* each case sets the input ramps with alterparam and reset applies them; the Miller capacitors
* are altered after the reset, because reset restores their rendered values

.param {{parameters}}

* network
{{network}}

* input ramps
{{inputs}}

* driver stages
{{drivers}}

* receiver pins
{{loads}}

* start every node at its net's rest level
{{initial}}

.control
set num_threads=1
{{runs}}
.endc
.end
