* PMOS-pass regulator, vreg = 1.3 vctrl, for the ring supply
.subckt reg vctrl en ibias vreg vdd vss

* tail bias
* The mirror gate is filtered to a 2 us time constant, so the reference's noise and the rail ripple that
* the bias block passes never reach the 3 mA tail.
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=2 $ takes the 10 uA reference
Rfil ibias bgate {50k*rscale}
Cfil bgate vss {40p*cscale}
Ntail tail bgate foot vss nmos_lvt l=40n nfin=600 $ 300 times the reference, the pair's current sets its noise
Nfoot foot en vss vss nmos_lvt l=20n nfin=2400 $ wide so the enable costs a few mV of headroom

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
Rbot fb vss {333*rscale}
Cdec vreg vss {80p*cscale} $ above 200 MHz closed loop at ss_hot with 55 deg or more inside the regulator loop

* wire load
Cw_bgate bgate vss {cwire}
Cw_tail tail vss {cwire}
Cw_foot foot vss {cwire}
Cw_gate gate vss {cwire}
Cw_da da vss {cwire}
Cw_fb fb vss {cwire}
Cw_vreg vreg vss {cwire}
.ends reg
