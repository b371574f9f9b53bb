* sampler and lpf testbench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../spice/sampler.sp
.include ../../spice/lpf.sp

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.param vbias=0.38
.param vpreset={0.543*vdd}

* run controls, changed between runs by alterparam
.param ipump=0 clkon=1 preon=0 holdon=0 vsoffset=0
.param tpon=5n tpoff=5u

.options method=trap

* Start every node of the filter at the bias point, because C1 would take microseconds to charge.
.ic v(vctrl)={vbias*(1-preon)} v(vs)={vbias*(1-preon)+vsoffset} v(xf.zero)={vbias*(1-preon)} v(xs.mid)={vbias*(1-preon)}

* supply
Vdd vdd 0 {vdd}

* sampling phases
Vphsrc phsrc 0 PULSE({vdd} {vdd*(1-clkon)} 2.1n 15p 15p 1.885n 4n)
Rphsrc phsrc phin 200
Nphn phis phin 0 0 nmos_lvt l=20n nfin=6 $ sized like a clock driver for about 250 fins of switch gate
Nphp phis phin vdd vdd pmos_lvt l=20n nfin=8 $ balances Nphn
Vpbsrc pbsrc 0 PULSE(0 {vdd*clkon} 2.1n 15p 15p 1.885n 4n)
Rpbsrc pbsrc pbin 200
Npbn phisb pbin 0 0 nmos_lvt l=20n nfin=6 $ same as Nphn so the two phases stay aligned
Npbp phisb pbin vdd vdd pmos_lvt l=20n nfin=8 $ same as Nphp
Cw_phin phin 0 {cwire}
Cw_pbin pbin 0 {cwire}
Cw_phis phis 0 {cwire}
Cw_phisb phisb 0 {cwire}

* pump stand-in, 40 uA for 50 ps
Ipump 0 vs PULSE(0 {ipump} 4.8n 5p 5p 45p 1)

* control inputs
Vhold hsrc 0 {vdd*holdon}
Rhold hsrc hold 200
Vprst psrc 0 PWL(0 0 {tpon} 0 {tpon+15p} {vdd*preon} {tpoff} {vdd*preon} {tpoff+15p} 0)
Rprst psrc preset 200

* guard follower and vpre
Vguard gsrc 0 {vbias}
Rguard gsrc vguard 1k
Vvpre prsrc 0 {vpreset}
Rvpre prsrc vpre 200

* device under test
Xs vs vctrl vguard phis phisb hold vdd 0 sampler
Xf vctrl vpre vguard preset vdd 0 lpf

* regulator input pair stand-in
Nreg 0 vctrl 0 0 nmos_lvt l=40n nfin=4 $ gate load of the regulator input

* filter with overridden values
Xfo vctrlo vpre vguard 0 vdd 0 lpf r1=2k c1=100p c2=2p
Rfo vctrlo 0 1meg

.csparam rscale_value={rscale}
.csparam cscale_value={cscale}
.csparam vpreset_value={vpreset}
.csparam vbias_value={vbias}

.control
set noaskquit
let fref = 250e6
let tstart = 24n
let tstop = 104n
let qpump = 40u*50p
let csx = 1p*cscale_value
let c2x = 1.5p*cscale_value
let c1x = 140p*cscale_value
let r1x = 1.5k*rscale_value

* run 1, no pump current
tran 1p 104n 0 2p
let r1_default_ohm = @r.xf.r1[resistance]
let c1_default_pf = 1e12*@c.xf.c1[capacitance]
let c2_default_pf = 1e12*@c.xf.c2[capacitance]
let r1_override_ohm = @r.xfo.r1[resistance]
let c1_override_pf = 1e12*@c.xfo.c1[capacitance]
let c2_override_pf = 1e12*@c.xfo.c2[capacitance]
echo "r1_default_ohm = $&r1_default_ohm"
echo "c1_default_pf = $&c1_default_pf"
echo "c2_default_pf = $&c2_default_pf"
echo "r1_override_ohm = $&r1_override_ohm"
echo "c1_override_pf = $&c1_override_pf"
echo "c2_override_pf = $&c2_override_pf"
linearize v(vs) v(vctrl) v(phis)
set quiet = $curplot

* run 2, one pump pulse
alterparam ipump=40u
reset
tran 1p 104n 0 2p
linearize v(vs) v(vctrl) v(phis)
set pumped = $curplot
setplot $quiet

* ripple at fref over 20 cycles
* Remove the slow drift into C1 first, because a ramp leaks into the fref bin.
let t = time
let vq = v(vctrl)
let w = (t ge tstart) and (t lt tstop)
let mw = mean(w)
let tm = mean(t*w)/mw
let vm = mean(vq*w)/mw
let slope = mean((t-tm)*(vq-vm)*w)/mean((t-tm)*(t-tm)*w)
let vd = vq - vm - slope*(t-tm)
let ac = 2*mean(vd*cos(2*pi*fref*t)*w)/mw
let as = 2*mean(vd*sin(2*pi*fref*t)*w)/mw
let ripple_uv = 1e6*sqrt(ac*ac+as*as)
let drift_uv_per_cycle = 1e6*slope*4n
let vctrl_mean = vm
echo "ripple_uv = $&ripple_uv"
echo "drift_uv_per_cycle = $&drift_uv_per_cycle"
echo "vctrl_mean = $&vctrl_mean"

* pump response as the difference of the two runs
* Take tau between the 1/e and 1/e^2 points of the Cs to vctrl gap, which leaves out the gate edge.
let dvs = {$pumped}.v(vs) - v(vs)
let dvc = {$pumped}.v(vctrl) - v(vctrl)
let gap = dvs - dvc
let ph = v(phis)
meas tran tclose when ph=0.35 rise=2
meas tran gap0 find gap at=tclose
let g1 = gap0*exp(-1)
let g2 = gap0*exp(-2)
meas tran te1 when gap=g1 fall=1 from=tclose
meas tran te2 when gap=g2 fall=1 from=tclose
let tau_ps = 1e12*(te2-te1)
echo "tau_ps = $&tau_ps"

* step after sharing against the linear RC answer
* The ideal figure assumes instant sharing at tclose, so it reads a few percent low.
meas tran topen when ph=0.35 fall=2
let tshare = topen - 20p
meas tran step_share find dvc at=tshare
meas tran step_final find dvc at=100n
let cp = csx + c2x
let tau2 = r1x*cp*c1x/(cp+c1x)
let ideal_share = qpump/cp
let ideal_final = qpump/(cp+c1x)
let ideal_at_open = ideal_final + (ideal_share-ideal_final)*exp(-(tshare-tclose)/tau2)
let step_share_uv = 1e6*step_share
let step_ideal_uv = 1e6*ideal_at_open
let step_qcs_c2_uv = 1e6*ideal_share
let step_ratio = step_share/ideal_at_open
let step_final_uv = 1e6*step_final
let step_final_ideal_uv = 1e6*ideal_final
echo "step_share_uv = $&step_share_uv"
echo "step_ideal_uv = $&step_ideal_uv"
echo "step_qcs_c2_uv = $&step_qcs_c2_uv"
echo "step_ratio = $&step_ratio"
echo "step_final_uv = $&step_final_uv"
echo "step_final_ideal_uv = $&step_final_ideal_uv"

* run 3, preset from 0 V and release
alterparam ipump=0
alterparam clkon=0
alterparam preon=1
reset
tran 0.2n 5.1u 0 0.5n
meas tran vctrl_held find v(vctrl) at=4.99u
let lvl = vpreset_value - 1m
meas tran tset when v(vctrl)=lvl rise=1
let preset_settle_ns = 1e9*(tset-5n)
let tk0 = 5u
let tk1 = 5.02u
meas tran kick_max max v(vctrl) from=tk0 to=tk1
meas tran kick_min min v(vctrl) from=tk0 to=tk1
meas tran vctrl_rel find v(vctrl) at=5.1u
let kick_up_mv = 1e3*(kick_max - vctrl_held)
let kick_down_mv = 1e3*(vctrl_held - kick_min)
let kick_peak_mv = (kick_up_mv + kick_down_mv + abs(kick_up_mv - kick_down_mv))/2
let release_shift_mv = 1e3*(vctrl_rel - vctrl_held)
let preset_error_mv = 1e3*(vctrl_held - vpreset_value)
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_error_mv = $&preset_error_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "release_shift_mv = $&release_shift_mv"

* run 4, standby with Cs 20 mV below the guard
alterparam preon=0
alterparam holdon=1
alterparam vsoffset=-20m
reset
tran 0.1n 100n 0 0.2n
let lvl = vbias_value - 1m
meas tran tguard when v(vs)=lvl rise=1
meas tran vctrl_start find v(vctrl) at=0.2n
meas tran vctrl_end find v(vctrl) at=100n
let guard_settle_ns = 1e9*tguard
let hold_vctrl_shift_uv = 1e6*(vctrl_end - vctrl_start)
echo "guard_settle_ns = $&guard_settle_ns"
echo "hold_vctrl_shift_uv = $&hold_vctrl_shift_uv"
.endc
.end
