* AC-coupled self-biased level shifter from the ring taps into the 0.7 V domain
.subckt lshift in en out vdd vss

* enable
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static line
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 $ static line

* coupling and self-biased inverter
Cc in x {4f*cscale} $ small next to the tap's own load, so the ring sees little of the shifter
Rf y x {100k*rscale} $ biases x at the trip point, 0.4 ns with Cc, far below the ring's frequency
Nap y x vdd vdd pmos_lvt l=20n nfin=3 $ sized with the NOR for a centred trip point
Nan y x foot vss nmos_lvt l=20n nfin=3 $ same
Nfoot foot en vss vss nmos_lvt l=20n nfin=6 $ cuts the bias current when disabled, wide so it barely moves the trip point

* disabled levels
* With en low the inverter has no current, so x, y and foot would float near vdd on leakage, and so
* would the NOR's middle node between two off PMOS. We pull x, y and foot up and m down. With y high
* and enb high every device they meet is off, so nothing fights and no current flows.
Nyup y en vdd vdd pmos_rvt l=20n nfin=1 $ holds a level only, one fin of regular VT keeps the load on y small
Nfootup foot en vdd vdd pmos_rvt l=20n nfin=1 $ same
Nmdown m enb vss vss nmos_rvt l=20n nfin=1 $ same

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
