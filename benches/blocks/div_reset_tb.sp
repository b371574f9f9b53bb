div_reset_tb: divider reset released with the clock stopped, then reset again with the clock running, at N = 22

* corner, tt here (ss_hot takes 7nm_SS.pm, vdd=0.665, 125 C and rscale=cscale=1.15)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/div23_tspc.sp
.include ../../spice/div23.sp
.include ../../spice/div.sp

* timing
.param fin=5.5g tin={1/fin}
.param tstart=2n trelease=1n tassert=12n trelease2={13n+0.3*tin}
.csparam period={tin}
.csparam supply={vdd}

Vdd vdd 0 {vdd}

* input clock held low until tstart, as from a disabled level shifter
Vsrc src 0 pulse({vdd} 0 {tstart} 15p 15p {0.5*tin-15p} {tin})
Rs src clkin 200
Ndp clk clkin vdd vdd pmos_lvt l=20n nfin=4 $ sized like the level shifter output
Ndn clk clkin 0 0 nmos_lvt l=20n nfin=4 $ sized like the level shifter output
Cw_clk clk 0 {cwire}

* reset released before the clock starts, then pulsed while it runs
Vr rstbs 0 pwl(0 0 {trelease} 0 {trelease+20p} {vdd} {tassert} {vdd} {tassert+20p} 0 {trelease2} 0 {trelease2+20p} {vdd})
Rr rstbs rstb 200

* p = 6
Vp0 p0 0 0
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
Vp3 p3 0 0

X1 clk p0 p1 p2 p3 rstb out vdd 0 div
Cpfd out 0 1f
Nlp outb out vdd vdd pmos_lvt l=20n nfin=2 $ modulator clock buffer
Nln outb out 0 0 nmos_lvt l=20n nfin=2 $ modulator clock buffer
Cw_outb outb 0 {cwire}

* The shunt gives the first cell's dynamic nodes a path to ground, without which the operating point fails at -40 C.
.options method=trap
.tran 1p 22n 0 {tin/50}

.control
run
let half = 0.5*supply

* first start, clock stopped at release
meas tran t_clock1 when v(clk)=half rise=1
meas tran t_out1 when v(out)=half rise=1
meas tran t_out2 when v(out)=half rise=2
let first_edge_periods_stopped = (t_out1 - t_clock1)/period
let first_period_stopped = (t_out2 - t_out1)/period
print first_edge_periods_stopped first_period_stopped

* restart, clock running at release
meas tran t_low when v(out)=half fall=1 from=12.2n
meas tran t_release2 when v(rstb)=half rise=2
meas tran t_clock2 when v(clk)=half rise=1 from=t_release2
meas tran t_out3 when v(out)=half rise=1 from=t_release2
meas tran t_out4 when v(out)=half rise=2 from=t_release2
let first_edge_periods_running = (t_out3 - t_clock2)/period
let first_period_running = (t_out4 - t_out3)/period
print first_edge_periods_running first_period_running

* outputs held during reset
meas tran out_max_in_reset max v(out) from=12.5n to=13n
meas tran out_min_in_reset min v(out) from=12.5n to=13n
print out_max_in_reset out_min_in_reset
.endc
.end
