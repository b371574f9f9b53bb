* model bench: first div edge after a retimed release, against the next refd edge, over eight clock phases
.include header.spice
.include cells.spice
.include ../../spice/div.sp
.param modulus=22 fin={modulus*250meg} tin={1/fin} tref=4n edge=15p ramp=200p
.param request=6.3n phase=0 tstop=13n
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
.csparam period={tin}
.csparam supply={vdd}
.csparam stop_time={tstop}

* Every rail and static level ramps up from zero, because the divider's dynamic nodes give no
* operating point at ff_cold with the supply up.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vbench vbench 0 pwl(0 0 {ramp} {vdd})

* bench logic driver
.subckt benchdrive a y vdd vss
Nn1 mid a vss vss nmos_lvt l=20n nfin=2
Np1 mid a vdd vdd pmos_lvt l=20n nfin=2
Nn2 y mid vss vss nmos_lvt l=20n nfin=2
Np2 y mid vdd vdd pmos_lvt l=20n nfin=2
.ends benchdrive

* 250 MHz reference, rising at 2 ns and every 4 ns after
Vref refsource 0 pulse(0 {vdd} 2n {edge} {edge} {0.5*tref-edge} {tref})
Rref refsource ref 200
Ven en 0 pwl(0 0 {ramp} {vdd})
Vhold hold 0 0
Xnovl ref en hold phis phisb refd vdd 0 novl
Cphis phis 0 2f
Cphisb phisb 0 2f
Cw_refd refd 0 {cwire}

* The logic asks for both releases after the ref edge at 6 ns, as in the retimer's own testbench.
* refd follows ref by most of a nanosecond, so the retimer lets go on the refd edge of that same
* cycle and the first div edge comes near the next one. The first cycle after the supply ramp is
* avoided, because its release came about 13 ps later against ref than in later cycles.
Vrequest requestsource 0 pwl(0 0 {request} 0 {request+edge} {vdd})
Xrequest requestsource rstb_in vbench 0 benchdrive
Xretime refd rstb_in rstb_in div_rstb pfd_rstb vdd 0 retime
Cw_div_rstb div_rstb 0 {cwire}
Cw_pfd_rstb pfd_rstb 0 {cwire}

* PFD with the pump switch gates as load
Xpfd refd div pfd_rstb up upb dn dnb vdd 0 pfd
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f

* ring clock at exactly N times the reference, moved by phase of its own period
Vclock clocksource 0 pulse(0 {vdd} {phase*tin} {edge} {edge} {0.5*tin-edge} {tin})
Rclock clocksource clockin 200
Ncp1 clockmid clockin vdd vdd pmos_lvt l=20n nfin=2
Ncn1 clockmid clockin 0 0 nmos_lvt l=20n nfin=2
Ncp2 clk clockmid vdd vdd pmos_lvt l=20n nfin=4
Ncn2 clk clockmid 0 0 nmos_lvt l=20n nfin=4
Cw_clockmid clockmid 0 {cwire}
Cw_clk clk 0 {cwire}

* divider at p = N - 16, with the modulator clock buffer as load
* The logic presents N + 1 until the first div edge, and only that edge is measured here.
Vp0 p0 0 pwl(0 0 {ramp} {vdd*bit(modulus-15, 0)})
Vp1 p1 0 pwl(0 0 {ramp} {vdd*bit(modulus-15, 1)})
Vp2 p2 0 pwl(0 0 {ramp} {vdd*bit(modulus-15, 2)})
Vp3 p3 0 pwl(0 0 {ramp} {vdd*bit(modulus-15, 3)})
Xdiv clk p0 p1 p2 p3 div_rstb div vdd 0 div
Nmp divb div vdd vdd pmos_lvt l=20n nfin=2
Nmn divb div 0 0 nmos_lvt l=20n nfin=2
Cw_div div 0 {cwire}
Cw_divb divb 0 {cwire}

.options method=trap
.control
set num_threads=1
foreach step 0 4
  let fraction = $step/8
  alterparam phase=$&fraction
  reset
  tran 1p $&stop_time 0 3p
  let reached = time[length(time)-1]
  if reached < 0.999*stop_time
    echo "error: the run at phase $step did not reach its stop time"
    quit 1
  end
  let half = 0.5*supply
  meas tran t_request when v(rstb_in)=$&half rise=1
  meas tran t_edge_next when v(refd)=$&half rise=2 from=$&t_request
  meas tran t_release when v(div_rstb)=$&half rise=1
  meas tran t_first when v(div)=$&half rise=1 from=$&t_release
  let offset = (t_first - t_edge_next)/period
  echo "first_edge_offset_periods_$step = $&offset"
end
quit 0
.endc
.end
