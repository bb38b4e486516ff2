# per-unit-length values from: tcl/parallel_lines.sh met2 0.14 0.14 2 1000
# met2 at its minimum width (met2.1) and spacing (met2.2), 0.14 um each. The aggressor runs
# beside the victim only over the span, and every value is that of the fully parallel
# layout, over the span and outside it alike.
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
length_um = 1000.0
ohms_per_um = 0.892857
ground_ff_per_um = 0.0413975

[[coupling]]
lines = ["victim", "aggressor"]
ff_per_um = 0.113636
span_um = [0.0, 200.0]
