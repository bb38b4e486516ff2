# per-unit-length values from: tcl/parallel_lines.sh met3 0.3 0.3 2 100
# met3 at its minimum width (met3.1) and spacing (met3.2), 0.3 um each; a short route for a
# slow aggressor ramp
extracted_by = "tcl/parallel_lines.sh met3 0.3 0.3 2 100"

[[line]]
name = "victim"
layer = "met3"
length_um = 100.0
ohms_per_um = 0.156667
ground_ff_per_um = 0.0468801

[[line]]
name = "aggressor"
layer = "met3"
length_um = 100.0
ohms_per_um = 0.156667
ground_ff_per_um = 0.0468801

[[coupling]]
lines = ["victim", "aggressor"]
ff_per_um = 0.105714
span_um = [0.0, 100.0]
