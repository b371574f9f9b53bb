* Behavioural stand-in for the sampler, used only in benches
.subckt sampler vs vctrl vguard phis phisb hold vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}

Cs vs vss {1p*cscale}

* 300 ohm switches, no charge injection
Bshare vs vctrl I = (v(vs)-v(vctrl))/300*lv(v(phis)-v(vdd)/2)
Bguard vs vguard I = (v(vs)-v(vguard))/300*lv(v(hold)-v(vdd)/2)
.ends sampler
