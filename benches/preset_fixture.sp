* bias, guard and preset driver into the filter through the preset switch, Cs on vctrl
.param vstart={0.486*vdd} sel0=0 sel1=0 tpreset=20n

* supplies and controls through 200 ohm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vensrc ensrc 0 {vdd}
Ren ensrc en 200
Vsel0src sel0src 0 {vdd*sel0}
Rsel0 sel0src sel0 200
Vsel1src sel1src 0 {vdd*sel1}
Rsel1 sel1src sel1 200
Vholdsrc holdsrc 0 0
Rhold holdsrc hold 200
Vpresetsrc presetsrc 0 pwl(0 0 {tpreset} 0 {tpreset+20p} {vdd})
Rpreset presetsrc preset 200

* sampler held closed
* phis stays high so that Cs sits on vctrl for the whole preset, the larger load on the driver.
Vphissrc phissrc 0 {vdd}
Rphis phissrc phis 200
Vphisbsrc phisbsrc 0 0
Rphisb phisbsrc phisb 200

* devices under test
Xbias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd vss bias
Xguard vctrl vpre hold preset en ibias_guard vguard vpdrv vdd vss guard
Xlpf vctrl vpdrv vguard preset vdd vss lpf r1=680 c1=180p c2=1.5p
Xsampler vs vctrl vguard phis phisb hold vdd vss sampler

* next stages of the other bias outputs
Ncp ibias_cp ibias_cp vss vss nmos_lvt l=40n nfin=2
Nreg ibias_reg ibias_reg vss vss nmos_lvt l=40n nfin=2
Ncmp ibias_cmp ibias_cmp vss vss nmos_lvt l=40n nfin=2

* filter and Cs start at the far level
.ic v(vctrl)={vstart} v(xlpf.zero)={vstart} v(vs)={vstart}
