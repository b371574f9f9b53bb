* weymark-pll pump fixture: up and down current of one code through the bias, output held at vout
* The loop bench reads it at the lock vctrl, and the model bench sweeps the output across the window.
* The including deck reads the cells and sets the parameters below.
.param icp_code=2 vout=0.38
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

* supplies and static controls through 200 ohm
Vdd vdd 0 {vdd}
Vhigh highsrc 0 {vdd}
Rhigh highsrc high 200
Rlow 0 low 200
Vcode0 codesrc0 0 {vdd*bit(icp_code, 0)}
Vcode1 codesrc1 0 {vdd*bit(icp_code, 1)}
Vcode2 codesrc2 0 {vdd*bit(icp_code, 2)}
Rcode0 codesrc0 icp0 200
Rcode1 codesrc1 icp1 200
Rcode2 codesrc2 icp2 200

* one bias for each pump, with the middle tap selected
Xbiasup high low low ibias_up ireg_up icmp_up iguard_up vlo vhi vpre vdd 0 bias
Xbiasdn high low low ibias_dn ireg_dn icmp_dn iguard_dn vlo_dn vhi_dn vpre_dn vdd 0 bias

* other bias outputs
Nregup ireg_up ireg_up 0 0 nmos_lvt l=40n nfin=2 $ as the regulator's input diode
Ncmpup icmp_up icmp_up 0 0 nmos_lvt l=40n nfin=4 $ as the window's input diode
Nguardup iguard_up iguard_up 0 0 nmos_lvt l=40n nfin=2 $ as the guard's two input units
Nregdn ireg_dn ireg_dn 0 0 nmos_lvt l=40n nfin=2 $ as the regulator's input diode
Ncmpdn icmp_dn icmp_dn 0 0 nmos_lvt l=40n nfin=4 $ as the window's input diode
Nguarddn iguard_dn iguard_dn 0 0 nmos_lvt l=40n nfin=2 $ as the guard's two input units

* pumps held on, up alone and down alone
Xup high low low high icp0 icp1 icp2 ibias_up outup vdd 0 cp
Xdn low high high low icp0 icp1 icp2 ibias_dn outdn vdd 0 cp

* wire load
Cw_ibias_up ibias_up 0 {cwire}
Cw_ibias_dn ibias_dn 0 {cwire}

* output held where the loop runs
Vforce force 0 {vout}
Vsenseup force outup 0
Vsensedn force outdn 0
