[[pin]]
name = "p"
kit = "nokit"
spef = "../met3_100_two.spef"
victim = "victim"
driver = "inv_2"
receiver = "nand2_4:A"
