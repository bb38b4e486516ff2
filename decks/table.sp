* epoxy-seam table drivers {{title}}
* each case sets the input ramps and the Miller capacitors with alter, and starts from the
* operating point with the inputs at their first level, so the deck is parsed once

* network
{{network}}

* input ramps
{{inputs}}

* driver stages
{{drivers}}

* receiver pins
{{loads}}

.options noinit
.control
set num_threads=1
{{runs}}
.endc
.end
