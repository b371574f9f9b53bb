* Behavioural stand-in for the loop filter, used only in benches
.subckt lpf vctrl vpre vguard preset vdd vss r1=1.5k c1=140p c2=1.5p
.func lv(x) {0.5*(1+tanh((x)/0.02))}

R1 vctrl zero {r1*rscale}
C1 zero vss {c1*cscale}
C2 vctrl vss {c2*cscale}

* preset switch of 1.3 kohm
Bpreset vpre vctrl I = (v(vpre)-v(vctrl))/1.3k*lv(v(preset)-v(vdd)/2)
.ends lpf
