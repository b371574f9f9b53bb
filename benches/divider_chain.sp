* divider at moduli 16 and 31, each clocked through a copy of the level shifter's output stage
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* input clock
Vsrc src 0 pulse(0 {vdd} {0.25*tin} {tedge} {tedge} {0.5*tin-tedge} {tin})
Rsrc src x 200
Cw_x x 0 {cwire}

* shifter output stages with en high
Nyp16 y16 x vdd vdd pmos_lvt l=20n nfin=3 $ the self-biased inverter of lshift
Nyn16 y16 x 0 0 nmos_lvt l=20n nfin=3 $ the self-biased inverter of lshift
Nm16 m16 y16 vdd vdd pmos_lvt l=20n nfin=4 $ the NOR's stacked pull-up
Nop16 clk16 0 m16 vdd pmos_lvt l=20n nfin=4 $ enable device of the stack, on
Non16 clk16 y16 0 0 nmos_lvt l=20n nfin=2 $ the NOR's pull-down
Noff16 clk16 0 0 0 nmos_lvt l=20n nfin=2 $ enable pull-down, off, for its drain load
Cw_y16 y16 0 {cwire}
Cw_m16 m16 0 {cwire}
Cw_clk16 clk16 0 {cwire}
Nyp31 y31 x vdd vdd pmos_lvt l=20n nfin=3 $ copy for the second divider
Nyn31 y31 x 0 0 nmos_lvt l=20n nfin=3 $ copy
Nm31 m31 y31 vdd vdd pmos_lvt l=20n nfin=4 $ copy
Nop31 clk31 0 m31 vdd pmos_lvt l=20n nfin=4 $ copy
Non31 clk31 y31 0 0 nmos_lvt l=20n nfin=2 $ copy
Noff31 clk31 0 0 0 nmos_lvt l=20n nfin=2 $ copy
Cw_y31 y31 0 {cwire}
Cw_m31 m31 0 {cwire}
Cw_clk31 clk31 0 {cwire}

* reset and modulus lines
Vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease+20p} {vdd})
Rrst rstsrc rstb 200
Rlow 0 plow 200
Rhigh vdd phigh 200

* dividers, each loaded by the PFD input and the modulator clock buffer
X16 clk16 plow plow plow plow rstb out16 vdd_div 0 div
X31 clk31 phigh phigh phigh phigh rstb out31 vdd_div 0 div
Cpfd16 out16 0 1f
Cpfd31 out31 0 1f
Nb16p outb16 out16 vdd vdd pmos_lvt l=20n nfin=2 $ modulator clock buffer
Nb16n outb16 out16 0 0 nmos_lvt l=20n nfin=2 $ modulator clock buffer
Nb31p outb31 out31 vdd vdd pmos_lvt l=20n nfin=2 $ modulator clock buffer
Nb31n outb31 out31 0 0 nmos_lvt l=20n nfin=2 $ modulator clock buffer
Cw_outb16 outb16 0 {cwire}
Cw_outb31 outb31 0 {cwire}
