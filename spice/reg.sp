* PMOS-pass regulator, vreg = 1.3 vctrl, for the ring supply
.subckt reg vctrl en ibias vreg vdd vss

* bias mirror
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=2 $ takes the 10 uA reference
Ntail tail ibias foot vss nmos_lvt l=40n nfin=8 $ four times the reference, 40 uA tail
Nfoot foot en vss vss nmos_lvt l=20n nfin=32 $ wide so the enable costs little headroom

* error amplifier
Ninp gate vctrl tail vss nmos_slvt l=20n nfin=16 $ slvt keeps the tail in saturation at the low end of vctrl
Ninm da fb tail vss nmos_slvt l=20n nfin=16 $ matches Ninp
Rla vdd gate {20k*rscale}
Rlb vdd da {5k*rscale}

* pass device and off switch
Npass vreg gate vdd vdd pmos_lvt l=20n nfin=192 $ minimum length for headroom, carries the ring current with vreg 0.15 V under vdd at ss cold
Noff gate en vdd vdd pmos_lvt l=20n nfin=2 $ turns the pass device off when disabled

* standby bleed
Nbleed vreg ibias vss vss nmos_lvt l=40n nfin=8 $ 40 uA keeps the loop in regulation with the ring stopped

* feedback divider and decap
Rtop vreg fb {30k*rscale}
Rbot fb vss {100k*rscale}
Cdec vreg vss {10p*cscale}

* wire load
Cw_tail tail vss {cwire}
Cw_foot foot vss {cwire}
Cw_gate gate vss {cwire}
Cw_da da vss {cwire}
Cw_fb fb vss {cwire}
Cw_vreg vreg vss {cwire}
.ends reg
