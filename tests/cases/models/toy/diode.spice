* toy diode
.model toy_diode d is=1e-14
