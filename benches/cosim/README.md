# Modulator co-simulation

The modulator (rtl/modulus.sv with rtl/mash111.sv) can run inside ngspice through the XSPICE
d_cosim model with Icarus Verilog. The wrapper in mash_cosim.sv takes the divided clock and reset
as inputs and drives P[3:0] out. It sets n_int and frac from plusargs, so the RTL itself is used
unchanged.

## Building

Run `sh benches/cosim/build.sh` from anywhere. It compiles the wrapper and the RTL with iverilog
into build/cosim/mash_cosim.vvp, which is not kept in git.

## Using it in a deck

The deck must be run from the repository root because ivlng opens the image by a path relative to
the working directory. The lines are:

```
Ain [clk rst_n] [clk_d rst_n_d] to_logic
.model to_logic adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
Amodulator [clk_d rst_n_d] [p3_d p2_d p1_d p0_d] modulator
.model modulator d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/cosim/mash_cosim.vvp" "+n_int=22" "+frac=19661"]
Aout [p0_d p1_d p2_d p3_d] [p0_logic p1_logic p2_logic p3_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p
```

| Plusarg | Default | Meaning |
|---|---|---|
| +n_int | 22 | integer part of N, 20 to 24 |
| +frac | 0 | fractional word F, N.F = n_int + F / 65536 |
| +frac_after | 0 | number of divided-clock cycles after reset during which F is held at 0 |

Note these points when writing a deck:

- ivlng hands a vector port over most significant bit first, so p[3] is the first output node.
- d_cosim, adc_bridge and dac_bridge all default to a 1 ns delay, a quarter of the reference period.
  Set each one explicitly.
- Only one ivlng instance can run in one ngspice process, because libvvp keeps global state. Two
  cases need two runs.
- With ASAP7 drivers after the dac_bridge, the run stops with "Timestep too small" near a bridge
  edge when the maximum step is 10 ps or more. A maximum step of 5 ps runs cleanly.
- The logic sees an input reset only on a falling edge of rst_n, which ivlng provides by starting
  every input at 0. A deck should hold rst_n low for at least one clock period.

## Results

benches/blocks/cosim_tb.sp runs 40 cycles at N = 22 and F = 0, then 250 cycles at F = 19661. At
tt it reads P = 6 on every integer cycle, and P from 4 to 9 with a mean of exactly 6.3 (sum 1575)
on the fractional cycles, which matches the RTL testbench's sequence.
