* reg testbench: regulator loaded by the ring at band 8, step response, dropout and 50 MHz supply ripple
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.param vpre={0.543*vdd} vstep=5m vtop={(vdd-0.06)/1.3}
.include ../../spice/reg.sp
.include ../../spice/ring.sp
.include ../../spice/lshift.sp

* supply with a 10 mV, 50 MHz tone from 20 ns
Vdd vdd 0 dc {vdd} sin({vdd} 10m 50meg 20n 0)
Vio vio 0 {vdd}
Ibias vdd ibias 10u
Ven en 0 {vdd}

* vctrl: vpre, a small step at 8 ns, then the window top for the dropout check at 60 ns
Vctrl ctrlsrc 0 pwl(0 {vpre} 8n {vpre} 8.02n {vpre+vstep} 60n {vpre+vstep} 60.05n {vtop})
Rctrl ctrlsrc vctrl 1k
Vb3 b3 0 {vdd}
Vstop stopsrc 0 pwl(0 {vdd} 50p {vdd} 65p 0)
Rstop stopsrc stop 200

Xreg vctrl en ibias vreg vdd 0 reg
Xring vreg 0 0 0 b3 stop p1 p2 p3 vdd 0 ring
Xl1 p1 en o1 vio 0 lshift
Xl2 p2 en o2 vio 0 lshift
Xl3 p3 en o3 vio 0 lshift
Co1 o1 0 1f
Co2 o2 0 2f
Co3 o3 0 1f

.options method=trap
.tran 1p 70n 0 3p
.control
run
meas tran vreg_v avg v(vreg) from=6n to=8n
meas tran vreg_step_v avg v(vreg) from=16n to=18n
let rise = vreg_step_v - vreg_v
meas tran t10 when v(vreg)=vreg_v+0.1*rise rise=1 from=8n
meas tran t90 when v(vreg)=vreg_v+0.9*rise rise=1 from=8n
let reg_gain = rise/5e-3
let reg_bw_mhz = 0.35/(t90-t10)/1e6
let tone_cos = v(vreg)*cos(2*pi*50e6*time)
let tone_sin = v(vreg)*sin(2*pi*50e6*time)
meas tran acos integ tone_cos from=20n to=60n
meas tran asin integ tone_sin from=20n to=60n
let vreg_ripple_mv = 1e3*sqrt(acos^2+asin^2)*2/40n
meas tran vreg_top_v avg v(vreg) from=66n to=70n
meas tran gate_top_v avg v(xreg.gate) from=66n to=70n
let headroom_mv = 1e3*(0.7 - vreg_top_v)
meas tran isupply avg i(vdd) from=6n to=8n
let ring_reg_power_mw = -1e3*isupply*0.7
print vreg_v reg_gain reg_bw_mhz vreg_ripple_mv vreg_top_v gate_top_v headroom_mv ring_reg_power_mw
.endc
.end
