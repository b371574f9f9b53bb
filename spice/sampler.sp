* sampler: Cs and the complementary T-switch onto vctrl, with standby guard
.subckt sampler vs vctrl vguard phis phisb hold vdd vss

* sampling capacitor
Cs vs vss {1p*cscale} $ against C2's 1.5 pF sets the sharing step, and 64 uV rms of kT/C at 25 C

* T-switch, gate on the Cs side
Nsn1 vs phis mid vss nmos_slvt l=20n nfin=28 $ with Nsp1 keeps the whole T near 400 ohm, sharing tau about 0.26 ns at tt
Nsp1 vs phisb mid vdd pmos_slvt l=20n nfin=32 $ 4 fins more than Nsn1 for equal on-resistance near 0.38 V

* T-switch, gate on the vctrl side
Nsn2 mid phis vctrl vss nmos_slvt l=20n nfin=28 $ same as Nsn1
Nsp2 mid phisb vctrl vdd pmos_slvt l=20n nfin=32 $ same as Nsp1

* dummies on the opposite phase
* Each dummy's source reaches its node through the strap as 1 ohm. With drain and source on one
* node, ngspice finds the device's internal nodes singular and the operating point fails.
Ndn1 vs phisb vs_ndn1 vss nmos_slvt l=20n nfin=14 $ half of Nsn1, absorbs its charge on the Cs side
Ndp1 vs phis vs_ndp1 vdd pmos_slvt l=20n nfin=16 $ half of Nsp1
Ndn2 mid phisb mid_ndn2 vss nmos_slvt l=20n nfin=28 $ two halves, one for each gate that meets at mid
Ndp2 mid phis mid_ndp2 vdd pmos_slvt l=20n nfin=32 $ two halves, as Ndn2
Ndn3 vctrl phisb vctrl_ndn3 vss nmos_slvt l=20n nfin=14 $ half of Nsn2, absorbs its charge on the vctrl side
Ndp3 vctrl phis vctrl_ndp3 vdd pmos_slvt l=20n nfin=16 $ half of Nsp2
Rstrap1 vs vs_ndn1 1 $ 1 ohm, nothing beside the switches
Rstrap2 vs vs_ndp1 1 $ as Rstrap1
Rstrap3 mid mid_ndn2 1 $ as Rstrap1
Rstrap4 mid mid_ndp2 1 $ as Rstrap1
Rstrap5 vctrl vctrl_ndn3 1 $ as Rstrap1
Rstrap6 vctrl vctrl_ndp3 1 $ as Rstrap1

* hold complement
Nhn holdb hold vss vss nmos_lvt l=20n nfin=1 $ minimum, drives only the guard gates
Nhp holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ minimum

* standby guard on Cs and mid
Ngn1 vs hold vguard vss nmos_lvt l=20n nfin=2 $ small, has all of standby to pull Cs to the guard
Ngp1 vs holdb vguard vdd pmos_lvt l=20n nfin=2 $ small, as Ngn1
Ngn2 mid hold vguard vss nmos_lvt l=20n nfin=2 $ small, holds mid at vctrl so Nsn2 and Nsp2 see no voltage
Ngp2 mid holdb vguard vdd pmos_lvt l=20n nfin=2 $ small, as Ngn2

* wire load
Cw_vs vs vss {cwire}
Cw_mid mid vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_holdb holdb vss {cwire}
.ends sampler
