# per-unit-length values from: tcl/parallel_lines.sh met1 0.14 0.14 2 500
# met1 at its minimum width (met1.1) and spacing (met1.2), 0.14 um each
extracted_by = "tcl/parallel_lines.sh met1 0.14 0.14 2 500"

[[line]]
name = "victim"
layer = "met1"
length_um = 500.0
ohms_per_um = 0.892858
ground_ff_per_um = 0.046063

[[line]]
name = "aggressor"
layer = "met1"
length_um = 500.0
ohms_per_um = 0.892858
ground_ff_per_um = 0.046063

[[coupling]]
lines = ["victim", "aggressor"]
ff_per_um = 0.112821
span_um = [0.0, 500.0]
