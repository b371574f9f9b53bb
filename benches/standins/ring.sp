* Behavioural stand-in for the ring and its band bank, used only in benches
.subckt ring vreg band0 band1 band2 band3 stop p1 p2 p3 vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}
.param kvreg=20e9 fmid=5.5e9 vmid=0.437 bandstep=0.12e9

* band code from the logic lines
Bcode code vss V = lv(v(band0)-v(vdd)/2) + 2*lv(v(band1)-v(vdd)/2) + 4*lv(v(band2)-v(vdd)/2) + 8*lv(v(band3)-v(vdd)/2)

* phase in cycles, frozen at the operating point and while stopped
Bfreq freq vss V = max(fmid + kvreg*(v(vreg)-vmid) - bandstep*(v(code)-8), 0.5e9)*(1-lv(v(stop)-v(vdd)/2))
Bphase vss phase I = 1p*v(freq)*u(time-1f)
Cphase phase vss 1p
Rphase phase vss 1e15

* taps 120 degrees apart, swinging 0 to vreg
Bp1 p1 vss V = v(vreg)*0.5*(1+tanh(sin(2*pi*v(phase))/0.2))
Bp2 p2 vss V = v(vreg)*0.5*(1+tanh(sin(2*pi*(v(phase)-1/3))/0.2))
Bp3 p3 vss V = v(vreg)*0.5*(1+tanh(sin(2*pi*(v(phase)-2/3))/0.2))
.ends ring
