* lossless LC tank for the kick train check: 1 pF and 25.33 nH, 1 GHz
ctank tank 0 1p
ltank tank 0 25.330295911e-9
