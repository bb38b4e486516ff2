# per-unit-length values from: tcl/parallel_lines.sh met4 0.3 0.3 3 600
# met4 at its minimum width (met4.1) and spacing (met4.2), 0.3 um each, victim in the middle.
# aggressor2 runs beside the victim only over [300, 600], and every value is that of the
# fully parallel layout, over the span and outside it alike.
extracted_by = "tcl/parallel_lines.sh met4 0.3 0.3 3 600"

[[line]]
name = "aggressor1"
layer = "met4"
length_um = 600.0
ohms_per_um = 0.156667
ground_ff_per_um = 0.0404213

[[line]]
name = "victim"
layer = "met4"
length_um = 600.0
ohms_per_um = 0.156667
ground_ff_per_um = 0.00492002

[[line]]
name = "aggressor2"
layer = "met4"
length_um = 600.0
ohms_per_um = 0.156667
ground_ff_per_um = 0.0404213

[[coupling]]
lines = ["victim", "aggressor1"]
ff_per_um = 0.108046
span_um = [0.0, 600.0]

[[coupling]]
lines = ["victim", "aggressor2"]
ff_per_um = 0.108046
span_um = [300.0, 600.0]
