* Behavioural stand-in for the level shifter, used only in benches
.subckt lshift in en out vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}

* AC coupling onto a mid-rail bias, 2 ns
Cc in coupled 10f
Bmid mid vss V = v(vdd)/2
Rself coupled mid 200k

Bout out_drive vss V = v(vdd)*lv(v(coupled)-v(vdd)/2)*lv(v(en)-v(vdd)/2)
Rout out_drive out 1k
Cout out vss 8f
.ends lshift
