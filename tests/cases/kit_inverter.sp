kit inverter driven by a 5 GHz clock
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.options method=trap
Vdd vdd 0 {vdd}
Vin src 0 PULSE(0 {vdd} 50p 15p 15p 45p 200p)
Rin src in 200
Nmp out in vdd vdd pmos_lvt l=20n nfin=3 $ minimum length for a fast edge
Nmn out in 0 0 nmos_lvt l=20n nfin=2 $ weaker pull-down, so rise and fall differ
Cl out 0 1f
.control
tran 1p 2n 0 4p
meas tran tpd trig v(in) val=0.35 rise=2 targ v(out) val=0.35 fall=2
rusage all
.endc
.end
