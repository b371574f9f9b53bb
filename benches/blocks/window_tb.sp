window block testbench: trip points, offset over eight mismatch draws, delay, current and input leakage

* corner, tt as written
* For ss_hot use 7nm_SS.pm, vdd=0.665, rscale=cscale=1.15 and .temp 125. For ff_cold use 7nm_FF.pm,
* vdd=0.735, rscale=cscale=0.85 and .temp -40. The crossings are SS with 1.15 and FF with 0.85, each
* at 0.665 V, SS at -40 C and FF at 125 C.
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
* Steps of 20 mV past each end, 8 ns apart, for the delays, from the middle of the window. The
* kickback is measured on the loop filter's impedance in window_kick_tb.sp.
* The source is scaled by the taps' mean over its design value, through a 1 ms filter. At every
* operating point the scale is 1 (the taps carry only gate current), and in the 34 ns transient it
* is constant, so the steps are clean. It matters only on ngspice's way to an operating point:
* Newton from zero never converges in this deck and gmin stepping does the work, and the gmin
* loads sag the long ladder more than one 174 kohm node. With a fixed source the sag dragged vhi
* across vctrl, the comparator not in the servo flipped, and gmin stepping stalled at the flip
* (no operating point in 13 of 28 hard points at the cold corners). Scaled, vctrl sags with the
* taps and no tap crosses it.
.param vhinom={0.6*vdd} vlonom={0.486*vdd}
Vsrc base 0 dc {0.543*vdd} pwl(0 {0.543*vdd} 2n {0.543*vdd} 2.02n {vhinom+0.02} 10n {vhinom+0.02}
+ 10.02n {vhinom-0.02} 18n {vhinom-0.02} 18.02n {vlonom-0.02} 26n {vlonom-0.02} 26.02n {vlonom+0.02}
+ 34n {vlonom+0.02})
Bscale scale 0 v = (v(vhi) + v(vlo))/(1.086*vdd)
Rscale scale scalef 1k
Cscale scalef 0 1u
Bsrc srcs 0 v = v(base)*v(scalef)
Vleak srcs src 0 $ senses the dc current into vctrl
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

* In let, < and > redirect input and output, so comparisons are written lt and gt.

* ngspice's last way into an operating point, a transient from zero, is switched off (step 0): it
* reports success at its end whether or not that is a DC solution. Newton, gmin stepping and source
* stepping stay on, and a point that all of them miss fails. reset reloads the deck, so it is set
* again after each.
optran 1 1 1 0 1 0

* Results are kept in a plot of their own, because every analysis opens a new plot.
setplot new
set results = $curplot
let half = 0.5*supply
set half = "$&half"
let worst_mv = 0
let failed = 0

* trip points, each read from one operating point with its servo leg closed
* A sweep through a trip point asks the solver for the step where 1 mV moves the output from
* rail to rail. Newton fails there, and ngspice restarts the point from zero, where the
* transistor model (which has no voltage limiting) can overflow and leave NaN on every node.
* With the servo the trip point is an ordinary well-conditioned solution. The servo spans 11%
* of vdd, about 40 mV each way of the tap, through 1.35 Mohm against 174 kohm.
let k = 174e3/(174e3 + 1.35e6)
let start_above = (0.6*supply - k*supply/2)/(1 - k)
let start_below = (0.486*supply - k*supply/2)/(1 - k)
let tap_above_v = 999
let tap_below_v = 999

* one way into each operating point
* seed 0 is the nominal run, seeds 1 to 8 switch every device's threshold offset on. A point
* fails when its operating point fails, when a value is NaN, when the output is not near
* mid-supply (the servo has lost the trip) or when the offset is outside the servo's span. A
* failed point keeps 999 and is counted.
foreach seed 0 1 2 3 4 5 6 7 8
  if $seed gt 0
    setseed $seed
    alterparam mismatch = 1
  end
  reset
  optran 1 1 1 0 1 0
  foreach side 1 2
    if $side eq 1
      set leg = above
      set tapnode = vhi
      set pairnode = b1
    else
      set leg = below
      set tapnode = vlo
      set pairnode = a1
    end
    alter rservo_above = 1e15
    alter rservo_below = 1e15
    alter rservo_$leg = 1.35meg
    let vstart = start_{$leg}
    alter vsrc dc = $&vstart
    setplot $results
    let offset = 999
    let out = 999
    let trip = 999
    op
    set run = $curplot
    let trip = v(vctrl)
    let out = v($leg)
    let tap = v($tapnode)
    let tail_vds = v(x0.x{$leg}.t1) - v(x0.x{$leg}.s1)
    let pair_vds = v(x0.x{$leg}.{$pairnode}) - v(x0.x{$leg}.t1)
    setplot $results
    if $seed eq 0
      let tap_{$leg}_v = {$run}.tap
      let tail_vds_{$leg}_mv = {$run}.tail_vds*1000
      let pair_vds_{$leg}_mv = {$run}.pair_vds*1000
    end
    let trip = {$run}.trip
    let out = {$run}.out
    let offset = (trip - tap_{$leg}_v)*1000
    let good = (abs(out - supply/2) lt 0.25*supply) and (abs(offset) lt 100)
    if good lt 0.5
      let offset = 999
      let failed = failed + 1
    end
    destroy $run
    if $seed eq 0
      let offset_{$leg}_nominal_mv = offset
    else
      if offset ne 999
        let worst_mv = max(worst_mv, abs(offset))
      end
    end
    echo "offset_{$leg}_seed$seed = $&offset"
  end
end
print tap_above_v tap_below_v offset_above_nominal_mv offset_below_nominal_mv
echo "offset_worst_mv = $&worst_mv"
print tail_vds_above_mv pair_vds_above_mv tail_vds_below_mv pair_vds_below_mv

* supply current and dc current into vctrl in the middle of the window, servo open
alterparam mismatch = 0
reset
optran 1 1 1 0 1 0
alter rservo_above = 1e15
alter rservo_below = 1e15
setplot $results
let supply_current_ua = 999
let vctrl_leak_pa = 999
op
set run = $curplot
let isup = -i(vdut)*1e6
let ileak = i(vleak)*1e12
setplot $results
let supply_current_ua = {$run}.isup
let vctrl_leak_pa = {$run}.ileak
let good = (supply_current_ua gt 0.1) and (supply_current_ua lt 100) and (abs(vctrl_leak_pa) lt 1e5)
if good lt 0.5
  echo "supply and leakage point failed"
  let failed = failed + 1
end

* what that current would do to vctrl on C1 + C2 over 10 us of standby
let standby_drift_uv = abs(vctrl_leak_pa)*1e-12*10e-6/181.5e-12*1e6
print supply_current_ua vctrl_leak_pa standby_drift_uv

* Steps are held to 5 ps. The output and synchronizer edges take about 50 ps, and with
* 25 ps steps the transient stops at an output edge.
* A transient that stops early or never starts, and a crossing that is not found, fail: each
* delay must fall between its step and the next one, 8 ns later.
let tran_end = 0
let delay_above_rise_ns = -1
let delay_above_fall_ns = -1
let delay_below_rise_ns = -1
let delay_below_fall_ns = -1
tran 1p 34n 0 5p
set tranplot = $curplot

* delays from the source step, 20 mV overdrive
meas tran t_above_rise when v(above)=$half rise=1
meas tran t_above_fall when v(above)=$half fall=1
meas tran t_below_rise when v(below)=$half rise=1
meas tran t_below_fall when v(below)=$half fall=1
setplot $results
let tran_end = {$tranplot}.time[length({$tranplot}.time) - 1]
let delay_above_rise_ns = ({$tranplot}.t_above_rise - 2n)*1e9
let delay_above_fall_ns = ({$tranplot}.t_above_fall - 10n)*1e9
let delay_below_rise_ns = ({$tranplot}.t_below_rise - 18n)*1e9
let delay_below_fall_ns = ({$tranplot}.t_below_fall - 26n)*1e9
print delay_above_rise_ns delay_above_fall_ns delay_below_rise_ns delay_below_fall_ns
let good = tran_end gt 33.9n
if good lt 0.5
  echo "transient failed"
  let failed = failed + 1
end
foreach d delay_above_rise_ns delay_above_fall_ns delay_below_rise_ns delay_below_fall_ns
  let good = ($d gt 0) and ($d lt 8)
  if good lt 0.5
    echo "$d failed"
    let failed = failed + 1
  end
end
echo "failed_runs = $&failed"
.endc
.end
