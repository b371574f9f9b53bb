cp block testbench: up and down currents, mismatch, leakage and pulse charge into Cs

* corner, tt as written
* For ss_hot use 7nm_SS.pm, vdd=0.665, rscale=cscale=1.15 and .temp 125.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/cp.sp

.options method=trap
.csparam vsupply={vdd}
.csparam rspread={rscale}

* supplies, one per pump so that each current can be read alone
Vss vss 0 0
Vddup vddup 0 {vdd}
Vdddn vdddn 0 {vdd}
Vddoff vddoff 0 {vdd}
Vddtr vddtr 0 {vdd}
Vhigh high 0 {vdd}

* ibias scales like the bias block output, with vdd and with 1/rscale
Irefup 0 ibiasup {10u*vdd/0.7/rscale}
Irefdn 0 ibiasdn {10u*vdd/0.7/rscale}
Irefoff 0 ibiasoff {10u*vdd/0.7/rscale}
Ireftr 0 ibiastr {10u*vdd/0.7/rscale}

* code, 3 by default
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 0

* static pumps on a swept output: up only, down only, both off
Rupup high upup 200
Rupbup vss upbup 200
Xup upup upbup vss high icp0 icp1 icp2 ibiasup outup vddup vss cp
Rdndn high dndn 200
Rdnbdn vss dnbdn 200
Xdn vss high dndn dnbdn icp0 icp1 icp2 ibiasdn outdn vdddn vss cp
Xoff vss high vss high icp0 icp1 icp2 ibiasoff outoff vddoff vss cp
Vforce force 0 0.38
Vsenseup force outup 0
Vsensedn force outdn 0
Vsenseoff force outoff 0

* pulsed pump: controls through 200 ohm with 15 ps edges
* up alone at 5 ns, down alone at 10 ns, both together at 15 ns, 100 ps each
Vup upsrc 0 pwl(0 0 5n 0 5.015n {vdd} 5.1n {vdd} 5.115n 0 15n 0 15.015n {vdd} 15.1n {vdd} 15.115n 0)
Vupb upbsrc 0 pwl(0 {vdd} 5n {vdd} 5.015n 0 5.1n 0 5.115n {vdd} 15n {vdd} 15.015n 0 15.1n 0 15.115n {vdd})
Vdn dnsrc 0 pwl(0 0 10n 0 10.015n {vdd} 10.1n {vdd} 10.115n 0 15n 0 15.015n {vdd} 15.1n {vdd} 15.115n 0)
Vdnb dnbsrc 0 pwl(0 {vdd} 10n {vdd} 10.015n 0 10.1n 0 10.115n {vdd} 15n {vdd} 15.015n 0 15.1n 0 15.115n {vdd})
Rup upsrc up 200
Rupb upbsrc upb 200
Rdn dnsrc dn 200
Rdnb dnbsrc dnb 200
Xtr up upb dn dnb icp0 icp1 icp2 ibiastr out vddtr vss cp

* Cs of the sampler, with a sense source for its charge
Vcs out cstop 0
Cs cstop 0 {1p*cscale}

* This switch holds Cs at 0.38 V for the operating point and opens at 2 ns, before the pulses.
Vhold hold 0 0.38
Shold hold out holdctl 0 holdswitch
Vholdctl holdctl 0 pwl(0 1 2n 1 2.01n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
set width=200
let vstart = 0.10
let vstep = 0.01
let ilast = 54

foreach code 0 3 7
  if $code = 0
    alter vicp0 dc = 0
    alter vicp1 dc = 0
    alter vicp2 dc = 0
  end
  if $code = 3
    alter vicp0 dc = $&vsupply
    alter vicp1 dc = $&vsupply
    alter vicp2 dc = 0
  end
  if $code = 7
    alter vicp0 dc = $&vsupply
    alter vicp1 dc = $&vsupply
    alter vicp2 dc = $&vsupply
  end
  dc vforce 0.10 0.64 0.01
  let iup = -i(vsenseup)*1e6
  let idn = i(vsensedn)*1e6
  let ileak = -i(vsenseoff)*1e9
  let idd = -i(vddoff)*1e6
  let mismatch = 200*(iup - idn)/(iup + idn)

  * figures at three output voltages
  foreach vmv 300 380 460
    let index = floor(($vmv/1000 - vstart)/vstep + 0.5)
    let a = iup[index]
    let b = idn[index]
    let m = mismatch[index]
    echo "iup_ua_c{$code}_v{$vmv} = $&a"
    echo "idn_ua_c{$code}_v{$vmv} = $&b"
    echo "mismatch_pct_c{$code}_v{$vmv} = $&m"
  end
  let a = ileak[28]
  let b = idd[28]
  echo "leak_na_c{$code}_v380 = $&a"
  echo "idd_ua_c{$code} = $&b"

  * ranges grown outward from 0.38 V: mismatch under 3 %, and both currents within 3 % of
  * their value at 0.38 V (compliance)
  let updroop = abs(iup/iup[28] - 1)*100
  let dndroop = abs(idn/idn[28] - 1)*100
  let droop = (updroop + dndroop + abs(updroop - dndroop))/2
  foreach kind mismatch droop
    let error = abs($kind)
    let low = 28
    let going = 1
    while going > 0
      if low = 0
        let going = 0
      else
        if error[low - 1] >= 3
          let going = 0
        else
          let low = low - 1
        end
      end
    end
    let high = 28
    let going = 1
    while going > 0
      if high = ilast
        let going = 0
      else
        if error[high + 1] >= 3
          let going = 0
        else
          let high = high + 1
        end
      end
    end
    let vlow = vstart + low*vstep
    let vhigh = vstart + high*vstep
    echo "range3pct_{$kind}_low_v_c{$code} = $&vlow"
    echo "range3pct_{$kind}_high_v_c{$code} = $&vhigh"
  end
end

* pulses at code 3
* The stop time sits off the step grid because ngspice fails on a last step of 1e-24 s here.
alter vicp0 dc = $&vsupply
alter vicp1 dc = $&vsupply
alter vicp2 dc = 0
tran 1p 20.0037n 0 2p
let qcs = integ(i(vcs))*1e15
meas tran q0 find qcs at=4.9n
meas tran q1 find qcs at=9.9n
meas tran q2 find qcs at=14.9n
meas tran q3 find qcs at=19.9n
let q_up_fc = q1 - q0
let q_dn_fc = q2 - q1
let q_both_fc = q3 - q2
let q_nominal_fc = 45.71*vsupply/0.7/rspread*0.1
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "q_both_fc = $&q_both_fc"
echo "q_nominal_fc = $&q_nominal_fc"
.endc

.end
