div_tb: divider chain, one output cycle at each modulus 16 to 31, latency and supply current

* corner, tt here (ss_hot takes 7nm_SS.pm, vdd=0.665, 125 C and rscale=cscale=1.15)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/div23_tspc.sp
.include ../../spice/div23.sp
.include ../../spice/div.sp

* stimulus timing
* first is the modulus at the release, held until just after the first output edge, which comes on
* input edge first - 1. tedge predicts that edge and pdelay places each p change after an output
* edge, like the modulator.
.param fin=5.5g tin={1/fin} first=16
.param trelease={3*tin} tedge={trelease+(first-1.5)*tin+150p} pdelay=250p
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
.param tstop={tedge+380*tin}
.csparam period={tin}
.csparam supply={vdd}
.csparam expected_first={first}

* supplies, the divider alone on vdd_div
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* input clock through a kit inverter
Vsrc src 0 pulse(0 {vdd} 0 15p 15p {0.5*tin-15p} {tin})
Rs src clkin 200
Ndp clk clkin vdd vdd pmos_lvt l=20n nfin=4 $ sized like the level shifter output
Ndn clk clkin 0 0 nmos_lvt l=20n nfin=4 $ sized like the level shifter output
Cw_clk clk 0 {cwire}

* reset
Vr rstbs 0 pwl(0 0 {trelease} 0 {trelease+20p} {vdd})
Rr rstbs rstb 200

* modulus bits, first - 16 up to the first edge, then p = 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8, one output cycle each
Vp0 p0s 0 pwl(0 {bit(first-16, 0)*vdd} {tedge+pdelay} {bit(first-16, 0)*vdd} {tedge+pdelay+20p} {0*vdd}
+ {tedge+16*tin+pdelay} {0*vdd} {tedge+16*tin+pdelay+20p} {1*vdd}
+ {tedge+64*tin+pdelay} {1*vdd} {tedge+64*tin+pdelay+20p} {0*vdd} {tedge+112*tin+pdelay} {0*vdd}
+ {tedge+112*tin+pdelay+20p} {1*vdd} {tedge+160*tin+pdelay} {1*vdd} {tedge+160*tin+pdelay+20p} {0*vdd}
+ {tedge+208*tin+pdelay} {0*vdd} {tedge+208*tin+pdelay+20p} {1*vdd} {tedge+256*tin+pdelay} {1*vdd}
+ {tedge+256*tin+pdelay+20p} {0*vdd} {tedge+304*tin+pdelay} {0*vdd} {tedge+304*tin+pdelay+20p} {1*vdd}
+ {tedge+352*tin+pdelay} {1*vdd} {tedge+352*tin+pdelay+20p} {0*vdd})
Rp0 p0s p0 200
Vp1 p1s 0 pwl(0 {bit(first-16, 1)*vdd} {tedge+pdelay} {bit(first-16, 1)*vdd} {tedge+pdelay+20p} {0*vdd}
+ {tedge+16*tin+pdelay} {0*vdd} {tedge+16*tin+pdelay+20p} {1*vdd}
+ {tedge+47*tin+pdelay} {1*vdd} {tedge+47*tin+pdelay+20p} {0*vdd} {tedge+64*tin+pdelay} {0*vdd}
+ {tedge+64*tin+pdelay+20p} {1*vdd} {tedge+112*tin+pdelay} {1*vdd} {tedge+112*tin+pdelay+20p} {0*vdd}
+ {tedge+141*tin+pdelay} {0*vdd} {tedge+141*tin+pdelay+20p} {1*vdd} {tedge+160*tin+pdelay} {1*vdd}
+ {tedge+160*tin+pdelay+20p} {0*vdd} {tedge+208*tin+pdelay} {0*vdd} {tedge+208*tin+pdelay+20p} {1*vdd}
+ {tedge+235*tin+pdelay} {1*vdd} {tedge+235*tin+pdelay+20p} {0*vdd} {tedge+256*tin+pdelay} {0*vdd}
+ {tedge+256*tin+pdelay+20p} {1*vdd} {tedge+304*tin+pdelay} {1*vdd} {tedge+304*tin+pdelay+20p} {0*vdd}
+ {tedge+329*tin+pdelay} {0*vdd} {tedge+329*tin+pdelay+20p} {1*vdd} {tedge+352*tin+pdelay} {1*vdd}
+ {tedge+352*tin+pdelay+20p} {0*vdd})
Rp1 p1s p1 200
Vp2 p2s 0 pwl(0 {bit(first-16, 2)*vdd} {tedge+pdelay} {bit(first-16, 2)*vdd} {tedge+pdelay+20p} {0*vdd}
+ {tedge+16*tin+pdelay} {0*vdd} {tedge+16*tin+pdelay+20p} {1*vdd}
+ {tedge+47*tin+pdelay} {1*vdd} {tedge+47*tin+pdelay+20p} {0*vdd} {tedge+64*tin+pdelay} {0*vdd}
+ {tedge+64*tin+pdelay+20p} {1*vdd} {tedge+94*tin+pdelay} {1*vdd} {tedge+94*tin+pdelay+20p} {0*vdd}
+ {tedge+112*tin+pdelay} {0*vdd} {tedge+112*tin+pdelay+20p} {1*vdd} {tedge+141*tin+pdelay} {1*vdd}
+ {tedge+141*tin+pdelay+20p} {0*vdd} {tedge+160*tin+pdelay} {0*vdd} {tedge+160*tin+pdelay+20p} {1*vdd}
+ {tedge+208*tin+pdelay} {1*vdd} {tedge+208*tin+pdelay+20p} {0*vdd} {tedge+235*tin+pdelay} {0*vdd}
+ {tedge+235*tin+pdelay+20p} {1*vdd} {tedge+256*tin+pdelay} {1*vdd} {tedge+256*tin+pdelay+20p} {0*vdd}
+ {tedge+282*tin+pdelay} {0*vdd} {tedge+282*tin+pdelay+20p} {1*vdd} {tedge+304*tin+pdelay} {1*vdd}
+ {tedge+304*tin+pdelay+20p} {0*vdd} {tedge+329*tin+pdelay} {0*vdd} {tedge+329*tin+pdelay+20p} {1*vdd}
+ {tedge+352*tin+pdelay} {1*vdd} {tedge+352*tin+pdelay+20p} {0*vdd})
Rp2 p2s p2 200
Vp3 p3s 0 pwl(0 {bit(first-16, 3)*vdd} {tedge+pdelay} {bit(first-16, 3)*vdd} {tedge+pdelay+20p} {0*vdd}
+ {tedge+16*tin+pdelay} {0*vdd} {tedge+16*tin+pdelay+20p} {1*vdd}
+ {tedge+47*tin+pdelay} {1*vdd} {tedge+47*tin+pdelay+20p} {0*vdd} {tedge+64*tin+pdelay} {0*vdd}
+ {tedge+64*tin+pdelay+20p} {1*vdd} {tedge+94*tin+pdelay} {1*vdd} {tedge+94*tin+pdelay+20p} {0*vdd}
+ {tedge+112*tin+pdelay} {0*vdd} {tedge+112*tin+pdelay+20p} {1*vdd} {tedge+141*tin+pdelay} {1*vdd}
+ {tedge+141*tin+pdelay+20p} {0*vdd} {tedge+160*tin+pdelay} {0*vdd} {tedge+160*tin+pdelay+20p} {1*vdd}
+ {tedge+188*tin+pdelay} {1*vdd} {tedge+188*tin+pdelay+20p} {0*vdd} {tedge+208*tin+pdelay} {0*vdd}
+ {tedge+208*tin+pdelay+20p} {1*vdd} {tedge+235*tin+pdelay} {1*vdd} {tedge+235*tin+pdelay+20p} {0*vdd}
+ {tedge+256*tin+pdelay} {0*vdd} {tedge+256*tin+pdelay+20p} {1*vdd} {tedge+282*tin+pdelay} {1*vdd}
+ {tedge+282*tin+pdelay+20p} {0*vdd} {tedge+304*tin+pdelay} {0*vdd} {tedge+304*tin+pdelay+20p} {1*vdd}
+ {tedge+329*tin+pdelay} {1*vdd} {tedge+329*tin+pdelay+20p} {0*vdd} {tedge+352*tin+pdelay} {0*vdd}
+ {tedge+352*tin+pdelay+20p} {1*vdd})
Rp3 p3s p3 200

* divider and its load, the PFD input and the modulator clock buffer
X1 clk p0 p1 p2 p3 rstb out vdd_div 0 div
Cpfd out 0 1f
Nlp outb out vdd vdd pmos_lvt l=20n nfin=2 $ modulator clock buffer
Nln outb out 0 0 nmos_lvt l=20n nfin=2 $ modulator clock buffer
Cw_outb outb 0 {cwire}

* The chain starts from a power-up with its reset held, not from an operating point. At -40 C
* the off stacks of the dynamic cells leave nodes that no operating point can settle.
.options method=trap
.tran 1p {tstop} 0 {tin/50} uic

.control
set num_threads=1
run
let half = 0.5*supply

* reset release to the first output edge
* The input edge behind the first output edge is found down the ripple, out3 to out2, out1, out0
* and clk. Each stage's delay is under one period of its own clock, so the last edge before is the cause.
meas tran t_release when v(rstb)=half rise=1
meas tran t_first_clock when v(clk)=half rise=1 from=t_release
meas tran t_edge1 when v(out)=half rise=1 from=t_release
meas tran t_a3 when v(x1.out3)=half fall=last to=t_edge1
meas tran t_a2 when v(x1.out2)=half rise=last to=t_a3
meas tran t_a1 when v(x1.out1)=half rise=last to=t_a2
meas tran t_a0 when v(x1.out0)=half rise=last to=t_a1
meas tran t_cause when v(clk)=half rise=last to=t_a0
let first_edge = 1 + floor((t_cause - t_first_clock)/period + 0.5)
let first_edge_error = first_edge - (expected_first - 1)
let latency_ns = (t_edge1 - t_release)*1e9
let latency_periods = (t_edge1 - t_release)/period
let edge_delay_ps = (t_edge1 - t_cause)*1e12
echo "first_edge = $&first_edge"
echo "first_edge_error = $&first_edge_error"
print latency_ns latency_periods edge_delay_ps

* one cycle per modulus
compose expected values 16 31 17 30 18 29 19 28 20 27 21 26 22 25 23 24
let errors = 0
let worst_ps = 0
let k = 1
while k <= 16
  let next = k + 1
  meas tran te_a when v(out)=half rise=$&k from=t_release
  meas tran te_b when v(out)=half rise=$&next from=t_release
  let ratio = (te_b - te_a)/period
  let want = expected[k-1]
  echo "modulus_$&want = $&ratio"
  if abs(ratio - want) > 0.01
    let errors = errors + 1
  end
  let miss_ps = abs(ratio - want)*period*1e12
  if miss_ps > worst_ps
    let worst_ps = miss_ps
  end
  let k = k + 1
end
echo "modulus_errors = $&errors"
echo "period_error_ps_max = $&worst_ps"

* output edge
let low = 0.2*supply
let high = 0.8*supply
meas tran t_r20 when v(out)=low rise=2 from=t_release
meas tran t_r80 when v(out)=high rise=2 from=t_release
let out_rise_ps = (t_r80 - t_r20)*1e12
print out_rise_ps

* where the first p change falls, from the output edge it follows
meas tran t_edge2 when v(out)=half rise=2 from=t_release
meas tran t_p0 when v(p0)=half cross=1 from=t_edge2
let p_change_after_edge_ps = (t_p0 - t_edge2)*1e12
print p_change_after_edge_ps

* supply current over the sixteen cycles
meas tran t_edge17 when v(out)=half rise=17 from=t_release
meas tran i_div avg i(Vdiv) from=t_edge1 to=t_edge17
let supply_current_ua = -i_div*1e6
let supply_power_uw = -i_div*supply*1e6
meas tran i_bench avg i(Vdd) from=t_edge1 to=t_edge17
let clock_driver_ua = -i_bench*1e6
print supply_current_ua supply_power_uw clock_driver_ua
.endc
.end
