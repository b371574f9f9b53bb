* model bench: pulse-width detector tau in both modes, from a search over pulse widths on dn
.include header.spice
.include cells.spice
.param tend=1n tr=15p wup=40p wdn=40p fracmode=0
.csparam supply={vdd}

* supplies
Vdd vdd 0 {vdd}

* One pulse pair from rest that ends together at tend, as the PFD's reset ends both, active low
* into the PFD's output inverters through a source impedance.
Vupsrc upsrc 0 pwl(0 {vdd} {tend-wup-tr/2} {vdd} {tend-wup+tr/2} 0 {tend-tr/2} 0 {tend+tr/2} {vdd})
Vdnsrc dnsrc 0 pwl(0 {vdd} {tend-wdn-tr/2} {vdd} {tend-wdn+tr/2} 0 {tend-tr/2} 0 {tend+tr/2} {vdd})
Rup upsrc upin 200 $ source impedance of a logic driver
Rdn dnsrc dnin 200 $ source impedance of a logic driver

* PFD output inverters and the pump switch gates that they also drive
Nupp up upin vdd vdd pmos_lvt l=20n nfin=3 $ as the PFD's up driver
Nupn up upin 0 0 nmos_lvt l=20n nfin=3 $ as the PFD's up driver
Ndnp dn dnin vdd vdd pmos_lvt l=20n nfin=3 $ as the PFD's dn driver
Ndnn dn dnin 0 0 nmos_lvt l=20n nfin=3 $ as the PFD's dn driver
Npump_up vdd up vdd vdd pmos_lvt l=20n nfin=24 $ gate of the pump's up dummy switch
Npump_dn 0 dn 0 0 nmos_lvt l=20n nfin=24 $ gate of the pump's down switch
Cw_up up 0 {cwire}
Cw_dn dn 0 {cwire}

* mode line and the detector, its flag loaded by the logic's catcher input
Vfrac fracsrc 0 {fracmode*vdd}
Rfrac fracsrc frac 200 $ source impedance of the logic
X1 up dn frac wide vdd 0 pwdet
Ncatchp catchb wide vdd vdd pmos_lvt l=20n nfin=1 $ catcher set input
Ncatchn catchb wide 0 0 nmos_lvt l=20n nfin=1 $ catcher set input
Cw_catchb catchb 0 {cwire}

* KLU, because the default solver finds no operating point at ff_cold in fractional mode
.options method=trap klu
.control
set num_threads=1
let half = 0.5*supply

* Only dn is searched, because it flags 2 to 3 ps sooner than up at every corner of the block
* testbench. A long pulse gives the flag's delay first, and tau sat 18 to 36 ps under it there, so
* the bisection starts from 8 to 48 ps under it. 5 ps steps give the fractional tau to 1 ps, and
* the integer mode needs 2 ps.
* mode: long pulse, time step
compose mode_long values 300e-12 1600e-12
compose mode_step values 2e-12 5e-12
let steps = 4
let low = 0
let high = 0

let fm = 0
while fm < 2
  alterparam fracmode = $&fm
  let tstep = mode_step[fm]
  let k = -1
  while k < steps
    if k < 0
      let width = mode_long[fm]
    else
      let width = 0.5*(low + high)
    end
    let tend = 50e-12 + width
    let stop = tend + 60e-12
    alterparam tend = $&tend
    alterparam wdn = $&width
    reset
    tran $&tstep $&stop 0 $&tstep
    if time[length(time) - 1] < 0.999*stop
      echo "error: the run at $&width s in mode $&fm did not reach its stop time"
      quit 1
    end

    * bracket from the flag's delay, then bisection
    if k < 0
      meas tran t_start when v(dn)=$&half rise=1
      meas tran t_flag when v(wide)=$&half rise=1
      let low = t_flag - t_start - 48e-12
      let high = t_flag - t_start - 8e-12
    else
      meas tran peak max v(wide)
      let flagged = 0
      if peak > half
        let flagged = 1
        let high = width
      else
        let low = width
      end
      echo "pwdet_trial $&fm $&width $&flagged"
    end
    destroy all
    let k = k + 1
  end
  let fm = fm + 1
end
quit 0
.endc
.end
