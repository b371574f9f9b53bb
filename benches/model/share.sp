* model bench: detector, pump and sampler around one late div edge
.include header.spice
.include cells.spice
.include loop.spice
.param late=0 vstart={0.543*vdd} code0=0 code1=1 code2=0

* supplies and static controls
Vdd vdd 0 {vdd}
Vhigh highsrc 0 {vdd}
Rhigh highsrc high 200
Rlow 0 low 200
Vcode0 codesrc0 0 {vdd*code0}
Vcode1 codesrc1 0 {vdd*code1}
Vcode2 codesrc2 0 {vdd*code2}
Rcode0 codesrc0 icp0 200
Rcode1 codesrc1 icp1 200
Rcode2 codesrc2 icp2 200

* bench logic driver
.subckt benchdrive a y vdd vss
Nn1 mid a vss vss nmos_lvt l=20n nfin=2
Np1 mid a vdd vdd pmos_lvt l=20n nfin=2
Nn2 y mid vss vss nmos_lvt l=20n nfin=2
Np2 y mid vdd vdd pmos_lvt l=20n nfin=2
.ends benchdrive

* reference through its source impedance, rising at 1 ns
Vref refsrc 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
Rref refsrc ref 200

* one div edge near refd, or late by {late}
Vdiv divsrc 0 pwl(0 0 {1.8n+late} 0 {1.815n+late} {vdd})
Rdiv divsrc div 200
Cdiv div 0 1f

* The detector leaves reset before the first edge pair, so its latches start in a known state.
Vrstb rstbsrc 0 pwl(0 0 0.5n 0 0.515n {vdd})
Xrstb rstbsrc rstb vdd 0 benchdrive

* blocks in their loop order
Xbias high low low ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd 0 bias
Ncmp ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=1
Xnovl ref high low phis phisb refd vdd 0 novl
Xpfd refd div rstb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb icp0 icp1 icp2 ibias_cp vs vdd 0 cp
Xsampler vs vctrl vguard phis phisb low vdd 0 sampler
Xlpf vctrl vpdrv vguard low vdd 0 lpf r1={filter_r1} c1={filter_c1} c2={filter_c2}
Xguard vctrl vpre low low high ibias_guard vguard vpdrv vdd 0 guard
Xreg vctrl high ibias_reg vreg vdd 0 reg

* filter at the middle of the window, because C1 would take microseconds to charge
.ic v(vctrl)={vstart} v(vs)={vstart} v(xlpf.zero)={vstart}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(refd) v(phis) v(up) v(dn) v(vs) v(vctrl)
tran 1p 4.4n 0 3p
wrdata share_aligned.txt v(ref) v(refd) v(phis) v(up) v(dn) v(vs) v(vctrl)
let r1_ohm = @r.xlpf.r1[resistance]
let c1_f = @c.xlpf.c1[capacitance]
let c2_f = @c.xlpf.c2[capacitance]
let cs_f = @c.xsampler.cs[capacitance]
echo "filter_r1 = $&r1_ohm"
echo "filter_c1 = $&c1_f"
echo "filter_c2 = $&c2_f"
echo "sampler_cs = $&cs_f"
destroy all
alterparam late=150e-12
reset
tran 1p 4.4n 0 3p
wrdata share_late.txt v(ref) v(refd) v(phis) v(up) v(dn) v(vs) v(vctrl)
quit
.endc
.end
