* vctrl in standby: pump off, guard on Cs and the switch middles, novl on the reference
.param vstart={0.543*vdd} trelease=20n pumpon=0

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* standby controls through 200 ohm, as the logic holds them
Vensrc ensrc 0 {vdd}
Ren ensrc en 200
Vholdsrc holdsrc 0 {vdd}
Rhold holdsrc hold 200
Vpresetsrc presetsrc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+20p} 0)
Rpreset presetsrc preset 200
Vsel0src sel0src 0 0
Rsel0 sel0src sel0 200
Vsel1src sel1src 0 0
Rsel1 sel1src sel1 200

* pump at code 3, held off by the PFD in reset from trelease
* With pumpon=1 both switches are on until trelease, as at the end of a PFD reset pulse. That is
* the other way into standby that a run can take when its operating point fails.
Vupsrc upsrc 0 pwl(0 {vdd*pumpon} {trelease} {vdd*pumpon} {trelease+20p} 0)
Rup upsrc up 200
Vupbsrc upbsrc 0 pwl(0 {vdd*(1-pumpon)} {trelease} {vdd*(1-pumpon)} {trelease+20p} {vdd})
Rupb upbsrc upb 200
Vdnsrc dnsrc 0 pwl(0 {vdd*pumpon} {trelease} {vdd*pumpon} {trelease+20p} 0)
Rdn dnsrc dn 200
Vdnbsrc dnbsrc 0 pwl(0 {vdd*(1-pumpon)} {trelease} {vdd*(1-pumpon)} {trelease+20p} {vdd})
Rdnb dnbsrc dnb 200
Vicp0src icp0src 0 {vdd}
Ricp0 icp0src icp0 200
Vicp1src icp1src 0 {vdd}
Ricp1 icp1src icp1 200
Vicp2src icp2src 0 0
Ricp2 icp2src icp2 200

* reference through its source impedance, low until ref_from
.param period=4n edge=30p ref_from=1n
Vrefsrc refsrc 0 pulse(0 {vdd} {ref_from} {edge} {edge} {period/2-edge} {period})
Rref refsrc ref 200

* devices under test
Xnovl ref en hold phis phisb refd vdd vss novl
Xbias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd vss bias
Xguard vctrl vpre hold preset en ibias_guard vguard vpdrv vdd vss guard
Xcp up upb dn dnb icp0 icp1 icp2 ibias_cp vs vdd vss cp
Xsampler vs vctrl vguard phis phisb hold vdd vss sampler
Xlpf vctrl vpdrv vguard preset vdd vss lpf r1=680 c1=180p c2=1.5p
Xreg vctrl en ibias_reg vreg vdd vss reg
Xwindow vctrl vlo vhi ibias_cmp above below vdd vss window

* next stages: refd's clock inputs in the detector and the retimer, the logic's inputs on the window's outputs
.subckt benchinput a vdd vss
Nn ab a vss vss nmos_lvt l=20n nfin=1
Np ab a vdd vdd pmos_lvt l=20n nfin=1
Cw_ab ab vss {cwire}
.ends benchinput
Xrefd_pfd refd vdd vss benchinput
Xrefd_retime refd vdd vss benchinput
Xabove above vdd vss benchinput
Xbelow below vdd vss benchinput

* start at the lock point
* The preset driver holds vctrl at the middle tap through the operating point and lets go at
* trelease. vstart is that tap's level, for the nodesets.
.nodeset v(vctrl)={vstart} v(xlpf.zero)={vstart} v(vs)={vstart} v(vguard)={vstart} v(xsampler.mid)={vstart} v(xlpf.pmid)={vstart}
