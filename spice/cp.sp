* cp: cascoded, replica-matched charge pump with a 3-bit current code

.subckt cp up upb dn dnb icp0 icp1 icp2 ibias out vdd vss

* code inverters
Ninv0 icpb0 icp0 vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Npinv0 icpb0 icp0 vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Ninv1 icpb1 icp1 vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Npinv1 icpb1 icp1 vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Ninv2 icpb2 icp2 vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Npinv2 icpb2 icp2 vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size

* reference and cascode bias
* The resistor sets the cascode gate one I*R above the mirror gate. ibias scales as 1/R, so
* the sources keep about 0.1 V of drain voltage at every rscale.
Rcas ibias vbn {10k*rscale} $ 0.1 V at 10 uA, the drain voltage of every source
Ncasref vbn ibias xref vss nmos_slvt l=40n nfin=7 $ 1.43 uA/fin, same density as the output cascode at code 3
Nref xref vbn vss vss nmos_slvt l=40n nfin=7 $ 7 units for 10 uA so that 60/7 uA steps are whole fins

* segment gate selection, NMOS side
Nsel0 nseg0 icp0 vbn vss nmos_lvt l=20n nfin=1 $ passes a ~0.2 V gate, static
Noff0 nseg0 icpb0 vss vss nmos_lvt l=20n nfin=1 $ parks the segment off
Nsel1 nseg1 icp1 vbn vss nmos_lvt l=20n nfin=1 $ passes a ~0.2 V gate, static
Noff1 nseg1 icpb1 vss vss nmos_lvt l=20n nfin=1 $ parks the segment off
Nsel2 nseg2 icp2 vbn vss nmos_lvt l=20n nfin=1 $ passes a ~0.2 V gate, static
Noff2 nseg2 icpb2 vss vss nmos_lvt l=20n nfin=1 $ parks the segment off

* segment gate selection, PMOS side
Npsel0 pseg0 icpb0 vbp vdd pmos_lvt l=20n nfin=1 $ transmission gate for a mid-rail gate
Nselp0 pseg0 icp0 vbp vss nmos_lvt l=20n nfin=1 $ transmission gate for a mid-rail gate
Npoff0 pseg0 icp0 vdd vdd pmos_lvt l=20n nfin=1 $ parks the segment off
Npsel1 pseg1 icpb1 vbp vdd pmos_lvt l=20n nfin=1 $ transmission gate for a mid-rail gate
Nselp1 pseg1 icp1 vbp vss nmos_lvt l=20n nfin=1 $ transmission gate for a mid-rail gate
Npoff1 pseg1 icp1 vdd vdd pmos_lvt l=20n nfin=1 $ parks the segment off
Npsel2 pseg2 icpb2 vbp vdd pmos_lvt l=20n nfin=1 $ transmission gate for a mid-rail gate
Nselp2 pseg2 icp2 vbp vss nmos_lvt l=20n nfin=1 $ transmission gate for a mid-rail gate
Npoff2 pseg2 icp2 vdd vdd pmos_lvt l=20n nfin=1 $ parks the segment off

* main down sources, cascode and steering
Nsrc nmid vbn vss vss nmos_slvt l=40n nfin=14 $ 20 uA base, twice the reference
Nsrc0 nmid nseg0 vss vss nmos_slvt l=40n nfin=6 $ 8.57 uA step
Nsrc1 nmid nseg1 vss vss nmos_slvt l=40n nfin=12 $ 17.1 uA step
Nsrc2 nmid nseg2 vss vss nmos_slvt l=40n nfin=24 $ 34.3 uA step
Ncas nbot ibias nmid vss nmos_slvt l=40n nfin=32 $ reference density at code 3
Ndn out dn nbot vss nmos_lvt l=20n nfin=24 $ lvt for low off leakage, ~50 mV drop at 80 uA
Ndnd dummy dnb nbot vss nmos_lvt l=20n nfin=24 $ matches Ndn

* main up sources and steering
* We leave the PMOS side without a cascode because it has only 0.185 V at 0.665 V supply and
* 0.48 V out. The replica loop holds the matching instead.
Npsrc ptop vbp vdd vdd pmos_slvt l=40n nfin=14 $ mirrors the NMOS base
Npsrc0 ptop pseg0 vdd vdd pmos_slvt l=40n nfin=6 $ mirrors the NMOS step
Npsrc1 ptop pseg1 vdd vdd pmos_slvt l=40n nfin=12 $ mirrors the NMOS step
Npsrc2 ptop pseg2 vdd vdd pmos_slvt l=40n nfin=24 $ mirrors the NMOS step
Npup out upb ptop vdd pmos_lvt l=20n nfin=24 $ lvt for low off leakage, ~50 mV drop at 80 uA
Npupd dummy up ptop vdd pmos_lvt l=20n nfin=24 $ matches Npup

* half-size replica with both switches on
Nprsrc rtop vbp vdd vdd pmos_slvt l=40n nfin=7 $ half of Npsrc
Nprsrc0 rtop pseg0 vdd vdd pmos_slvt l=40n nfin=3 $ half of Npsrc0
Nprsrc1 rtop pseg1 vdd vdd pmos_slvt l=40n nfin=6 $ half of Npsrc1
Nprsrc2 rtop pseg2 vdd vdd pmos_slvt l=40n nfin=12 $ half of Npsrc2
Nprsw replica vss rtop vdd pmos_lvt l=20n nfin=12 $ half of Npup, always on
Nrsw replica vdd rbot vss nmos_lvt l=20n nfin=12 $ half of Ndn, always on
Nrcas rbot ibias rmid vss nmos_slvt l=40n nfin=16 $ half of Ncas
Nrsrc rmid vbn vss vss nmos_slvt l=40n nfin=7 $ half of Nsrc
Nrsrc0 rmid nseg0 vss vss nmos_slvt l=40n nfin=3 $ half of Nsrc0
Nrsrc1 rmid nseg1 vss vss nmos_slvt l=40n nfin=6 $ half of Nsrc1
Nrsrc2 rmid nseg2 vss vss nmos_slvt l=40n nfin=12 $ half of Nsrc2

* matching amplifier, replica held at out
Nmtail mtail vbn vss vss nmos_slvt l=40n nfin=3 $ ~4 uA tail
Nmplus mdiode replica mtail vss nmos_slvt l=40n nfin=4 $ slvt so that 0.28 V common mode still biases the tail
Nmminus vbp out mtail vss nmos_slvt l=40n nfin=4 $ pairs with Nmplus
Npmdiode mdiode mdiode vdd vdd pmos_slvt l=40n nfin=2 $ mirror load
Npmout vbp mdiode vdd vdd pmos_slvt l=40n nfin=2 $ mirror load
* The Miller capacitor across the replica PMOS splits the poles of vbp and the replica node,
* both of which are high-impedance.
Cmiller vbp mzero {0.5p*cscale} $ the replica settles a 10 mV step in about 20 ns
Rzero mzero replica {3k*rscale} $ a few times 1/gm of the replica, moves the right-half-plane zero left

* dummy-node buffer
Nbtail btail vbn vss vss nmos_slvt l=40n nfin=6 $ ~8.6 uA tail sets the slew of the dummy node
Nbplus bdiode out btail vss nmos_slvt l=40n nfin=8 $ slvt for the low end of the output range
Nbminus dummy dummy btail vss nmos_slvt l=40n nfin=8 $ unity feedback
Npbdiode bdiode bdiode vdd vdd pmos_slvt l=40n nfin=4 $ mirror load
Npbout dummy bdiode vdd vdd pmos_slvt l=40n nfin=4 $ mirror load
Cdummy dummy vss {0.3p*cscale} $ holds the dummy node through a 100 ps imbalance

* wire load
Cw_icpb0 icpb0 vss {cwire}
Cw_icpb1 icpb1 vss {cwire}
Cw_icpb2 icpb2 vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_xref xref vss {cwire}
Cw_nseg0 nseg0 vss {cwire}
Cw_nseg1 nseg1 vss {cwire}
Cw_nseg2 nseg2 vss {cwire}
Cw_pseg0 pseg0 vss {cwire}
Cw_pseg1 pseg1 vss {cwire}
Cw_pseg2 pseg2 vss {cwire}
Cw_nmid nmid vss {cwire}
Cw_nbot nbot vss {cwire}
Cw_ptop ptop vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_out out vss {cwire}
Cw_rtop rtop vss {cwire}
Cw_replica replica vss {cwire}
Cw_rbot rbot vss {cwire}
Cw_rmid rmid vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_mtail mtail vss {cwire}
Cw_mdiode mdiode vss {cwire}
Cw_mzero mzero vss {cwire}
Cw_btail btail vss {cwire}
Cw_bdiode bdiode vss {cwire}

.ends cp
