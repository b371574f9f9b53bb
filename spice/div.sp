* div: four-cell 2/3 divider, modulus 16 + 8*p3 + 4*p2 + 2*p1 + p0
.subckt div clk p0 p1 p2 p3 rstb out vdd vss

* chain
* Reset holds qa = 0, 1, 1, 0 and modout = 0, 0, 0, 1 in cells 0 to 3, the state one input edge
* after an output edge in normal counting. The first output edge then comes on input edge N - 1
* after the release for every p, and cell 0 keeps its own reset.
X0 clk mod1 p0 mod0 out0 rstb0 vdd vss div23_tspc
X1 out0 mod2 p1 mod1 out1 rst rstb vss vdd vdd vss div23
X2 out1 mod3 p2 mod2 out2 rst rstb vss vdd vdd vss div23
X3 out2 vdd p3 mod3 out3 vss vdd rst rstb vdd vss div23

* late release of the first cell
* The first cell leaves reset two gate delays after the others, so the static cells are free before the first out0 edge.
Nr1p rst rstb vdd vdd pmos_lvt l=20n nfin=2 $ also drives nine reset gates in cells 1 to 3
Nr1n rst rstb vss vss nmos_lvt l=20n nfin=2 $ also drives nine reset gates in cells 1 to 3
Nr2p rstb0 rst vdd vdd pmos_lvt l=20n nfin=1 $ delay only
Nr2n rstb0 rst vss vss nmos_lvt l=20n nfin=1 $ delay only

* output
* out rises when the last cell's state a falls, eight input periods before any cell reads its p bit.
Nop out out3 vdd vdd pmos_lvt l=20n nfin=4 $ sharp rising edge into the PFD and the modulator clock
Non out out3 vss vss nmos_lvt l=20n nfin=4 $ matched to the pull-up

* wire load
Cw_mod0 mod0 vss {cwire}
Cw_mod1 mod1 vss {cwire}
Cw_mod2 mod2 vss {cwire}
Cw_mod3 mod3 vss {cwire}
Cw_out0 out0 vss {cwire}
Cw_out1 out1 vss {cwire}
Cw_out2 out2 vss {cwire}
Cw_out3 out3 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rstb0 rstb0 vss {cwire}
Cw_out out vss {cwire}
.ends div
