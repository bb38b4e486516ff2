* toy corner file that defines its device in an included file
.param toy_corner=1
.include "corner/pfet.spice"
