* outbuf: tapered inverter chain into the 100 fF clock spine
.subckt outbuf in out vdd vss
N1p s1 in vdd vdd pmos_lvt l=20n nfin=3 $ small input load, PMOS a third wider to hold the duty cycle at ss
N1n s1 in vss vss nmos_lvt l=20n nfin=2 $ small input load on the level shifter
N2p s2 s1 vdd vdd pmos_lvt l=20n nfin=8 $ taper of 3, PMOS a third wider
N2n s2 s1 vss vss nmos_lvt l=20n nfin=6 $ taper of 3
N3p s3 s2 vdd vdd pmos_lvt l=20n nfin=24 $ taper of 3, PMOS a third wider
N3n s3 s2 vss vss nmos_lvt l=20n nfin=18 $ taper of 3
N4p out s3 vdd vdd pmos_lvt l=20n nfin=72 $ edges near 30 ps into 100 fF at the slow corner
N4n out s3 vss vss nmos_lvt l=20n nfin=54 $ matched to the PMOS at ss and 125 C
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_out out vss {cwire}
.ends outbuf
