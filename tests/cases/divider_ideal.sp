* Behavioural stand-ins for testing the divider bench's measurements, not models of the cells.
* Cell 1 divides by 2 + pcell up to flimit0 (p = 0) or flimit1 (p = 1) and follows its
* clock above. The divider gives fb at N + ratio_offset ring periods and changes the
* retimer data dchange after a ring edge.
.param flimit0=11g flimit1=11g ratio_offset=0 dchange=30p

.subckt ck_split ck ckp ckn vdd vss
Bckp ckp vss V = v(ck, vss)
Bckn ckn vss V = v(vdd, vss) - v(ck, vss)
.ends

.subckt cml_div23 clk clkb p modin modinb out outb modout modoutb vdd vss
Bout out vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * time * fcell / cell_ratio()))
Bin outb vss V = v(vdd, vss) / 2 * (1 - sin(6.283185307 * time * fcell / cell_ratio()))
Rmod modout vss 1k
Rmodb modoutb vss 1k
.func cell_ratio() {fcell < (pcell > 0.5 ? flimit1 : flimit0) ? 2 + pcell : 1}
.ends

.subckt cml_div23_lp clk clkb p modin modinb out outb modout modoutb vdd vss
Rout out vss 1k
Routb outb vss 1k
Rmod modout vss 1k
Rmodb modoutb vss 1k
.ends

.subckt cml2cmos a y vdd vss
Ry y vss 1k
.ends

.subckt divider ck p0 p1 p2 p3 fb vdd vss
.func bits() {floor((8 * v(p3, vss) + 4 * v(p2, vss) + 2 * v(p1, vss) + v(p0, vss)) / v(vdd, vss) + 0.5)}
Bckn ckn vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * time * fck))
Bdata mod1c vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * (time - dchange) * fck / (16 + bits() + ratio_offset)))
Bfb fb vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * time * fck / (16 + bits() + ratio_offset)))
.ends
