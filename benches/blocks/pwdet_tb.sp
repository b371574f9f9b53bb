pwdet block testbench: tau from a search over pulse widths on up and on dn, in both modes

* corner, tt as written
* For ss_hot use 7nm_SS.pm, vdd=0.665, rscale=cscale=1.15 and .temp 125. For ff_cold use 7nm_FF.pm,
* vdd=0.735, rscale=cscale=0.85 and .temp -40. The crossings are FF, 0.735 V, 125 C with 0.85 and
* SS, 0.665 V, -40 C with 1.15.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/pwdet.sp

* KLU, because the default solver finds no operating point at ff_cold in fractional mode
.options method=trap klu
.csparam supply={vdd}

* pulses
* Every run is one pulse pair from rest that ends together at tend, as the PFD's reset ends both.
* The swept pulse starts 0.2 ns into the run.
.param tcyc=4n tend=2n tr=15p wup=40p wdn=40p fracmode=0

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* active low into the PFD's output inverters
Vupsrc upsrc 0 pulse({vdd} 0 {tend-wup-tr/2} {tr} {tr} {wup-tr} {tcyc})
Vdnsrc dnsrc 0 pulse({vdd} 0 {tend-wdn-tr/2} {tr} {tr} {wdn-tr} {tcyc})
Rup upsrc upin 200 $ source impedance of a logic driver
Rdn dnsrc dnin 200 $ source impedance of a logic driver

* PFD output inverters
Nupp up upin vdd vdd pmos_lvt l=20n nfin=3 $ as the PFD's up driver
Nupn up upin 0 0 nmos_lvt l=20n nfin=3 $ as the PFD's up driver
Ndnp dn dnin vdd vdd pmos_lvt l=20n nfin=3 $ as the PFD's dn driver
Ndnn dn dnin 0 0 nmos_lvt l=20n nfin=3 $ as the PFD's dn driver
Cw_up up 0 {cwire}
Cw_dn dn 0 {cwire}

* pump switch gates on up and dn
Npump_up vdd up vdd vdd pmos_lvt l=20n nfin=24 $ gate of the pump's up dummy switch
Npump_dn 0 dn 0 0 nmos_lvt l=20n nfin=24 $ gate of the pump's down switch

* mode line and the detector, its flag loaded by the logic's catcher input
Vfrac fracsrc 0 {fracmode*vdd}
Rfrac fracsrc frac 200 $ source impedance of the logic
X1 up dn frac wide vdd_dut 0 pwdet
Ncatchp catchb wide vdd vdd pmos_lvt l=20n nfin=1 $ catcher set input
Ncatchn catchb wide 0 0 nmos_lvt l=20n nfin=1 $ catcher set input
Cw_catchb catchb 0 {cwire}

.control
set num_threads=1
set width=200
let half = 0.5*supply
let aborted = 0
let stuck = 0

* case: mode, swept line, search bracket
compose case_frac values 0 0 1 1
compose case_up values 1 0 1 0
compose case_low values 60e-12 60e-12 300e-12 300e-12
compose case_high values 400e-12 400e-12 2000e-12 2000e-12

* Bisection gives tau as the narrowest flagged width. The probes then run at these multiples of
* tau, where every width under 1 must pass unflagged and every other one must be flagged.
let searches = 10
compose probe values 0.5 0.95 1 1.05 1.5 2
let runs = searches + length(probe)

let flag_width = 0
let flag_delay = 0
let clear_after = 0
let c = 0
while c < 4
  let fm = case_frac[c]
  alterparam fracmode = $&fm
  let low = case_low[c]
  let high = case_high[c]
  let misjudged = 0
  let k = 0
  while k < runs
    if k < searches
      let width = 0.5*(low + high)
    else
      let width = high*probe[k - searches]
    end
    let tend = 200e-12 + width
    let to = tend + 300e-12
    alterparam tend = $&tend
    if case_up[c] > 0.5
      alterparam wup = $&width
      alterparam wdn = 40e-12
    else
      alterparam wdn = $&width
      alterparam wup = 40e-12
    end
    reset
    tran 1p $&to 0 1p
    if time[length(time) - 1] < to*0.999
      let aborted = aborted + 1
    end
    if v(wide)[length(time) - 1] > half
      let stuck = stuck + 1
    end
    meas tran peak max v(wide) from=0 to=$&to

    * search
    if k < searches
      if peak > half
        let high = width
      else
        let low = width
      end
    else
      if probe[k - searches] < 0.999
        if peak > half
          let misjudged = misjudged + 1
        end
      else
        if peak < half
          let misjudged = misjudged + 1
        end
      end
    end

    * flag width just over tau, and flag timing on a pulse of twice tau
    let t_set = -1
    let t_clear = -1
    let t_start = -1
    let t_end = -1
    meas tran t_set when v(wide)=half rise=1
    meas tran t_clear when v(wide)=half fall=1
    if case_up[c] > 0.5
      meas tran t_start when v(up)=half rise=1
      meas tran t_end when v(up)=half fall=1
    else
      meas tran t_start when v(dn)=half rise=1
      meas tran t_end when v(dn)=half fall=1
    end
    if k = searches + 3
      let flag_width = t_clear - t_set
    end
    if k = runs - 1
      let flag_delay = t_set - t_start
      let clear_after = t_clear - t_end
    end
    destroy all
    let k = k + 1
  end

  let tau_ps = high*1e12
  let flag_ps = flag_width*1e12
  let delay_ps = flag_delay*1e12
  let clear_ps = clear_after*1e12
  if c = 0
    echo "tau_int_up_ps = $&tau_ps"
  end
  if c = 1
    echo "tau_int_dn_ps = $&tau_ps"
  end
  if c = 2
    echo "tau_frac_up_ps = $&tau_ps"
  end
  if c = 3
    echo "tau_frac_dn_ps = $&tau_ps"
  end
  echo "flag_width_at_1.05_tau_ps_case$&c = $&flag_ps"
  echo "flag_delay_at_twice_tau_ps_case$&c = $&delay_ps"
  echo "clear_after_pulse_ps_case$&c = $&clear_ps"
  echo "misjudged_probes_case$&c = $&misjudged"
  let c = c + 1
end

echo "aborted_runs = $&aborted"
echo "flags_held_past_the_run = $&stuck"

* current at rest with lock pulses, one whole reference cycle
alterparam fracmode = 0
alterparam tend = 2e-9
alterparam wup = 40e-12
alterparam wdn = 40e-12
reset
tran 1p 4n 0 1p
meas tran i_dut avg i(vdut) from=0 to=4e-9
let supply_current_ua = -i_dut*1e6
print supply_current_ua
.endc
.end
