pairs = [["A", "A_N"], ["A", "B_N"]]

[outputs]
Y = "A"
Y_N = "A_N"
