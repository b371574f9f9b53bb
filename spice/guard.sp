* guard: standby follower of vctrl and the preset driver
.subckt guard vctrl vpre hold preset en ibias vguard vpdrv vdd vss

* enables
* hold needs no gate here, because the follower runs whenever en is high. The preset switch's
* middle sits on vguard in normal operation too, so vguard must follow vctrl at all times.
Nenn enb en vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Nandn1 drvb preset andstack vss nmos_lvt l=20n nfin=1 $ NAND of preset and en, minimum size
Nandn2 andstack en vss vss nmos_lvt l=20n nfin=1 $ NAND of preset and en, minimum size
Nandp1 drvb preset vdd vdd pmos_lvt l=20n nfin=1 $ NAND of preset and en, minimum size
Nandp2 drvb en vdd vdd pmos_lvt l=20n nfin=1 $ NAND of preset and en, minimum size
Ndrvn drv drvb vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Ndrvp drv drvb vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size

* bias input
Nbias1 ibias ibias sbias vss nmos_lvt l=40n nfin=1 $ unit, takes half the 2 uA from bias
Nbias2 ibias ibias sbias vss nmos_lvt l=40n nfin=1 $ unit, takes half the 2 uA from bias
* Every mirror from ibias drops 50 mV on a source resistor, so a threshold offset moves its
* current by less than half as much, and I*R stays fixed over rscale.
Rbias sbias vss {25k*rscale} $ 50 mV at 2 uA
Nbiasoff ibias enb vss vss nmos_lvt l=20n nfin=1 $ parks every mirror off when disabled

* follower tail
Nftail ftail ibias sftail vss nmos_lvt l=40n nfin=1 m=4 $ 4 uA, 2 uA a side
Rftail sftail vss {12.5k*rscale} $ 50 mV at 4 uA

* follower input pair
* vctrl drives the side that feeds the output stage, because that stage inverts.
Nfin fstage vctrl ftail vss nmos_lvt l=40n nfin=1 m=512 $ vctrl side, offset averaged over 512 units
Nffb fdiode vguard ftail vss nmos_lvt l=40n nfin=1 m=512 $ feedback side, as Nfin

* follower mirror
* Long rvt units keep the diode's source-gate voltage near 0.15 V at 125 C. Short lvt units at
* this current sit within two thermal voltages of their drain there and mirror poorly.
Nfld fdiode fdiode sdiode vdd pmos_rvt l=160n nfin=1 m=256 $ diode side, offset averaged over 256 units
Nflo fstage fdiode sout vdd pmos_rvt l=160n nfin=1 m=256 $ output side, as Nfld
Rfdiode vdd sdiode {25k*rscale} $ 50 mV at 2 uA, cuts the mirror's share of the offset to a third
Rfout vdd sout {25k*rscale} $ matches Rfdiode

* follower output stage
* Nfdrv runs at the mirror's current density over the same 50 mV, so fstage rests where fdiode does
* at any vctrl and the mirror's two drains match. A single stage would leave vguard on the mirror's
* output, moving with vctrl, and that drain mismatch alone gives up to 2.5 mV at the window edges.
Nfdrv vguard fstage sdrv vdd pmos_rvt l=160n nfin=2 m=512 $ 8 uA at the density of Nfld
Rfdrv vdd sdrv {6.25k*rscale} $ 50 mV at 8 uA, as Rfdiode
Nfsink vguard ibias sfsink vss nmos_lvt l=40n nfin=1 m=8 $ 8 uA, pulls Cs and the parked driver down at about 3 V/us
Rfsink sfsink vss {6.25k*rscale} $ 50 mV at 8 uA
Nfoff fstage en vdd vdd pmos_lvt l=40n nfin=1 $ turns Nfdrv off when disabled, long against leakage

* follower compensation
* Cs and the parked driver's 1 pF reach vguard through switches, so the load changes tenfold
* between normal operation and standby. The phase margin stays at 75 degrees or more with either
* load at every corner.
Cfmiller vguard fzero {1p*cscale} $ unity gain near 8 MHz at tt and 4 MHz at ss_hot
Rfzero fzero fstage {20k*rscale} $ about twice 1/gm of Nfdrv, moves the zero into the left half-plane
Cguard vguard vss {100f*cscale} $ takes the switches' charge at each edge

* preset driver bias while preset is high
Ndtail dtail ibias dfoot vss nmos_lvt l=40n nfin=10 $ 10 uA for the first stage
Ndfoot dfoot drv sdtail vss nmos_lvt l=20n nfin=4 $ wide so the switch costs little headroom
Rdtail sdtail vss {5k*rscale} $ 50 mV at 10 uA
Ndsink vpdrv ibias sfoot vss nmos_lvt l=40n nfin=150 $ 150 uA, slews C1 down through R1 at 80 mV
Nsfoot sfoot drv ssink vss nmos_lvt l=20n nfin=64 $ wide so the switch costs little headroom
Rsink ssink vss {333*rscale} $ 50 mV at 150 uA

* preset driver first stage
* The minus input is vctrl, not vpdrv, so the preset switch sits inside the loop and C1 charges
* through R1 alone.
Ndminus ddiode vctrl dtail vss nmos_slvt l=40n nfin=8 $ weak inversion for gm, slvt for headroom at vlo at ss
Ndplus dstage vpre dtail vss nmos_slvt l=40n nfin=8 $ pairs with Ndminus
Ndload ddiode ddiode mhead vdd pmos_slvt l=40n nfin=2 $ 2.5 uA a fin as in Ndout, slvt leaves the pair its drain voltage at vhi at ss
Ndmirror dstage ddiode mhead vdd pmos_slvt l=40n nfin=2 $ as Ndload, so dstage sits where ddiode does
Ndoff dstage drv vdd vdd pmos_lvt l=20n nfin=1 $ parks the output off
Nmhead mhead drvb vdd vdd pmos_lvt l=20n nfin=2 $ the density of Ndhead, so dstage still sits where ddiode does

* preset driver output stage
Ndout vpdrv dstage dhead vdd pmos_slvt l=40n nfin=60 $ 150 uA at 2.5 uA a fin, sources several times that
* The header stacks a second off device under Ndout while idle. Without it the slvt output
* leaks into vguard through the park switch when hot, and the follower's offset grows.
Ndhead dhead drvb vdd vdd pmos_lvt l=20n nfin=32 $ wide, drops about 15 mV at 150 uA
Ccomp vpdrv czero {1p*cscale} $ Miller compensation
Rzero czero dstage {1k*rscale} $ moves the right-half-plane zero left

* idle vpdrv parked on vguard
* With the driver off, this keeps vpdrv from floating and leaves the preset switch's outer half
* with no voltage across it.
Nparkn vpdrv drvb vguard vss nmos_lvt l=20n nfin=1 $ only holds a node, minimum size
Nparkp vpdrv drv vguard vdd pmos_lvt l=20n nfin=1 $ only holds a node, minimum size

* wire load
Cw_enb enb vss {cwire}
Cw_drvb drvb vss {cwire}
Cw_drv drv vss {cwire}
Cw_andstack andstack vss {cwire}
Cw_ftail ftail vss {cwire}
Cw_sbias sbias vss {cwire}
Cw_sftail sftail vss {cwire}
Cw_sdtail sdtail vss {cwire}
Cw_ssink ssink vss {cwire}
Cw_fdiode fdiode vss {cwire}
Cw_fstage fstage vss {cwire}
Cw_fzero fzero vss {cwire}
Cw_sdrv sdrv vss {cwire}
Cw_sfsink sfsink vss {cwire}
Cw_sdiode sdiode vss {cwire}
Cw_sout sout vss {cwire}
Cw_dtail dtail vss {cwire}
Cw_dfoot dfoot vss {cwire}
Cw_ddiode ddiode vss {cwire}
Cw_dstage dstage vss {cwire}
Cw_sfoot sfoot vss {cwire}
Cw_czero czero vss {cwire}
Cw_dhead dhead vss {cwire}
Cw_mhead mhead vss {cwire}
Cw_vguard vguard vss {cwire}
Cw_vpdrv vpdrv vss {cwire}
.ends guard
