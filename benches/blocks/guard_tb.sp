guard block testbench: preset settling into the filter, follower offset and release kick, and supply current

* corner, tt as written
* For the fast-and-hot crossing use 7nm_FF.pm, vdd=0.665, rscale=cscale=0.85 and .temp 125.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/guard.sp
.include ../../spice/lpf.sp

* Backward Euler, because trap stalls on the preset edge at the slow corner.
.options method=trap maxord=1
.param vstart={0.6*vdd} vlevel={0.486*vdd}

* supply and bias, ibias scaled like the bias block output
* The bias source has its own supply, so i(vdd) is the guard's own current.
Vss vss 0 0
Vdd vdd 0 {vdd}
Vbias biassup 0 {vdd}
Iguard biassup ibias {2u*vdd/0.7/rscale}

* controls through 200 ohm
* preset is high from 20 ns to 2.1 us, and the guard is disabled at 2.3 us.
Vensrc ensrc 0 pwl(0 {vdd} 2.3u {vdd} 2.30002u 0)
Ren ensrc en 200
Vholdsrc holdsrc 0 {vdd}
Rhold holdsrc hold 200
Vpresetsrc presetsrc 0 pwl(0 0 20n 0 20.02n {vdd} 2.1u {vdd} 2.10002u 0)
Rpreset presetsrc preset 200

* vpre from the ladder tap's own 174 kOhm
Vtap tap 0 {vlevel}
Rtap tap vpre {174k*rscale}

* filter as in pll.sp, Cs on vctrl as with phis closed
Xguard vctrl vpre hold preset en ibias vguard vpdrv vdd vss guard
Xlpf vctrl vpdrv vguard preset vdd vss lpf r1=680 c1=180p c2=1.5p
Cs vctrl vss {1p*cscale}

* follower load: Cs through the sampler's guard switch
Rcs vguard cs 2k
Ccs cs vss {1p*cscale}
.ic v(vctrl)={vstart} v(xlpf.zero)={vstart} v(cs)={vstart}

.control
set num_threads=1
set width=200

* preset from vhi down to vlo, then standby and off
tran 1p 2.5u 0 0.5n
let error = abs(v(vctrl)-v(tap))*1e3
meas tran down_err_mv find error at=2.068u
meas tran down_settle_s when error=1 fall=last to=2.1u
meas tran idd_preset find i(vdd) at=2.068u
meas tran offset_low find v(vguard) at=2.29u
meas tran vctrl_low find v(vctrl) at=2.29u
meas tran idd_standby find i(vdd) at=2.29u
meas tran idd_off find i(vdd) at=2.5u

* kick on vguard from the release, and when it is back within 1 mV
let kick = (v(vguard)-v(vctrl))*1e3
let kick_size = abs(kick)
meas tran kick_high_down max kick from=2.1u to=2.29u
meas tran kick_low_down min kick from=2.1u to=2.29u
meas tran kick_settle_down_s when kick_size=1 fall=last from=2.1u to=2.29u
let down_settle_ns = (down_settle_s-20n)*1e9
let idd_preset_ua = -idd_preset*1e6
let follower_offset_low_mv = (offset_low-vctrl_low)*1e3
let idd_standby_ua = -idd_standby*1e6
let idd_off_na = -idd_off*1e9
echo "preset_down_err_mv = $&down_err_mv"
echo "preset_down_settle_ns = $&down_settle_ns"
echo "idd_preset_ua = $&idd_preset_ua"
echo "follower_offset_vlo_mv = $&follower_offset_low_mv"
echo "idd_standby_ua = $&idd_standby_ua"
echo "idd_off_na = $&idd_off_na"
let kick_settle_down_ns = (kick_settle_down_s-2.1u)*1e9
echo "release_kick_down_mv = $&kick_low_down to $&kick_high_down"
echo "release_settle_down_ns = $&kick_settle_down_ns"

* preset from vlo up to vhi
alterparam vstart={0.486*vdd}
alterparam vlevel={0.6*vdd}
reset
tran 1p 2.3u 0 0.5n
let error = abs(v(vctrl)-v(tap))*1e3
meas tran up_err_mv find error at=2.068u
meas tran up_settle_s when error=1 fall=last to=2.1u
meas tran offset_high find v(vguard) at=2.29u
meas tran vctrl_high find v(vctrl) at=2.29u
let kick = (v(vguard)-v(vctrl))*1e3
let kick_size = abs(kick)
meas tran kick_high_up max kick from=2.1u to=2.29u
meas tran kick_low_up min kick from=2.1u to=2.29u
meas tran kick_settle_up_s when kick_size=1 fall=last from=2.1u to=2.29u
let up_settle_ns = (up_settle_s-20n)*1e9
let follower_offset_high_mv = (offset_high-vctrl_high)*1e3
echo "preset_up_err_mv = $&up_err_mv"
echo "preset_up_settle_ns = $&up_settle_ns"
echo "follower_offset_vhi_mv = $&follower_offset_high_mv"
let kick_settle_up_ns = (kick_settle_up_s-2.1u)*1e9
echo "release_kick_up_mv = $&kick_low_up to $&kick_high_up"
echo "release_settle_up_ns = $&kick_settle_up_ns"
.endc

.end
