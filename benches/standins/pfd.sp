* Behavioural stand-in for the pfd, used only in benches
.subckt pfd refd div rstb up upb dn dnb vdd vss
.func lv(x) {0.5*(1+tanh((x)/0.02))}
.param g=1m

* up flip-flop, D tied high
* The 1 Gohm leaks give every latch node an operating point.
Bmu vss mu I = g*((1-lv(v(refd)-v(vdd)/2))*(v(vdd)-v(mu)) - v(rst)/v(vdd)*v(mu))
Cmu mu vss 5f
Rhmu mu vss 1g
Bqu vss qu I = g*(lv(v(refd)-v(vdd)/2)*(v(vdd)*lv(v(mu)-v(vdd)/2)-v(qu)) - v(rst)/v(vdd)*v(qu))
Cqu qu vss 5f
Rhqu qu vss 1g

* dn flip-flop
Bmd vss md I = g*((1-lv(v(div)-v(vdd)/2))*(v(vdd)-v(md)) - v(rst)/v(vdd)*v(md))
Cmd md vss 5f
Rhmd md vss 1g
Bqd vss qd I = g*(lv(v(div)-v(vdd)/2)*(v(vdd)*lv(v(md)-v(vdd)/2)-v(qd)) - v(rst)/v(vdd)*v(qd))
Cqd qd vss 5f
Rhqd qd vss 1g

* reset through a 40 ps lag, forced while rstb is low
Band vss anded I = g*(v(vdd)*lv(v(qu)-v(vdd)/2)*lv(v(qd)-v(vdd)/2) - v(anded))
Cand anded vss 40f
Brst rst vss V = v(vdd)*(1-(1-lv(v(anded)-v(vdd)/2))*lv(v(rstb)-v(vdd)/2))

* outputs
Bup up_drive vss V = v(vdd)*lv(v(qu)-v(vdd)/2)
Rup up_drive up 1k
Cup up vss 8f
Bupb upb_drive vss V = v(vdd)*(1-lv(v(qu)-v(vdd)/2))
Rupb upb_drive upb 1k
Cupb upb vss 8f
Bdn dn_drive vss V = v(vdd)*lv(v(qd)-v(vdd)/2)
Rdn dn_drive dn 1k
Cdn dn vss 8f
Bdnb dnb_drive vss V = v(vdd)*(1-lv(v(qd)-v(vdd)/2))
Rdnb dnb_drive dnb 1k
Cdnb dnb vss 8f
.ends pfd
