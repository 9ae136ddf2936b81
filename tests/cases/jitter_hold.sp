* Known answer for the held bias point: the noise current into mid is 4kT/R of r_top and
* r_bottom, and of r_far too above the r_far c_far corner of 16 MHz
.temp 27
vtop top 0 dc 1
r_top top mid 10k
r_bottom mid 0 10k
r_far mid far 10k
c_far far 0 1p
.end
