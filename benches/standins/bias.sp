* Behavioural stand-in for the bias block, used only in benches
.subckt bias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}

* currents follow 1/R
Bcp vdd ibias_cp I = 10u/rscale*lv(v(en)-v(vdd)/2)*tanh(max(v(vdd)-v(ibias_cp),0)/0.05)
Breg vdd ibias_reg I = 10u/rscale*lv(v(en)-v(vdd)/2)*tanh(max(v(vdd)-v(ibias_reg),0)/0.05)
Bcmp vdd ibias_cmp I = 2u/rscale*lv(v(en)-v(vdd)/2)*tanh(max(v(vdd)-v(ibias_cmp),0)/0.05)
Bguard vdd ibias_guard I = 2u/rscale*lv(v(en)-v(vdd)/2)*tanh(max(v(vdd)-v(ibias_guard),0)/0.05)
Rcp ibias_cp vss 1g
Rreg ibias_reg vss 1g
Rcmp ibias_cmp vss 1g
Rguard ibias_guard vss 1g

* ladder at 0.6, 0.543 and 0.486 of vdd
Rtop vdd vhi {400k*rscale}
Rhi vhi vmid {57k*rscale}
Rlo vmid vlo {57k*rscale}
Rbottom vlo vss {486k*rscale}

* select, 01 vlo, 10 vhi, 00 and 11 the middle tap
Bsel pick vss V = v(vmid) + (v(vlo)-v(vmid))*lv(v(sel0)-v(vdd)/2)*(1-lv(v(sel1)-v(vdd)/2))
+ + (v(vhi)-v(vmid))*lv(v(sel1)-v(vdd)/2)*(1-lv(v(sel0)-v(vdd)/2))
Rsel pick vpre 1k
.ends bias
