* weymark-pll closed-loop fixture: reference, logic drivers, loads and the IP
* The including deck reads the cells and sets the parameters below.

* The logic's release comes in the middle of a refd high phase for any refd delay up to 1.8 ns,
* so the retimer lets the divider and the PFD go on the refd edge of the 9 ns ref edge. The step
* moves the ref edges from step_from on, and the first edge pair is at the 13 ns ref edge.
* ref_align moves the same edges onto a first div edge that comes late after the release.
.param band=5 icp_code=2 vstart=0.38 ref_delay=1n release=6.8n step=0 step_from=12n ref_align=0
.param stop_release=0.1n lsen_on=0.5n hold_on=0 hold_at=1n
.param period=4n edge=15p
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

* supplies, the IP's own and the bench drivers'
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference through its source impedance
* Two pulse sources in series make the reference. The first gives the pulses before step_from and
* stops, the second gives the moved ones after it, so the release, which follows refd, is the same
* with and without the step. step_from falls in a low phase. With a behavioural switch between two
* copies here, runs stopped with a time step too small at node ref.
.param ahead={floor((step_from-ref_delay)/period)+1}
Vrefa refsource refmid pulse(0 {vdd} {ref_delay} {edge} {edge} {period/2-edge} {period} {ahead})
Vrefb refmid 0 pulse(0 {vdd} {ref_delay+ahead*period+ref_align+step} {edge} {edge} {period/2-edge} {period})
Rref refsource ref 200

* The logic's outputs reach the IP through 200 ohm with 15 ps edges, as from a small driver. Their
* supply current stays out of the power figure.
.param rdrive=200

* logic inputs that read the IP's flags
.subckt benchinput a vdd vss
Nn ab a vss vss nmos_lvt l=20n nfin=1
Np ab a vdd vdd pmos_lvt l=20n nfin=1
.ends benchinput

* ring restart, then the shifters
Vstop stopsource 0 pwl(0 {vdd} {stop_release} {vdd} {stop_release+edge} 0)
Rstop stopsource stop {rdrive}
Vlsen lsensource 0 pwl(0 0 {lsen_on} 0 {lsen_on+edge} {vdd})
Rlsen lsensource lsen {rdrive}

* The logic's release of the divider and the PFD, each on its own line
Vrelease releasesource 0 pwl(0 0 {release} 0 {release+edge} {vdd})
Rrstb releasesource rstb {rdrive}
Rpfd_rstb releasesource pfd_rstb {rdrive}

* static controls from bench sources, so that their current stays out of the power figure
Ven en 0 {vdd}
Vhold hold 0 pwl(0 0 {hold_at} 0 {hold_at+edge} {vdd*hold_on})
Vpreset preset 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vfrac frac 0 0
Vicp0 icp0 0 {vdd*bit(icp_code, 0)}
Vicp1 icp1 0 {vdd*bit(icp_code, 1)}
Vicp2 icp2 0 {vdd*bit(icp_code, 2)}
Vband0 band0 0 {vdd*bit(band, 0)}
Vband1 band1 0 {vdd*bit(band, 1)}
Vband2 band2 0 {vdd*bit(band, 2)}
Vband3 band3 0 {vdd*bit(band, 3)}

* modulus register at N = 22 and F = 0, the modulator's constant output
* The modulator in co-simulation adds event-driven passes to the operating point, which loop at
* ff_cold, and its output never moves at F = 0. As the register does, P is 7 (N + 1) for the
* first period and 6 after it. The cells read their p bits eight VCO periods after a div edge,
* near 11.2 ns for the first period and near 15.5 ns for the second, so P changes at 13.5 ns, in
* the middle of that gap. The register itself changes P on the first div edge, near 14 ns.
.param p_switch=13.5n
Vpsource0 psource0 0 pwl(0 {vdd} {p_switch} {vdd} {p_switch+edge} 0)
Vpsource1 psource1 0 {vdd}
Vpsource2 psource2 0 {vdd}
Vpsource3 psource3 0 0
Rp0 psource0 p0 {rdrive}
Rp1 psource1 p1 {rdrive}
Rp2 psource2 p2 {rdrive}
Rp3 psource3 p3 {rdrive}

* the IP
Xpll ref clk_out div en band0 band1 band2 band3 icp0 icp1 icp2 stop lsen hold preset sel0 sel1 rstb
+ pfd_rstb frac above below wide p0 p1 p2 p3 vdd 0 pll

* loads: the clock spine, the modulator's clock input and the logic's flag inputs
Cload clk_out 0 100f
Cdivload div 0 1f
Xabove above vbench 0 benchinput
Xbelow below vbench 0 benchinput
Xwide wide vbench 0 benchinput

* preset state of the filter, not a latch
.ic v(xpll.vctrl)={vstart} v(xpll.xlpf.zero)={vstart} v(xpll.vs)={vstart}
