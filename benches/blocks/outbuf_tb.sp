outbuf_tb: output buffer into the clock spine, duty cycle and edges at 5.0, 5.5 and 6.0 GHz

* corner, tt here (ss_hot takes 7nm_SS.pm, vdd=0.665, 125 C and rscale=cscale=1.15)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/outbuf.sp
.csparam supply={vdd}

* supplies, the buffer alone on vdd_buf
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* level-shifter-like drive, a full-swing square wave with 20 ps edges through a kit inverter
Vsrc src 0 pulse(0 {vdd} 0 20p 20p 80p 200p)
Rs src drv 200
Ndp in drv vdd vdd pmos_lvt l=20n nfin=3 $ like the level shifter output stage
Ndn in drv 0 0 nmos_lvt l=20n nfin=3 $ like the level shifter output stage
Cw_in in 0 {cwire}

* buffer and the clock-spine load
X1 in out vdd_buf 0 outbuf
Cspine out 0 {100f*cscale}

.options method=trap
.tran 0.5p 4n 0 3p

.control
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply
compose frequencies values 5e9 5.5e9 6e9
compose labels values 5000 5500 6000
let j = 0
while j < 3
  let f = frequencies[j]
  let label = labels[j]
  let per = 1/f
  let width = per/2 - 20p
  alter @vsrc[pulse] = [ 0 $&supply 0 20p 20p $&width $&per ]
  tran 0.5p 4n 0 3p
  meas tran t_rise when v(out)=half rise=10
  meas tran t_fall when v(out)=half fall=1 from=t_rise
  meas tran t_next when v(out)=half rise=11
  meas tran t_r1 when v(out)=low rise=10
  meas tran t_r2 when v(out)=high rise=10
  meas tran t_f1 when v(out)=high fall=10
  meas tran t_f2 when v(out)=low fall=10
  meas tran t_in when v(in)=half rise=10
  meas tran t_in_fall when v(in)=half fall=1 from=t_in
  meas tran t_in_next when v(in)=half rise=11
  meas tran i_avg avg i(Vbuf) from=t_rise to=t_next
  let duty = 100*(t_fall - t_rise)/(t_next - t_rise)
  let duty_in = 100*(t_in_fall - t_in)/(t_in_next - t_in)
  let rise = (t_r2 - t_r1)*1e12
  let fall = (t_f2 - t_f1)*1e12
  let power = -i_avg*supply*1e6
  echo "duty_pct_$&label = $&duty"
  echo "input_duty_pct_$&label = $&duty_in"
  echo "rise_ps_$&label = $&rise"
  echo "fall_ps_$&label = $&fall"
  echo "power_uw_$&label = $&power"
  let j = j + 1
end
.endc
.end
