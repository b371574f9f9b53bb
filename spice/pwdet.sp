* pwdet: flags a reference cycle whose up or dn pulse is wider than tau
.subckt pwdet up dn frac wide vdd vss

* either pulse, pb low while up or dn is high
Npo1 po up vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, light load on the PFD outputs
Npo2 pb dn po vdd pmos_lvt l=20n nfin=2 $ stacked pull-up
Nno1 pb up vss vss nmos_lvt l=20n nfin=1 $ minimum, the PFD outputs also drive the pump switches
Nno2 pb dn vss vss nmos_lvt l=20n nfin=1 $ minimum

* ramp
* The resistor and capacitors set tau, so it follows the passives (rscale times cscale, 0.72 to
* 1.32) and hardly the devices. In fractional lock the pulses reach two VCO periods at 5 GHz plus
* the PFD's reset, about 0.48 ns, so frac adds enough capacitance for 0.9 ns nominal, which keeps
* about 0.65 ns at the fast passives. The integer tau stays near 0.15 ns, over the worst reset
* pulse (72 ps) at every corner. Nfp keeps cfb from floating in integer mode, so the operating
* point does not rest on leakage.
Nch sr pb vdd vdd pmos_lvt l=20n nfin=4 $ a few kOhm on, small against Rramp
Rramp sr ramp {36k*rscale} $ with Cramp, 0.15 ns in integer mode
Cramp ramp vss {4f*cscale} $ with Rramp, 0.15 ns in integer mode
Cfrac ramp cfb {30f*cscale} $ 0.9 ns with frac high
Nfr cfb frac vss vss nmos_lvt l=20n nfin=3 $ a few kOhm on, small against Rramp
Nfp cfb frac ramp vdd pmos_lvt l=20n nfin=1 $ minimum, only holds cfb at the ramp in integer mode
Ndis ramp pb vss vss nmos_lvt l=20n nfin=6 $ empties Cramp and Cfrac well inside the latch's reset delay

* threshold near half the rail
Ntp rampb ramp vdd vdd pmos_lvt l=20n nfin=1 $ balanced with the NMOS for a mid-rail trip
Ntn rampb ramp vss vss nmos_lvt l=20n nfin=1 $ minimum load on the ramp
Nsp set rampb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nsn set rampb vss vss nmos_lvt l=20n nfin=1 $ minimum

* latch reset, pb delayed
* The latch clears about 70 ps after the pulse ends, so even a pulse just over tau gives a
* full-swing flag of that width for the logic's pulse catcher.
Nd1p d1 pb vdd vdd pmos_lvt l=40n nfin=1 $ long channel for delay
Nd1n d1 pb vss vss nmos_lvt l=40n nfin=1 $ long channel for delay
Nd2p d2 d1 vdd vdd pmos_lvt l=40n nfin=1 $ long channel for delay
Nd2n d2 d1 vss vss nmos_lvt l=40n nfin=1 $ long channel for delay
Nd3p d3 d2 vdd vdd pmos_lvt l=40n nfin=1 $ long channel for delay
Nd3n d3 d2 vss vss nmos_lvt l=40n nfin=1 $ long channel for delay
Nd4p d4 d3 vdd vdd pmos_lvt l=40n nfin=1 $ long channel for delay
Nd4n d4 d3 vss vss nmos_lvt l=40n nfin=1 $ long channel for delay
Nd5p d5 d4 vdd vdd pmos_lvt l=40n nfin=1 $ long channel for delay
Nd5n d5 d4 vss vss nmos_lvt l=40n nfin=1 $ long channel for delay
Nd6p d6 d5 vdd vdd pmos_lvt l=40n nfin=1 $ long channel for delay
Nd6n d6 d5 vss vss nmos_lvt l=40n nfin=1 $ long channel for delay
Nd7p d7 d6 vdd vdd pmos_lvt l=40n nfin=1 $ long channel for delay
Nd7n d7 d6 vss vss nmos_lvt l=40n nfin=1 $ long channel for delay
Nd8p clear d7 vdd vdd pmos_lvt l=40n nfin=1 $ long channel for delay
Nd8n clear d7 vss vss nmos_lvt l=40n nfin=1 $ long channel for delay

* NOR latch, q set by the ramp and cleared after the pulse
Nq1 qx clear vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up
Nq2 q qb qx vdd pmos_lvt l=20n nfin=2 $ stacked pull-up
Nq3 q clear vss vss nmos_lvt l=20n nfin=1 $ minimum
Nq4 q qb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nqb1 qbx set vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up
Nqb2 qb q qbx vdd pmos_lvt l=20n nfin=2 $ stacked pull-up
Nqb3 qb set vss vss nmos_lvt l=20n nfin=1 $ minimum
Nqb4 qb q vss vss nmos_lvt l=20n nfin=1 $ minimum

* output
Nop wide qb vdd vdd pmos_lvt l=20n nfin=2 $ drives the catcher's set input and its wire
Non wide qb vss vss nmos_lvt l=20n nfin=2 $ drives the catcher's set input and its wire

* wire load
Cw_po po vss {cwire}
Cw_pb pb vss {cwire}
Cw_sr sr vss {cwire}
Cw_ramp ramp vss {cwire}
Cw_cfb cfb vss {cwire}
Cw_rampb rampb vss {cwire}
Cw_set set vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d6 d6 vss {cwire}
Cw_d7 d7 vss {cwire}
Cw_clear clear vss {cwire}
Cw_qx qx vss {cwire}
Cw_q q vss {cwire}
Cw_qbx qbx vss {cwire}
Cw_qb qb vss {cwire}
Cw_wide wide vss {cwire}
.ends pwdet
