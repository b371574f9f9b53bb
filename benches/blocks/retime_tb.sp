retime_tb: reset release through the retimer, first divided edge against refd

* corner, tt here (ss_hot takes 7nm_SS.pm, vdd=0.665, 125 C, rscale=cscale=1.15, ff_cold takes
* 7nm_FF.pm, vdd=0.735, -40 C, rscale=cscale=0.85)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/novl.sp
.include ../../spice/retime.sp
.include ../../spice/pfd.sp
.include ../../spice/div23_tspc.sp
.include ../../spice/div23.sp
.include ../../spice/div.sp

* timing
* The logic releases both resets at release_delay after the ref edge at 6 ns, clears them at 22 ns,
* then releases the divider after the edge at 26 ns and the PFD alone after the edge at 34 ns.
.param modulus=22 fin={modulus*250meg} tin={1/fin} tref=4n edge=15p ramp=200p release_delay=0.3n
.param phase=0 tphase=12.5n
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
.param release_both={6n+release_delay} clear={22n+release_delay}
.param release_div={26n+release_delay} release_pfd={34n+release_delay} tstop=41n
.csparam period={tin}
.csparam supply={vdd}
.csparam stop_time={tstop}
.csparam phase_stop={tphase}

* supplies, the bench drivers on their own rail
* Every rail and static level ramps up from zero, because the divider's dynamic nodes give no
* operating point at ff_cold with the supply up, and the flops start cleared with their inputs low.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vbench vbench 0 pwl(0 0 {ramp} {vdd})

* bench logic driver
.subckt benchdrive a y vdd vss
Nn1 mid a vss vss nmos_lvt l=20n nfin=2
Np1 mid a vdd vdd pmos_lvt l=20n nfin=2
Nn2 y mid vss vss nmos_lvt l=20n nfin=2
Np2 y mid vdd vdd pmos_lvt l=20n nfin=2
.ends benchdrive

* 250 MHz reference through 200 ohm, rising at 2 ns and every 4 ns after
Vref refsource 0 pulse(0 {vdd} 2n {edge} {edge} {0.5*tref-edge} {tref})
Rref refsource ref 200
Ven en 0 pwl(0 0 {ramp} {vdd})
Vhold hold 0 0
Xnovl ref en hold phis phisb refd vdd 0 novl
Cphis phis 0 2f
Cphisb phisb 0 2f
Cw_refd refd 0 {cwire}

* reset requests from the logic
Vdiv_request divsource 0 pwl(0 0 {release_both} 0 {release_both+edge} {vdd} {clear} {vdd} {clear+edge} 0
+ {release_div} 0 {release_div+edge} {vdd})
Vpfd_request pfdsource 0 pwl(0 0 {release_both} 0 {release_both+edge} {vdd} {clear} {vdd} {clear+edge} 0
+ {release_pfd} 0 {release_pfd+edge} {vdd})
Xdiv_request divsource div_rstb_in vbench 0 benchdrive
Xpfd_request pfdsource pfd_rstb_in vbench 0 benchdrive

Xretime refd div_rstb_in pfd_rstb_in div_rstb pfd_rstb vdd 0 retime

* PFD with the pump switch gates as load
Xpfd refd div pfd_rstb up upb dn dnb vdd 0 pfd
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f

* ring clock at exactly N times the reference through 200 ohm and a kit inverter chain
* phase moves it against the reference in fractions of its period.
Vclock clocksource 0 pulse(0 {vdd} {phase*tin} {edge} {edge} {0.5*tin-edge} {tin})
Rclock clocksource clockin 200
Ncp1 clockmid clockin vdd vdd pmos_lvt l=20n nfin=2
Ncn1 clockmid clockin 0 0 nmos_lvt l=20n nfin=2
Ncp2 clk clockmid vdd vdd pmos_lvt l=20n nfin=4
Ncn2 clk clockmid 0 0 nmos_lvt l=20n nfin=4
Cw_clockmid clockmid 0 {cwire}
Cw_clk clk 0 {cwire}

* divider at p = N - 16
Vp0 p0 0 pwl(0 0 {ramp} {vdd*bit(modulus-16, 0)})
Vp1 p1 0 pwl(0 0 {ramp} {vdd*bit(modulus-16, 1)})
Vp2 p2 0 pwl(0 0 {ramp} {vdd*bit(modulus-16, 2)})
Vp3 p3 0 pwl(0 0 {ramp} {vdd*bit(modulus-16, 3)})
Xdiv clk p0 p1 p2 p3 div_rstb div vdd 0 div

* modulator clock input
Nmp divb div vdd vdd pmos_lvt l=20n nfin=2
Nmn divb div 0 0 nmos_lvt l=20n nfin=2
Cw_div div 0 {cwire}
Cw_divb divb 0 {cwire}

.options method=trap
.tran 1p {tstop} 0 1p

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* the phase sweep's vectors live in the constants plot, which every later run can see
setplot const
let offset_ps = vector(8)
let level = 0.5*supply
let k = 0

let reached = 0
run
let reached = time[length(time)-1]
if reached < 0.999*stop_time
  echo "error: transient did not reach its stop time"
  quit 1
end
let half = 0.5*supply
let high = 0.9*supply

* release of both, edge k is the first refd edge after the request
meas tran t_request when v(div_rstb_in)=$&half rise=1
meas tran t_edge_k when v(refd)=$&half rise=1 from=$&t_request
meas tran t_edge_k_high when v(refd)=$&high rise=1 from=$&t_request
meas tran t_edge_next when v(refd)=$&half rise=2 from=$&t_request
meas tran t_div_release when v(div_rstb)=$&half rise=1
meas tran t_pfd_release when v(pfd_rstb)=$&half rise=1
meas tran t_first when v(div)=$&half rise=1 from=$&t_div_release
let t_window = t_edge_k + 1n
meas tran up_max_k max v(up) from=$&t_request to=$&t_window
meas tran dn_max_k max v(dn) from=$&t_request to=$&t_window

* first edge pair
meas tran t_up_rise when v(up)=$&half rise=1 from=$&t_pfd_release
meas tran t_up_fall when v(up)=$&half fall=1 from=$&t_up_rise
meas tran t_dn_rise when v(dn)=$&half rise=1 from=$&t_pfd_release
meas tran t_dn_fall when v(dn)=$&half fall=1 from=$&t_dn_rise

* clear and the PFD released alone
meas tran t_clear_request when v(div_rstb_in)=$&half fall=1
meas tran t_div_clear when v(div_rstb)=$&half fall=1
meas tran t_pfd_clear when v(pfd_rstb)=$&half fall=1
meas tran t_div_request when v(div_rstb_in)=$&half rise=2
meas tran t_div_edge when v(refd)=$&half rise=1 from=$&t_div_request
meas tran t_div_release2 when v(div_rstb)=$&half rise=2
meas tran t_pfd_request when v(pfd_rstb_in)=$&half rise=2
meas tran t_pfd_edge when v(refd)=$&half rise=1 from=$&t_pfd_request
meas tran t_pfd_release2 when v(pfd_rstb)=$&half rise=2
meas tran pfd_held_max max v(pfd_rstb) from=$&t_div_request to=$&t_pfd_edge
let t_pfd_window = t_pfd_edge + 1n
meas tran up_max_alone max v(up) from=$&t_pfd_request to=$&t_pfd_window
meas tran dn_max_alone max v(dn) from=$&t_pfd_request to=$&t_pfd_window

let first_edge_ps = 1e12*(t_first - t_edge_next)
let first_edge_periods = (t_first - t_edge_next)/period
let release_to_first_periods = (t_first - t_div_release)/period
let div_clock_to_output_ps = 1e12*(t_div_release - t_edge_k)
let pfd_clock_to_output_ps = 1e12*(t_pfd_release - t_edge_k)
let refd_high_to_release_ps = 1e12*(t_pfd_release - t_edge_k_high)
let up_at_k_mv = 1e3*up_max_k
let dn_at_k_mv = 1e3*dn_max_k
let up_first_ps = 1e12*(t_up_fall - t_up_rise)
let dn_first_ps = 1e12*(t_dn_fall - t_dn_rise)
let div_clear_ps = 1e12*(t_div_clear - t_clear_request)
let pfd_clear_ps = 1e12*(t_pfd_clear - t_clear_request)
let div_alone_clock_to_output_ps = 1e12*(t_div_release2 - t_div_edge)
let pfd_alone_clock_to_output_ps = 1e12*(t_pfd_release2 - t_pfd_edge)
let pfd_held_mv = 1e3*pfd_held_max
let up_alone_mv = 1e3*up_max_alone
let dn_alone_mv = 1e3*dn_max_alone
echo "first_edge_ps = $&first_edge_ps"
echo "first_edge_periods = $&first_edge_periods"
echo "release_to_first_periods = $&release_to_first_periods"
echo "div_clock_to_output_ps = $&div_clock_to_output_ps"
echo "pfd_clock_to_output_ps = $&pfd_clock_to_output_ps"
echo "refd_high_to_release_ps = $&refd_high_to_release_ps"
echo "up_at_k_mv = $&up_at_k_mv"
echo "dn_at_k_mv = $&dn_at_k_mv"
echo "up_first_ps = $&up_first_ps"
echo "dn_first_ps = $&dn_first_ps"
echo "div_clear_ps = $&div_clear_ps"
echo "pfd_clear_ps = $&pfd_clear_ps"
echo "div_alone_clock_to_output_ps = $&div_alone_clock_to_output_ps"
echo "pfd_alone_clock_to_output_ps = $&pfd_alone_clock_to_output_ps"
echo "pfd_held_mv = $&pfd_held_mv"
echo "up_alone_mv = $&up_alone_mv"
echo "dn_alone_mv = $&dn_alone_mv"

* first edge against the next refd edge over eight clock phases, the run above as phase 0
* Each further phase runs only up to the first div edge after the first release.
let offset_ps[0] = first_edge_ps
setplot const
let k = 1
while k < 8
  alterparam phase = $&k/8
  reset
  tran 1p $&phase_stop 0 1p
  let reached = time[length(time)-1]
  if reached < 0.999*phase_stop
    echo "error: transient at phase $&k did not reach its stop time"
    quit 1
  end
  meas tran t_request when v(div_rstb_in)=$&level rise=1
  meas tran t_edge_next when v(refd)=$&level rise=2 from=$&t_request
  meas tran t_div_release when v(div_rstb)=$&level rise=1
  meas tran t_first when v(div)=$&level rise=1 from=$&t_div_release
  let offset_ps[k] = 1e12*(t_first - t_edge_next)
  setplot const
  let k = k + 1
end
let k = 0
while k < 8
  let value_ps = offset_ps[k]
  let value_periods = value_ps*1e-12/period
  echo "first_edge_offset_ps_phase$&k = $&value_ps"
  echo "first_edge_offset_periods_phase$&k = $&value_periods"
  let k = k + 1
end
let low_ps = vecmin(offset_ps)
let high_ps = vecmax(offset_ps)
let low_periods = low_ps*1e-12/period
let high_periods = high_ps*1e-12/period
echo "first_edge_offset_ps = $&low_ps"
echo "first_edge_offset_ps = $&high_ps"
echo "first_edge_offset_periods = $&low_periods"
echo "first_edge_offset_periods = $&high_periods"
quit 0
.endc
.end
