# a span inside the first line but past the end of the second
extracted_by = "tcl/parallel_lines.sh met2 0.14 0.14 2 1000"

[[line]]
name = "victim"
layer = "met2"
length_um = 1000.0
ohms_per_um = 0.892857
ground_ff_per_um = 0.0413975

[[line]]
name = "aggressor"
layer = "met2"
length_um = 500.0
ohms_per_um = 0.892857
ground_ff_per_um = 0.0413975

[[coupling]]
lines = ["victim", "aggressor"]
ff_per_um = 0.113636
span_um = [0.0, 600.0]
