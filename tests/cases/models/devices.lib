* toy combined model library whose files define devices
.lib tt
.param corner_factor=1
.include "toy/params.spice"
.include "toy/nfet.spice"
.include "toy/corner.spice"
.include "toy/diode.spice"
.endl tt
