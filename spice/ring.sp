* Regulated three-stage ring with a 4-bit capacitor band bank
.subckt ring vreg band0 band1 band2 band3 stop p1 p2 p3 vdd vss

* stop control
* The NMOS enables take their gate level from vreg, never the rail. With their gates on the rail
* a 10 mV, 50 MHz rail sine moved the ring by 5.9 ps peak to peak at tt, more than the regulator let through.
Nstopp stopb stop vreg vdd pmos_lvt l=20n nfin=2 $ drives one enable gate from vreg, its speed only sets the wake delay
Nstopn stopb stop vss vss nmos_lvt l=20n nfin=2 $ same

* stage 1, tri-state in standby
Nen1p s1p stop vreg vdd pmos_lvt l=20n nfin=128 $ minimum length and wide so the enable adds little resistance
Ninv1p p1 p3 s1p vdd pmos_lvt l=40n nfin=96 $ twice minimum length for flicker, 96 fins for about 0.4 mA at 5.5 GHz
Ninv1n p1 p3 s1n vss nmos_lvt l=40n nfin=96 $ matches the PMOS
Nen1n s1n stopb vss vss nmos_lvt l=20n nfin=160 $ gate at vreg like the PMOS enable's Vsg, wider to keep the old speed
Nclamp p1 stop vss vss nmos_lvt l=20n nfin=8 $ holds p1 low once stage 1 is off, small to keep its off load low

* stages 2 and 3, enables tied on to match stage 1
Nen2p s2p vss vreg vdd pmos_lvt l=20n nfin=128 $ copy of stage 1 enable
Ninv2p p2 p1 s2p vdd pmos_lvt l=40n nfin=96 $ copy of stage 1
Ninv2n p2 p1 s2n vss nmos_lvt l=40n nfin=96 $ copy of stage 1
Nen2n s2n vreg vss vss nmos_lvt l=20n nfin=160 $ copy of stage 1 enable
Nen3p s3p vss vreg vdd pmos_lvt l=20n nfin=128 $ copy of stage 1 enable
Ninv3p p3 p2 s3p vdd pmos_lvt l=40n nfin=96 $ copy of stage 1
Ninv3n p3 p2 s3n vss nmos_lvt l=40n nfin=96 $ copy of stage 1
Nen3n s3n vreg vss vss nmos_lvt l=20n nfin=160 $ copy of stage 1 enable
Ndum2 p2 vss vss vss nmos_lvt l=20n nfin=8 $ off copy of the clamp, keeps the taps equally loaded
Ndum3 p3 vss vss vss nmos_lvt l=20n nfin=8 $ same

* fixed load, sets the top band
Cf1 p1 vss {18f*cscale} $ fixed load, sets the top band
Cf2 p2 vss {18f*cscale} $ as Cf1
Cf3 p3 vss {18f*cscale} $ as Cf1

* band line filters
Rb0 band0 g0 {120k*rscale} $ with Cb0 a 0.12 us filter, far slower than the ring
Rb1 band1 g1 {120k*rscale} $ as Rb0
Rb2 band2 g2 {120k*rscale} $ as Rb0
Rb3 band3 g3 {120k*rscale} $ as Rb0
Cb0 g0 vss {1p*cscale} $ with Rb0
Cb1 g1 vss {1p*cscale} $ as Cb0
Cb2 g2 vss {1p*cscale} $ as Cb0
Cb3 g3 vss {1p*cscale} $ as Cb0

* band bank, stage 1
Cb1u0 p1 k10 {3.6f*cscale} $ LSB of the binary bank, one band step
Cb1u1 p1 k11 {7.2f*cscale} $ 2 times the LSB
Cb1u2 p1 k12 {14.4f*cscale} $ 4 times the LSB
Cb1u3 p1 k13 {28.8f*cscale} $ 8 times the LSB
Nk10 k10 g0 vss vss nmos_lvt l=20n nfin=3 $ fins scale with the capacitor so every bit has the same RC
Nk11 k11 g1 vss vss nmos_lvt l=20n nfin=6 $ same
Nk12 k12 g2 vss vss nmos_lvt l=20n nfin=12 $ same
Nk13 k13 g3 vss vss nmos_lvt l=20n nfin=24 $ same
* An off bit's switch node is pulled weakly to vreg, so it sits at the same level with the ring
* stopped and running. Left floating it drifted while stopped and the ring restarted 143 ppm fast
* 8 ns after the release at ss_hot, settling over about 7 ns.
Npk10 k10 g0 vreg vdd pmos_lvt l=80n nfin=1 $ one long fin, weak against the bit's capacitor at 5.5 GHz
Npk11 k11 g1 vreg vdd pmos_lvt l=80n nfin=1 $ same
Npk12 k12 g2 vreg vdd pmos_lvt l=80n nfin=1 $ same
Npk13 k13 g3 vreg vdd pmos_lvt l=80n nfin=1 $ same

* band bank, stage 2
Cb2u0 p2 k20 {3.6f*cscale} $ as Cb1u0
Cb2u1 p2 k21 {7.2f*cscale} $ as Cb1u1
Cb2u2 p2 k22 {14.4f*cscale} $ as Cb1u2
Cb2u3 p2 k23 {28.8f*cscale} $ as Cb1u3
Nk20 k20 g0 vss vss nmos_lvt l=20n nfin=3 $ same as stage 1
Nk21 k21 g1 vss vss nmos_lvt l=20n nfin=6 $ same
Nk22 k22 g2 vss vss nmos_lvt l=20n nfin=12 $ same
Nk23 k23 g3 vss vss nmos_lvt l=20n nfin=24 $ same
Npk20 k20 g0 vreg vdd pmos_lvt l=80n nfin=1 $ same as stage 1
Npk21 k21 g1 vreg vdd pmos_lvt l=80n nfin=1 $ same as stage 1
Npk22 k22 g2 vreg vdd pmos_lvt l=80n nfin=1 $ same as stage 1
Npk23 k23 g3 vreg vdd pmos_lvt l=80n nfin=1 $ same as stage 1

* band bank, stage 3
Cb3u0 p3 k30 {3.6f*cscale} $ as Cb1u0
Cb3u1 p3 k31 {7.2f*cscale} $ as Cb1u1
Cb3u2 p3 k32 {14.4f*cscale} $ as Cb1u2
Cb3u3 p3 k33 {28.8f*cscale} $ as Cb1u3
Nk30 k30 g0 vss vss nmos_lvt l=20n nfin=3 $ same as stage 1
Nk31 k31 g1 vss vss nmos_lvt l=20n nfin=6 $ same
Nk32 k32 g2 vss vss nmos_lvt l=20n nfin=12 $ same
Nk33 k33 g3 vss vss nmos_lvt l=20n nfin=24 $ same
Npk30 k30 g0 vreg vdd pmos_lvt l=80n nfin=1 $ same as stage 1
Npk31 k31 g1 vreg vdd pmos_lvt l=80n nfin=1 $ same as stage 1
Npk32 k32 g2 vreg vdd pmos_lvt l=80n nfin=1 $ same as stage 1
Npk33 k33 g3 vreg vdd pmos_lvt l=80n nfin=1 $ same as stage 1

* wire load
Cw_stopb stopb vss {cwire}
Cw_s1p s1p vss {cwire}
Cw_s1n s1n vss {cwire}
Cw_s2p s2p vss {cwire}
Cw_s2n s2n vss {cwire}
Cw_s3p s3p vss {cwire}
Cw_s3n s3n vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_k10 k10 vss {cwire}
Cw_k11 k11 vss {cwire}
Cw_k12 k12 vss {cwire}
Cw_k13 k13 vss {cwire}
Cw_k20 k20 vss {cwire}
Cw_k21 k21 vss {cwire}
Cw_k22 k22 vss {cwire}
Cw_k23 k23 vss {cwire}
Cw_k30 k30 vss {cwire}
Cw_k31 k31 vss {cwire}
Cw_k32 k32 vss {cwire}
Cw_k33 k33 vss {cwire}
.ends ring
