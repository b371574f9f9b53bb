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
Nftail ftail ibias sftail vss nmos_lvt l=40n nfin=1 m=8 $ 8 uA tail, four times the input
Rftail sftail vss {6.25k*rscale} $ 50 mV at 8 uA

* follower pair, 64 units a side
* Each side is 64 parallel units, so its threshold offset is the mean of 64 draws.
Nfin fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 m=64 $ vctrl side, offset averaged over 64 units
Nfout vguard vguard ftail vss nmos_lvt l=40n nfin=1 m=64 $ vguard side, as Nfin

* follower mirror load, 16 units a side on a shared source resistor
Nfld fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 m=16 $ diode side, offset averaged over 16 units
Nflo vguard fdiode sout vdd pmos_lvt l=40n nfin=1 m=16 $ output side, as Nfld
Rfdiode vdd sdiode {25k*rscale} $ 0.1 V at 4 uA divides the load offset by about four
Rfout vdd sout {25k*rscale} $ matches Rfdiode

* follower compensation
* Without it vguard carries only wire and junction charge, the mirror's pole near 1 GHz sits close
* to the output pole, and the follower rings at every sampler edge.
Cguard vguard vss {100f*cscale} $ output pole near 0.2 GHz, well under the mirror's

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
