* Behavioural stand-in for div23, used only in benches
.subckt div23 clk modin p modout out rstb vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}
.param g=1m

* logic levels
Bck ck vss V = lv(v(clk)-v(vdd)/2)
Brun run vss V = lv(v(rstb)-v(vdd)/2)

* state: first is high in the cycle's second period, second in a swallowed third, held latches modin
Bidle idle vss V = (1-lv(v(qfirst)-v(vdd)/2))*(1-lv(v(qsecond)-v(vdd)/2))
Bdfirst dfirst vss V = v(idle)
Bdsecond dsecond vss V = lv(v(qfirst)-v(vdd)/2)*lv(v(p)-v(vdd)/2)*lv(v(qheld)-v(vdd)/2)
Bdheld dheld vss V = v(idle)*lv(v(modin)-v(vdd)/2) + (1-v(idle))*lv(v(qheld)-v(vdd)/2)

* master-slave flip-flops, cleared while rstb is low
* The 1 Gohm leaks give every latch node an operating point.
Bmfirst vss mfirst I = g*((1-v(ck))*(v(vdd)*v(dfirst)-v(mfirst)) - (1-v(run))*v(mfirst))
Cmfirst mfirst vss 5f
Rhmfirst mfirst vss 1g
Bqfirst vss qfirst I = g*(v(ck)*(v(vdd)*lv(v(mfirst)-v(vdd)/2)-v(qfirst)) - (1-v(run))*v(qfirst))
Cqfirst qfirst vss 5f
Rhqfirst qfirst vss 1g
Bmsecond vss msecond I = g*((1-v(ck))*(v(vdd)*v(dsecond)-v(msecond)) - (1-v(run))*v(msecond))
Cmsecond msecond vss 5f
Rhmsecond msecond vss 1g
Bqsecond vss qsecond I = g*(v(ck)*(v(vdd)*lv(v(msecond)-v(vdd)/2)-v(qsecond)) - (1-v(run))*v(qsecond))
Cqsecond qsecond vss 5f
Rhqsecond qsecond vss 1g
Bmheld vss mheld I = g*((1-v(ck))*(v(vdd)*v(dheld)-v(mheld)) - (1-v(run))*v(mheld))
Cmheld mheld vss 5f
Rhmheld mheld vss 1g
Bqheld vss qheld I = g*(v(ck)*(v(vdd)*lv(v(mheld)-v(vdd)/2)-v(qheld)) - (1-v(run))*v(qheld))
Cqheld qheld vss 5f
Rhqheld qheld vss 1g

* outputs
Bout out_drive vss V = v(vdd)*v(idle)
Rout out_drive out 1k
Cout out vss 8f
Bmodout modout_drive vss V = v(vdd)*lv(v(qfirst)-v(vdd)/2)*lv(v(qheld)-v(vdd)/2)
Rmodout modout_drive modout 1k
Cmodout modout vss 8f
.ends div23
