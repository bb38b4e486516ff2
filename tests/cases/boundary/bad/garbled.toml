[[pin]
name = "p"
