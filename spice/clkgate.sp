* clkgate: output clock gate, opens and closes on whole pulses and holds the ring until it has closed
.subckt clkgate in lsen stop en out shen rstop vdd vss

* open delay
* d charges through R only while lsen is high and stop low, and discharges at once otherwise. The
* delay covers the output shifter's settling after its enable, and tracks it through R and C.
Nlsp lsenb lsen vdd vdd pmos_lvt l=20n nfin=1 $ static line
Nlsn lsenb lsen vss vss nmos_lvt l=20n nfin=1 $ static line
Ndp1 dc1 lsenb vdd vdd pmos_lvt l=20n nfin=1 $ in series with 150k, its own resistance hardly counts
Ndp2 dc2 stop dc1 vdd pmos_lvt l=20n nfin=1 $ same
Rd dc2 d {150k*rscale} $ 3 ns with Cd, ready 2.3 ns after lsen at tt, the shifter's duty settles in 1.5 ns
Cd d vss {20f*cscale} $ same
Ndn1 d lsenb vss vss nmos_lvt l=20n nfin=2 $ empties Cd within a few tens of ps at a close
Ndn2 d stop vss vss nmos_lvt l=20n nfin=2 $ same
Nr1p r1 d vdd vdd pmos_lvt l=20n nfin=1 $ sees the slow ramp, kept small for its crowbar current
Nr1n r1 d vss vss nmos_lvt l=20n nfin=1 $ same
Nr2p r2 r1 vdd vdd pmos_lvt l=20n nfin=1 $ sharpens the edge
Nr2n r2 r1 vss vss nmos_lvt l=20n nfin=1 $ same
Nr3p readyb r2 vdd vdd pmos_lvt l=20n nfin=1 $ same
Nr3n readyb r2 vss vss nmos_lvt l=20n nfin=1 $ same

* local clock
Nckp clkb in vdd vdd pmos_lvt l=20n nfin=3 $ the outbuf input that the shifter drove before
Nckn clkb in vss vss nmos_lvt l=20n nfin=2 $ same
Ncip clki clkb vdd vdd pmos_lvt l=20n nfin=2 $ drives the latch clocks
Ncin clki clkb vss vss nmos_lvt l=20n nfin=2 $ same

* first latch, open while the clock is high, cleared while the ring is stopped
NtaN na clki readyb vss nmos_lvt l=20n nfin=1 $ pass gate
NtaP na clkb readyb vdd pmos_lvt l=20n nfin=1 $ pass gate
Nap1 ma na vdd vdd pmos_lvt l=20n nfin=2 $ stacked PMOS, doubled
Nap2 a rstop ma vdd pmos_lvt l=20n nfin=2 $ same
Nan1 a na vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down
Nan2 a rstop vss vss nmos_lvt l=20n nfin=1 $ same
Nfap1 fa1 a vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Nfap2 na clki fa1 vdd pmos_lvt l=20n nfin=1 $ same
Nfan2 na clkb fa2 vss nmos_lvt l=20n nfin=1 $ same
Nfan1 fa2 a vss vss nmos_lvt l=20n nfin=1 $ same

* second latch, open while the clock is low, cleared with en low
* Its output moves only just after a falling edge, so a late first latch has half a period to resolve.
NtbN nb clkb a vss nmos_lvt l=20n nfin=1 $ pass gate
NtbP nb clki a vdd pmos_lvt l=20n nfin=1 $ pass gate
Nbp1 qb nb vdd vdd pmos_lvt l=20n nfin=1 $ NAND with en
Nbp2 qb en vdd vdd pmos_lvt l=20n nfin=1 $ same
Nbn1 qb nb mb vss nmos_lvt l=20n nfin=2 $ stacked NMOS, doubled
Nbn2 mb en vss vss nmos_lvt l=20n nfin=2 $ same
Nfbp1 fb1 qb vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Nfbp2 nb clkb fb1 vdd pmos_lvt l=20n nfin=1 $ same
Nfbn2 nb clki fb2 vss nmos_lvt l=20n nfin=1 $ same
Nfbn1 fb2 qb vss vss nmos_lvt l=20n nfin=1 $ same
Nqp q qb vdd vdd pmos_lvt l=20n nfin=4 $ drives the wide stop switch, whose timing is loose
Nqn q qb vss vss nmos_lvt l=20n nfin=4 $ same
Nq2p qb2 q vdd vdd pmos_lvt l=20n nfin=6 $ same
Nq2n qb2 q vss vss nmos_lvt l=20n nfin=6 $ same

* gated clock, the clock and the second latch's output
Nop1 mo qb vdd vdd pmos_lvt l=20n nfin=4 $ stacked PMOS, doubled to balance the NMOS, as in lshift
Nop2 out clkb mo vdd pmos_lvt l=20n nfin=4 $ same, clock nearest the output
Non1 out clkb vss vss nmos_lvt l=20n nfin=2 $ drives the outbuf input
Non2 out qb vss vss nmos_lvt l=20n nfin=2 $ same

* shifter enable, held on until the gate has closed
Nsp1 shen lsenb vdd vdd pmos_lvt l=20n nfin=2 $ drives the enables of two shifters
Nsp2 shen qb vdd vdd pmos_lvt l=20n nfin=2 $ same
Nsn1 shen lsenb ms vss nmos_lvt l=20n nfin=3 $ stacked NMOS
Nsn2 ms qb vss vss nmos_lvt l=20n nfin=3 $ same

* ring stop, passed straight while the gate is closed, held low while it is open
* The wake's falling edge goes through the switch alone, so the ring restarts as it did without the gate.
Nrsn rstop qb2 stop vss nmos_lvt l=20n nfin=48 $ wide, the restart comes 2.9 ps later at tt, and wider gains little
Nrsp rstop q stop vdd pmos_lvt l=20n nfin=32 $ carries the top of the falling edge
Nrsd rstop q vss vss nmos_lvt l=20n nfin=4 $ holds the ring running against the open switch
* Both switches are off at the low supplies of source stepping, which then failed on the whole IP, so
* stop also reaches rstop through a resistor that the open switch's pull-down easily holds off.
Rrs stop rstop {100k*rscale} $ about 7 uA against the pull-down for the half period before the gate closes

* wire load
Cw_lsenb lsenb vss {cwire}
Cw_dc1 dc1 vss {cwire}
Cw_dc2 dc2 vss {cwire}
Cw_d d vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_readyb readyb vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_clki clki vss {cwire}
Cw_na na vss {cwire}
Cw_ma ma vss {cwire}
Cw_a a vss {cwire}
Cw_fa1 fa1 vss {cwire}
Cw_fa2 fa2 vss {cwire}
Cw_nb nb vss {cwire}
Cw_qb qb vss {cwire}
Cw_mb mb vss {cwire}
Cw_fb1 fb1 vss {cwire}
Cw_fb2 fb2 vss {cwire}
Cw_q q vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_mo mo vss {cwire}
Cw_out out vss {cwire}
Cw_ms ms vss {cwire}
Cw_shen shen vss {cwire}
Cw_rstop rstop vss {cwire}
.ends clkgate
