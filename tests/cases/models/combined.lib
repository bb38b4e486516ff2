* toy combined model library: two closed sections and one left open
.lib tt
.param corner_factor=1
.include "toy/tt.spice"
.include toy/common.spice
.lib "/abs/other.lib" extra
.endl tt

.lib ss
.param corner_factor=2
.include "toy/ss.spice"
.endl ss

.lib open
.include "toy/open.spice"
