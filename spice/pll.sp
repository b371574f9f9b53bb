* pll: weymark-pll analog top level, leaf blocks connected directly
.subckt pll ref clk_out div en band0 band1 band2 band3 icp0 icp1 icp2 stop lsen hold preset sel0 sel1 rstb
+ pfd_rstb frac above below wide p0 p1 p2 p3 vdd vss

* reference path and detector
Xnovl ref en hold phis phisb refd vdd vss novl
Xpfd refd div pfd_rstb_refd up upb dn dnb vdd vss pfd
Xpwdet up dn frac wide vdd vss pwdet

* divider and detector releases, retimed to the next rising edge of refd
Xretime refd rstb pfd_rstb rstb_refd pfd_rstb_refd vdd vss retime

* pump, sampler and filter
Xcp up upb dn dnb icp0 icp1 icp2 ibias_cp vs vdd vss cp
Xsampler vs vctrl vguard phis phisb hold vdd vss sampler
Xlpf vctrl vpdrv vguard preset vdd vss lpf r1=680 c1=180p c2=1.5p $ 5 to 6.5 MHz of bandwidth and 64 deg or more of phase margin over the corners

* guard follower and preset driver, and the window on vctrl
Xguard vctrl vpre hold preset en ibias_guard vguard vpdrv vdd vss guard
Xwindow vctrl vlo vhi ibias_cmp above below vdd vss window

* regulated ring
Xreg vctrl en ibias_reg vreg vdd vss reg
Xring vreg band0 band1 band2 band3 rstop tap1 tap2 tap3 vdd vss ring

* level shifters, the third a dummy that keeps the taps equally loaded
* Their enable follows the ring's run state, because a self-biased inverter on a stopped tap idles
* at its trip point and would hand the divider a mid-rail clock. The output's shifter and the dummy
* stay on until the clock gate has closed.
Xshift_div tap1 lsen clk_div vdd vss lshift
Xshift_out tap2 shen clk_buf vdd vss lshift
Xshift_dummy tap3 shen clk_dummy vdd vss lshift
Cdummy clk_dummy vss {1f*cscale} $ about the divider input on the other shifter

* divider
Xdiv clk_div p0 p1 p2 p3 rstb_refd div vdd vss div

* output, gated on whole pulses
* The gate also holds the ring running after stop rises until its last pulse is out.
Xgate clk_buf lsen stop en clk_gated shen rstop vdd vss clkgate
Xoutbuf clk_gated clk_out vdd vss outbuf

* bias
Xbias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd vss bias

* wire load
Cw_phis phis vss {cwire}
Cw_phisb phisb vss {cwire}
Cw_refd refd vss {cwire}
Cw_rstb_refd rstb_refd vss {cwire}
Cw_pfd_rstb_refd pfd_rstb_refd vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vs vs vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vpre vpre vss {cwire}
Cw_vpdrv vpdrv vss {cwire}
Cw_vguard vguard vss {cwire}
Cw_vreg vreg vss {cwire}
Cw_rstop rstop vss {cwire}
Cw_shen shen vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_clk_div clk_div vss {cwire}
Cw_clk_buf clk_buf vss {cwire}
Cw_clk_dummy clk_dummy vss {cwire}
Cw_clk_gated clk_gated vss {cwire}
Cw_div div vss {cwire}
Cw_clk_out clk_out vss {cwire}
Cw_ibias_cp ibias_cp vss {cwire}
Cw_ibias_reg ibias_reg vss {cwire}
Cw_ibias_cmp ibias_cmp vss {cwire}
Cw_ibias_guard ibias_guard vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_vhi vhi vss {cwire}
.ends pll
