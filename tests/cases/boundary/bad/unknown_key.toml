[[pin]]
name = "p"
kit = "sky130_fd_sc_hd"
spef = "../met3_100_two.spef"
victim = "victim"
driver = "inv_2"
receiver = "nand2_4:A"
colour = "blue"
