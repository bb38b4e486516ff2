* hand-written inverter with a garbled width
.subckt test_inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6x5 l=0.15
.ends
