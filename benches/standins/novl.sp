* Behavioural stand-in for novl, used only in benches
.subckt novl ref en phis phisb refd vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}

* squared reference and its delayed copies
Bsq sq vss V = v(vdd)*lv(v(ref)-v(vdd)/2)
Tlong sq vss late vss Z0=100 TD=0.8n
Rlong late vss 100
Tshort sq vss lag vss Z0=100 TD=0.1n
Rshort lag vss 100

* outputs
Brefd refd_drive vss V = v(vdd)*lv(v(late)-v(vdd)/2)*lv(v(en)-v(vdd)/2)
Rrefd refd_drive refd 1k
Crefd refd vss 8f
Bphis phis_drive vss V = v(vdd)*(1-lv(v(sq)-v(vdd)/2))*(1-lv(v(lag)-v(vdd)/2))*lv(v(en)-v(vdd)/2)
Rphis phis_drive phis 1k
Cphis phis vss 8f
Bphisb phisb_drive vss V = v(vdd)-v(phis)
Rphisb phisb_drive phisb 1k
Cphisb phisb vss 8f
Cin ref vss 1f
.ends novl
