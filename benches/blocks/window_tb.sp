window block testbench: trip points, offset over eight mismatch draws, delay, current and input leakage

* corner, tt as written
* For ss_hot use 7nm_SS.pm, vdd=0.665, rscale=cscale=1.15 and .temp 125. For ff_cold use 7nm_FF.pm,
* vdd=0.735, rscale=cscale=0.85 and .temp -40.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/bias.sp
.include ../../spice/window.sp

.options method=trap itl1=500 itl2=200
.csparam supply={vdd}

* supplies, the window alone on vdd_dut
Vdut vdd_dut 0 {vdd}
Vdd vdd 0 {vdd}

* the bias block for the ladder taps and the comparator current, enabled, middle tap selected
* An ideal current source into the bias diode has no compliance. Where the operating point
* search starts with the diode off, it puts megavolts on ibias, the transistor model
* overflows, and the search fails.
Ven en 0 {vdd}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Xbias en sel0 sel1 ibias_cp ibias_reg ibias ibias_guard vlo vhi vpre vdd 0 bias
Nlcp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2 $ stands in for the pump's bias input
Nlreg ibias_reg ibias_reg 0 0 nmos_lvt l=40n nfin=2 $ stands in for the regulator's bias input
Nlguard ibias_guard ibias_guard 0 0 nmos_lvt l=40n nfin=2 $ stands in for the guard's bias input
Cw_ibias ibias 0 {cwire}
Cw_vhi vhi 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vpre vpre 0 {cwire}

* vctrl through the ladder tap's Thevenin resistance
* Steps of 20 mV past each end, 8 ns apart, for the delays. The kickback is measured on the
* loop filter's impedance in window_kick_tb.sp.
.param vhinom={0.6*vdd} vlonom={0.486*vdd}
Vsrc src 0 dc {0.543*vdd} pwl(0 0.38 2n 0.38 2.02n {vhinom+0.02} 10n {vhinom+0.02} 10.02n {vhinom-0.02}
+ 18n {vhinom-0.02} 18.02n {vlonom-0.02} 26n {vlonom-0.02} 26.02n {vlonom+0.02} 34n {vlonom+0.02})
Rsrc src vctrl 174k
Cw_vctrl vctrl 0 {cwire}

* trip-point servo, open (1e15 ohm) except while a trip point is read
* Closing either leg puts one comparator in negative feedback through its synchronizer input,
* so vctrl settles where that comparator's output crosses mid-supply.
Rservo_above abovesync vctrl 1e15
Rservo_below below vctrl 1e15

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

* Results are kept in a plot of their own, because every analysis opens a new plot.
setplot new
set results = $curplot
let half = 0.5*supply
set half = "$&half"
let worst_mv = 0
let failed_sweeps = 0

* trip points, each read from one operating point with its servo leg closed
* A sweep through a trip point asks the solver for the step where 1 mV moves the output from
* rail to rail. Newton fails there, and ngspice restarts the point from zero, where the
* transistor model (which has no voltage limiting) can overflow and leave NaN on every node.
* With the servo the trip point is an ordinary well-conditioned solution. The servo spans 11%
* of vdd, about 40 mV each way of the tap, through 1.35 Mohm against 174 kohm.
let k = 174e3/(174e3 + 1.35e6)
let start_above = (0.6*supply - k*supply/2)/(1 - k)
let start_below = (0.486*supply - k*supply/2)/(1 - k)

* four ways into each operating point, tried in turn
* The start from zero still fails for the odd draw under one setting and not another, while
* the circuit is the same. The third way starts 70 mV of source away, with the output at its
* rail, and sweeps in to the servo's point. The fourth starts from zero with the servo open in
* the middle of the window, then closes it and sweeps in the same way. A point fails only when
* every way fails, and the uses of the later ways are counted.
let retried = 0

* seed 0 is the nominal run, seeds 1 to 8 switch every device's threshold offset on
* A run whose operating point fails keeps 999, and one whose output is not near mid-supply
* has left the servo's range. Both are counted as failed.
foreach seed 0 1 2 3 4 5 6 7 8
  if $seed gt 0
    setseed $seed
    alterparam mismatch = 1
  end
  reset

  * above
  alter rservo_above = 1e15
  alter rservo_below = 1e15
  alter rservo_above = 1.35meg
  let vstart = start_above
  alter vsrc dc = $&vstart
  setplot $results
  let offset = 999
  op
  set run = $curplot
  let trip = v(vctrl)
  let out = v(above)
  let tap = v(vhi)
  let tail_vds = v(x0.xabove.t1) - v(x0.xabove.s1)
  let pair_vds = v(x0.xabove.b1) - v(x0.xabove.t1)
  setplot $results
  if $seed eq 0
    let tap_above_v = {$run}.tap
  end
  let offset = ({$run}.trip - tap_above_v)*1000
  let out = {$run}.out
  if abs(out - supply/2) > 0.25*supply
    let offset = 999
  end
  if offset eq 999
    let retried = retried + 1
    option itl1=1000 gminsteps=100 srcsteps=100
    op
    set run = $curplot
    let trip = v(vctrl)
    let out = v(above)
    let tap = v(vhi)
    let tail_vds = v(x0.xabove.t1) - v(x0.xabove.s1)
    let pair_vds = v(x0.xabove.b1) - v(x0.xabove.t1)
    setplot $results
    if $seed eq 0
      let tap_above_v = {$run}.tap
    end
    let offset = ({$run}.trip - tap_above_v)*1000
    let out = {$run}.out
    if abs(out - supply/2) > 0.25*supply
      let offset = 999
    end
    option itl1=500 gminsteps=1 srcsteps=1
  end
  if offset eq 999
    let retried = retried + 1
    let vfrom = start_above - 0.07
    dc vsrc $&vfrom $&vstart 0.001
    set run = $curplot
    let last = length(v(vctrl)) - 1
    let trip = v(vctrl)[last]
    let out = v(above)[last]
    let tap = v(vhi)[last]
    let tail_vds = v(x0.xabove.t1)[last] - v(x0.xabove.s1)[last]
    let pair_vds = v(x0.xabove.b1)[last] - v(x0.xabove.t1)[last]
    setplot $results
    if $seed eq 0
      let tap_above_v = {$run}.tap
    end
    let offset = ({$run}.trip - tap_above_v)*1000
    let out = {$run}.out
    if abs(out - supply/2) > 0.25*supply
      let offset = 999
    end
  end
  if offset eq 999
    let retried = retried + 1
    alter rservo_above = 1e15
    let vmid = 0.543*supply
    alter vsrc dc = $&vmid
    op
    alter rservo_above = 1.35meg
    setplot $results
    dc vsrc $&vfrom $&vstart 0.001
    set run = $curplot
    let last = length(v(vctrl)) - 1
    let trip = v(vctrl)[last]
    let out = v(above)[last]
    let tap = v(vhi)[last]
    let tail_vds = v(x0.xabove.t1)[last] - v(x0.xabove.s1)[last]
    let pair_vds = v(x0.xabove.b1)[last] - v(x0.xabove.t1)[last]
    setplot $results
    if $seed eq 0
      let tap_above_v = {$run}.tap
    end
    let offset = ({$run}.trip - tap_above_v)*1000
    let out = {$run}.out
    if abs(out - supply/2) > 0.25*supply
      let offset = 999
    end
  end
  if $seed eq 0
    let offset_above_nominal_mv = offset
    let tail_vds_above_mv = {$run}.tail_vds*1000
    let pair_vds_above_mv = {$run}.pair_vds*1000
  end
  echo "offset_above_seed$seed = $&offset"
  if $seed gt 0
    let worst_mv = max(worst_mv, abs(offset))
  end
  if offset eq 999
    let failed_sweeps = failed_sweeps + 1
  end

  * below
  alter rservo_above = 1e15
  alter rservo_below = 1e15
  alter rservo_below = 1.35meg
  let vstart = start_below
  alter vsrc dc = $&vstart
  setplot $results
  let offset = 999
  op
  set run = $curplot
  let trip = v(vctrl)
  let out = v(below)
  let tap = v(vlo)
  let tail_vds = v(x0.xbelow.t1) - v(x0.xbelow.s1)
  let pair_vds = v(x0.xbelow.a1) - v(x0.xbelow.t1)
  setplot $results
  if $seed eq 0
    let tap_below_v = {$run}.tap
  end
  let offset = ({$run}.trip - tap_below_v)*1000
  let out = {$run}.out
  if abs(out - supply/2) > 0.25*supply
    let offset = 999
  end
  if offset eq 999
    let retried = retried + 1
    option itl1=1000 gminsteps=100 srcsteps=100
    op
    set run = $curplot
    let trip = v(vctrl)
    let out = v(below)
    let tap = v(vlo)
    let tail_vds = v(x0.xbelow.t1) - v(x0.xbelow.s1)
    let pair_vds = v(x0.xbelow.a1) - v(x0.xbelow.t1)
    setplot $results
    if $seed eq 0
      let tap_below_v = {$run}.tap
    end
    let offset = ({$run}.trip - tap_below_v)*1000
    let out = {$run}.out
    if abs(out - supply/2) > 0.25*supply
      let offset = 999
    end
    option itl1=500 gminsteps=1 srcsteps=1
  end
  if offset eq 999
    let retried = retried + 1
    let vfrom = start_below + 0.07
    dc vsrc $&vfrom $&vstart -0.001
    set run = $curplot
    let last = length(v(vctrl)) - 1
    let trip = v(vctrl)[last]
    let out = v(below)[last]
    let tap = v(vlo)[last]
    let tail_vds = v(x0.xbelow.t1)[last] - v(x0.xbelow.s1)[last]
    let pair_vds = v(x0.xbelow.a1)[last] - v(x0.xbelow.t1)[last]
    setplot $results
    if $seed eq 0
      let tap_below_v = {$run}.tap
    end
    let offset = ({$run}.trip - tap_below_v)*1000
    let out = {$run}.out
    if abs(out - supply/2) > 0.25*supply
      let offset = 999
    end
  end
  if offset eq 999
    let retried = retried + 1
    alter rservo_below = 1e15
    let vmid = 0.543*supply
    alter vsrc dc = $&vmid
    op
    alter rservo_below = 1.35meg
    setplot $results
    dc vsrc $&vfrom $&vstart -0.001
    set run = $curplot
    let last = length(v(vctrl)) - 1
    let trip = v(vctrl)[last]
    let out = v(below)[last]
    let tap = v(vlo)[last]
    let tail_vds = v(x0.xbelow.t1)[last] - v(x0.xbelow.s1)[last]
    let pair_vds = v(x0.xbelow.a1)[last] - v(x0.xbelow.t1)[last]
    setplot $results
    if $seed eq 0
      let tap_below_v = {$run}.tap
    end
    let offset = ({$run}.trip - tap_below_v)*1000
    let out = {$run}.out
    if abs(out - supply/2) > 0.25*supply
      let offset = 999
    end
  end
  if $seed eq 0
    let offset_below_nominal_mv = offset
    let tail_vds_below_mv = {$run}.tail_vds*1000
    let pair_vds_below_mv = {$run}.pair_vds*1000
  end
  echo "offset_below_seed$seed = $&offset"
  if $seed gt 0
    let worst_mv = max(worst_mv, abs(offset))
  end
  if offset eq 999
    let failed_sweeps = failed_sweeps + 1
  end
end
echo "retried = $&retried"
print tap_above_v tap_below_v offset_above_nominal_mv offset_below_nominal_mv
echo "offset_worst_mv = $&worst_mv"
print tail_vds_above_mv pair_vds_above_mv tail_vds_below_mv pair_vds_below_mv

* supply current and dc current into vctrl in the middle of the window, servo open
alterparam mismatch = 0
reset
alter rservo_above = 1e15
alter rservo_below = 1e15
op
set run = $curplot
let supply = -i(vdut)*1e6
let leak = -i(vsrc)*1e12
setplot $results
let supply_current_ua = {$run}.supply
let vctrl_leak_pa = {$run}.leak

* what that current would do to vctrl on C1 + C2 over 10 us of standby
let standby_drift_uv = abs(vctrl_leak_pa)*1e-12*10e-6/181.5e-12*1e6
print supply_current_ua vctrl_leak_pa standby_drift_uv

* Steps are held to 5 ps. The output and synchronizer edges take about 50 ps, and with
* 25 ps steps the transient stops at an output edge.
tran 1p 34n 0 5p

* delays from the source step, 20 mV overdrive
meas tran t_above_rise when v(above)=$half rise=1
meas tran t_above_fall when v(above)=$half fall=1
meas tran t_below_rise when v(below)=$half rise=1
meas tran t_below_fall when v(below)=$half fall=1
let delay_above_rise_ns = (t_above_rise - 2n)*1e9
let delay_above_fall_ns = (t_above_fall - 10n)*1e9
let delay_below_rise_ns = (t_below_rise - 18n)*1e9
let delay_below_fall_ns = (t_below_fall - 26n)*1e9
print delay_above_rise_ns delay_above_fall_ns delay_below_rise_ns delay_below_fall_ns

* A transient that stops early, or never starts, has failed, so it is counted with the sweeps.
set tranplot = $curplot
let tran_end = 0
let tran_end = time[length(time) - 1]
setplot $results
if {$tranplot}.tran_end < 33.9n
  let failed_sweeps = failed_sweeps + 1
end
echo "failed_runs = $&failed_sweeps"
.endc
.end
