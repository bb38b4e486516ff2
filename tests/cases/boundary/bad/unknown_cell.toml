[[pin]]
name = "p"
kit = "sky130_fd_sc_hd"
spef = "../met3_100_two.spef"
victim = "victim"
driver = "nand9_9"
receiver = "nand2_4:A"
