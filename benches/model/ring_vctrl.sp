* model bench: the ring decks' levels and vctrl source
.param vlo={0.486*vdd} vhi={0.6*vdd} vmid={0.543*vdd}
.param b0=0 b1=0 b2=0 b3=0 small=0 tstep=6n

* vctrl through a source impedance, from vlo to vhi or 5 mV up from the middle tap
.param vfirst={vlo + small*(vmid - vlo)} vsecond={vhi + small*(vmid + 5m - vhi)}
Vctrl ctrlsrc 0 pwl(0 {vfirst} {tstep} {vfirst} {tstep+20p} {vsecond})
