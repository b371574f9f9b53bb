bias block testbench: output currents, ladder, preset select, disable and power-up start

* corner, tt as written
* For ss_hot use 7nm_SS.pm, vdd=0.665, rscale=cscale=1.15 and .temp 125.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/bias.sp

.options method=trap
.csparam vsupply={vdd}
.csparam rspread={rscale}

* steady supply, enable through 200 ohm
Vss vss 0 0
Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 200
Vsel0 sel0src 0 0
Rsel0 sel0src sel0 200
Vsel1 sel1src 0 0
Rsel1 sel1src sel1 200
Xbias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd vss bias
Nvpre vss vpre vss vss nmos_slvt l=40n nfin=16 $ the preset driver's input gate

* loads: diode-connected nmos_lvt, 2 fins, l=40n, with sense sources
Vscp ibias_cp lcp 0
Nlcp lcp lcp vss vss nmos_lvt l=40n nfin=2
Vsreg ibias_reg lreg 0
Nlreg lreg lreg vss vss nmos_lvt l=40n nfin=2
Vscmp ibias_cmp lcmp 0
Nlcmp lcmp lcmp vss vss nmos_lvt l=40n nfin=2
Vsguard ibias_guard lguard 0
Nlguard lguard lguard vss vss nmos_lvt l=40n nfin=2

* power-up copy: vdd ramps from 0 in 1 us with en tied to the rail through 200 ohm
Vddramp vddramp 0 pwl(0 0 1u {vdd})
Renramp vddramp enramp 200
Xramp enramp vss vss rcp rreg rcmp rguard rlo rhi rpre vddramp vss bias
Vrcp rcp mcp 0
Nmcp mcp mcp vss vss nmos_lvt l=40n nfin=2
Vrreg rreg mreg 0
Nmreg mreg mreg vss vss nmos_lvt l=40n nfin=2
Vrcmp rcmp mcmp 0
Nmcmp mcmp mcmp vss vss nmos_lvt l=40n nfin=2
Vrguard rguard mguard 0
Nmguard mguard mguard vss vss nmos_lvt l=40n nfin=2

.control
set width=200

* running
op
let icp = i(vscp)*1e6
let ireg = i(vsreg)*1e6
let icmp = i(vscmp)*1e6
let iguard = i(vsguard)*1e6
let idd = -i(vdd)*1e6
let ratio_lo = v(vlo)/vsupply
let ratio_hi = v(vhi)/vsupply
let ratio_pre = v(vpre)/vsupply
let icp_r = icp*rspread
echo "ibias_cp_ua = $&icp"
echo "ibias_reg_ua = $&ireg"
echo "ibias_cmp_ua = $&icmp"
echo "ibias_guard_ua = $&iguard"
echo "ibias_cp_times_rscale_ua = $&icp_r"
echo "vlo_v = $&v(vlo)"
echo "vhi_v = $&v(vhi)"
echo "vpre_v = $&v(vpre)"
echo "vlo_ratio = $&ratio_lo"
echo "vhi_ratio = $&ratio_hi"
echo "vpre_ratio = $&ratio_pre"
echo "idd_ua = $&idd"

* preset select, every code
foreach code 00 01 10 11
  if $code = 00
    alter vsel0 dc = 0
    alter vsel1 dc = 0
  end
  if $code = 01
    alter vsel0 dc = $&vsupply
    alter vsel1 dc = 0
  end
  if $code = 10
    alter vsel0 dc = 0
    alter vsel1 dc = $&vsupply
  end
  if $code = 11
    alter vsel0 dc = $&vsupply
    alter vsel1 dc = $&vsupply
  end
  op
  let ratio = v(vpre)/vsupply
  echo "vpre_ratio_sel$code = $&ratio"
end
alter vsel0 dc = 0
alter vsel1 dc = 0
op

* disabled
alter ven dc = 0
op
let icp = i(vscp)*1e9
let ireg = i(vsreg)*1e9
let idd = -i(vdd)*1e6
echo "ibias_cp_off_na = $&icp"
echo "ibias_reg_off_na = $&ireg"
echo "idd_off_ua = $&idd"
alter ven dc = $&vsupply

* power-up ramp
tran 1n 4u 0 2n
let rampcp = i(vrcp)*1e6
let rampreg = i(vrreg)*1e6
let rampcmp = i(vrcmp)*1e6
let rampguard = i(vrguard)*1e6
meas tran ramp_cp_ua find rampcp at=3.9u
meas tran ramp_reg_ua find rampreg at=3.9u
meas tran ramp_cmp_ua find rampcmp at=3.9u
meas tran ramp_guard_ua find rampguard at=3.9u
meas tran ramp_kick_v find v(xramp.kick) at=3.9u
let target = 0.9*ramp_cp_ua
meas tran start_cp_90pct_s when rampcp=target rise=1
let start_us = start_cp_90pct_s*1e6
echo "powerup_ibias_cp_ua = $&ramp_cp_ua"
echo "powerup_ibias_reg_ua = $&ramp_reg_ua"
echo "powerup_ibias_cmp_ua = $&ramp_cmp_ua"
echo "powerup_ibias_guard_ua = $&ramp_guard_ua"
echo "powerup_kick_v = $&ramp_kick_v"
echo "powerup_cp_90pct_us = $&start_us"
.endc

.end
