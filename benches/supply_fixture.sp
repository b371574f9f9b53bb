* weymark-pll supply fixture: the open-loop oscillator with a sine on the rail
* The including deck reads the cells, forces vctrl and sets band and the sine on each path.

.param band=8 edge=15p
.param stop_release=0.1n lsen_on=0.5n
.param fmod=50meg ripple=10m
.param on_core=1 on_shifters=1 on_buffer=1 on_bands=1
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

* rail, one source a path
* Together the four take in every pin that the IP's rail reaches here. core feeds the bias block, the
* regulator, the ring's own vdd pin and the enable of the first two; shifters feeds the three level
* shifters and their enable; buffer feeds the output buffer; bands is the logic's high level on the
* band lines.
Vcore vdd_core 0 sin({vdd} {ripple*on_core} {fmod})
Vshifters vdd_shifters 0 sin({vdd} {ripple*on_shifters} {fmod})
Vbuffer vdd_buffer 0 sin({vdd} {ripple*on_buffer} {fmod})
Vbands vdd_bands 0 sin({vdd} {ripple*on_bands} {fmod})

* ring restart, then the shifters, as in the oscillator fixture
* The enable's source sits on its rail, so it follows the sine once it is high.
Vstop stopsource 0 pwl(0 {vdd} {stop_release} {vdd} {stop_release+edge} 0)
Rstop stopsource stop 200
Vlsen lsensource vdd_shifters pwl(0 {-vdd} {lsen_on} {-vdd} {lsen_on+edge} 0)
Rlsen lsensource lsen 200

* static controls, a high band bit at its rail
Ren vdd_core en 200
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Eband0 band0 0 vdd_bands 0 {bit(band, 0)}
Eband1 band1 0 vdd_bands 0 {bit(band, 1)}
Eband2 band2 0 vdd_bands 0 {bit(band, 2)}
Eband3 band3 0 vdd_bands 0 {bit(band, 3)}

* the oscillator as the top level connects it
Xbias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd_core 0 bias
Xreg vctrl en ibias_reg vreg vdd_core 0 reg
Xring vreg band0 band1 band2 band3 stop tap1 tap2 tap3 vdd_core 0 ring
Xshift_div tap1 lsen clk_div vdd_shifters 0 lshift
Xshift_out tap2 lsen clk_buf vdd_shifters 0 lshift
Xshift_dummy tap3 lsen clk_dummy vdd_shifters 0 lshift
Xoutbuf clk_buf clk_out vdd_buffer 0 outbuf

* loads, as in the oscillator fixture
Cdiv clk_div 0 {1f*cscale}
Cdummy clk_dummy 0 {1f*cscale}
Cload clk_out 0 100f
Nload_cp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2
Nload_cmp ibias_cmp ibias_cmp 0 0 nmos_lvt l=40n nfin=2
Nload_guard ibias_guard ibias_guard 0 0 nmos_lvt l=40n nfin=2
Cw_vreg vreg 0 {cwire}
Cw_tap1 tap1 0 {cwire}
Cw_tap2 tap2 0 {cwire}
Cw_tap3 tap3 0 {cwire}
Cw_clk_div clk_div 0 {cwire}
Cw_clk_buf clk_buf 0 {cwire}
Cw_clk_dummy clk_dummy 0 {cwire}
