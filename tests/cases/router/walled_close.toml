# A ring of B on li1 one grid step inside li.3 of A's inner terminal, so no node of A fits there.
width = 2.76

[terminals]
A = [[1.25, 1.105, 1.42, 1.445], [0.175, 1.105, 0.345, 1.445]]

[obstacles.B]
li1 = [[0.915, 0.77, 1.755, 0.94], [0.915, 1.61, 1.755, 1.78], [0.915, 0.94, 1.085, 1.61], [1.585, 0.94, 1.755, 1.61]]
