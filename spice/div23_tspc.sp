* div23_tspc: first 2/3 cell of the divider, true single-phase clocked
.subckt div23_tspc clk modin p modout out rstb vdd vss

* reset and mode decode
Nrstp rst rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset is static, minimum size
Nrstn rst rstb vss vss nmos_lvt l=20n nfin=1 $ reset is static, minimum size
Nmip modinb modin vdd vdd pmos_lvt l=20n nfin=1 $ modin changes once per output cycle
Nmin modinb modin vss vss nmos_lvt l=20n nfin=1 $ modin changes once per output cycle
Nswpa swb modin vdd vdd pmos_lvt l=20n nfin=1 $ slow path, settles within 8 input periods
Nswpb swb p vdd vdd pmos_lvt l=20n nfin=1 $ slow path
Nswna swb modin swm vss nmos_lvt l=20n nfin=2 $ two in series
Nswnb swm p vss vss nmos_lvt l=20n nfin=2 $ two in series
Nswip sw swb vdd vdd pmos_lvt l=20n nfin=1 $ drives one gate pair
Nswin sw swb vss vss nmos_lvt l=20n nfin=1 $ drives one gate pair

* flip-flop A, next qa = not(qa or (qb and sw))
Na1 xa2 qa vdd vdd pmos_lvt l=20n nfin=4 $ three PMOS in series must pull xa up in half a period at 7 GHz, ss
Na2 xa1 qb xa2 vdd pmos_lvt l=20n nfin=4 $ series stack, sized as above
Na3 xa1 sw xa2 vdd pmos_lvt l=20n nfin=4 $ series stack, sized as above
Na4 xa clk xa1 vdd pmos_lvt l=20n nfin=4 $ clocked device next to xa, so stack charge cannot lift xa while clk is high
Na5 xa qa vss vss nmos_lvt l=20n nfin=2 $ single pull-down
Na6 xa sw xa3 vss nmos_lvt l=20n nfin=2 $ static sw next to xa, so a rising qb cannot share stray charge onto xa
Na7 xa3 qb vss vss nmos_lvt l=20n nfin=2 $ swallow branch, two in series
Na8 xa rst vss vss nmos_lvt l=20n nfin=3 $ overpowers the three-PMOS stack while reset holds
Na9 ya clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Na10 ya xa xa4 vss nmos_lvt l=20n nfin=3 $ evaluate path sets clock-to-output delay
Na11 xa4 clk vss vss nmos_lvt l=20n nfin=3 $ evaluate path
Na12 qa ya vdd vdd pmos_lvt l=20n nfin=3 $ output rise drives the loop and the buffer
Na13 qa clk xa5 vss nmos_lvt l=20n nfin=3 $ output fall, two in series
Na14 xa5 ya vss vss nmos_lvt l=20n nfin=3 $ output fall, two in series
Na15 qa rst vss vss nmos_lvt l=20n nfin=1 $ holds qa low with the clock stopped

* output buffer and inverted state
Nqip qab qa vdd vdd pmos_lvt l=20n nfin=2 $ light load on qa
Nqin qab qa vss vss nmos_lvt l=20n nfin=2 $ light load on qa
Nop out qab vdd vdd pmos_lvt l=20n nfin=4 $ drives the clock of the next cell
Non out qab vss vss nmos_lvt l=20n nfin=4 $ drives the clock of the next cell

* flip-flop B, next qb = qa
Nb1 xb1 qab vdd vdd pmos_lvt l=20n nfin=3 $ two PMOS in series within half a period
Nb2 xb clk xb1 vdd pmos_lvt l=20n nfin=3 $ clocked device next to xb
Nb3 xb qab vss vss nmos_lvt l=20n nfin=2 $ single pull-down
Nb4 xb rst vss vss nmos_lvt l=20n nfin=2 $ holds xb low in reset
Nb5 yb clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nb6 yb xb xb2 vss nmos_lvt l=20n nfin=2 $ evaluate path
Nb7 xb2 clk vss vss nmos_lvt l=20n nfin=2 $ evaluate path
Nb8 qb yb vdd vdd pmos_lvt l=20n nfin=2 $ qb loads two gates of stage A
Nb9 qb clk xb3 vss nmos_lvt l=20n nfin=2 $ two in series
Nb10 xb3 yb vss vss nmos_lvt l=20n nfin=2 $ two in series
Nb11 qb rst vss vss nmos_lvt l=20n nfin=1 $ holds qb low with the clock stopped

* flip-flop M, next modout = modin and qa
Nm1 xm1 modinb vdd vdd pmos_lvt l=20n nfin=2 $ not speed critical, settles over a whole period
Nm2 xm2 qab xm1 vdd pmos_lvt l=20n nfin=2 $ series stack
Nm3 xm clk xm2 vdd pmos_lvt l=20n nfin=2 $ clocked device next to xm
Nm4 xm modinb vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down
Nm5 xm qab vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down
Nm6 xm rst vss vss nmos_lvt l=20n nfin=1 $ holds xm low in reset
Nm7 ym clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nm8 ym xm xm3 vss nmos_lvt l=20n nfin=1 $ evaluate path
Nm9 xm3 clk vss vss nmos_lvt l=20n nfin=1 $ evaluate path
Nm10 modout ym vdd vdd pmos_lvt l=20n nfin=2 $ modout may leave the cell
Nm11 modout clk xm4 vss nmos_lvt l=20n nfin=2 $ two in series
Nm12 xm4 ym vss vss nmos_lvt l=20n nfin=2 $ two in series
Nm13 modout rst vss vss nmos_lvt l=20n nfin=1 $ holds modout low with the clock stopped

* wire load
Cw_rst rst vss {cwire}
Cw_modinb modinb vss {cwire}
Cw_swb swb vss {cwire}
Cw_swm swm vss {cwire}
Cw_sw sw vss {cwire}
Cw_xa1 xa1 vss {cwire}
Cw_xa2 xa2 vss {cwire}
Cw_xa3 xa3 vss {cwire}
Cw_xa4 xa4 vss {cwire}
Cw_xa5 xa5 vss {cwire}
Cw_xa xa vss {cwire}
Cw_ya ya vss {cwire}
Cw_qa qa vss {cwire}
Cw_qab qab vss {cwire}
Cw_out out vss {cwire}
Cw_xb1 xb1 vss {cwire}
Cw_xb2 xb2 vss {cwire}
Cw_xb3 xb3 vss {cwire}
Cw_xb xb vss {cwire}
Cw_yb yb vss {cwire}
Cw_qb qb vss {cwire}
Cw_xm1 xm1 vss {cwire}
Cw_xm2 xm2 vss {cwire}
Cw_xm3 xm3 vss {cwire}
Cw_xm4 xm4 vss {cwire}
Cw_xm xm vss {cwire}
Cw_ym ym vss {cwire}
Cw_modout modout vss {cwire}
.ends div23_tspc
