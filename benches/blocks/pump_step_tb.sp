Pump charge per reference cycle against the integration method and maximum step, at ff_cold

* The loop's pump delivers a net charge each reference cycle that the loop integrates on Cs. This
* deck drives the PFD and the pump as the lock at ff_cold does (code 1, refd leading div by 8 ps, so
* up is about 8 ps longer than dn) and reads the net charge of each of 20 cycles with the output
* held. A sine-driven inverter pair at 5.4321 GHz, which is not a multiple of the reference, sets
* time points at places that move from cycle to cycle, as the ring's edges do in the loop deck.
* A method and step that integrate the pump's edges well give the same charge every cycle. The
* charge reads negative when the pump's output sources it (up longer than dn). With pulse sources
* for refd and div, whose breakpoints reset the time step at every edge, every step gave the same
* charge to 0.3 aC, which is why the edges come from squared sines here.

* corner ff_cold as written: FF models, 0.735 V, -40 C, passives at 0.85
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.param vdd=0.735 rscale=0.85 cscale=0.85 cwire=0.15f
.temp -40
.include ../../spice/pfd.sp
.include ../../spice/cp.sp
.include ../../spice/bias.sp

Vss vss 0 0
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vhigh high 0 {vdd}

* code 1, as the logic picks at ff_cold
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 0
Vicp2 icp2 0 0
* the pump's bias from the IP's bias block, middle tap selected, its other outputs into diodes
Ren high en 200
Rsel0 vss sel0 200
Rsel1 vss sel1 200
Xbias en sel0 sel1 ibias ireg icmp iguard vlo vhi vpre vdd vss bias
Nreg ireg ireg vss vss nmos_lvt l=40n nfin=2 $ as the regulator's input diode
Ncmp icmp icmp vss vss nmos_lvt l=40n nfin=4 $ as the window's input diode
Nguard iguard iguard vss vss nmos_lvt l=40n nfin=2 $ as the guard's two input units
Cw_ibias ibias 0 {cwire}

* refd and div squared from 250 MHz sines by three inverters each, so that no source breakpoint
* sets the time points at their edges, as the novl cell and the divider drive them in the loop;
* div's sine is 8 ps behind refd's
Vrefs refs 0 sin({vdd/2} {vdd/2} 250meg 0)
Vdivs divs 0 sin({vdd/2} {vdd/2} 250meg 8p)
Rrefs refs refs1 200
Rdivs divs divs1 200
Npr1 refi1 refs1 vdd vdd pmos_lvt l=20n nfin=2 $ squaring inverter
Nnr1 refi1 refs1 vss vss nmos_lvt l=20n nfin=2 $ squaring inverter
Npr2 refi2 refi1 vdd vdd pmos_lvt l=20n nfin=2 $ squaring inverter
Nnr2 refi2 refi1 vss vss nmos_lvt l=20n nfin=2 $ squaring inverter
Npr3 refd refi2 vdd vdd pmos_lvt l=20n nfin=3 $ drives the PFD's clock input
Nnr3 refd refi2 vss vss nmos_lvt l=20n nfin=3 $ drives the PFD's clock input
Npd1 divi1 divs1 vdd vdd pmos_lvt l=20n nfin=2 $ squaring inverter, as for refd
Nnd1 divi1 divs1 vss vss nmos_lvt l=20n nfin=2 $ squaring inverter, as for refd
Npd2 divi2 divi1 vdd vdd pmos_lvt l=20n nfin=2 $ squaring inverter, as for refd
Nnd2 divi2 divi1 vss vss nmos_lvt l=20n nfin=2 $ squaring inverter, as for refd
Npd3 div divi2 vdd vdd pmos_lvt l=20n nfin=3 $ drives the PFD's clock input, as for refd
Nnd3 div divi2 vss vss nmos_lvt l=20n nfin=3 $ drives the PFD's clock input, as for refd
Rrstb high rstb 200
Xpfd refd div rstb up upb dn dnb vdd vss pfd
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* pump into a held output, its current read by the sense source
Xcp up upb dn dnb icp0 icp1 icp2 ibias out vdda vss cp
Vforce force 0 0.38
Vsense force out 0

* time-point pacer: a sine that is not locked to the reference, squared by two inverters
Vpace pacesrc 0 sin({vdd/2} {vdd/2} 5.4321g)
Rpace pacesrc pace 200
Np1 pace1 pace vdd vdd pmos_lvt l=20n nfin=2 $ first inverter, fast edges like the ring's
Nn1 pace1 pace vss vss nmos_lvt l=20n nfin=2 $ first inverter
Np2 pace2 pace1 vdd vdd pmos_lvt l=20n nfin=2 $ second inverter
Nn2 pace2 pace1 vss vss nmos_lvt l=20n nfin=2 $ second inverter
Cpace pace2 0 1f

.control
set num_threads=1
set width=200
* the loop chain's settings and smaller steps: trap 3 ps, gear 3, gear 1.5, trap 1.5, trap 1
foreach setting 1 2 3 4 5
  if $setting = 1
    option method=trap
    set mname = trap
    set mstep = 3e-12
  end
  if $setting = 2
    option method=gear
    set mname = gear
    set mstep = 3e-12
  end
  if $setting = 3
    option method=gear
    set mname = gear
    set mstep = 1.5e-12
  end
  if $setting = 4
    option method=trap
    set mname = trap
    set mstep = 1.5e-12
  end
  if $setting = 5
    option method=trap
    set mname = trap
    set mstep = 1e-12
  end
  tran 1p 89.0037n 0 $mstep
  let q = integ(i(vsense))*1e18
  let qmin = 1e9
  let qmax = -1e9
  let qsum = 0
  let c = 0
  * cycles from 8.9 ns to 88.9 ns, each read between refd edges away from the pulses
  while c < 20
    let ta = 8.9e-9 + c*4e-9
    let tb = ta + 4e-9
    meas tran qa find q at=$&ta
    meas tran qb find q at=$&tb
    let dq = qb - qa
    let qsum = qsum + dq
    if dq < qmin
      let qmin = dq
    end
    if dq > qmax
      let qmax = dq
    end
    let c = c + 1
  end
  let qmean = qsum/20
  let qspread = qmax - qmin
  echo "$mname at $mstep s: net_charge_mean_ac = $&qmean net_charge_spread_ac = $&qspread"
  destroy all
end
.endc

.end
