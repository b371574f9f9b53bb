* model bench: ring frequency of the bands in the foreach line at both window ends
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

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $band % 2
  let bit1 = floor($band / 2) % 2
  let bit2 = floor($band / 4) % 2
  let bit3 = floor($band / 8) % 2
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  reset
  tran 1p 16n 0 3p
  wrdata ring_band{$band}.txt v(div) v(vreg)
  destroy all
end
quit
.endc
.end
