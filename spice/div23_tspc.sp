* div23_tspc: first 2/3 cell of the divider, true single-phase clocked
.subckt div23_tspc clk modin p modout out rstb vdd vss

* reset and mode decode
Nrstp rst rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset is static, minimum size
Nrstn rst rstb vss vss nmos_lvt l=20n nfin=1 $ reset is static, minimum size
Nmip modinb modin vdd vdd pmos_lvt l=20n nfin=1 $ modin changes once per output cycle
Nmin modinb modin vss vss nmos_lvt l=20n nfin=1 $ modin changes once per output cycle

* flip-flop A, next qa = not(qa or (modout and p))
* modin only moves in the period after qa rises. So modout (modin and qa, registered) equals qb and
* modin in the next period, and the swallow term takes modout and p in place of a stored qb.
Na1 xa2 qa vdd vdd pmos_lvt l=20n nfin=4 $ three PMOS in series must pull xa up in half a period at 7 GHz, ss
Na2 xa1 modout xa2 vdd pmos_lvt l=20n nfin=4 $ series stack, sized as above
Na3 xa1 p xa2 vdd pmos_lvt l=20n nfin=4 $ series stack, sized as above
Na4 xa clk xa1 vdd pmos_lvt l=20n nfin=4 $ clocked device next to xa, so stack charge cannot lift xa while clk is high
Na5 xa qa vss vss nmos_lvt l=20n nfin=2 $ single pull-down
Na6 xa p xa3 vss nmos_lvt l=20n nfin=2 $ static p next to xa, so a rising modout cannot share stray charge onto xa
Na7 xa3 modout vss vss nmos_lvt l=20n nfin=2 $ swallow branch, two in series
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

* flip-flop M, next modout = modin and qa
Nm1 xm1 modinb vdd vdd pmos_lvt l=20n nfin=4 $ three in series must settle in half a period at 7 GHz, ss
Nm2 xm2 qab xm1 vdd pmos_lvt l=20n nfin=4 $ series stack
Nm3 xm clk xm2 vdd pmos_lvt l=20n nfin=4 $ clocked device next to xm
Nm4 xm modinb vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down
Nm5 xm qab vss vss nmos_lvt l=20n nfin=2 $ NOR pull-down, qab falls within the same half period
Nm6 xm rst vss vss nmos_lvt l=20n nfin=3 $ overpowers the three-PMOS stack while reset holds
Nm7 ym clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Nm8 ym xm xm3 vss nmos_lvt l=20n nfin=2 $ evaluate path
Nm9 xm3 clk vss vss nmos_lvt l=20n nfin=2 $ evaluate path
Nm10 modout ym vdd vdd pmos_lvt l=20n nfin=2 $ modout loads two gates of stage A
Nm11 modout clk xm4 vss nmos_lvt l=20n nfin=2 $ two in series
Nm12 xm4 ym vss vss nmos_lvt l=20n nfin=2 $ two in series
Nm13 modout rst vss vss nmos_lvt l=20n nfin=1 $ holds modout low with the clock stopped

* stack nodes in reset
* With clk low and qa, modin and modout held low, these stack nodes sit between two off devices and
* float on leakage, which leaves the operating point at -40 C without a solution. Each gets a
* one-fin holder to the level it has anyway in reset, so none of them fights a driver.
Nhxa3 xa3 rst vss vss nmos_rvt l=20n nfin=1 $ holds only a stack node, one fin of regular VT
Nhxa4 xa4 rst vss vss nmos_rvt l=20n nfin=1 $ same
Nhxm1 xm1 rstb vdd vdd pmos_rvt l=20n nfin=1 $ same, to vdd because modinb may turn Nm1 on
Nhxm2 xm2 rst vss vss nmos_rvt l=20n nfin=1 $ same
Nhxm3 xm3 rst vss vss nmos_rvt l=20n nfin=1 $ same

* wire load
Cw_rst rst vss {cwire}
Cw_modinb modinb vss {cwire}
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
Cw_xm1 xm1 vss {cwire}
Cw_xm2 xm2 vss {cwire}
Cw_xm3 xm3 vss {cwire}
Cw_xm4 xm4 vss {cwire}
Cw_xm xm vss {cwire}
Cw_ym ym vss {cwire}
Cw_modout modout vss {cwire}
.ends div23_tspc
