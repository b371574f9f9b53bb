* Behavioural stand-in for the regulator, used only in benches
.subckt reg vctrl en ibias vreg vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}

Rbias ibias vss 30k

* gain of 1.15 with 60 mV dropout and a 150 MHz pole
Btarget target vss V = min(1.15*v(vctrl), v(vdd)-0.06)*lv(v(en)-v(vdd)/2)
Rpole target vreg 100
Cpole vreg vss 10.6p
.ends reg
