weymark-pll pfd block testbench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../spice/pfd.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.options method=trap

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* reset held for the first nanosecond and again from 18 ns
Vrstb rstb_src 0 pwl(0 0 1n 0 1.015n {vdd} 18n {vdd} 18.015n 0)
Rrstb rstb_src rstb 200

* clocks through 200 ohm with 15 ps edges
* cycle at 4 ns aligned, 8 ns refd leads by 50 ps, 12 ns div leads by 50 ps, 16 ns aligned, 20 ns held in reset
Vrefd refd_src 0 pwl(0 0
+ 4n 0 4.015n {vdd} 6n {vdd} 6.015n 0
+ 8n 0 8.015n {vdd} 10n {vdd} 10.015n 0
+ 12n 0 12.015n {vdd} 14n {vdd} 14.015n 0
+ 16n 0 16.015n {vdd} 18n {vdd} 18.015n 0
+ 20n 0 20.015n {vdd} 22n {vdd} 22.015n 0)
Vdiv div_src 0 pwl(0 0
+ 4n 0 4.015n {vdd} 6n {vdd} 6.015n 0
+ 8.05n 0 8.065n {vdd} 10.05n {vdd} 10.065n 0
+ 11.95n 0 11.965n {vdd} 13.95n {vdd} 13.965n 0
+ 16n 0 16.015n {vdd} 18n {vdd} 18.015n 0
+ 20.3n 0 20.315n {vdd} 22.3n {vdd} 22.315n 0)
Rrefd refd_src refd 200
Rdiv div_src div 200

Xpfd refd div rstb up upb dn dnb vdd vss pfd

* pump switch gates, about 1 fF each plus wire
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f

* At a 2 ps maximum step the run can abort with a too-small timestep on a clock edge.
.tran 1p 21.9n 0 1p

.control
run
let half = 0.5*mean(v(vdd))

meas tran reset_up trig v(up) val=$&half rise=1 td=3.5n targ v(up) val=$&half fall=1 td=3.5n
meas tran reset_dn trig v(dn) val=$&half rise=1 td=3.5n targ v(dn) val=$&half fall=1 td=3.5n
meas tran reset_up2 trig v(up) val=$&half rise=1 td=15.5n targ v(up) val=$&half fall=1 td=15.5n
meas tran up_lead trig v(up) val=$&half rise=1 td=7.5n targ v(up) val=$&half fall=1 td=7.5n
meas tran dn_short trig v(dn) val=$&half rise=1 td=7.5n targ v(dn) val=$&half fall=1 td=7.5n
meas tran dn_lead trig v(dn) val=$&half rise=1 td=11.5n targ v(dn) val=$&half fall=1 td=11.5n
meas tran up_short trig v(up) val=$&half rise=1 td=11.5n targ v(up) val=$&half fall=1 td=11.5n
meas tran refd_to_up trig v(refd) val=$&half rise=1 td=7.5n targ v(up) val=$&half rise=1 td=7.5n

* complementary skew, positive when the bar output crosses late
meas tran up_on trig v(up) val=$&half rise=1 td=7.5n targ v(upb) val=$&half fall=1 td=7.5n
meas tran up_off trig v(up) val=$&half fall=1 td=7.5n targ v(upb) val=$&half rise=1 td=7.5n
meas tran dn_on trig v(dn) val=$&half rise=1 td=11.5n targ v(dnb) val=$&half fall=1 td=11.5n
meas tran dn_off trig v(dn) val=$&half fall=1 td=11.5n targ v(dnb) val=$&half rise=1 td=11.5n

* cycle held in reset
meas tran up_max_off max v(up) from=18.5n to=22n
meas tran dn_max_off max v(dn) from=18.5n to=22n
meas tran upb_min_off min v(upb) from=18.5n to=22n
meas tran dnb_min_off min v(dnb) from=18.5n to=22n

meas tran ivdd avg i(vvdd) from=4n to=20n

let reset_ps = 1e12*reset_up
let reset_dn_ps = 1e12*reset_dn
let reset_again_ps = 1e12*reset_up2
let up_ps = 1e12*up_lead
let dn_ps = 1e12*dn_lead
let up_min_ps = 1e12*up_short
let dn_min_ps = 1e12*dn_short
let clk_to_up_ps = 1e12*refd_to_up
let skew_up_on_ps = 1e12*up_on
let skew_up_off_ps = 1e12*up_off
let skew_dn_on_ps = 1e12*dn_on
let skew_dn_off_ps = 1e12*dn_off
let off_up_mv = 1e3*up_max_off
let off_dn_mv = 1e3*dn_max_off
let off_upb_mv = 1e3*upb_min_off
let off_dnb_mv = 1e3*dnb_min_off
let supply_ua = -1e6*ivdd
echo "reset_ps = $&reset_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "reset_again_ps = $&reset_again_ps"
echo "up_ps = $&up_ps"
echo "dn_ps = $&dn_ps"
echo "up_min_ps = $&up_min_ps"
echo "dn_min_ps = $&dn_min_ps"
echo "clk_to_up_ps = $&clk_to_up_ps"
echo "skew_up_on_ps = $&skew_up_on_ps"
echo "skew_up_off_ps = $&skew_up_off_ps"
echo "skew_dn_on_ps = $&skew_dn_on_ps"
echo "skew_dn_off_ps = $&skew_dn_off_ps"
echo "off_up_mv = $&off_up_mv"
echo "off_dn_mv = $&off_dn_mv"
echo "off_upb_mv = $&off_upb_mv"
echo "off_dnb_mv = $&off_dnb_mv"
echo "supply_ua = $&supply_ua"
quit 0
.endc
.end
