window kickback testbench: vctrl on the loop filter crosses vlo and vhi slowly

* corner, tt as written
* For ss_hot use 7nm_SS.pm, vdd=0.665, rscale=cscale=1.15 and .temp 125. For ff_cold use 7nm_FF.pm,
* vdd=0.735, rscale=cscale=0.85 and .temp -40.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/bias.sp
.include ../../spice/window.sp

* Steps are held to 5 ps. The output and synchronizer edges take about 50 ps, and with
* 25 ps steps the transient stops at an output edge.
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

* loop filter on vctrl as the top level places it, and a copy without the window
* Both get the same drive, so their difference is the window's own disturbance.
R1 vctrl zero {680*rscale}
C1 zero 0 {180p*cscale}
C2 vctrl 0 {1.5p*cscale}
Cw_vctrl vctrl 0 {cwire}
Cw_zero zero 0 {cwire}
R1ref vref zeroref {680*rscale}
C1ref zeroref 0 {180p*cscale}
C2ref vref 0 {1.5p*cscale}
Cw_vref vref 0 {cwire}
Cw_zeroref zeroref 0 {cwire}

* slow crossing, 0.5 mV/ns from 12 mV short of a trip
* The 1 Mohm legs set the operating point at vstart. The ramp current goes into C1, so it
* drops only 0.5 mV on R1 (the charging current of C2), and the legs carry under 0.1% of it.
.param iramp={0.5e6*181.5p*cscale}
Vstart start 0 {0.486*vdd - 0.012}
Rstart start zero 1meg
Rstartref start zeroref 1meg
Iramp 0 zero pwl(0 0 1n {iramp})
Irampref 0 zeroref pwl(0 0 1n {iramp})

* the window through a current sense, its outputs loaded by synchronizer inputs
Vsense vctrl vin 0
X0 vin vlo vhi ibias above below vdd_dut 0 window
Nsap abovesync above vdd vdd pmos_lvt l=20n nfin=1 $ synchronizer input
Nsan abovesync above 0 0 nmos_lvt l=20n nfin=1 $ synchronizer input
Nsbp belowsync below vdd vdd pmos_lvt l=20n nfin=1 $ synchronizer input
Nsbn belowsync below 0 0 nmos_lvt l=20n nfin=1 $ synchronizer input
Cw_vin vin 0 {cwire}
Cw_abovesync abovesync 0 {cwire}
Cw_belowsync belowsync 0 {cwire}

.control
set width=200

* In let, < and > redirect input and output, so comparisons are written lt and gt.

* ngspice's transient start from zero is switched off (step 0), as in window_tb.sp: it reports
* success at its end whether or not that is a DC solution.
optran 1 1 1 0 1 0

setplot new
set results = $curplot
let half = 0.5*supply
set half = "$&half"
let failed_runs = 0
let retried = 0

* one crossing for each comparator, below falls at vlo and above rises at vhi
let start_below = 0.486*supply - 0.012
let start_above = 0.6*supply - 0.012
foreach side below above
  let vstart = start_{$side}
  alter vstart = $&vstart
  setplot $results
  let tran_end = 0
  tran 1p 50n 0 5p
  set run = $curplot
  setplot $results
  let tran_end = {$run}.time[length({$run}.time) - 1]

  * a second way into the operating point, counted
  let good = tran_end gt 49.9n
  if good lt 0.5
    let retried = retried + 1
    option itl1=1000 gminsteps=100 srcsteps=100
    let tran_end = 0
    tran 1p 50n 0 5p
    set run = $curplot
    setplot $results
    let tran_end = {$run}.time[length({$run}.time) - 1]
    option itl1=500 gminsteps=1 srcsteps=1
  end
  setplot $run

  * the toggle, and a second one if the comparator chatters
  let t_second = 0
  meas tran t_toggle when v($side)=$half cross=1
  meas tran t_second when v($side)=$half cross=2
  meas tran trip find v(vref) when v($side)=$half cross=1

  * disturbance against the copy and charge into the window, 2 ns before to 20 ns after
  let disturb = v(vctrl) - v(vref)
  let iwin = i(vsense)
  let t0 = t_toggle - 2n
  let t1 = t_toggle + 20n
  meas tran base_v find disturb at=$&t0
  meas tran base_i find iwin at=$&t0
  let dv = disturb - base_v
  let di = iwin - base_i
  meas tran dv_max max dv from=$&t0 to=$&t1
  meas tran dv_min min dv from=$&t0 to=$&t1
  meas tran q_in integ di from=$&t0 to=$&t1

  * A run that stops early, or a figure that is missing or NaN, keeps 999 and fails.
  setplot $results
  let trip_{$side}_v = 999
  let kick_{$side}_uv = 999
  let charge_{$side}_fc = 999
  let second_toggle_{$side} = 999
  let trip_{$side}_v = {$run}.trip
  let kick_{$side}_uv = max(abs({$run}.dv_max), abs({$run}.dv_min))*1e6
  let charge_{$side}_fc = {$run}.q_in*1e15
  let second_toggle_{$side} = {$run}.t_second
  let good = (tran_end gt 49.9n) and (trip_{$side}_v gt 0) and (trip_{$side}_v lt supply)
  let good = good and (kick_{$side}_uv lt 999) and (abs(charge_{$side}_fc) lt 999)
  if good lt 0.5
    echo "$side crossing failed"
    let failed_runs = failed_runs + 1
  end
  destroy $run
end
print trip_below_v trip_above_v
print kick_below_uv kick_above_uv charge_below_fc charge_above_fc
print second_toggle_below second_toggle_above
echo "retried = $&retried"
echo "failed_runs = $&failed_runs"
.endc
.end
