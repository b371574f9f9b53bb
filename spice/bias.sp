* bias: resistor-defined reference current, start-up, and window/preset ladder

.subckt bias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd vss

* enable inverter
Nenn enb en vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size

* ladder
* The ladder stays on with en low, so the window and preset levels are always valid.
Rtop vdd vhi {280k*rscale} $ 700 kohm in all, about 1 uA
Rhigh vhi vmid {39.9k*rscale} $ 0.057 of the ladder
Rlow vmid vlo {39.9k*rscale} $ 0.057 of the ladder
Rbottom vlo vss {340.2k*rscale} $ 0.486 of the ladder

* preset select decode, 01 vlo, 10 vhi, 00 and 11 the middle tap
Nsel0n sel0b sel0 vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nsel0p sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Nsel1n sel1b sel1 vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nsel1p sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Nlon1 golo sel0b vss vss nmos_lvt l=20n nfin=1 $ NOR of sel0b and sel1, minimum size
Nlon2 golo sel1 vss vss nmos_lvt l=20n nfin=1 $ NOR of sel0b and sel1, minimum size
Nlop1 lostack sel0b vdd vdd pmos_lvt l=20n nfin=1 $ NOR of sel0b and sel1, minimum size
Nlop2 golo sel1 lostack vdd pmos_lvt l=20n nfin=1 $ NOR of sel0b and sel1, minimum size
Nhin1 gohi sel0 vss vss nmos_lvt l=20n nfin=1 $ NOR of sel0 and sel1b, minimum size
Nhin2 gohi sel1b vss vss nmos_lvt l=20n nfin=1 $ NOR of sel0 and sel1b, minimum size
Nhip1 histack sel0 vdd vdd pmos_lvt l=20n nfin=1 $ NOR of sel0 and sel1b, minimum size
Nhip2 gohi sel1b histack vdd pmos_lvt l=20n nfin=1 $ NOR of sel0 and sel1b, minimum size
Nmin1 gomid golo vss vss nmos_lvt l=20n nfin=1 $ NOR of golo and gohi, minimum size
Nmin2 gomid gohi vss vss nmos_lvt l=20n nfin=1 $ NOR of golo and gohi, minimum size
Nmip1 midstack golo vdd vdd pmos_lvt l=20n nfin=1 $ NOR of golo and gohi, minimum size
Nmip2 gomid gohi midstack vdd pmos_lvt l=20n nfin=1 $ NOR of golo and gohi, minimum size
Nlobn golob golo vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nlobp golob golo vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Nhibn gohib gohi vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nhibp gohib gohi vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Nmibn gomidb gomid vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nmibp gomidb gomid vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size

* stack parks
* While a NOR's top input is high its stack node sits between two off devices, so an NMOS on
* that input parks it on the output, which is low then.
Nlopark lostack sel0b golo vss nmos_lvt l=20n nfin=1 $ only holds a node, minimum size
Nhipark histack sel0 gohi vss nmos_lvt l=20n nfin=1 $ only holds a node, minimum size
Nmipark midstack golo gomid vss nmos_lvt l=20n nfin=1 $ only holds a node, minimum size

* preset select switches
* vpre drives only a gate, so one fin at twice minimum length is enough. The off gates see at
* most the 80 mV between vlo and vhi, and their leakage through the 174 kOhm tap is microvolts.
Nlon vlo golo vpre vss nmos_lvt l=40n nfin=1 $ gate load only, long for leakage
Nlop vlo golob vpre vdd pmos_lvt l=40n nfin=1 $ gate load only, long for leakage
Nhin vhi gohi vpre vss nmos_lvt l=40n nfin=1 $ gate load only, long for leakage
Nhip vhi gohib vpre vdd pmos_lvt l=40n nfin=1 $ gate load only, long for leakage
Nmin vmid gomid vpre vss nmos_lvt l=40n nfin=1 $ gate load only, long for leakage
Nmip vmid gomidb vpre vdd pmos_lvt l=40n nfin=1 $ gate load only, long for leakage

* reference current
* The amplifier holds xref at vlo, so the current is 0.486*vdd/Rref and follows 1/R.
Nref xref pgate sref vdd pmos_slvt l=40n nfin=5 $ 2 uA/fin, same density as every output
Rdref vdd sref {13.6k*rscale} $ 0.136 V of degeneration at 10 uA
Rref xref vss {34.02k*rscale} $ 10 uA at 0.7 V

* amplifier with a self-biased tail
Nplus odiode xref otail vss nmos_slvt l=40n nfin=2 $ slvt keeps the tail out of triode at 0.32 V input
Nminus pgate vlo otail vss nmos_slvt l=40n nfin=2 $ pairs with Nplus
Nodiode odiode odiode sdiode vdd pmos_slvt l=40n nfin=1 $ mirror load, 1 uA per side
Rddiode vdd sdiode {136k*rscale} $ degeneration, as for the outputs
Noload pgate odiode sload vdd pmos_slvt l=40n nfin=1 $ mirror load
Rdload vdd sload {136k*rscale} $ degeneration, as for the outputs
Ntailsrc ntail pgate stail vdd pmos_slvt l=40n nfin=1 $ 2 uA copy feeds the tail
Rdtail vdd stail {68k*rscale} $ degeneration, as for the outputs
Ntaildiode ntail ntail vss vss nmos_lvt l=40n nfin=1 $ diode for the tail mirror
Ntail otail ntail vss vss nmos_lvt l=40n nfin=1 $ 2 uA tail
* We return the compensation capacitor to vdd rather than vss so that pgate follows the rail.
Ccomp pgate vdd {1p*cscale} $ dominant pole, a rail step settles in under 100 ns without overshoot

* start-up
* With no current, kick rises through Rstart and Ninject pulls pgate down. Once the tail
* mirror carries current, Nsense sinks about 2 uA against 0.3 uA and kick falls to ground.
Nstartsw kicktop enb vdd vdd pmos_lvt l=20n nfin=1 $ cuts the start-up leg when disabled
Rstart kicktop kick {2meg*rscale} $ about 0.3 uA, a sixth of what Nsense sinks
Nsense kick ntail vss vss nmos_lvt l=40n nfin=1 $ mirror of the tail diode, so it always wins
Ninject pgate kick vss vss nmos_lvt l=20n nfin=1 $ one fin is enough to pull pgate down
Nkickoff kick enb vss vss nmos_lvt l=20n nfin=1 $ holds kick low when disabled

* disable
Npgateoff pgate en vdd vdd pmos_lvt l=20n nfin=2 $ parks every mirror off
Ntailoff ntail enb vss vss nmos_lvt l=20n nfin=1 $ parks the tail off

* outputs, sourced into diode loads
* Every PMOS of the mirror drops 0.136 V on a source resistor. This roughly halves the current
* error from a 15 mV threshold offset, and I*R stays fixed over rscale.
Nocp ibias_cp pgate scp vdd pmos_slvt l=40n nfin=5 $ 10 uA
Rdcp vdd scp {13.6k*rscale} $ degeneration
Noreg ibias_reg pgate sreg vdd pmos_slvt l=40n nfin=5 $ 10 uA
Rdreg vdd sreg {13.6k*rscale} $ degeneration
Nocmp ibias_cmp pgate scmp vdd pmos_slvt l=40n nfin=1 $ 2 uA
Rdcmp vdd scmp {68k*rscale} $ degeneration
Noguard ibias_guard pgate sguard vdd pmos_slvt l=40n nfin=1 $ 2 uA
Rdguard vdd sguard {68k*rscale} $ degeneration

* wire load
Cw_enb enb vss {cwire}
Cw_vhi vhi vss {cwire}
Cw_vpre vpre vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_sel0b sel0b vss {cwire}
Cw_sel1b sel1b vss {cwire}
Cw_golo golo vss {cwire}
Cw_gohi gohi vss {cwire}
Cw_gomid gomid vss {cwire}
Cw_golob golob vss {cwire}
Cw_gohib gohib vss {cwire}
Cw_gomidb gomidb vss {cwire}
Cw_lostack lostack vss {cwire}
Cw_histack histack vss {cwire}
Cw_midstack midstack vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_xref xref vss {cwire}
Cw_pgate pgate vss {cwire}
Cw_odiode odiode vss {cwire}
Cw_otail otail vss {cwire}
Cw_ntail ntail vss {cwire}
Cw_kicktop kicktop vss {cwire}
Cw_kick kick vss {cwire}
Cw_sref sref vss {cwire}
Cw_sdiode sdiode vss {cwire}
Cw_sload sload vss {cwire}
Cw_stail stail vss {cwire}
Cw_scp scp vss {cwire}
Cw_sreg sreg vss {cwire}
Cw_scmp scmp vss {cwire}
Cw_sguard sguard vss {cwire}
Cw_ibias_cp ibias_cp vss {cwire}
Cw_ibias_reg ibias_reg vss {cwire}
Cw_ibias_cmp ibias_cmp vss {cwire}
Cw_ibias_guard ibias_guard vss {cwire}

.ends bias
