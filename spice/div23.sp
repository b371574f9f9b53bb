* div23: dynamic 2/3 cell for the three slower stages of the divider
.subckt div23 clk modin p modout out rst_hi rstb_hi rst_lo rstb_lo vdd vss

* swallow enable, swb = not(modout and p)
* modout stands in for a stored qb. modin only moves in the period after qa rises, so the registered
* modin and qa equals qb and modin through the next period and a third flip-flop is not needed.
Nswp1 swb modout vdd vdd pmos_lvt l=20n nfin=1 $ has a whole cell period to settle, minimum size
Nswp2 swb p vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Nswn1 swb modout sws vss nmos_lvt l=20n nfin=1 $ two in series, still well inside a 286 ps period
Nswn2 sws p vss vss nmos_lvt l=20n nfin=1 $ two in series

* flip-flop a, holds qab, next qab = qa or (modout and p)
* ya and ym float high through a clk high phase and leak low at FF 125 C. The divider still counts
* with a 3 GHz input there, but a lone cell clocked with a 5 ns high phase fails.
Na1 pa qab vdd vdd pmos_lvt l=20n nfin=1 $ two PMOS in series within half of a 3.5 GHz period
Na2 pa swb vdd vdd pmos_lvt l=20n nfin=1 $ parallel branch of the same stack
Na3 xa clk pa vdd pmos_lvt l=20n nfin=1 $ clocked device next to xa, so stack charge cannot lift xa while clk is high
Na4 xa qab na vss nmos_lvt l=20n nfin=1 $ two in series
Na5 na swb vss vss nmos_lvt l=20n nfin=1 $ two in series
Na6 ya clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge within half a period
Na7 ya xa foot vss nmos_lvt l=20n nfin=1 $ evaluate, foot shared with flip-flop m
Na8 qab ya vdd vdd pmos_lvt l=20n nfin=2 $ drives the out inverter
Na9 qab clk ka vss nmos_lvt l=20n nfin=2 $ clocked device next to qab, two in series
Na10 ka ya vss vss nmos_lvt l=20n nfin=2 $ two in series

* flip-flop m, holds modoutb, next modoutb = not(modin and qa)
Nm1 pm modin vdd vdd pmos_lvt l=20n nfin=1 $ settles over a whole period
Nm2 pm out vdd vdd pmos_lvt l=20n nfin=1 $ parallel branch
Nm3 xm clk pm vdd pmos_lvt l=20n nfin=1 $ clocked device next to xm
Nm4 xm out nm vss nmos_lvt l=20n nfin=1 $ two in series
Nm5 nm modin vss vss nmos_lvt l=20n nfin=1 $ two in series
Nm6 ym clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge within half a period
Nm7 ym xm foot vss nmos_lvt l=20n nfin=1 $ evaluate, foot shared with flip-flop a
Nm8 modoutb ym vdd vdd pmos_lvt l=20n nfin=1 $ light load, one inverter
Nm9 modoutb clk km vss nmos_lvt l=20n nfin=1 $ clocked device next to modoutb
Nm10 km ym vss vss nmos_lvt l=20n nfin=1 $ two in series

* shared evaluate foot
Nft foot clk vss vss nmos_lvt l=20n nfin=2 $ two fins, it may sink both precharged nodes at once

* reset
* The parent straps each cell to one of two reset states through the _hi or the _lo pair and ties
* the other pair off. hi holds qa = 1 and modout = 0, lo holds qa = 0 and modout = 1. Each state is
* held statically with clk at either level, because the cell before may hold this clk high through
* a whole standby. The devices on xa, ya, xm and ym go to the clocked foot, so they act only while
* clk is high and never fight the precharge or the xa and xm pull-ups. Every reset device only holds
* a static level, so one fin of regular VT does, and it keeps leakage off the dynamic nodes.
Nh1 qab rst_hi vss vss nmos_rvt l=20n nfin=1 $ static hold of qab low with clk low, one fin
Nh2 ya rstb_hi vdd vdd pmos_rvt l=20n nfin=1 $ static hold of ya high with clk high, so qab stays low
Nh3 xa rst_hi foot vss nmos_rvt l=20n nfin=1 $ static hold of xa low with clk high, one fin
Nh4 modoutb rstb_hi vdd vdd pmos_rvt l=20n nfin=1 $ static hold of modoutb high with clk low, one fin
Nh5 ym rst_hi foot vss nmos_rvt l=20n nfin=1 $ holds ym low with clk high, where modin and out would set modout
Nl1 qab rstb_lo vdd vdd pmos_rvt l=20n nfin=1 $ static hold of qab high with clk low, one fin
Nl2 ya rst_lo foot vss nmos_rvt l=20n nfin=1 $ static hold of ya low with clk high, so qab stays high
Nl3 modoutb rst_lo vss vss nmos_rvt l=20n nfin=1 $ static hold of modoutb low with clk low, one fin
Nl4 ym rstb_lo vdd vdd pmos_rvt l=20n nfin=1 $ static hold of ym high with clk high, so modoutb stays low
Nl5 xm rst_lo foot vss nmos_rvt l=20n nfin=1 $ static hold of xm low with clk high, one fin

* outputs
Nop out qab vdd vdd pmos_lvt l=20n nfin=3 $ drives the next cell's clock
Non out qab vss vss nmos_lvt l=20n nfin=3 $ drives the next cell's clock
Nmp modout modoutb vdd vdd pmos_lvt l=20n nfin=1 $ drives modin of the cell before and swb
Nmn modout modoutb vss vss nmos_lvt l=20n nfin=1 $ drives modin of the cell before and swb

* wire load
Cw_swb swb vss {cwire}
Cw_sws sws vss {cwire}
Cw_pa pa vss {cwire}
Cw_xa xa vss {cwire}
Cw_na na vss {cwire}
Cw_ya ya vss {cwire}
Cw_qab qab vss {cwire}
Cw_ka ka vss {cwire}
Cw_pm pm vss {cwire}
Cw_xm xm vss {cwire}
Cw_nm nm vss {cwire}
Cw_ym ym vss {cwire}
Cw_modoutb modoutb vss {cwire}
Cw_km km vss {cwire}
Cw_foot foot vss {cwire}
Cw_out out vss {cwire}
Cw_modout modout vss {cwire}
.ends div23
