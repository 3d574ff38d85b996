* Every bit high: code 31
Vb0 b0 0 1
Vb1 b1 0 1
Vb2 b2 0 1
Vb3 b3 0 1
Vb4 b4 0 1
