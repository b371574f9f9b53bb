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
Nftail1 ftail ibias sftail vss nmos_lvt l=40n nfin=1 $ unit of the 8 uA tail, four times the input
Nftail2 ftail ibias sftail vss nmos_lvt l=40n nfin=1 $ unit of the 8 uA tail, four times the input
Nftail3 ftail ibias sftail vss nmos_lvt l=40n nfin=1 $ unit of the 8 uA tail, four times the input
Nftail4 ftail ibias sftail vss nmos_lvt l=40n nfin=1 $ unit of the 8 uA tail, four times the input
Nftail5 ftail ibias sftail vss nmos_lvt l=40n nfin=1 $ unit of the 8 uA tail, four times the input
Nftail6 ftail ibias sftail vss nmos_lvt l=40n nfin=1 $ unit of the 8 uA tail, four times the input
Nftail7 ftail ibias sftail vss nmos_lvt l=40n nfin=1 $ unit of the 8 uA tail, four times the input
Nftail8 ftail ibias sftail vss nmos_lvt l=40n nfin=1 $ unit of the 8 uA tail, four times the input
Rftail sftail vss {6.25k*rscale} $ 50 mV at 8 uA

* follower pair, 64 unit devices a side
* Every device carries its own threshold offset, so the pair is split into units to average it.
Nfin1 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin2 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin3 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin4 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin5 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin6 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin7 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin8 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin9 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin10 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin11 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin12 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin13 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin14 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin15 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin16 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin17 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin18 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin19 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin20 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin21 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin22 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin23 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin24 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin25 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin26 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin27 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin28 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin29 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin30 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin31 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin32 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin33 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin34 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin35 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin36 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin37 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin38 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin39 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin40 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin41 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin42 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin43 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin44 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin45 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin46 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin47 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin48 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin49 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin50 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin51 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin52 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin53 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin54 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin55 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin56 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin57 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin58 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin59 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin60 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin61 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin62 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin63 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfin64 fdiode vctrl ftail vss nmos_lvt l=40n nfin=1 $ unit of the vctrl side
Nfout1 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout2 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout3 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout4 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout5 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout6 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout7 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout8 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout9 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout10 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout11 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout12 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout13 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout14 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout15 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout16 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout17 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout18 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout19 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout20 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout21 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout22 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout23 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout24 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout25 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout26 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout27 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout28 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout29 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout30 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout31 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout32 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout33 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout34 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout35 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout36 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout37 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout38 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout39 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout40 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout41 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout42 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout43 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout44 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout45 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout46 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout47 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout48 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout49 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout50 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout51 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout52 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout53 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout54 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout55 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout56 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout57 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout58 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout59 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout60 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout61 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout62 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout63 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side
Nfout64 vguard vguard ftail vss nmos_lvt l=40n nfin=1 $ unit of the vguard side

* follower mirror load, 16 unit devices a side on a shared source resistor
Nfld1 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld2 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld3 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld4 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld5 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld6 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld7 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld8 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld9 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld10 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld11 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld12 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld13 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld14 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld15 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nfld16 fdiode fdiode sdiode vdd pmos_lvt l=40n nfin=1 $ unit of the diode side
Nflo1 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo2 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo3 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo4 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo5 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo6 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo7 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo8 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo9 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo10 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo11 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo12 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo13 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo14 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo15 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Nflo16 vguard fdiode sout vdd pmos_lvt l=40n nfin=1 $ unit of the output side
Rfdiode vdd sdiode {25k*rscale} $ 0.1 V at 4 uA divides the load offset by about four
Rfout vdd sout {25k*rscale} $ matches Rfdiode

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
