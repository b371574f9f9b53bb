Diode pair driven too hard, so the transient gives up
V1 a 0 PULSE(0 5 0.1n 1f 1f 0.3n 1n)
D1 a b dmod
D2 b 0 dmod
C1 b 0 1f
.model dmod d is=1e-30 n=0.05
.options itl4=2 reltol=1e-9 delmin=1e-15
.control
tran 1p 2n 0 20p
rusage all
.endc
.end
