* model bench: vctrl and Cs held in standby for 10 us
.include header.spice
.include cells.spice
.include ../standby_fixture.sp

* The default solver never finishes this deck's operating point, so it runs on KLU.
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(vs)
tran 1n 10.2u 0 50n
wrdata standby_hold.txt v(vctrl) v(vs)
quit
.endc
.end
