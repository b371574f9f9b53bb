div_reset_tb: divider reset released with the clock stopped, then reset again with the clock running

* corner, tt here (ss_hot takes 7nm_SS.pm, vdd=0.665, 125 C and rscale=cscale=1.15)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/div23_tspc.sp
.include ../../spice/div23.sp
.include ../../spice/div.sp

* timing
* The leak case holds the first reset for 10 us (trelease=10u) with the clock stopped, at FF,
* 125 C and 0.665 V. After a hold run with steps of 10 ps or more ngspice stalls at the clock
* start, so the case keeps the default step and takes hours.
* Each run takes three output edges, and the second release falls 0.3 of a period after a clock edge.
.param fin=5.5g tin={1/fin} modulus=22 trelease=1n
.param tstart={trelease+1n} tassert={tstart+(3*modulus+1)*tin} trelease2={tstart+(3*modulus+6.3)*tin}
.param tstop={trelease2+(3*modulus+2)*tin}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
.csparam period={tin}
.csparam supply={vdd}
.csparam release2={trelease2}
.csparam assert={tassert}
.csparam expected={modulus}

Vdd vdd 0 {vdd}

* input clock held low until tstart, as from a disabled level shifter
Vsrc src 0 pulse({vdd} 0 {tstart} 15p 15p {0.5*tin-15p} {tin})
Rs src clkin 200
Ndp clk clkin vdd vdd pmos_lvt l=20n nfin=4 $ sized like the level shifter output
Ndn clk clkin 0 0 nmos_lvt l=20n nfin=4 $ sized like the level shifter output
Cw_clk clk 0 {cwire}

* reset released before the clock starts, then pulsed while it runs
* The operating point is taken with the reset held, which gives every divider node a static level.
Vr rstbs 0 pwl(0 0 {trelease} 0 {trelease+20p} {vdd} {tassert} {vdd} {tassert+20p} 0 {trelease2} 0 {trelease2+20p} {vdd})
Rr rstbs rstb 200

* modulus bits
Vp0 p0 0 {vdd*bit(modulus-16, 0)}
Vp1 p1 0 {vdd*bit(modulus-16, 1)}
Vp2 p2 0 {vdd*bit(modulus-16, 2)}
Vp3 p3 0 {vdd*bit(modulus-16, 3)}

X1 clk p0 p1 p2 p3 rstb out vdd 0 div
Cpfd out 0 1f
Nlp outb out vdd vdd pmos_lvt l=20n nfin=2 $ modulator clock buffer
Nln outb out 0 0 nmos_lvt l=20n nfin=2 $ modulator clock buffer
Cw_outb outb 0 {cwire}

.options method=trap
.tran 1p {tstop} 0 {tin/50}

.control
set num_threads=1
run
let half = 0.5*supply

* The input edge behind an output edge is found down the ripple, out3 to out2, out1, out0 and clk.
* Each stage's delay is under one period of its own clock, so the last edge before is the cause.

* first start, clock stopped at release
meas tran t_clock1 when v(clk)=half rise=1
meas tran t_out1 when v(out)=half rise=1 from=t_clock1
meas tran t_out2 when v(out)=half rise=2 from=t_clock1
meas tran t_out3 when v(out)=half rise=3 from=t_clock1
meas tran t_a3 when v(x1.out3)=half fall=last to=t_out1
meas tran t_a2 when v(x1.out2)=half rise=last to=t_a3
meas tran t_a1 when v(x1.out1)=half rise=last to=t_a2
meas tran t_a0 when v(x1.out0)=half rise=last to=t_a1
meas tran t_cause1 when v(clk)=half rise=last to=t_a0
let first_edge_stopped = 1 + floor((t_cause1 - t_clock1)/period + 0.5)
let first_period_stopped = (t_out2 - t_out1)/period
let second_period_stopped = (t_out3 - t_out2)/period
let latency_stopped_ps = (t_out1 - t_cause1)*1e12
echo "first_edge_stopped = $&first_edge_stopped"
echo "first_period_stopped = $&first_period_stopped"
echo "second_period_stopped = $&second_period_stopped"
echo "latency_stopped_ps = $&latency_stopped_ps"

* restart, clock running at release
meas tran t_release2 when v(rstb)=half rise=2
meas tran t_clock2 when v(clk)=half rise=1 from=t_release2
meas tran t_out4 when v(out)=half rise=1 from=t_release2
meas tran t_out5 when v(out)=half rise=2 from=t_release2
meas tran t_out6 when v(out)=half rise=3 from=t_release2
meas tran t_b3 when v(x1.out3)=half fall=last to=t_out4
meas tran t_b2 when v(x1.out2)=half rise=last to=t_b3
meas tran t_b1 when v(x1.out1)=half rise=last to=t_b2
meas tran t_b0 when v(x1.out0)=half rise=last to=t_b1
meas tran t_cause2 when v(clk)=half rise=last to=t_b0
let first_edge_running = 1 + floor((t_cause2 - t_clock2)/period + 0.5)
let first_period_running = (t_out5 - t_out4)/period
let second_period_running = (t_out6 - t_out5)/period
let latency_running_ps = (t_out4 - t_cause2)*1e12
echo "first_edge_running = $&first_edge_running"
echo "first_period_running = $&first_period_running"
echo "second_period_running = $&second_period_running"
echo "latency_running_ps = $&latency_running_ps"

* against the modulus, first edge on input edge N - 1
let first_edge_errors = 0
if first_edge_stopped <> expected - 1
  let first_edge_errors = first_edge_errors + 1
end
if first_edge_running <> expected - 1
  let first_edge_errors = first_edge_errors + 1
end
let count_errors = 0
if abs(first_period_stopped - expected) > 0.01 | abs(second_period_stopped - expected) > 0.01
  let count_errors = count_errors + 1
end
if abs(first_period_running - expected) > 0.01 | abs(second_period_running - expected) > 0.01
  let count_errors = count_errors + 1
end
echo "first_edge_errors = $&first_edge_errors"
echo "count_errors = $&count_errors"

* outputs held during the second reset
let hold_from = assert + 0.5n
let hold_to = release2 - 0.1n
meas tran out_max_in_reset max v(out) from=hold_from to=hold_to
meas tran out_min_in_reset min v(out) from=hold_from to=hold_to
print out_max_in_reset out_min_in_reset

* static levels of cells 1 to 3 at the end of the first reset
let probe = t_clock1 - 0.5n
meas tran qa1_v find v(x1.out1) at=probe
meas tran qa2_v find v(x1.out2) at=probe
meas tran qa3_v find v(x1.out3) at=probe
meas tran mod1_v find v(x1.mod1) at=probe
meas tran mod2_v find v(x1.mod2) at=probe
meas tran mod3_v find v(x1.mod3) at=probe
print qa1_v qa2_v qa3_v mod1_v mod2_v mod3_v
.endc
.end
