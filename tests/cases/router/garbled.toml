width = 2.76

[terminals]
A = [[0.175, 1.105, 0.345, 1.445], [2.325, 1.105, 2.495, 1.445]
