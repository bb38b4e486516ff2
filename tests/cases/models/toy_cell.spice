* toy cell: a subcircuit call, a transistor with a binned model and an own subcircuit
.subckt toy_cell A Y VDD VSS
X0 Y A VSS VSS toy_nfet w=0.65
+ l=0.15
M1 Y A VDD VDD toy_pfet w=1 l=0.15
X2 A Y toy_inner
.ends
.subckt toy_inner P Q
C0 P Q 1f
.ends
