* lpf: passive loop filter on vctrl with the preset switch
.subckt lpf vctrl vpre vguard preset vdd vss r1=1.5k c1=140p c2=1.5p

* filter
R1 vctrl zero {r1*rscale} $ zero resistor, value from the top level
C1 zero vss {c1*cscale} $ integrating capacitor, value from the top level
C2 vctrl vss {c2*cscale} $ ripple pole, value from the top level

* preset complement
Nin presetb preset vss vss nmos_lvt l=20n nfin=1 $ minimum
Nip presetb preset vdd vdd pmos_lvt l=20n nfin=1 $ minimum

* preset T-switch, gate on the vpre side
Npn1 vpre preset pmid vss nmos_lvt l=40n nfin=20 $ twice minimum length against leakage, 20 fins keep the T near 1.3k at tt
Npp1 vpre presetb pmid vdd pmos_lvt l=40n nfin=20 $ as Npn1

* preset T-switch, gate on the vctrl side
Npn2 pmid preset vctrl vss nmos_lvt l=40n nfin=20 $ as Npn1
Npp2 pmid presetb vctrl vdd pmos_lvt l=40n nfin=20 $ as Npn1

* guard on the middle while open
Ngn pmid presetb vguard vss nmos_lvt l=20n nfin=2 $ small, only holds pmid at the guard level
Ngp pmid preset vguard vdd pmos_lvt l=20n nfin=2 $ small, as Ngn

* wire load
Cw_vctrl vctrl vss {cwire}
Cw_zero zero vss {cwire}
Cw_pmid pmid vss {cwire}
Cw_presetb presetb vss {cwire}
.ends lpf
