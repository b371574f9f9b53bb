* weymark-pll supply fixture: the open-loop oscillator and every block on vctrl, with a sine on the rail
* The including deck reads the cells and sets band, code, the lock point's vctrl and the sine on each path.

.param band=8 icp_code=2 vlock=0.4 edge=15p
.param filter_r1=680 filter_c1=180p filter_c2=1.5p
.param stop_release=0.1n lsen_on=0.5n
.param period=4n ref_delay=1n
.param fmod=50meg ripple=10m
.param on_core=1 on_shifters=1 on_buffer=1 on_bands=1 on_loop=1
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

* rail, one source a path
* Together the five take in every pin that the IP's rail reaches here. core feeds the bias block
* (and with it the ladder's vlo, vhi and vpre), the regulator, the ring's own vdd pin and the enable;
* shifters feeds the three level shifters and their enable; buffer feeds the clock gate and the
* output buffer; bands is the logic's high level on the band and pump code lines; loop feeds every
* block on vctrl (pump, sampler and its clock, filter, guard and window) and the detector's off
* levels on the pump lines.
Vcore vdd_core 0 sin({vdd} {ripple*on_core} {fmod})
Vshifters vdd_shifters 0 sin({vdd} {ripple*on_shifters} {fmod})
Vbuffer vdd_buffer 0 sin({vdd} {ripple*on_buffer} {fmod})
Vbands vdd_bands 0 sin({vdd} {ripple*on_bands} {fmod})
Vloop vdd_loop 0 sin({vdd} {ripple*on_loop} {fmod})

* bench supply for the reference and the logic's inputs, quiet as in the loop fixture
Vbench vbench 0 {vdd}

* logic inputs that read the window's flags
.subckt benchinput a vdd vss
Nn ab a vss vss nmos_lvt l=20n nfin=1
Np ab a vdd vdd pmos_lvt l=20n nfin=1
.ends benchinput

* reference through its source impedance
Vref refsource 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {period/2-edge} {period})
Rref refsource ref 200

* ring restart, then the shifters, as in the oscillator fixture
* The enable's source sits on its rail, so it follows the sine once it is high.
Vstop stopsource 0 pwl(0 {vdd} {stop_release} {vdd} {stop_release+edge} 0)
Rstop stopsource stop 200
Vlsen lsensource vdd_shifters pwl(0 {-vdd} {lsen_on} {-vdd} {lsen_on+edge} 0)
Rlsen lsensource lsen 200

* static controls, a high band or code bit at its rail
Ren vdd_core en 200
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vhold hold 0 0
Vpreset preset 0 0
Eband0 band0 0 vdd_bands 0 {bit(band, 0)}
Eband1 band1 0 vdd_bands 0 {bit(band, 1)}
Eband2 band2 0 vdd_bands 0 {bit(band, 2)}
Eband3 band3 0 vdd_bands 0 {bit(band, 3)}
Eicp0 icp0 0 vdd_bands 0 {bit(icp_code, 0)}
Eicp1 icp1 0 vdd_bands 0 {bit(icp_code, 1)}
Eicp2 icp2 0 vdd_bands 0 {bit(icp_code, 2)}

* the detector's outputs between pulses, each line through 200 ohm
Rup up 0 200
Rdn dn 0 200
Rupb vdd_loop upb 200
Rdnb vdd_loop dnb 200

* the oscillator as the top level connects it
Xbias en sel0 sel1 ibias_cp ibias_reg ibias_cmp ibias_guard vlo vhi vpre vdd_core 0 bias
Xreg vctrl en ibias_reg vreg vdd_core 0 reg
Xring vreg band0 band1 band2 band3 rstop tap1 tap2 tap3 vdd_core 0 ring
Xshift_div tap1 lsen clk_div vdd_shifters 0 lshift
Xshift_out tap2 shen clk_buf vdd_shifters 0 lshift
Xshift_dummy tap3 shen clk_dummy vdd_shifters 0 lshift
Xgate clk_buf lsen stop en clk_gated shen rstop vdd_buffer 0 clkgate
Xoutbuf clk_gated clk_out vdd_buffer 0 outbuf

* vctrl held at the lock point from a bench source
* vctrl's own impedance is about 650 Ohm at 50 MHz and 360 Ohm at the reference frequency, so 1 MOhm
* loads it by under 0.1 % there. With C1 the time constant is 180 us, so over the run vctrl stays
* where the operating point put it, and the filter and Cs start there as in the loop fixture.
Vheld vheld 0 {vlock}
Rheld vheld vctrl 1meg
.ic v(vctrl)={vlock} v(xlpf.zero)={vlock} v(vs)={vlock}

* every block on vctrl as the top level connects it, the filter sized by the including deck
Xnovl ref en hold phis phisb refd vdd_loop 0 novl
Xcp up upb dn dnb icp0 icp1 icp2 ibias_cp vs vdd_loop 0 cp
Xsampler vs vctrl vguard phis phisb hold vdd_loop 0 sampler
Xlpf vctrl vpdrv vguard preset vdd_loop 0 lpf r1={filter_r1} c1={filter_c1} c2={filter_c2}
Xguard vctrl vpre hold preset en ibias_guard vguard vpdrv vdd_loop 0 guard
Xwindow vctrl vlo vhi ibias_cmp above below vdd_loop 0 window

* loads: the divider's input, the clock spine and the logic's flag inputs
Cdiv clk_div 0 {1f*cscale}
Cdummy clk_dummy 0 {1f*cscale}
Cload clk_out 0 100f
Xabove above vbench 0 benchinput
Xbelow below vbench 0 benchinput

* refd's clock inputs in the detector and the retimer
Xrefd_pfd refd vdd_loop 0 benchinput
Xrefd_retime refd vdd_loop 0 benchinput

* wire load
Cw_vreg vreg 0 {cwire}
Cw_tap1 tap1 0 {cwire}
Cw_tap2 tap2 0 {cwire}
Cw_tap3 tap3 0 {cwire}
Cw_clk_div clk_div 0 {cwire}
Cw_clk_buf clk_buf 0 {cwire}
Cw_rstop rstop 0 {cwire}
Cw_shen shen 0 {cwire}
Cw_clk_gated clk_gated 0 {cwire}
Cw_clk_dummy clk_dummy 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vs vs 0 {cwire}
Cw_phis phis 0 {cwire}
Cw_phisb phisb 0 {cwire}
Cw_refd refd 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_vpre vpre 0 {cwire}
Cw_vpdrv vpdrv 0 {cwire}
Cw_vguard vguard 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}
Cw_ibias_cp ibias_cp 0 {cwire}
Cw_ibias_reg ibias_reg 0 {cwire}
Cw_ibias_cmp ibias_cmp 0 {cwire}
Cw_ibias_guard ibias_guard 0 {cwire}
Cw_above above 0 {cwire}
Cw_below below 0 {cwire}
