* weymark-pll tri-state phase-frequency detector
.subckt pfd refd div rstb up upb dn dnb vdd vss

* up flop, clocked by refd
Npu1 pre_up rst vdd vdd pmos_lvt l=20n nfin=2 $ precharge path, 2 fins to rearm X inside the low phase
Npu2 x_up refd pre_up vdd pmos_lvt l=20n nfin=2 $ same size as Npu1 in the series stack
Nnu1 x_up rst vss vss nmos_lvt l=20n nfin=3 $ 3 fins, trims the reset pulse together with Npr1
Npu3 y_up x_up vdd vdd pmos_lvt l=20n nfin=2 $ pulls Y high on reset
Nnu2 y_up refd stack_up vss nmos_lvt l=20n nfin=3 $ 3 fins so the clock-to-Y edge is a single fast step
Nnu3 stack_up x_up vss vss nmos_lvt l=20n nfin=3 $ matches Nnu2 in the stack
Npu4 q_up y_up vdd vdd pmos_lvt l=20n nfin=2 $ Q drives the reset NAND and the upb chain
Nnu4 q_up y_up vss vss nmos_lvt l=20n nfin=2 $ balanced with Npu4

* up keepers
* X and Y are dynamic for up to a reference period while the other input is late, so weak
* keepers hold them against leakage. Keep them rvt and long so the clock and reset stacks win.
Npuk1 y_up q_up vdd vdd pmos_rvt l=40n nfin=1 $ weak rvt keeper holds Y high through the idle phase
Nnuk1 y_up q_up vss vss nmos_rvt l=40n nfin=1 $ weak keeper holds Y low while refd is low
Npuk2 x_up y_up vdd vdd pmos_rvt l=40n nfin=1 $ holds X high while refd is high and Q is set
Nnuk2 x_up y_up keep_up vss nmos_rvt l=40n nfin=1 $ holds X low after reset while refd stays high
Nnuk3 keep_up refd vss vss nmos_rvt l=40n nfin=1 $ keeps Nnuk2 off during precharge

* dn flop, clocked by div
Npd1 pre_dn rst vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up flop
Npd2 x_dn div pre_dn vdd pmos_lvt l=20n nfin=2 $ mirror of the up flop
Nnd1 x_dn rst vss vss nmos_lvt l=20n nfin=3 $ mirror of the up flop
Npd3 y_dn x_dn vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up flop
Nnd2 y_dn div stack_dn vss nmos_lvt l=20n nfin=3 $ mirror of the up flop
Nnd3 stack_dn x_dn vss vss nmos_lvt l=20n nfin=3 $ mirror of the up flop
Npd4 q_dn y_dn vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up flop
Nnd4 q_dn y_dn vss vss nmos_lvt l=20n nfin=2 $ mirror of the up flop

* dn keepers
Npdk1 y_dn q_dn vdd vdd pmos_rvt l=40n nfin=1 $ mirror of the up keepers
Nndk1 y_dn q_dn vss vss nmos_rvt l=40n nfin=1 $ mirror of the up keepers
Npdk2 x_dn y_dn vdd vdd pmos_rvt l=40n nfin=1 $ mirror of the up keepers
Nndk2 x_dn y_dn keep_dn vss nmos_rvt l=40n nfin=1 $ mirror of the up keepers
Nndk3 keep_dn div vss vss nmos_rvt l=40n nfin=1 $ mirror of the up keepers

* reset AND, forced while rstb is low
Npa1 both q_up vdd vdd pmos_lvt l=20n nfin=1 $ minimum NAND, its delay is part of the reset pulse
Npa2 both q_dn vdd vdd pmos_lvt l=20n nfin=1 $ minimum NAND
Nna1 both q_up both_mid vss nmos_lvt l=20n nfin=2 $ 2 fins in the stack to match the pull-up
Nna2 both_mid q_dn vss vss nmos_lvt l=20n nfin=2 $ 2 fins in the stack
Npr1 rst both vdd vdd pmos_lvt l=20n nfin=1 $ one fin, its rise into the four rst gates sets most of the reset delay
Npr2 rst rstb vdd vdd pmos_lvt l=20n nfin=1 $ rstb low forces reset
Nnr1 rst both rst_mid vss nmos_lvt l=20n nfin=3 $ releases reset, 3 fins in the stack
Nnr2 rst_mid rstb vss vss nmos_lvt l=20n nfin=3 $ stack of 3 fins

* stack nodes while rstb is low
* With q_up, q_dn and x held low, these nodes sit between off devices and float on leakage, which
* leaves the operating point at -40 C without a solution. Each is held at a level that no on
* device contradicts. The low holders need a high gate, and rst itself carries the reset pulse, so
* rstb gets its own inverter rather than loading rst.
Nheldn held rstb vss vss nmos_lvt l=20n nfin=1 $ static line, minimum
Nheldp held rstb vdd vdd pmos_lvt l=20n nfin=1 $ static line, minimum
Nhpre_up pre_up held vss vss nmos_rvt l=20n nfin=1 $ holds a stack node only, one fin of regular VT
Nhpre_dn pre_dn held vss vss nmos_rvt l=20n nfin=1 $ same
Nhstack_up stack_up rstb vdd vdd pmos_rvt l=20n nfin=1 $ same, high because refd may turn Nnu2 on
Nhstack_dn stack_dn rstb vdd vdd pmos_rvt l=20n nfin=1 $ same, high because div may turn Nnd2 on
Nhboth both_mid held vss vss nmos_rvt l=20n nfin=1 $ same, low so the first reset after a release is as quick as any other
Nhrst rst_mid rstb vdd vdd pmos_rvt l=20n nfin=1 $ same

* up outputs
Npuo1 upb q_up vdd vdd pmos_lvt l=20n nfin=3 $ pump switch gate load of a few fins
Nnuo1 upb q_up vss vss nmos_lvt l=20n nfin=3 $ pump switch gate load of a few fins
Nnut y_up vdd pass_up vss nmos_lvt l=20n nfin=1 $ pass gate stands in for the Q inverter to align up with upb
Nput y_up vss pass_up vdd pmos_lvt l=20n nfin=1 $ pass gate stands in for the Q inverter
Npuo2 up pass_up vdd vdd pmos_lvt l=20n nfin=3 $ pump switch gate load of a few fins
Nnuo2 up pass_up vss vss nmos_lvt l=20n nfin=3 $ pump switch gate load of a few fins

* dn outputs
Npdo1 dnb q_dn vdd vdd pmos_lvt l=20n nfin=3 $ mirror of the up outputs
Nndo1 dnb q_dn vss vss nmos_lvt l=20n nfin=3 $ mirror of the up outputs
Nndt y_dn vdd pass_dn vss nmos_lvt l=20n nfin=1 $ mirror of the up outputs
Npdt y_dn vss pass_dn vdd pmos_lvt l=20n nfin=1 $ mirror of the up outputs
Npdo2 dn pass_dn vdd vdd pmos_lvt l=20n nfin=3 $ mirror of the up outputs
Nndo2 dn pass_dn vss vss nmos_lvt l=20n nfin=3 $ mirror of the up outputs

* wire load
Cw_pre_up pre_up vss {cwire}
Cw_x_up x_up vss {cwire}
Cw_y_up y_up vss {cwire}
Cw_stack_up stack_up vss {cwire}
Cw_q_up q_up vss {cwire}
Cw_keep_up keep_up vss {cwire}
Cw_pass_up pass_up vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_pre_dn pre_dn vss {cwire}
Cw_x_dn x_dn vss {cwire}
Cw_y_dn y_dn vss {cwire}
Cw_stack_dn stack_dn vss {cwire}
Cw_q_dn q_dn vss {cwire}
Cw_keep_dn keep_dn vss {cwire}
Cw_pass_dn pass_dn vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_both both vss {cwire}
Cw_held held vss {cwire}
Cw_both_mid both_mid vss {cwire}
Cw_rst_mid rst_mid vss {cwire}
Cw_rst rst vss {cwire}
.ends pfd
