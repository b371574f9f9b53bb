* Behavioural stand-in for the divider chain, used only in benches
.subckt div clk p0 p1 p2 p3 rstb out vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}
Xc0 clk m0 p0 modout0 o0 rstb vdd vss div23_tspc
Xc1 o0 m1 p1 m0 o1 rstb vdd vss div23
Xc2 o1 m2 p2 m1 o2 rstb vdd vss div23
Xc3 o2 vdd p3 m2 o3 rstb vdd vss div23
Bout out_drive vss V = v(vdd)*lv(v(o3)-v(vdd)/2)
Rout out_drive out 1k
Cout out vss 8f
.ends div
