# Boundary pins of the sky130_fd_sc_hd sign-off bench: every route case with a driver and a
# receiver, inv_2 and nand2_4 each as driver and as receiver (pin A). bench-boundary runs every
# pin at the corner that signoff gives it; the SPEF files are the route cases' ladders.

[[pin]]
name = "met1_500_two"
kit = "sky130_fd_sc_hd"
spef = "met1_500_two.spef"
victim = "victim"
driver = "inv_2"
receiver = "nand2_4:A"

[[pin]]
name = "met2_1000_near_driver"
kit = "sky130_fd_sc_hd"
spef = "met2_1000_near_driver.spef"
victim = "victim"
driver = "nand2_4"
receiver = "inv_2:A"

[[pin]]
name = "met2_1000_near_receiver"
kit = "sky130_fd_sc_hd"
spef = "met2_1000_near_receiver.spef"
victim = "victim"
driver = "inv_2"
receiver = "inv_2:A"

# 1000 um of met2 at minimum spacing driven by nand2_4, where coupling is most of the victim's
# capacitance; the grounded-coupling fault is caught here
[[pin]]
name = "met2_1000_three"
kit = "sky130_fd_sc_hd"
spef = "met2_1000_three.spef"
victim = "victim"
driver = "nand2_4"
receiver = "nand2_4:A"

[[pin]]
name = "met3_100_two"
kit = "sky130_fd_sc_hd"
spef = "met3_100_two.spef"
victim = "victim"
driver = "inv_2"
receiver = "nand2_4:A"

[[pin]]
name = "met4_600_three"
kit = "sky130_fd_sc_hd"
spef = "met4_600_three.spef"
victim = "victim"
driver = "nand2_4"
receiver = "inv_2:A"
