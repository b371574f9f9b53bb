* AC-coupled self-biased level shifter from the ring taps into the 0.7 V domain
.subckt lshift in en out vdd vss

* enable
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static line
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 $ static line

* coupling and self-biased inverter
Cc in x {4f*cscale}
Rf y x {100k*rscale}
Nap y x vdd vdd pmos_lvt l=20n nfin=3 $ sized with the NOR for a centred trip point
Nan y x foot vss nmos_lvt l=20n nfin=3 $ same
Nfoot foot en vss vss nmos_lvt l=20n nfin=6 $ cuts the bias current when disabled, wide so it barely moves the trip point

* NOR squares up and holds out low when disabled
Nop1 m y vdd vdd pmos_lvt l=20n nfin=4 $ stacked PMOS, doubled to balance the NMOS
Nop2 out enb m vdd pmos_lvt l=20n nfin=4 $ same
Non1 out y vss vss nmos_lvt l=20n nfin=2 $ drives about 1 fF
Non2 out enb vss vss nmos_lvt l=20n nfin=2 $ holds out low

* wire load
Cw_enb enb vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_foot foot vss {cwire}
Cw_m m vss {cwire}
Cw_out out vss {cwire}
.ends lshift
