# A ring of B on li1 at li.3 round A's inner terminal, which A leaves on met1.
width = 2.76

[terminals]
A = [[1.25, 1.105, 1.42, 1.445], [0.175, 1.105, 0.345, 1.445]]

[obstacles.B]
li1 = [[0.91, 0.765, 1.76, 0.935], [0.91, 1.615, 1.76, 1.785], [0.91, 0.935, 1.08, 1.615], [1.59, 0.935, 1.76, 1.615]]
