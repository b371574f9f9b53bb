weymark-pll novl block testbench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../spice/novl.sp
.include ../../spice/pfd.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
* No shunt. Without one this deck has no operating point at SS and -40 C, where its en input sees only gates.
.options method=trap

* supplies, the PFD load on its own rail
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvddp vddp 0 {vdd}

* enable low for the first nanosecond and again from 22.5 ns
Ven en_src 0 pwl(0 0 1n 0 1.015n {vdd} 22.5n {vdd} 22.515n 0)
Ren en_src en 200

* standby from the ref edge at 14 ns to the one at 18 ns, 50 ps late as from the logic's flop
Vhold hold_src 0 pwl(0 0 14.05n 0 14.065n {vdd} 18.05n {vdd} 18.065n 0)
Rhold hold_src hold 200

* 250 MHz reference through 200 ohm with 15 ps edges, rising at 2 ns and every 4 ns after
Vref ref_src 0 pulse(0 {vdd} 2n 15p 15p 1.985n 4n)
Rref ref_src ref 200

Xnovl ref en hold phis phisb refd vdd vss novl

* sampler switches and dummies on phis and phisb, the PFD on refd
Cphis phis 0 2f
Cphisb phisb 0 2f
Vdiv div_src 0 pulse(0 {vdd} 2.8n 15p 15p 1.985n 4n)
Rdiv div_src div 200
Xload refd div vddp up upb dn dnb vddp vss pfd
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f

* At a 2 ps maximum step the run can abort with a too-small timestep on a clock edge.
.tran 1p 29.9n 0 1p

.control
run
let half = 0.5*mean(v(vdd))

meas tran refd_rise trig v(ref) val=$&half rise=1 td=9.5n targ v(refd) val=$&half rise=1 td=9.5n
meas tran refd_fall trig v(ref) val=$&half fall=1 td=11.5n targ v(refd) val=$&half fall=1 td=11.5n
meas tran close trig v(ref) val=$&half fall=1 td=9.5n targ v(phis) val=$&half rise=1 td=9.5n
meas tran open trig v(ref) val=$&half rise=1 td=9.5n targ v(phis) val=$&half fall=1 td=9.5n
meas tran gap trig v(phis) val=$&half fall=1 td=9.5n targ v(refd) val=$&half rise=1 td=9.5n

* complementary skew, positive when phisb crosses late
meas tran skew_close trig v(phis) val=$&half rise=1 td=9.5n targ v(phisb) val=$&half fall=1 td=9.5n
meas tran skew_open trig v(phis) val=$&half fall=1 td=9.5n targ v(phisb) val=$&half rise=1 td=9.5n

* held: the last closing before hold is whole, none while it is high, the first after it on time
meas tran held_width trig v(phis) val=$&half rise=1 td=11.5n targ v(phis) val=$&half fall=1 td=11.5n
meas tran phis_max_held max v(phis) from=14.2n to=19.9n
meas tran phisb_min_held min v(phisb) from=14.2n to=19.9n
meas tran refd_held trig v(ref) val=$&half rise=1 td=15.5n targ v(refd) val=$&half rise=1 td=15.5n
meas tran resume trig v(hold) val=$&half fall=1 targ v(phis) val=$&half rise=1 td=18.1n
meas tran resume_close trig v(ref) val=$&half fall=1 td=19.5n targ v(phis) val=$&half rise=1 td=19.5n

* disabled
meas tran phis_max_off max v(phis) from=23.5n to=29.9n
meas tran phisb_min_off min v(phisb) from=23.5n to=29.9n
meas tran refd_max_off max v(refd) from=23.5n to=29.9n

meas tran ivdd avg i(vvdd) from=2n to=14n

let refd_delay_ns = 1e9*refd_rise
let refd_fall_ns = 1e9*refd_fall
let phis_close_ps = 1e12*close
let phis_open_ps = 1e12*open
let gap_ps = 1e12*gap
let skew_close_ps = 1e12*skew_close
let skew_open_ps = 1e12*skew_open
let held_width_ns = 1e9*held_width
let held_phis_mv = 1e3*phis_max_held
let held_phisb_mv = 1e3*phisb_min_held
let held_refd_ns = 1e9*refd_held
let resume_ns = 1e9*resume
let resume_close_ps = 1e12*resume_close
let off_phis_mv = 1e3*phis_max_off
let off_phisb_mv = 1e3*phisb_min_off
let off_refd_mv = 1e3*refd_max_off
let supply_ua = -1e6*ivdd
echo "refd_delay_ns = $&refd_delay_ns"
echo "refd_fall_ns = $&refd_fall_ns"
echo "phis_close_ps = $&phis_close_ps"
echo "phis_open_ps = $&phis_open_ps"
echo "gap_ps = $&gap_ps"
echo "skew_close_ps = $&skew_close_ps"
echo "skew_open_ps = $&skew_open_ps"
echo "held_width_ns = $&held_width_ns"
echo "held_phis_mv = $&held_phis_mv"
echo "held_phisb_mv = $&held_phisb_mv"
echo "held_refd_ns = $&held_refd_ns"
echo "resume_ns = $&resume_ns"
echo "resume_close_ps = $&resume_close_ps"
echo "off_phis_mv = $&off_phis_mv"
echo "off_phisb_mv = $&off_phisb_mv"
echo "off_refd_mv = $&off_refd_mv"
echo "supply_ua = $&supply_ua"
quit 0
.endc
.end
