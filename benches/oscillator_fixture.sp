* weymark-pll open-loop oscillator fixture: bias, regulator, ring, shifters and output buffer
* The including deck reads the cells, sets the parameters below and forces vctrl.

.param band=5 edge=15p
.param stop_release=0.1n lsen_on=0.5n
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* ring restart, then the shifters, through 200 ohm with 15 ps edges as in the loop fixture
* With the two-inverter drivers of before, the ring ran about 1000 ppm faster than in the loop
* fixture at the same vctrl, and the lock point moved with it.
Vstop stopsource 0 pwl(0 {vdd} {stop_release} {vdd} {stop_release+edge} 0)
Rstop stopsource stop 200
Vlsen lsensource 0 pwl(0 0 {lsen_on} 0 {lsen_on+edge} {vdd})
Rlsen lsensource lsen 200

* static controls
Ven en 0 {vdd}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vband0 band0 0 {vdd*bit(band, 0)}
Vband1 band1 0 {vdd*bit(band, 1)}
Vband2 band2 0 {vdd*bit(band, 2)}
Vband3 band3 0 {vdd*bit(band, 3)}

* the oscillator as the top level connects it
Xbias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd 0 bias
Xreg vctrl en ibias_reg vreg vdd 0 reg
Xring vreg band0 band1 band2 band3 rstop tap1 tap2 tap3 vdd 0 ring
Xshift_div tap1 lsen clk_div vdd 0 lshift
Xshift_out tap2 shen clk_buf vdd 0 lshift
Xshift_dummy tap3 shen clk_dummy vdd 0 lshift
Xgate clk_buf lsen stop en clk_gated shen rstop vdd 0 clkgate
Xoutbuf clk_gated clk_out vdd 0 outbuf

* loads
* The divider's input is the same 1 fF that the top level hangs on the dummy shifter. The bias
* outputs that feed other blocks end in diodes, as in the pump, window and guard.
Cdiv clk_div 0 {1f*cscale}
Cdummy clk_dummy 0 {1f*cscale}
Cload clk_out 0 100f
Nload_cp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2
Nload_cmp ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2
Nload_guard ibias_guard ibias_guard 0 0 nmos_lvt l=40n nfin=2
Cw_vreg vreg 0 {cwire}
Cw_rstop rstop 0 {cwire}
Cw_shen shen 0 {cwire}
Cw_tap1 tap1 0 {cwire}
Cw_tap2 tap2 0 {cwire}
Cw_tap3 tap3 0 {cwire}
Cw_clk_div clk_div 0 {cwire}
Cw_clk_buf clk_buf 0 {cwire}
Cw_clk_dummy clk_dummy 0 {cwire}
Cw_clk_gated clk_gated 0 {cwire}
