* weymark-pll non-overlapping sampler clock and delayed reference
.subckt novl ref en hold phis phisb refd vdd vss

* reference input
Npi1 ref_b ref vdd vdd pmos_lvt l=20n nfin=2 $ small input load on the 200 ohm reference line
Nni1 ref_b ref vss vss nmos_lvt l=20n nfin=2 $ small input load on the 200 ohm reference line
Npi2 ref_buf ref_b vdd vdd pmos_lvt l=20n nfin=2 $ drives only the first RC section
Nni2 ref_buf ref_b vss vss nmos_lvt l=20n nfin=2 $ drives only the first RC section

* close delay on the falling edge of ref
Npc1 late1 ref_b vdd vdd pmos_lvt l=40n nfin=1 $ long L, sets the close delay
Nnc1 late1 ref_b vss vss nmos_lvt l=40n nfin=1 $ long L, sets the close delay
Npc2 late2 late1 vdd vdd pmos_lvt l=40n nfin=1 $ long L, sets the close delay
Nnc2 late2 late1 vss vss nmos_lvt l=40n nfin=1 $ long L, sets the close delay
Npc3 late3 late2 vdd vdd pmos_lvt l=40n nfin=1 $ long L, sets the close delay
Nnc3 late3 late2 vss vss nmos_lvt l=40n nfin=1 $ long L, sets the close delay
Npc4 late4 late3 vdd vdd pmos_lvt l=40n nfin=1 $ long L, sets the close delay
Nnc4 late4 late3 vss vss nmos_lvt l=40n nfin=1 $ long L, sets the close delay
Npc5 late5 late4 vdd vdd pmos_lvt l=40n nfin=1 $ long L, sets the close delay
Nnc5 late5 late4 vss vss nmos_lvt l=40n nfin=1 $ long L, sets the close delay
Npc6 late_b late5 vdd vdd pmos_lvt l=40n nfin=1 $ long L, sets the close delay
Nnc6 late_b late5 vss vss nmos_lvt l=40n nfin=1 $ long L, sets the close delay

* sample enable, en and not hold
* hold comes from a flop on the rising edge of ref, while phis is already open, so the sampler
* opens as phis falls and closes again from the falling edge of ref after hold falls.
Nenn enb en vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Nrunn1 run enb vss vss nmos_lvt l=20n nfin=1 $ NOR of enb and hold, static
Nrunn2 run hold vss vss nmos_lvt l=20n nfin=1 $ NOR of enb and hold, static
Nrunp1 run enb run_mid vdd pmos_lvt l=20n nfin=1 $ 2-high stack, only holds a static level
Nrunp2 run_mid hold vdd vdd pmos_lvt l=20n nfin=1 $ 2-high stack, only holds a static level

* sample gate, low while ref and its delayed copy are both low
Npg1 sample_b ref_b vdd vdd pmos_lvt l=20n nfin=2 $ rb falls first on ref rise, so this device opens the sampler
Npg2 sample_b late_b vdd vdd pmos_lvt l=20n nfin=1 $ parallel pull-up
Npg3 sample_b run vdd vdd pmos_lvt l=20n nfin=1 $ run=0 holds the sampler open
Nng1 sample_b ref_b sample_mid1 vss nmos_lvt l=20n nfin=3 $ 3-high stack
Nng2 sample_mid1 late_b sample_mid2 vss nmos_lvt l=20n nfin=3 $ 3-high stack
Nng3 sample_mid2 run vss vss nmos_lvt l=20n nfin=3 $ 3-high stack

* phis and phisb drivers
Nnst sample_b vdd sample_pass vss nmos_lvt l=20n nfin=1 $ pass gate matches the extra inverter of the phisb path
Npst sample_b vss sample_pass vdd pmos_lvt l=20n nfin=1 $ pass gate matches the extra inverter of the phisb path
Npo1 phis sample_pass vdd vdd pmos_lvt l=20n nfin=4 $ about 2 fF of sampler switches and dummies
Nno1 phis sample_pass vss vss nmos_lvt l=20n nfin=4 $ about 2 fF of sampler switches and dummies
Npb1 sample sample_b vdd vdd pmos_lvt l=20n nfin=2 $ first stage of the phisb path
Nnb1 sample sample_b vss vss nmos_lvt l=20n nfin=2 $ first stage of the phisb path
Npo2 phisb sample vdd vdd pmos_lvt l=20n nfin=4 $ about 2 fF of sampler switches and dummies
Nno2 phisb sample vss vss nmos_lvt l=20n nfin=4 $ about 2 fF of sampler switches and dummies

* reference delay, two buffered RC sections
* Half of each section's capacitance is a PMOS gate, whose capacitance rises at the fast corner
* and falls at the slow one. That offsets most of the spread of the passives and gates in the refd delay.
R1 ref_buf delay1 {36k*rscale} $ sets the section's delay with C1 and Npm1
C1 delay1 vss {6.5f*cscale} $ half of the section's capacitance, Npm1's gate the other half
Npm1 vdd delay1 vdd vdd pmos_slvt l=100n nfin=30 $ MOS capacitor, inverted while the node is below vdd/2
Npd1 edge1 delay1 vdd vdd pmos_lvt l=40n nfin=1 $ long L limits crowbar current on the slow RC edge
Nnd1 edge1 delay1 vss vss nmos_lvt l=40n nfin=1 $ long L limits crowbar current on the slow RC edge
Npd2 drive1 edge1 vdd vdd pmos_lvt l=20n nfin=2 $ low output resistance next to R2, so the RC sets the delay
Nnd2 drive1 edge1 vss vss nmos_lvt l=20n nfin=2 $ low output resistance next to R2, so the RC sets the delay
R2 drive1 delay2 {36k*rscale} $ as R1
C2 delay2 vss {6.5f*cscale} $ as C1
Npm2 vdd delay2 vdd vdd pmos_slvt l=100n nfin=30 $ MOS capacitor, inverted while the node is below vdd/2
Npd3 edge2 delay2 vdd vdd pmos_lvt l=40n nfin=1 $ long L limits crowbar current on the slow RC edge
Nnd3 edge2 delay2 vss vss nmos_lvt l=40n nfin=1 $ long L limits crowbar current on the slow RC edge
Npd4 drive2 edge2 vdd vdd pmos_lvt l=20n nfin=1 $ restores the edge before the NAND
Nnd4 drive2 edge2 vss vss nmos_lvt l=20n nfin=1 $ restores the edge before the NAND

* refd gate and driver
Npf1 refd_b drive2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum NAND with the enable
Npf2 refd_b en vdd vdd pmos_lvt l=20n nfin=1 $ en=0 holds refd low
Nnf1 refd_b drive2 refd_mid vss nmos_lvt l=20n nfin=2 $ stack of 2
Nnf2 refd_mid en vss vss nmos_lvt l=20n nfin=2 $ stack of 2
Npo3 refd refd_b vdd vdd pmos_lvt l=20n nfin=3 $ drives the PFD clock input
Nno3 refd refd_b vss vss nmos_lvt l=20n nfin=3 $ drives the PFD clock input

* wire load
Cw_ref_b ref_b vss {cwire}
Cw_enb enb vss {cwire}
Cw_run run vss {cwire}
Cw_run_mid run_mid vss {cwire}
Cw_ref_buf ref_buf vss {cwire}
Cw_late1 late1 vss {cwire}
Cw_late2 late2 vss {cwire}
Cw_late3 late3 vss {cwire}
Cw_late4 late4 vss {cwire}
Cw_late5 late5 vss {cwire}
Cw_late_b late_b vss {cwire}
Cw_sample_b sample_b vss {cwire}
Cw_sample_mid1 sample_mid1 vss {cwire}
Cw_sample_mid2 sample_mid2 vss {cwire}
Cw_sample_pass sample_pass vss {cwire}
Cw_sample sample vss {cwire}
Cw_phis phis vss {cwire}
Cw_phisb phisb vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_edge1 edge1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_edge2 edge2 vss {cwire}
Cw_drive1 drive1 vss {cwire}
Cw_drive2 drive2 vss {cwire}
Cw_refd_b refd_b vss {cwire}
Cw_refd_mid refd_mid vss {cwire}
Cw_refd refd vss {cwire}
.ends novl
