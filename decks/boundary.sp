* epoxy-seam boundary pin {{title}}
* each case sets the input ramps with alterparam, and reset applies them; every transient
* starts from the operating point of its first input levels
{{models}}
{{netlists}}

.param {{parameters}}

* supply
vsupply vpwr 0 {{vdd}}

* network
{{network}}

* input ramps
{{inputs}}

* drivers and receivers
{{cells}}

* receiver loads and nets outside the pin
{{loads}}

.control
set num_threads=1
option noinit
{{runs}}
.endc
.end
