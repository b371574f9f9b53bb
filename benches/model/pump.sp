* model bench: pump current of every code through the bias, output held across the window
.include header.spice
.include cells.spice
.param code0=0 code1=0 code2=0

* supplies and static controls
Vdd vdd 0 {vdd}
Vhigh highsrc 0 {vdd}
Rhigh highsrc high 200
Rlow 0 low 200
Vcode0 codesrc0 0 {vdd*code0}
Vcode1 codesrc1 0 {vdd*code1}
Vcode2 codesrc2 0 {vdd*code2}
Rcode0 codesrc0 icp0 200
Rcode1 codesrc1 icp1 200
Rcode2 codesrc2 icp2 200

* one bias for each pump, with the middle tap selected
Xbiasup high low low ibias_up ireg_up icmp_up iguard_up vlo vhi vpre vdd 0 bias
Xbiasdn high low low ibias_dn ireg_dn icmp_dn iguard_dn vlo_dn vhi_dn vpre_dn vdd 0 bias

* the other bias outputs into diode loads like their own inputs
Nregup ireg_up ireg_up 0 0 nmos_lvt l=40n nfin=2
Ncmpup icmp_up icmp_up 0 0 nmos_lvt l=40n nfin=1
Nguardup iguard_up iguard_up 0 0 nmos_lvt l=40n nfin=1
Nregdn ireg_dn ireg_dn 0 0 nmos_lvt l=40n nfin=2
Ncmpdn icmp_dn icmp_dn 0 0 nmos_lvt l=40n nfin=1
Nguarddn iguard_dn iguard_dn 0 0 nmos_lvt l=40n nfin=1

* pumps held on, up alone and down alone
Xup high low low high icp0 icp1 icp2 ibias_up outup vdd 0 cp
Xdn low high high low icp0 icp1 icp2 ibias_dn outdn vdd 0 cp

* output forced across the window and beyond
Vforce force 0 {0.543*vdd}
Vsenseup force outup 0
Vsensedn force outdn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  alterparam code0=$&bit0
  alterparam code1=$&bit1
  alterparam code2=$&bit2
  reset
  dc vforce 0.1 0.65 0.005
  wrdata pump_code{$code}.txt i(vsenseup) i(vsensedn) v(vlo) v(vhi) v(vpre)
  destroy all
end
quit
.endc
.end
