Modulator co-simulation bench: mash111 and modulus in Icarus through d_cosim, ASAP7 output drivers
* Run from the repository root after benches/cosim/build.sh, because ivlng opens the image by a
* path relative to the working directory.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vtsigma=0.015
.temp 25
.options method=trap

* Two kit inverters in series, the logic's output driver for one bit
.subckt driver in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ first stage, small gate load on the bridge
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ matched to the n device for a centred threshold
Nn2 out mid vss vss nmos_lvt l=20n nfin=4 $ twice the first stage to drive a cell input and wire
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 $ matched to the n device
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends

* Input of a divider cell, the next stage of each p line
.subckt cell_input in vdd vss
Nn in_b in vss vss nmos_lvt l=20n nfin=2 $ about the gate area of a 2/3 cell modulus input
Np in_b in vdd vdd pmos_lvt l=20n nfin=2 $ matched to the n device
Cw_in_b in_b vss {cwire}
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* Divided clock at 250 MHz and reset, each through 200 ohm with 15 ps edges
Vclk clk_source 0 PULSE(0 {vdd} 1n 15p 15p 1.985n 4n)
Rclk clk_source clk {200*rscale}
Cw_clk clk vss {cwire}
Xclk_load clk vdd vss cell_input

Vrst rst_source 0 PWL(0 0 10n 0 10.015n {vdd})
Rrst rst_source rst_n {200*rscale}
Cw_rst_n rst_n vss {cwire}

* Into the logic
* The bridge delay is set to 1 ps because XSPICE defaults to 1 ns, a quarter of the clock period.
Ain [clk rst_n] [clk_d rst_n_d] to_logic
.model to_logic adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* ivlng hands a vector port over most significant bit first, so p[3] is the first output.
* d_cosim also defaults to a 1 ns output delay, set here to 10 ps.
Amodulator [clk_d rst_n_d] [p3_d p2_d p1_d p0_d] modulator
.model modulator d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/cosim/mash_cosim.vvp" "+n_int=22" "+frac=19661" "+frac_after=40"]

Aout [p0_d p1_d p2_d p3_d] [p0_logic p1_logic p2_logic p3_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p

* Output drivers and their loads
Xdrive0 p0_logic p0 vdd vss driver
Xdrive1 p1_logic p1 vdd vss driver
Xdrive2 p2_logic p2 vdd vss driver
Xdrive3 p3_logic p3 vdd vss driver
Xload0 p0 vdd vss cell_input
Xload1 p1 vdd vss cell_input
Xload2 p2 vdd vss cell_input
Xload3 p3 vdd vss cell_input
Cw_p0_logic p0_logic vss {cwire}
Cw_p1_logic p1_logic vss {cwire}
Cw_p2_logic p2_logic vss {cwire}
Cw_p3_logic p3_logic vss {cwire}

* We hold the step to 5 ps. At 10 ps and 20 ps the run stops with "Timestep too small" close to an
* edge on the bridges, where d_cosim truncates the step to deliver its output.
.tran 50p 1175n 0 5p

.control
set num_threads=1
run

* P is read 2 ns after each clock edge, on a 50 ps grid
linearize v(p0) v(p1) v(p2) v(p3)
let code = (v(p0) gt 0.35) + 2*(v(p1) gt 0.35) + 4*(v(p2) gt 0.35) + 8*(v(p3) gt 0.35)

* Edge k after reset comes at 9 + 4k ns. Edges 1 to 40 run with F = 0 and edges 41 to 290 with F = 19661.
let integer_cycles = 0
let integer_errors = 0
let frac_cycles = 0
let frac_sum = 0
let frac_min = 99
let frac_max = -99
let frac_changes = 0
let previous = -1
let k = 1
while k le 290
  let index = (11n + 4n*k)/50p
  let value = code[index]
  if k le 40
    let integer_cycles = integer_cycles + 1
    if value ne 6
      let integer_errors = integer_errors + 1
    end
  else
    let frac_cycles = frac_cycles + 1
    let frac_sum = frac_sum + value
    if value lt frac_min
      let frac_min = value
    end
    if value gt frac_max
      let frac_max = value
    end
    if k gt 41
      if value ne previous
        let frac_changes = frac_changes + 1
      end
    end
  end
  let previous = value
  let k = k + 1
end

let frac_mean = frac_sum/frac_cycles
echo "integer_cycles = $&integer_cycles"
echo "integer_p_errors = $&integer_errors"
let integer_p = code[(11n + 4n*20)/50p]
echo "integer_p = $&integer_p"
echo "frac_cycles = $&frac_cycles"
echo "frac_p_sum = $&frac_sum"
echo "frac_p_mean = $&frac_mean"
echo "frac_p_min = $&frac_min"
echo "frac_p_max = $&frac_max"
echo "frac_p_changes = $&frac_changes"
.endc
.end
