window block testbench: trip points, offset over eight mismatch draws, delay, current and kickback

* corner, tt as written
* For ss_hot use 7nm_SS.pm, vdd=0.665, rscale=cscale=1.15 and .temp 125. For ff_cold use 7nm_FF.pm,
* vdd=0.735, rscale=cscale=0.85 and .temp -40.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/window.sp

.options method=trap
.csparam supply={vdd}

* supplies, the window alone on vdd_dut
Vdut vdd_dut 0 {vdd}
Vdd vdd 0 {vdd}

* window ladder of the bias block, vhi and vlo at 0.6 and 0.486 of vdd
Rtop vdd vhi {280k*rscale}
Rhigh vhi vpre {39.9k*rscale}
Rlow vpre vlo {39.9k*rscale}
Rbottom vlo 0 {340.2k*rscale}
Cw_vhi vhi 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_vlo vlo 0 {cwire}

* bias current, as the bias block sources it (follows vdd and 1/R)
Ibias vdd ibias {2u*vdd/0.7/rscale}

* vctrl through the ladder tap's Thevenin resistance
* Steps of 20 mV past each end come first, for the delays. Then vctrl ramps across the
* window at 2 mV/ns while the charge on vctrl is watched.
.param vhinom={0.6*vdd} vlonom={0.486*vdd}
Vsrc src 0 dc 0.38 pwl(0 0.38 10n 0.38 10.02n {vhinom+0.02} 40n {vhinom+0.02} 40.02n {vhinom-0.02}
+ 70n {vhinom-0.02} 70.02n {vlonom-0.02} 100n {vlonom-0.02} 100.02n {vlonom+0.02} 130n {vlonom+0.02}
+ 150n 0.30 160n 0.30 240n 0.46)
Rsrc src vctrl 174k
Cw_vctrl vctrl 0 {cwire}

* the window, its outputs loaded by synchronizer inputs
* mismatch switches every device's threshold offset on, drawn from the seed set before each run.
.param mismatch=0
X0 vctrl vlo vhi ibias above below vdd_dut 0 window mismatch={mismatch}
Nsap abovesync above vdd vdd pmos_lvt l=20n nfin=1 $ synchronizer input
Nsan abovesync above 0 0 nmos_lvt l=20n nfin=1 $ synchronizer input
Nsbp belowsync below vdd vdd pmos_lvt l=20n nfin=1 $ synchronizer input
Nsbn belowsync below 0 0 nmos_lvt l=20n nfin=1 $ synchronizer input
Cw_abovesync abovesync 0 {cwire}
Cw_belowsync belowsync 0 {cwire}

.control
set width=200

* Results are kept in a plot of their own, because every sweep opens a new plot.
setplot new
set results = $curplot
let half = 0.5*supply
set half = "$&half"
let worst_mv = 0
let failed_sweeps = 0

* trip points, vctrl swept out from the middle of the window to each end
* Each sweep starts at 0.38 V, where the operating point converges from scratch. A sweep
* that stops short of its end has failed at a trip point, so it is counted.
dc vsrc 0.38 0.45 0.001
set sweep = $curplot
meas dc trip find v(vctrl) when v(above)=$half rise=1
let last = v(vctrl)[length(v(vctrl)) - 1]
let vref = v(vhi)[0]
setplot $results
let vhi_v = {$sweep}.vref
let offset_hi_nominal_mv = ({$sweep}.trip - vhi_v)*1000
let reach = {$sweep}.last
if reach < 0.4495
  let failed_sweeps = failed_sweeps + 1
end
dc vsrc 0.38 0.31 -0.001
set sweep = $curplot
meas dc trip find v(vctrl) when v(below)=$half rise=1
let last = v(vctrl)[length(v(vctrl)) - 1]
let vref = v(vlo)[0]
setplot $results
let vlo_v = {$sweep}.vref
let offset_lo_nominal_mv = ({$sweep}.trip - vlo_v)*1000
let reach = {$sweep}.last
if reach > 0.3105
  let failed_sweeps = failed_sweeps + 1
end
print vhi_v vlo_v offset_hi_nominal_mv offset_lo_nominal_mv

* offsets over eight mismatch draws, seeds 1 to 8
* A draw whose sweep fails keeps the value 999, so it can't pass unseen.
foreach seed 1 2 3 4 5 6 7 8
  setseed $seed
  alterparam mismatch = 1
  reset
  let offset = 999
  let reach = 0
  dc vsrc 0.38 0.45 0.001
  set sweep = $curplot
  meas dc trip find v(vctrl) when v(above)=$half rise=1
  let last = v(vctrl)[length(v(vctrl)) - 1]
  setplot $results
  let offset = ({$sweep}.trip - vhi_v)*1000
  echo "offset_hi_seed$seed = $&offset"
  let worst_mv = max(worst_mv, abs(offset))
  let reach = {$sweep}.last
  if reach < 0.4495
    let failed_sweeps = failed_sweeps + 1
  end
  let offset = 999
  let reach = 1
  dc vsrc 0.38 0.31 -0.001
  set sweep = $curplot
  meas dc trip find v(vctrl) when v(below)=$half rise=1
  let last = v(vctrl)[length(v(vctrl)) - 1]
  setplot $results
  let offset = ({$sweep}.trip - vlo_v)*1000
  echo "offset_lo_seed$seed = $&offset"
  let worst_mv = max(worst_mv, abs(offset))
  let reach = {$sweep}.last
  if reach > 0.3105
    let failed_sweeps = failed_sweeps + 1
  end
end
echo "offset_worst_mv = $&worst_mv"
echo "failed_sweeps = $&failed_sweeps"
alterparam mismatch = 0
reset

* input pair headroom at each trip, for the tail device and the input devices
dc vsrc 0.38 0.45 0.001
let tail = v(x0.xabove.t1) - v(x0.xabove.s1)
let pair = (v(x0.xabove.a1) + v(x0.xabove.b1) - abs(v(x0.xabove.a1) - v(x0.xabove.b1)))/2 - v(x0.xabove.t1)
meas dc tail_vds_above find tail when v(above)=$half rise=1
meas dc pair_vds_above find pair when v(above)=$half rise=1
let tail_vds_above_mv = tail_vds_above*1000
let pair_vds_above_mv = pair_vds_above*1000
print tail_vds_above_mv pair_vds_above_mv
dc vsrc 0.38 0.31 -0.001
let tail = v(x0.xbelow.t1) - v(x0.xbelow.s1)
let pair = (v(x0.xbelow.a1) + v(x0.xbelow.b1) - abs(v(x0.xbelow.a1) - v(x0.xbelow.b1)))/2 - v(x0.xbelow.t1)
meas dc tail_vds_below find tail when v(below)=$half rise=1
meas dc pair_vds_below find pair when v(below)=$half rise=1
meas dc i_mid find i(vdut) at=0.38
let tail_vds_below_mv = tail_vds_below*1000
let pair_vds_below_mv = pair_vds_below*1000
let supply_current_ua = -i_mid*1e6
print tail_vds_below_mv pair_vds_below_mv supply_current_ua

* Steps are held to 25 ps, because longer steps fail at the first output edge.
tran 1p 240n 0 25p

* delays from the source step, 20 mV overdrive
meas tran t_above_rise when v(above)=$half rise=1
meas tran t_above_fall when v(above)=$half fall=1
meas tran t_below_rise when v(below)=$half rise=1
meas tran t_below_fall when v(below)=$half fall=1
let delay_above_rise_ns = (t_above_rise - 10n)*1e9
let delay_above_fall_ns = (t_above_fall - 40n)*1e9
let delay_below_rise_ns = (t_below_rise - 70n)*1e9
let delay_below_fall_ns = (t_below_fall - 100n)*1e9
print delay_above_rise_ns delay_above_fall_ns delay_below_rise_ns delay_below_fall_ns

* kickback on the ramp, the charge through the source resistor as each output toggles
let drop = v(src) - v(vctrl)
meas tran t_kick_above when v(above)=$half rise=2
meas tran t_kick_below when v(below)=$half fall=2
let settle_above = t_kick_above - 3n
let settle_below = t_kick_below - 3n
let end_above = t_kick_above + 10n
let end_below = t_kick_below + 10n
meas tran base_above find drop at=$&settle_above
meas tran base_below find drop at=$&settle_below
let kick_above = drop - base_above
let kick_below = drop - base_below
meas tran kick_above_max max kick_above from=$&settle_above to=$&end_above
meas tran kick_above_min min kick_above from=$&settle_above to=$&end_above
meas tran kick_below_max max kick_below from=$&settle_below to=$&end_below
meas tran kick_below_min min kick_below from=$&settle_below to=$&end_below
meas tran q_above integ kick_above from=$&settle_above to=$&end_above
meas tran q_below integ kick_below from=$&settle_below to=$&end_below
let kick_above_uv = max(abs(kick_above_max), abs(kick_above_min))*1e6
let kick_below_uv = max(abs(kick_below_max), abs(kick_below_min))*1e6
let charge_above_af = q_above/174e3*1e18
let charge_below_af = q_below/174e3*1e18
print kick_above_uv kick_below_uv charge_above_af charge_below_af
.endc
.end
