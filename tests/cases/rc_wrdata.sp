RC step with a 30% duty clock, table and log for the measure tests
V1 a 0 PULSE(0 0.7 0.1n 15p 15p 0.3n 1n)
R1 a b 1k
C1 b 0 100f
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p 1.2n 0 20p
wrdata rc_wrdata.txt v(a) v(b)
meas tran b_rise when v(b)=0.35 rise=1
meas tran b_fall when v(b)=0.35 fall=1
meas tran a_rise when v(a)=0.35 rise=1
meas tran a_fall when v(a)=0.35 fall=1
meas tran b_never when v(b)=0.9 rise=1
rusage all
.endc
.end
