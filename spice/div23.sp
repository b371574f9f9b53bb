* div23: static CMOS 2/3 cell for the three slower stages of the divider
.subckt div23 clk modin p modout out rstb vdd vss

* clock and reset
Nckp clkb clk vdd vdd pmos_lvt l=20n nfin=2 $ local inverted clock for the transmission gates
Nckn clkb clk vss vss nmos_lvt l=20n nfin=2 $ local inverted clock
Nrsp rst rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset is static, minimum size
Nrsn rst rstb vss vss nmos_lvt l=20n nfin=1 $ reset is static, minimum size

* swallow enable
Nswp1 swb modin vdd vdd pmos_lvt l=20n nfin=1 $ slow path
Nswp2 swb p vdd vdd pmos_lvt l=20n nfin=1 $ slow path
Nswn1 swb modin sws vss nmos_lvt l=20n nfin=1 $ two in series
Nswn2 sws p vss vss nmos_lvt l=20n nfin=1 $ two in series
Nswip sw swb vdd vdd pmos_lvt l=20n nfin=1 $ drives two gates
Nswin sw swb vss vss nmos_lvt l=20n nfin=1 $ drives two gates

* next state of a, not(qa or (qb and sw))
Ndap1 dt qa vdd vdd pmos_lvt l=20n nfin=2 $ AOI21, two PMOS in series
Ndap2 da qb dt vdd pmos_lvt l=20n nfin=2 $ two PMOS in series
Ndap3 da sw dt vdd pmos_lvt l=20n nfin=2 $ two PMOS in series
Ndan1 da qa vss vss nmos_lvt l=20n nfin=1 $ single pull-down
Ndan2 da sw ds vss nmos_lvt l=20n nfin=1 $ two in series
Ndan3 ds qb vss vss nmos_lvt l=20n nfin=1 $ two in series

* next state of m, modin and qa
Ndmp1 dmb modin vdd vdd pmos_lvt l=20n nfin=1 $ settles over a whole period
Ndmp2 dmb qa vdd vdd pmos_lvt l=20n nfin=1 $ settles over a whole period
Ndmn1 dmb modin dms vss nmos_lvt l=20n nfin=1 $ two in series
Ndmn2 dms qa vss vss nmos_lvt l=20n nfin=1 $ two in series
Ndmip dm dmb vdd vdd pmos_lvt l=20n nfin=1 $ drives the master gate
Ndmin dm dmb vss vss nmos_lvt l=20n nfin=1 $ drives the master gate

* flip-flop a
Na1 xa clkb da vss nmos_lvt l=20n nfin=2 $ master gate, open while clk is low
Na2 xa clk da vdd pmos_lvt l=20n nfin=2 $ master gate
Na3 ya xa vdd vdd pmos_lvt l=20n nfin=2 $ master NAND, reset forces y high
Na4 ya rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset pull-up
Na5 ya xa sa vss nmos_lvt l=20n nfin=2 $ two in series
Na6 sa rstb vss vss nmos_lvt l=20n nfin=2 $ two in series
Na7 fa ya vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Na8 fa ya vss vss nmos_lvt l=20n nfin=1 $ weak keeper
Na9 xa clk fa vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is high
Na10 xa clkb fa vdd pmos_lvt l=20n nfin=1 $ keeper gate
Na11 za clk ya vss nmos_lvt l=20n nfin=2 $ slave gate, open while clk is high
Na12 za clkb ya vdd pmos_lvt l=20n nfin=2 $ slave gate
Na13 ta za vdd vdd pmos_lvt l=20n nfin=3 $ slave NOR, two PMOS in series
Na14 qa rst ta vdd pmos_lvt l=20n nfin=3 $ two PMOS in series
Na15 qa za vss vss nmos_lvt l=20n nfin=2 $ slave NOR pull-down
Na16 qa rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down
Na17 na qa vdd vdd pmos_lvt l=20n nfin=1 $ keeper and inverted state
Na18 na qa vss vss nmos_lvt l=20n nfin=1 $ keeper and inverted state
Na19 za clkb na vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is low
Na20 za clk na vdd pmos_lvt l=20n nfin=1 $ keeper gate

* flip-flop b, next qb = qa
Nb1 xb clkb qa vss nmos_lvt l=20n nfin=2 $ master gate, open while clk is low
Nb2 xb clk qa vdd pmos_lvt l=20n nfin=2 $ master gate
Nb3 yb xb vdd vdd pmos_lvt l=20n nfin=2 $ master NAND, reset forces y high
Nb4 yb rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset pull-up
Nb5 yb xb sb vss nmos_lvt l=20n nfin=2 $ two in series
Nb6 sb rstb vss vss nmos_lvt l=20n nfin=2 $ two in series
Nb7 fb yb vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nb8 fb yb vss vss nmos_lvt l=20n nfin=1 $ weak keeper
Nb9 xb clk fb vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is high
Nb10 xb clkb fb vdd pmos_lvt l=20n nfin=1 $ keeper gate
Nb11 zb clk yb vss nmos_lvt l=20n nfin=2 $ slave gate, open while clk is high
Nb12 zb clkb yb vdd pmos_lvt l=20n nfin=2 $ slave gate
Nb13 tb zb vdd vdd pmos_lvt l=20n nfin=3 $ slave NOR, two PMOS in series
Nb14 qb rst tb vdd pmos_lvt l=20n nfin=3 $ two PMOS in series
Nb15 qb zb vss vss nmos_lvt l=20n nfin=2 $ slave NOR pull-down
Nb16 qb rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down
Nb17 nb qb vdd vdd pmos_lvt l=20n nfin=1 $ keeper and inverted state
Nb18 nb qb vss vss nmos_lvt l=20n nfin=1 $ keeper and inverted state
Nb19 zb clkb nb vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is low
Nb20 zb clk nb vdd pmos_lvt l=20n nfin=1 $ keeper gate

* flip-flop m
Nm1 xm clkb dm vss nmos_lvt l=20n nfin=2 $ master gate, open while clk is low
Nm2 xm clk dm vdd pmos_lvt l=20n nfin=2 $ master gate
Nm3 ym xm vdd vdd pmos_lvt l=20n nfin=2 $ master NAND, reset forces y high
Nm4 ym rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset pull-up
Nm5 ym xm sm vss nmos_lvt l=20n nfin=2 $ two in series
Nm6 sm rstb vss vss nmos_lvt l=20n nfin=2 $ two in series
Nm7 fm ym vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nm8 fm ym vss vss nmos_lvt l=20n nfin=1 $ weak keeper
Nm9 xm clk fm vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is high
Nm10 xm clkb fm vdd pmos_lvt l=20n nfin=1 $ keeper gate
Nm11 zm clk ym vss nmos_lvt l=20n nfin=2 $ slave gate, open while clk is high
Nm12 zm clkb ym vdd pmos_lvt l=20n nfin=2 $ slave gate
Nm13 tm zm vdd vdd pmos_lvt l=20n nfin=3 $ slave NOR, two PMOS in series
Nm14 qm rst tm vdd pmos_lvt l=20n nfin=3 $ two PMOS in series
Nm15 qm zm vss vss nmos_lvt l=20n nfin=2 $ slave NOR pull-down
Nm16 qm rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down
Nm17 nm qm vdd vdd pmos_lvt l=20n nfin=1 $ keeper and inverted state
Nm18 nm qm vss vss nmos_lvt l=20n nfin=1 $ keeper and inverted state
Nm19 zm clkb nm vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while clk is low
Nm20 zm clk nm vdd pmos_lvt l=20n nfin=1 $ keeper gate

* outputs
Nop out na vdd vdd pmos_lvt l=20n nfin=3 $ drives the next cell's clock
Non out na vss vss nmos_lvt l=20n nfin=3 $ drives the next cell's clock
Nmp modout nm vdd vdd pmos_lvt l=20n nfin=1 $ buffers modout to the next cell down
Nmn modout nm vss vss nmos_lvt l=20n nfin=1 $ buffers modout to the next cell down

* wire load
Cw_clkb clkb vss {cwire}
Cw_rst rst vss {cwire}
Cw_swb swb vss {cwire}
Cw_sws sws vss {cwire}
Cw_sw sw vss {cwire}
Cw_dt dt vss {cwire}
Cw_da da vss {cwire}
Cw_ds ds vss {cwire}
Cw_dmb dmb vss {cwire}
Cw_dms dms vss {cwire}
Cw_dm dm vss {cwire}
Cw_xa xa vss {cwire}
Cw_ya ya vss {cwire}
Cw_sa sa vss {cwire}
Cw_fa fa vss {cwire}
Cw_za za vss {cwire}
Cw_ta ta vss {cwire}
Cw_qa qa vss {cwire}
Cw_na na vss {cwire}
Cw_xb xb vss {cwire}
Cw_yb yb vss {cwire}
Cw_sb sb vss {cwire}
Cw_fb fb vss {cwire}
Cw_zb zb vss {cwire}
Cw_tb tb vss {cwire}
Cw_qb qb vss {cwire}
Cw_nb nb vss {cwire}
Cw_xm xm vss {cwire}
Cw_ym ym vss {cwire}
Cw_sm sm vss {cwire}
Cw_fm fm vss {cwire}
Cw_zm zm vss {cwire}
Cw_tm tm vss {cwire}
Cw_qm qm vss {cwire}
Cw_nm nm vss {cwire}
Cw_out out vss {cwire}
Cw_modout modout vss {cwire}
.ends div23
