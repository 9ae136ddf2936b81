* Behavioural stand-ins for testing the divider bench's measurements, not models of the cells.
* Cell 1 divides by 2 + pcell up to flimit0 (p = 0) or flimit1 (p = 1) and follows its
* clock above. The divider gives fb at N + ratio_offset ring periods, cell 2's output at
* floor(N/4) + cell2_offset periods in each of them, and changes the retimer data dchange
* after a ring edge. fb follows the next ring edge by launch, and by launch16 more at N = 16.
* It draws 1 mA/V from its supply. The ring runs at fring when powered.
.param flimit0=11g flimit1=11g ratio_offset=0 cell2_offset=0 dchange=30p fring=10.2g
.param launch=20p launch16=0

.subckt ck_split ck ckp ckn vdd vss
Bckp ckp vss V = v(ck, vss)
Bckn ckn vss V = v(vdd, vss) - v(ck, vss)
.ends

.subckt ring vctrl b0 b1 b2 b3 b4 ph0 ph1 ph2 vdd vss
Bph0 ph0 vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * time * fring))
Rph1 ph1 vss 1k
Rph2 ph2 vss 1k
.ends

.subckt clk_gate ck en_async gck vdd vss
Rgck gck vss 1k
.ends

.subckt cml_div23 clk clkb p modin modinb out outb modout modoutb vbn_cml vdd vss
Bout out vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * time * fcell / cell_ratio()))
Bin outb vss V = v(vdd, vss) / 2 * (1 - sin(6.283185307 * time * fcell / cell_ratio()))
Rmod modout vss 1k
Rmodb modoutb vss 1k
Rbias vbn_cml vss 1k
.func cell_ratio() {fcell < (pcell > 0.5 ? flimit1 : flimit0) ? 2 + pcell : 1}
.ends

.subckt cml_div23_lp clk clkb p modin modinb out outb modout modoutb vbn_cml vdd vss
Rout out vss 1k
Routb outb vss 1k
Rmod modout vss 1k
Rmodb modoutb vss 1k
.ends

.subckt cml2cmos a ab y vbn_cml vdd vss
Ry y vss 1k
.ends

.subckt divider ck p0 p1 p2 p3 fb vdd vss
.func bits() {floor((8 * v(p3, vss) + 4 * v(p2, vss) + 2 * v(p1, vss) + v(p0, vss)) / v(vdd, vss) + 0.5)}
.func fb_ratio() {16 + bits() + ratio_offset}
.func fb_launch() {launch + (bits() < 0.5 ? launch16 : 0)}
.func cell2_periods() {floor((16 + bits()) / 4) + cell2_offset}
Bckn ckn vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * time * fck))
Bdata mod1c vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * (time - dchange) * fck / fb_ratio()))
Bfb fb vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * (time - 1 / fck - fb_launch()) * fck / fb_ratio()))
Bout2 out2 vss V = v(vdd, vss) / 2 * (1 + sin(6.283185307 * time * fck * cell2_periods() / fb_ratio()))
Bout2b out2b vss V = v(vdd, vss) / 2 * (1 - sin(6.283185307 * time * fck * cell2_periods() / fb_ratio()))
Rload vdd vss 1k
.ends
