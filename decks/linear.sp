* epoxy-seam linear network {{title}}
* each case sets the drive levels and ramp times with alterparam, then reset applies them

.param {{parameters}}

* network from tcl/spef_to_spice.tcl
{{network}}

* ideal ramps through series resistors into the driver nodes
{{drives}}

* start every node at its net's level
{{initial}}

.control
set num_threads=1
{{runs}}
.endc
.end
