* window: two continuous-time comparators holding vctrl between vlo and vhi

* input pair in units of eight
* Every unit draws its own threshold offset, as each device in the layout would, so N units
* a side give the pair about 22 mV/sqrt(N) of offset at one sigma in weak inversion.
.subckt window_pair8 da db ga gb tail vss mismatch=0
Na1 da ga tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na2 da ga tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na3 da ga tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na4 da ga tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na5 da ga tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na6 da ga tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na7 da ga tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na8 da ga tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb1 db gb tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb2 db gb tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb3 db gb tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb4 db gb tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb5 db gb tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb6 db gb tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb7 db gb tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb8 db gb tail vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
.ends window_pair8

* the same in lvt, for the stages that sit on a previous stage's output
* Their input and output levels are both about vdd - 0.15 V, so the pair's drain-source
* voltage is its own gate-source voltage. In slvt at SS and 125 C that falls to a few UT and the
* pair leaves saturation, while lvt keeps it near 0.2 V.
.subckt window_pair8_lvt da db ga gb tail vss mismatch=0
Na1 da ga tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na2 da ga tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na3 da ga tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na4 da ga tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na5 da ga tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na6 da ga tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na7 da ga tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Na8 da ga tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb1 db gb tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb2 db gb tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb3 db gb tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb4 db gb tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb5 db gb tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb6 db gb tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb7 db gb tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nb8 db gb tail vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
.ends window_pair8_lvt

* pmos mirror in units of four, diode side d and output side m
.subckt window_mirror4 d m vdd mismatch=0
Nd1 d d vdd vdd pmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nd2 d d vdd vdd pmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nd3 d d vdd vdd pmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nd4 d d vdd vdd pmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nm1 m d vdd vdd pmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nm2 m d vdd vdd pmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nm3 m d vdd vdd pmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
Nm4 m d vdd vdd pmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ unit device
.ends window_mirror4

* one comparator, out high when inp is above inm
.subckt window_comparator inp inm nbias out vdd vss mismatch=0

* first stage, 96 units a side into resistors
* The first stage sets the offset, so it gets the units. Its gain of about 5 divides
* the later stages' offsets.
X1 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X2 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X3 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X4 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X5 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X6 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X7 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X8 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X9 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X10 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X11 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
X12 a1 b1 inp inm t1 vss window_pair8 mismatch={mismatch}
Ra1 vdd a1 {300k*rscale} $ 0.15 V at 0.5 uA, room for the tail to run 50% high
Rb1 vdd b1 {300k*rscale}

* second stage, 16 units a side
X13 a2 b2 a1 b1 t2 vss window_pair8_lvt mismatch={mismatch}
X14 a2 b2 a1 b1 t2 vss window_pair8_lvt mismatch={mismatch}
Ra2 vdd a2 {600k*rscale} $ 0.15 V at 0.25 uA, same levels as the first stage
Rb2 vdd b2 {600k*rscale}

* third stage, 8 units a side into a mirror of four
X15 d3 m3 a2 b2 t3 vss window_pair8_lvt mismatch={mismatch}
X16 d3 m3 vdd window_mirror4 mismatch={mismatch}

* common-source output
Np4 o4 m3 vdd vdd pmos_lvt l=40n nfin=4 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ four mirror units, so it copies half the sink at balance
Nn4 o4 nbias s4 vss nmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ 0.5 uA sink

* tails
* Every tail is degenerated by 0.1 V, so a 15 mV threshold offset moves its current by
* about 15% where it would double it in weak inversion.
Nt1 t1 nbias s1 vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ 1 uA, half the reference
Rs1 s1 vss {100k*rscale}
Nt2 t2 nbias s2 vss nmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ 0.5 uA
Rs2 s2 vss {200k*rscale}
Nt3 t3 nbias s3 vss nmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ 0.5 uA
Rs3 s3 vss {200k*rscale}
Rs4 s4 vss {200k*rscale}

* output inverter
Np5 out o4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ drives one synchronizer input
Nn5 out o4 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ drives one synchronizer input

* wire load
Cw_t1 t1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_o4 o4 vss {cwire}
Cw_s4 s4 vss {cwire}
.ends window_comparator

.subckt window vctrl vlo vhi ibias above below vdd vss mismatch=0

* bias
Nbias ibias ibias sbias vss nmos_lvt l=40n nfin=4 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ takes the 2 uA reference
Rbias sbias vss {50k*rscale} $ 0.1 V, as every tail

* comparators
Xabove vctrl vhi ibias above vdd vss window_comparator mismatch={mismatch}
Xbelow vlo vctrl ibias below vdd vss window_comparator mismatch={mismatch}

* wire load
Cw_sbias sbias vss {cwire}
Cw_above above vss {cwire}
Cw_below below vss {cwire}
.ends window
