* RC for the kT/C check of the noise decks: 10 k and 10 fF
r1 out 0 10k
c1 out 0 10f
