* pll: weymark-pll analog top level, leaf blocks connected directly
.subckt pll ref clk_out div en band0 band1 band2 band3 icp0 icp1 icp2 stop hold preset rstb p0 p1 p2 p3 vdd vss

* reference path and detector
Xnovl ref en phis phisb refd vdd vss novl
Xpfd refd div en up upb dn dnb vdd vss pfd

* pump, sampler and filter
* The guard follower is not built yet, so vguard is tied to vpre. The switches that reach it are open
* in normal operation, and only standby would need the follower.
Xcp up upb dn dnb icp0 icp1 icp2 ibias_cp vs vdd vss cp
Xsampler vs vctrl vpre phis phisb hold vdd vss sampler
Xlpf vctrl vpre vpre preset vdd vss lpf r1=680 c1=180p c2=1.5p

* regulated ring
Xreg vctrl en ibias_reg vreg vdd vss reg
Xring vreg band0 band1 band2 band3 stop tap1 tap2 tap3 vdd vss ring

* level shifters, the third a dummy that keeps the taps equally loaded
Xshift_div tap1 en clk_div vdd vss lshift
Xshift_out tap2 en clk_buf vdd vss lshift
Xshift_dummy tap3 en clk_dummy vdd vss lshift
Cdummy clk_dummy vss {1f*cscale} $ about the divider input on the other shifter

* divider and output
Xdiv clk_div p0 p1 p2 p3 rstb div vdd vss div
Xoutbuf clk_buf clk_out vdd vss outbuf

* bias, with the comparator and guard outputs unused until those blocks exist
Xbias en ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd vss bias

* wire load
Cw_phis phis vss {cwire}
Cw_phisb phisb vss {cwire}
Cw_refd refd vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vs vs vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vpre vpre vss {cwire}
Cw_vreg vreg vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_clk_div clk_div vss {cwire}
Cw_clk_buf clk_buf vss {cwire}
Cw_clk_dummy clk_dummy vss {cwire}
Cw_div div vss {cwire}
Cw_clk_out clk_out vss {cwire}
Cw_ibias_cp ibias_cp vss {cwire}
Cw_ibias_reg ibias_reg vss {cwire}
Cw_ibias_cmp ibias_cmp vss {cwire}
Cw_ibias_guard ibias_guard vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_vhi vhi vss {cwire}
.ends pll
