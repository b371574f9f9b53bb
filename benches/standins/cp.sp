* Behavioural stand-in for the charge pump, used only in benches
.subckt cp up upb dn dnb icp0 icp1 icp2 ibias out vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}

* diode-like load on the bias input, 0.3 V at 10 uA
Rbias ibias vss 30k

* code 0 gives 20 uA and code 7 gives 80 uA, scaled with the bias current
Bcode code vss V = (20u + (lv(v(icp0)-v(vdd)/2) + 2*lv(v(icp1)-v(vdd)/2) + 4*lv(v(icp2)-v(vdd)/2))*60u/7)*v(ibias)/0.3

* switched currents with a soft compliance edge
Bup vdd out I = v(code)*lv(v(up)-v(vdd)/2)*tanh(max(v(vdd)-v(out),0)/0.08)
Bdn out vss I = v(code)*lv(v(dn)-v(vdd)/2)*tanh(max(v(out),0)/0.08)
.ends cp
