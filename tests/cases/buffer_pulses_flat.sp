* no output at all
.csparam period=1.33333e-10
.csparam tstart=7.999979999999999e-10
.csparam bursts=16
.csparam rail=0.7
.csparam power_from=1.33333e-09
.csparam power_to=1.733329e-09
Vbuf vbuf 0 0.7
Rbuf vbuf 0 700
Vgate vgate 0 0.7
Rgate vgate 0 7k
Vout clk_out 0 pwl(
+ 0.000000e+00 0.000
+ 3.079992e-08 0.000
+ )
Rout clk_out 0 1k
.tran 2p 3.079992e-08 0 1p
