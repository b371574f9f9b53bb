* model bench: pump current of every code through the bias, output held across the window
.include header.spice
.include cells.spice
.include ../pump_fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam icp_code=$code
  reset
  dc vforce 0.1 0.65 0.005
  wrdata pump_code{$code}.txt i(vsenseup) i(vsensedn) v(vlo) v(vhi) v(vpre)
  destroy all
end
quit
.endc
.end
