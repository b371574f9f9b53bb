* model bench: a small regulator step on the ring
.include header.spice
.include cells.spice
.param vlo={0.486*vdd} vhi={0.6*vdd} vmid={0.543*vdd}
.param b0=0 b1=0 b2=0 b3=0 small=0 tstep=6n

* vctrl through a source impedance, from vlo to vhi or 5 mV up from the middle tap
.param vfirst={vlo + small*(vmid - vlo)} vsecond={vhi + small*(vmid + 5m - vhi)}
Vctrl ctrlsrc 0 pwl(0 {vfirst} {tstep} {vfirst} {tstep+20p} {vsecond})
.include ../ring_fixture.sp

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(div) v(vreg)

* The small step comes once vreg has settled from the restart, as for the bands. The run lasts
* 21 ns past the step, five time constants of a 38 MHz pole, and a slower pole fails the bench
* rather than reading fast.
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam small=1
reset
tran 1p 27n 0 3p
wrdata ring_step.txt v(div) v(vreg)
quit
.endc
.end
