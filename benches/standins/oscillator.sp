* Behavioural regulator, ring, shifters, output buffer and divider, fitted at a corner, used only in benches
* The taps carry the ring's frequency (1 V for 10 GHz) in place of its waveform, and the divider
* integrates it into a count of VCO cycles. A settling run then steps at the reference's pace, and
* every divided edge is a smooth function of the count, so it never snaps to the time grid.
.param fit_vctrl=0.38 fit_f=5.5e9 fit_kvco=40e9 fit_first=16.5 fit_pole=150e6
.func lv(x) {0.5*(1+tanh((x)/0.02))}

.subckt reg vctrl en ibias vreg vdd vss
Rbias ibias vss 30k
* unity gain with the regulator's pole, so vreg stands for vctrl below
Btarget target vss V = v(vctrl)*lv(v(en)-v(vdd)/2)
Rpole target vreg 100
Cpole vreg vss {1/(6.283185307*100*fit_pole)}
.ends reg

.subckt ring vreg band0 band1 band2 band3 stop p1 p2 p3 vdd vss
Bfreq p1 vss V = 1e-10*max(fit_f + fit_kvco*(v(vreg)-fit_vctrl), 0.5e9)*(1-lv(v(stop)-v(vdd)/2))
Rp2 p1 p2 1
Rp3 p1 p3 1
.ends ring

.subckt lshift in en out vdd vss
Bout out vss V = v(in)*lv(v(en)-v(vdd)/2)
.ends lshift

.subckt outbuf in out vdd vss
Rout out vss 1k
.ends outbuf

.subckt div clk p0 p1 p2 p3 rstb out vdd vss
* VCO cycles since the release, held at zero in reset
* The count is also held at zero in the operating point (time = 0), because a stepping pass that
* lifts rstb would leave a current into an open capacitor and a singular matrix.
Brun run vss V = lv(v(rstb)-v(vdd)/2)*(time > 0 ? 1 : 0)
Bcount vss count I = 1p*1e10*v(clk)*v(run) - 1m*v(count)*(1-v(run))
Ccount count vss 1p

* modulus from the p lines
Bmodulus modulus vss V = 16 + lv(v(p0)-v(vdd)/2) + 2*lv(v(p1)-v(vdd)/2) + 4*lv(v(p2)-v(vdd)/2) + 8*lv(v(p3)-v(vdd)/2)

* The first edge comes fit_first cycles after the release, then one every modulus. The modulus
* register moves only just after an edge, where the phase below is near zero for any modulus. The
* gate opens half a cycle early, so that the first edge has the same shape and lag as the rest.
Bout drive vss V = v(vdd)*0.5*(1+tanh((v(count)-fit_first+0.5)/0.1))
+ *0.5*(1+tanh(sin(2*pi*(v(count)-fit_first)/v(modulus))/0.03))
Rout drive out 1k
Cout out vss 8f
.ends div
