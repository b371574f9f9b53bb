* weymark-pll regulator fixture: bias block and regulator, with the running ring or its equivalent load
* The including deck reads the cells, sets the parameters below, drives vctrl and places one load on vreg.

.param band=8 edge=15p
.param stop_release=20n lsen_on=20.4n
.param en_low=0 en_rise=1n
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

Vdd vdd 0 {vdd}

* en through 200 ohm from a source on the rail, so a sine on the rail reaches it as it would from the
* logic. With en_low set, en rises at en_rise.
Ven ensource vdd pwl(0 {-vdd*en_low} {en_rise} {-vdd*en_low} {en_rise+edge} 0)
Ren ensource en 200
Xbias en 0 0 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd 0 bias
Xreg vctrl en ibias_reg vreg vdd 0 reg

* bias outputs that feed other blocks, ending in diodes as in the pump, window and guard
Nload_cp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2
Nload_cmp ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2
Nload_guard ibias_guard ibias_guard 0 0 nmos_lvt l=40n nfin=2
Cw_vreg vreg 0 {cwire}

* ring stop, then the shifters, through 200 ohm with 15 ps edges as the logic drives them
Vstop stopsource 0 pwl(0 {vdd} {stop_release} {vdd} {stop_release+edge} 0)
Rstop stopsource stop 200
Vlsen lsensource 0 pwl(0 0 {lsen_on} 0 {lsen_on+edge} {vdd})
Rlsen lsensource lsen 200
Vband0 band0 0 {vdd*bit(band, 0)}
Vband1 band1 0 {vdd*bit(band, 1)}
Vband2 band2 0 {vdd*bit(band, 2)}
Vband3 band3 0 {vdd*bit(band, 3)}

* the ring, its level shifters, the clock gate and the output buffer with the oscillator fixture's loads
.subckt running_ring vreg stop lsen band0 band1 band2 band3 clk_out vdd
Xring vreg band0 band1 band2 band3 rstop tap1 tap2 tap3 vdd 0 ring
Xshift_div tap1 lsen clk_div vdd 0 lshift
Xshift_out tap2 shen clk_buf vdd 0 lshift
Xshift_dummy tap3 shen clk_dummy vdd 0 lshift
Xgate clk_buf lsen stop vdd clk_gated shen rstop vdd 0 clkgate
Xoutbuf clk_gated clk_out vdd 0 outbuf
Cdiv clk_div 0 {1f*cscale}
Cdummy clk_dummy 0 {1f*cscale}
Cload clk_out 0 100f
Cw_rstop rstop 0 {cwire}
Cw_shen shen 0 {cwire}
Cw_tap1 tap1 0 {cwire}
Cw_tap2 tap2 0 {cwire}
Cw_tap3 tap3 0 {cwire}
Cw_clk_div clk_div 0 {cwire}
Cw_clk_buf clk_buf 0 {cwire}
Cw_clk_dummy clk_dummy 0 {cwire}
Cw_clk_gated clk_gated 0 {cwire}
.ends running_ring

* The running ring's average current and its slope against vreg, as a conductance and a current.
* Both elements are noiseless in ngspice.
.subckt equivalent_load vreg conductance=0 current=0
Gload vreg 0 vreg 0 {conductance}
Iload vreg 0 {current}
.ends equivalent_load

* The equivalent load from the ring's start at en_rise. Below the line's zero (0.37 V at tt) it would source
* current, which a ring never does, so it is held at zero there.
.subckt starting_load vreg conductance=0 current=0 from=0
Bload vreg 0 i = time >= {from} ? max({conductance}*v(vreg) + {current}, 0) : 0
.ends starting_load
