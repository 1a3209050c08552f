# A runs from the left side to the right and B from the bottom to the top, so one of them
# must take met1 where they cross.
width = 2.76

[terminals]
A = [[0.175, 1.105, 0.345, 1.445], [2.325, 1.105, 2.495, 1.445]]
B = [[1.25, 0.17, 1.42, 0.5], [1.25, 2.2, 1.42, 2.55]]
