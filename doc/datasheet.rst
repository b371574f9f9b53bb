weymark-pll datasheet
=====================

weymark-pll synthesizes 5.0 to 6.0 GHz from a 250 MHz reference, N.F = 20 to 24, on ASAP7 at
0.7 V plus or minus 5 percent and -40 to 125 C. This edition covers the first closed loop: every
analog block on transistors and the modulator in SystemVerilog. The control logic (sequencer, band
search, pump calibration, lock detection, standby and registers), the window comparators, the guard
follower, the pulse-width detector and the fitted model are not built yet, so no figure below
depends on them.

Every figure names the run that made it. All of them come from the schematic, that is
transistor-level ngspice runs of the hand-written netlists with estimated wire loads. None comes
from the model or an extracted layout. The kit's BSIM-CMG cards carry no junction parameters, so
source and drain areas have no effect and the wire estimate ({cwire} on every local net) stands for
all node capacitance outside the devices.

Operation
---------

In lock the reference rises at t = 0. The non-overlapping clock delays it by about 0.8 ns to refd,
which the PFD compares with the divided clock. The pump therefore fires about 0.8 ns into the
cycle and charges only Cs, because the sampler opened on the rising edge of the reference. About
0.1 ns after the reference falls the sampler closes and Cs shares its charge with C2 and the R1-C1
branch, and it opens again at the next rising edge. vctrl moves only in that window, so the pump's
pulses never reach the regulator directly.

The regulator sets vreg to about 1.2 to 1.3 times vctrl and supplies the ring. The band code adds
capacitance to every stage (0 is the fastest band, 15 the slowest). The band that holds 5.5 GHz with
vctrl nearest the middle of the window (0.486 to 0.6 of vdd) is chosen at each corner by the loop
bench.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference
   * - clk_out
     - out
     - 5.0 to 6.0 GHz into a 100 fF spine
   * - div
     - out
     - divided clock, for the modulator
   * - en
     - in
     - enables bias, pump path, regulator and level shifters
   * - band0 to band3
     - in
     - capacitor code of the ring bank
   * - icp0 to icp2
     - in
     - pump current code, 20 to 80 uA
   * - stop, hold, preset
     - in
     - ring stop, sampler hold and filter preset, for standby and start-up
   * - rstb
     - in
     - divider reset, active low
   * - p0 to p3
     - in
     - modulus minus 16, from the modulator
   * - vdd, vss
     - supply
     - 0.7 V

Block figures
-------------

Block testbenches in ``benches/blocks/``, run once at each corner and at the two crossings (slow
and cold: SS, 0.665 V, -40 C; fast and hot: FF, 0.665 V, 125 C). The decks are written at tt and
were copied with the corner's model file, supply, temperature and passive scale for the others.

.. list-table::
   :header-rows: 1

   * - Figure (testbench)
     - tt
     - ss_hot
     - ff_cold
     - slow, cold
     - fast, hot
   * - PFD reset pulse, ps (pfd_tb)
     - 42.7
     - 57.1
     - 33.3
     - 48.8
     - 42.1
   * - refd delay, ns (novl_tb)
     - 0.814
     - 0.942
     - 0.740
     - 0.938
     - 0.755
   * - phis open to refd, ps (novl_tb)
     - 785
     - 904
     - 717
     - 904
     - 727
   * - Icp at code 3 and 0.38 V, uA (cp_tb)
     - 46.0
     - 38.4
     - 56.7
     - 37.9
     - 52.3
   * - Worst up/down mismatch, nominal devices, percent (cp_tb)
     - 0.023
     - 0.069
     - 0.009
     - 0.020
     - 0.070
   * - Sampler ripple on vctrl with no pump current, uV (sampler_tb)
     - 9.7
     - 9.0
     - 11.0
     - 4.8
     - 21.0
   * - Charge-sharing time constant, ps (sampler_tb)
     - 262
     - 467
     - 144
     - 398
     - 215
   * - Divider moduli 16 to 31 exact at 7 GHz (div_tb; tt at 5.5 GHz)
     - yes
     - yes
     - yes
     - yes
     - yes
   * - Output duty cycle at 5.5 GHz into 100 fF, percent (outbuf_tb)
     - 49.8
     - 49.2
     - 49.8
     - 50.2
     - 49.6

Ring and band bank
------------------

From the ring bench (regulator, ring, bank and the three level shifters with their loads, every
band at both ends of the window) in the sign-off run named in the README. Every corner reaches
5.0 to 6.0 GHz inside the window with bands that overlap by 73 to 88 percent of a band's span. The
gain from vctrl to frequency at the 5.5 GHz lock point is 31 GHz/V at tt, 18 at ss_hot, 35 at
ff_cold and 41 at the slow-and-cold crossing. A band chosen at either temperature end keeps vctrl
65 to 81 mV inside the linear range at the other end for N = 20 to 24 (hold bench).

Closed loop
-----------

The loop values are R1 = 680 Ohm, C1 = 180 pF, C2 = 1.5 pF, Cs = 1 pF and pump code 2 (about
37 uA) at tt. With the measured gain this gives a crossover of about 5.7 MHz and a zero at
1.3 MHz, a continuous-time phase margin estimate near 65 degrees. The loop bench picks the pump code
at each corner from the measured gain, as the pump calibration will.

The loop bench finds the band and preset vctrl from short open-loop runs of the whole deck, then
runs the whole transistor deck closed from that preset with the first divided edge placed about a
quarter VCO period off the reference, with the modulator co-simulated from its SystemVerilog
source. Figures from the sign-off run on commit 3f05b4f (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Band, preset vctrl
     - 5, 0.382 V
     - 0, 0.352 V
   * - Worst per-cycle frequency error over the last 40 reference cycles
     - 31.8 ppm (limit 100)
     - 203 ppm, not settled within the run
   * - Last cycle outside 100 ppm
     - 134 ns
     - 462 ns
   * - Power over the same cycles
     - 0.78 mW
     - 0.62 mW
   * - Least time from phis opening to the first pump edge
     - 801 ps
     - 927 ps
   * - CPU of the first 100 ns, of the whole lock run
     - 696 s, 3632 s
     - 637 s, 3304 s

At ff_cold the whole deck's operating point does not converge, so no loop figure exists there yet.
The lock transient at tt is in ``plots/lock_transient.png`` and the tuning curves in
``plots/ring_curves.png``.

Known limits of this edition, each listed in ``signoff/pending`` or ``doc/design_failures.rst``:
with a 15 mV sigma threshold offset the pump's up/down mismatch is 27 percent rms at tt (eight
seeds of ``cp`` alone), the regulator passes 0.30 mV of a 10 mV, 50 MHz rail sine at tt against a
0.25 mV budget, the sharing time constant misses 0.3 ns at ss, and the PFD reset pulse reaches
72 ps at ss_hot with every wire load doubled.
