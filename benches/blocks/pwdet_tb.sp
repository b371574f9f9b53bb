pwdet block testbench: tau from a sweep of pulse widths on up and on dn, in both modes

* corner, tt as written
* For ss_hot use 7nm_SS.pm, vdd=0.665, rscale=cscale=1.15 and .temp 125. For ff_cold use 7nm_FF.pm,
* vdd=0.735, rscale=cscale=0.85 and .temp -40.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.include ../../spice/pwdet.sp

.options method=trap
.csparam supply={vdd}

* pulses
* Each 4 ns reference cycle carries one pulse pair that ends together at 2 ns, as the PFD's
* reset ends both. Every run is one cycle from rest.
.param tcyc=4n tend=2n tr=15p wup=40p wdn=40p fracmode=0
.csparam cycle={tcyc}

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* active low into the PFD's output inverters
Vupsrc upsrc 0 pulse({vdd} 0 {tend-wup-tr/2} {tr} {tr} {wup-tr} {tcyc})
Vdnsrc dnsrc 0 pulse({vdd} 0 {tend-wdn-tr/2} {tr} {tr} {wdn-tr} {tcyc})
Rup upsrc upin 200
Rdn dnsrc dnin 200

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
Rfrac fracsrc frac 200
X1 up dn frac wide vdd_dut 0 pwdet
Ncatchp catchb wide vdd vdd pmos_lvt l=20n nfin=1 $ catcher set input
Ncatchn catchb wide 0 0 nmos_lvt l=20n nfin=1 $ catcher set input
Cw_catchb catchb 0 {cwire}

.control
set width=200
let half = 0.5*supply
let from = 0
let to = cycle
let aborted = 0

* case: mode, swept line, first width, step, count
compose case_frac values 0 0 1 1
compose case_up values 1 0 1 0
compose case_first values 40e-12 40e-12 400e-12 400e-12
compose case_step values 4e-12 4e-12 8e-12 8e-12
compose case_count values 51 51 51 51
let c = 0
while c < 4
  let fm = case_frac[c]
  alterparam fracmode = $&fm
  let tau = -1
  let stray = 0
  let narrowest_flag = 1
  let k = 0
  while k < case_count[c]
    let width = case_first[c] + k*case_step[c]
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
    meas tran peak max v(wide) from=$&from to=$&to
    if peak > half
      if tau < 0
        let tau = width
        meas tran t_set when v(wide)=half rise=1 td=$&from
        meas tran t_clear when v(wide)=half fall=1 td=$&from
        let narrowest_flag = t_clear - t_set
      end
    else
      if tau > 0
        let stray = stray + 1
      end
    end
    destroy all
    let k = k + 1
  end
  let tau_ps = tau*1e12
  let flag_ps = narrowest_flag*1e12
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
  echo "flag_width_ps_case$&c = $&flag_ps"
  echo "unflagged_above_tau_case$&c = $&stray"
  let c = c + 1
end

echo "aborted_runs = $&aborted"

* current at rest with lock pulses
alterparam fracmode = 0
alterparam wup = 40e-12
alterparam wdn = 40e-12
reset
tran 1p $&to 0 1p
meas tran i_dut avg i(vdut) from=$&from to=$&to
let supply_current_ua = -i_dut*1e6
print supply_current_ua
.endc
.end
