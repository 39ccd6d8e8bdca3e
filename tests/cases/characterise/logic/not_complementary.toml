# Y and Y_N are both high for A=1 B=0
pairs = [["A", "A_N"], ["B", "B_N"]]

[outputs]
Y = "A"
Y_N = "A_N | B_N"
