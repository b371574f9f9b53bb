* PMOS-pass regulator, vreg = 1.3 vctrl, for the ring supply
.subckt reg vctrl en ibias vreg vdd vss

* tail bias
* The mirror gate is filtered to a 4 us time constant, so the reference's noise and the rail ripple that
* the bias block passes never reach the 3 mA tail.
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=2 $ takes the 10 uA reference
Rfil ibias bgate {400k*rscale} $ high so that Cfil can be small, and Ntail's gate leakage drops only about 0.4 mV on it at ss_hot
Cfil bgate vss {10p*cscale} $ the reference alone charges it in about 0.4 us at a start
Ntail tail bgate foot vss nmos_lvt l=40n nfin=600 $ 300 times the reference, the pair's current sets its noise
Nfoot foot en vss vss nmos_lvt l=20n nfin=2400 $ wide so the enable costs a few mV of headroom

* start-up bypass
* The bias block parks the reference while en is low, so Cfil starts empty and the filter would take
* well over 6 us to bring vreg within 1 mV. For about 1 us after en rises we short Rfil, and
* the reference charges Cfil directly. The switch opens with bgate already on the diode's level.
* An NMOS alone does it. With a PMOS beside it, source stepping failed on the whole IP at tt.
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Rdelay en late {1.5meg*rscale} $ with Cdelay, lateb falls about 1 us after en rises, 1.4 us at ss_hot
Cdelay late vss {1p*cscale} $ with Rdelay, the bypass's 1 us
Nclear late enb vss vss nmos_lvt l=20n nfin=1 $ empties Cdelay at once when en falls, so every start gets the whole bypass
Nlaten lateb late vss vss nmos_lvt l=20n nfin=1 $ minimum size, its slow input costs only a short crowbar current
Nlatep lateb late vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, as Nlaten
Nbypn ibias lateb bgate vss nmos_slvt l=20n nfin=2 $ two fins close bgate on ibias within the bypass; with eight the ring fixture lost its operating point at ss_hot and -40 C

* error amplifier
Ninp gate vctrl tail vss nmos_slvt l=120n nfin=1536 $ long and wide for low flicker, 1.5 mA in weak inversion for a low thermal floor
Ninm da fb tail vss nmos_slvt l=120n nfin=1536 $ matches Ninp
Nd da da vdd vdd pmos_lvt l=40n nfin=1536 $ wide so da sits high and Ninm stays saturated at ss_hot
Nm gate da vdd vdd pmos_lvt l=40n nfin=1152 $ three quarters of the diode, doubles the gain and cancels most tail noise at the gate
Rla vdd gate {667*rscale} $ drops about the pass device's Vsg at balance, referred to the rail

* pass device and off switch
Npass vreg gate vdd vdd pmos_lvt l=40n nfin=3072 $ weak inversion at every corner, so 150 mV of headroom at ss_hot still leaves a low gds
Noff gate en vdd vdd pmos_lvt l=20n nfin=4 $ turns the pass device off when disabled

* feedback divider and decap
Rtop vreg fb {100*rscale} $ 77 ohm Thevenin, 1.1 nV/rtHz, and a 1.2 mA standing load that holds vreg while the ring is stopped
Rbot fb vss {333*rscale} $ with Rtop, fb at 0.77 of vreg
Cdec vreg vss {80p*cscale} $ above 200 MHz closed loop at ss_hot with 55 deg or more inside the regulator loop

* wire load
Cw_bgate bgate vss {cwire}
Cw_enb enb vss {cwire}
Cw_late late vss {cwire}
Cw_lateb lateb vss {cwire}
Cw_tail tail vss {cwire}
Cw_foot foot vss {cwire}
Cw_gate gate vss {cwire}
Cw_da da vss {cwire}
Cw_fb fb vss {cwire}
Cw_vreg vreg vss {cwire}
.ends reg
