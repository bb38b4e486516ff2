* linear stand-in for a driver stage: every capacitance and current known by hand
* dc current out of Y: -1 mA/V times v(A) less v(Y) over 2 kOhm
* Miller 1.5 fF (A to Y), output 2 fF to VGND and 0.7 fF to VPWR, 3 fF on the input
.subckt toy_stage A VGND VPWR Y
gpull Y VGND A VGND 1m
rload Y VGND 2k
cmiller A Y 1.5f
cground Y VGND 2f
csupply Y VPWR 0.7f
cinput A VGND 3f
.ends
