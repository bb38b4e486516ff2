# per-unit-length values from: tcl/parallel_lines.sh met2 0.14 0.14 3 1000
# met2 at its minimum width (met2.1) and spacing (met2.2), 0.14 um each, victim in the middle
extracted_by = "tcl/parallel_lines.sh met2 0.14 0.14 3 1000"

[[line]]
name = "aggressor1"
layer = "met2"
length_um = 1000.0
ohms_per_um = 0.892857
ground_ff_per_um = 0.0413975

[[line]]
name = "victim"
layer = "met2"
length_um = 1000.0
ohms_per_um = 0.892857
ground_ff_per_um = 0.00481442

[[line]]
name = "aggressor2"
layer = "met2"
length_um = 1000.0
ohms_per_um = 0.892857
ground_ff_per_um = 0.0413975

[[coupling]]
lines = ["victim", "aggressor1"]
ff_per_um = 0.113636
span_um = [0.0, 1000.0]

[[coupling]]
lines = ["victim", "aggressor2"]
ff_per_um = 0.113636
span_um = [0.0, 1000.0]
