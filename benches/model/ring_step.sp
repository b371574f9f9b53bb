* model bench: a small regulator step on the ring
.include header.spice
.include cells.spice
.include ring_vctrl.sp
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
