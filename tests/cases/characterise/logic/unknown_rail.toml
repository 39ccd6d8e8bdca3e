pairs = [["A", "A_N"], ["B", "B_N"]]

[outputs]
Y = "A & C"
Y_N = "A_N | B_N"
