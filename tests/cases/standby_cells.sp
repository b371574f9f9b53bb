* two-device cell for the mismatch draws
.subckt pair a b vdd vss mismatch=0
Nlow a b vss vss nmos_lvt l=40n nfin=2 $ first device
Rload vdd a {10k*rscale}
Nhigh a a vdd vdd pmos_lvt l=40n nfin=2
Nkeep b b vss vss nmos_lvt l=40n nfin=1 delvtrand={mismatch*agauss(0, vtsigma, 1)} $ draws its own
Cw_a a vss {cwire}
.ends pair
