* Behavioural stand-in for the output buffer, used only in benches
.subckt outbuf in out vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}

Cin in vss 1f
Bdrive drive vss V = v(vdd)*lv(v(in)-v(vdd)/2)
Rdrive drive out 100
.ends outbuf
