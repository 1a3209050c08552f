# A wall of B over the full height on li1 and met1 between the two terminals of A.
width = 2.76

[terminals]
A = [[0.175, 1.105, 0.345, 1.445], [2.325, 1.105, 2.495, 1.445]]

[obstacles.B]
li1 = [[1.25, 0.0, 1.42, 2.72]]
met1 = [[1.25, 0.0, 1.42, 2.72]]
