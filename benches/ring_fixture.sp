* bias, regulator, ring and level shifters with their sources and next stages
* supplies and static controls
Vcore vcore 0 {vdd}
Vio vio 0 {vdd}
Ven en 0 {vdd}
Vsel0 sel0 0 0
Vsel1 sel1 0 0

* vctrl resistor and logic lines
Rctrl ctrlsrc vctrl 1k
Vband0 bandsrc0 0 {vdd*b0}
Vband1 bandsrc1 0 {vdd*b1}
Vband2 bandsrc2 0 {vdd*b2}
Vband3 bandsrc3 0 {vdd*b3}
Rband0 bandsrc0 band0 200
Rband1 bandsrc1 band1 200
Rband2 bandsrc2 band2 200
Rband3 bandsrc3 band3 200
Vstop stopsrc 0 pwl(0 {vdd} 50p {vdd} 65p 0)
Rstop stopsrc stop 200

* device under test
Xbias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vcore 0 bias
Xreg vctrl en ibias_reg vreg vcore 0 reg
Xring vreg band0 band1 band2 band3 stop p1 p2 p3 vcore 0 ring
Xdiv p1 en div vio 0 lshift
Xclk p2 en clk vio 0 lshift
Xdummy p3 en dummy vio 0 lshift

* next stages: divider input, output buffer input, and a divider copy on the dummy
Ndivp divb div vio vio pmos_lvt l=20n nfin=2
Ndivn divb div 0 0 nmos_lvt l=20n nfin=2
Cdiv divb 0 1f
Nclkp clkb clk vio vio pmos_lvt l=20n nfin=4
Nclkn clkb clk 0 0 nmos_lvt l=20n nfin=4
Cclk clkb 0 2f
Ndump dummyb dummy vio vio pmos_lvt l=20n nfin=2
Ndumn dummyb dummy 0 0 nmos_lvt l=20n nfin=2
Cdum dummyb 0 1f

* bias outputs for the pump, window and guard
Nload_cp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2
Nload_cmp ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2
Nload_guard ibias_guard ibias_guard 0 0 nmos_lvt l=40n nfin=2
