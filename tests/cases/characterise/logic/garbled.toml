pairs = [["A", "A_N"]

[outputs]
Y = "A"
