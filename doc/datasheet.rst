weymark-pll datasheet
=====================

weymark-pll synthesizes 5.0 to 6.0 GHz from a 250 MHz reference, N.F = 20 to 24, on ASAP7 at
0.7 V plus or minus 5 percent and -40 to 125 C. This edition covers the top level as reworked
after the first closed loop, with every analog block on transistors and the modulator in
SystemVerilog, and the control logic (sequencer, band search, pump calibration, lock detection,
standby and registers) in RTL, which is checked by its own self-checking testbench in Icarus. The
PFD now has its own reset and the level shifters their own enable, and the guard follower with the
preset driver, the bias ladder's select, the window comparators and the pulse-width detector are in
the top level. The divider and the PFD now leave reset through a retimer on refd, and the divider
resets into a state that gives a full first period. Each new block has been measured on its own
testbench, and the reworked loop runs whole on transistors at every corner in CI (see Closed
loop). The sequencing described here is that of the RTL.

Every figure names the run that made it. Most come from the schematic, that is transistor-level
ngspice runs of the hand-written netlists with estimated wire loads. The figures of the Loop model
section (phase margin, bandwidth, relock, lock rise and the model's assertions), the model's cold
start and the widest lock pulses of the pulse-width detector section come from the real-number model
with parameters measured on the schematic at the same corner. The loop table's settling
prediction and its C1-doubled check are the model's too. Control sequence figures come from the
logic's RTL run in Icarus. No figure comes from an extracted layout. The kit's BSIM-CMG cards carry
no junction parameters, so source and drain areas have no effect and the wire estimate ({cwire} on
every local net) stands for all node capacitance outside the devices.

Operation
---------

In lock the reference rises at t = 0. The non-overlapping clock delays it by about 0.8 ns to refd,
which the PFD compares with the divided clock. The pump therefore fires about 0.8 ns into the
cycle and charges only Cs, because the sampler opened on the rising edge of the reference. About
0.1 ns after the reference falls the sampler closes and Cs shares its charge with C2 and the R1-C1
branch, and it opens again at the next rising edge. vctrl moves only in that window, so the pump's
pulses never reach the regulator directly.

The regulator sets vreg to 1.28 to 1.30 times vctrl and supplies the ring. The band code adds
capacitance to every stage (0 is the fastest band, 15 the slowest). The band search starts at band
8 and steps until the settled vctrl lies inside the window (0.486 to 0.6 of vdd), and the loop bench
finds its lock point by the same rule.

Ports
-----

The IP's ports are listed below. The control logic's top (weymark_ctrl) carries the reference, the
reset, the standby request, the register bus and the two flags, and the analog top level carries the
reference, the output clock and the supplies. In the logic the reference is named ref_clk.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference, which also clocks the logic
   * - clk_out
     - out
     - 5.0 to 6.0 GHz into a 100 fF spine, low in standby. It starts and stops on whole pulses.
   * - rst_n
     - in
     - reset, active low. Leaving reset starts the loop.
   * - standby
     - in
     - request to stop the clock and hold the band, the pump code and vctrl
   * - reg_sel, reg_we
     - in
     - register bus select and write enable, sampled on ref
   * - reg_addr[2:0]
     - in
     - register address
   * - reg_wdata[15:0]
     - in
     - write data
   * - reg_rdata[15:0]
     - out
     - read data, registered on the edge that takes the read
   * - lock
     - out
     - lock flag, registered on ref
   * - cal_fail
     - out
     - calibration failure, registered on ref and held until the next start
   * - vdd, vss
     - supply
     - 0.7 V plus or minus 5 percent

rst_n acts asynchronously on every flop of the logic, and there is no reset synchroniser, so its
release must meet the recovery time to a ref edge. The standby request is asynchronous and passes
two flops on ref.

Analog top level
----------------

The analog top level (``pll``) contains every analog block and the divider. The logic drives its
control pins from outputs of the same names, with two exceptions. rstb is driven from div_rstb, and
frac from frac_mode. The bus pins (band0 to band3, icp0 to icp2, sel0 and sel1, p0 to p3) take
their bits in order, so band0 is band[0]. div clocks the modulator and the pump calibration's
counter, and above, below and wide are synchronised in the logic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference
   * - clk_out
     - out
     - output clock into the 100 fF spine, through the clock gate
   * - div
     - out
     - divided clock
   * - en
     - in
     - enables the bias, the non-overlapping clock and the regulator. The logic raises it on the
       first ref edge after reset and keeps it high, standby included.
   * - band0 to band3
     - in
     - capacitor code of the ring bank
   * - icp0 to icp2
     - in
     - pump current code, 20 to 80 uA in 8 steps
   * - stop
     - in
     - stops the ring, with one stage tri-state and its output clamped. The clock gate holds the
       ring running after stop rises until clk_out's last whole pulse has ended.
   * - lsen
     - in
     - enables the level shifters. It follows the ring's run state and is low whenever stop is high.
       The output's shifter and its dummy stay on until the clock gate has closed.
   * - hold
     - in
     - keeps the sampler open through standby. novl holds phis low from the rising edge of ref on
       which hold rises, and phis closes again on the first falling edge of ref after hold falls.
       hold also connects the guard follower to Cs and the T-switch middles. refd keeps running.
   * - preset
     - in
     - drives vctrl through the preset switch from the ladder tap chosen by sel
   * - sel0, sel1
     - in
     - preset level, as sel1 sel0 = 00 for the middle tap, 01 for vlo and 10 for vhi
   * - rstb
     - in
     - divider reset, active low. The retimer passes its release on at the next rising edge of refd.
   * - pfd_rstb
     - in
     - the PFD's reset, active low, retimed with rstb
   * - frac
     - in
     - pulse-width detector mode, tau 0.15 ns when low and 0.9 ns when high (modulator running)
   * - above
     - out
     - high while vctrl is above vhi
   * - below
     - out
     - high while vctrl is below vlo
   * - wide
     - out
     - pulses in a cycle whose UP or DN pulse is wider than tau
   * - p0 to p3
     - in
     - modulus minus 16, from the modulator
   * - vdd, vss
     - supply
     - 0.7 V

The PFD has a reset of its own because the pump calibration must hold it alone while the divider
counts. Its latches take an arbitrary state at power-up, so pfd_rstb rises only on an edge that
also releases the divider, and in start-up and wake both leave reset on that one ref edge. Inside
``pll`` the retimer holds both releases until the next rising edge of refd and lets them go
together, about 0.8 ns after the logic's edge (see Reset retimer and divider reset).

Registers
---------

The registers sit on a synchronous bus clocked by ref. A write is taken on the edge where reg_sel
and reg_we are both high. A read is taken on the edge where reg_sel is high and reg_we low, and
reg_rdata holds the value from that edge until the next read. Every register returns to its reset
value while rst_n is low.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0
     - N_INT
     - 4:0
     - 22
     - integer part N_int, 20 to 24
   * - 1
     - FRAC
     - 15:0
     - 0
     - fraction F, so N.F = N_int + F/65536. A nonzero F runs the modulator and puts the pulse-width
       detector in fractional mode.
   * - 2
     - CTRL
     - 0
     - 0
     - start. Writing 1 starts the loop again with the values in the other registers. Reads 0.
   * - 2
     - CTRL
     - 1
     - 0
     - band override. Starts use BAND_OVR and skip the band search.
   * - 2
     - CTRL
     - 2
     - 0
     - pump code override. Starts use ICP_OVR and skip the pump calibration.
   * - 3
     - BAND_OVR
     - 3:0
     - 8
     - band under the band override
   * - 4
     - ICP_OVR
     - 2:0
     - 2
     - pump code under the pump code override
   * - 5
     - LOCK_COUNT
     - 9:0
     - 256
     - clean cycles before lock after a start or a loss of lock
   * - 6
     - WAKE_COUNT
     - 9:0
     - 130
     - clean cycles before lock after a wake
   * - 7
     - STATUS
     - 15:0
     - -
     - status, read only. A write of any value clears err.

A write of N_INT outside 20 to 24 is refused. The register keeps its value and err (STATUS bit 15)
is set. The whole 16-bit word is compared, so 54 is refused although its low five bits read 22. A
new N.F reaches the loop only in the preset of the next start, because the divider and the
modulator are held in reset there. Until a start is written the loop keeps its frequency, and N_INT
and FRAC read back the values written, not the running ones. To move to N.F = 22.3, for example, we
write 22 to N_INT, 19661 to FRAC and 1 to CTRL. The override bits should be written together with
the start bit, because the sequencer reads them as it moves from step to step.

The reset value of WAKE_COUNT is 130 cycles. It was raised from 90, the estimate of Design review
(Review of the revised plan, RV2-2), because in the sign-off run on 70b6fc8 the model raised lock
0.42 us after a wake, before its frequency was within 100 ppm (0.52 us at tt, with the divider
released straight on a ref edge). With 130 cycles the integer case raises lock at 0.70 to 0.72 us,
after it settles at 0.41 us, because the count restarts on every cycle that pwdet flags. The
fractional case at N.F = 22.3 still raises lock at 0.58 us, before its 64-cycle mean frequency is
within 100 ppm at 0.77 us (model bench of the sign-off run on e241478; see Open items). Both runs
came before the retimer was wired.

.. list-table::
   :header-rows: 1

   * - STATUS bits
     - Field
     - Meaning
   * - 0
     - lock
     - the lock flag
   * - 1
     - cal_done
     - set when the lock watch begins after a start that did not fail
   * - 2
     - cal_fail
     - band search or pump calibration failed
   * - 3
     - recal
     - vctrl left the window while locked. Cleared by a start.
   * - 7:4
     - band
     - band in use
   * - 10:8
     - icp
     - pump code in use
   * - 14:11
     - state
     - sequencer state, coded as below
   * - 15
     - err
     - a write of N_INT was refused

.. list-table::
   :header-rows: 1

   * - state
     - Sequencer state
   * - 0
     - start preset
   * - 1
     - band search, waiting for the window check
   * - 2
     - band step (vctrl preset)
   * - 3
     - pump calibration, preset at vlo
   * - 4
     - pump calibration, counting at vlo
   * - 5
     - pump calibration, preset at vhi
   * - 6
     - pump calibration, counting at vhi and picking the code
   * - 7
     - closing preset
   * - 8
     - lock watch
   * - 9
     - entering standby
   * - 10
     - standby
   * - 11
     - waking
   * - 15
     - failed

Control sequence
----------------

Everything in the logic runs on ref except the modulator, which runs on div and is reset with the
divider. Every control that reaches the analog top level leaves a register, which keeps a handover
between the sequencer's parts from glitching a pin. The waits are parameters of the RTL, and their
defaults are given here in reference cycles of 4 ns. A preset waits 512 cycles (2.05 us).

Leaving reset starts the loop. On the first ref edge after rst_n rises the logic raises en, starts
the ring at band 8 and presets vctrl to the middle tap, with the PFD and the divider held in reset.
The level shifters follow two edges later. After the preset wait the preset is released and the PFD
and the divider leave reset, all on one edge, which closes the loop. In the analog top level the
retimer passes both releases on at the next rising edge of refd. The window is read 256 cycles
later, never while the preset holds vctrl. Above the window the search steps to the next faster band
(one code lower), below it to the next slower one, and each step presets vctrl again with the PFD
and the divider held. A vctrl that the previous band drove to a rail therefore never reads as out of
range after the step. A step takes 771 cycles from one release to the next (RTL timing with the
default parameters, from a run of the logic alone in Icarus with no analog model). The search ends when
vctrl is inside the window. It fails at the end of the bank, on a reversal of direction, after 32
steps, or when both comparators are high at once.

Once the band is found the pump calibration holds the PFD alone in reset and lets the divider
count with the loop open. It presets vctrl to vlo, waits out the preset and counts div edges over
1024 cycles, then does the same at vhi. The difference of the two counts is proportional to Kvco/N,
and the calibration picks the code whose current brings the product of that difference and Icp
closest to the design value. At tt and N = 22 the first loop's 31 GHz/V gives a difference of
about 461 counts over the 80 mV between vlo and vhi, which picks code 2 (37 uA). Both counts must
lie between 438 and 2410, the span that the bands allow, and RTL assertions check this in
simulation. A high count that is not above the low one, including a zero count from a silent
divider, fails the calibration. The logic then presets vctrl to the middle tap once more and
releases the loop into the lock watch. A cold start whose search steps from band 8 to band 3
raises lock about 8490 cycles (34 us) after reset when no cycle is flagged (the same RTL timing,
logic alone). The model's own cold start at N = 22, with the typical case's parameters, keeps band 8
and raises lock at 19.0 us (plots/cold_start.png, from make cold-start-plot).

In the lock watch, lock rises after LOCK_COUNT consecutive reference cycles in which the pulse-width
detector flags nothing. It falls after 4 flagged cycles in a row, and the count then starts again
from LOCK_COUNT. The window plays no part in lock. If vctrl leaves the window while the loop is
locked, the recal bit is set for the host, and the band and lock are left as they are. A failed
search or calibration sets cal_fail and leaves the loop closed at the last band, with lock low,
until the next start.

A standby request is taken only in the lock watch. One made during start-up or calibration waits
for its end, and none is taken after a failure. Entering standby, the logic sets hold and
clears lock first. hold stops the sampler's clock in novl, and because it rises just after a rising
edge of ref, while phis is already low, the last closing before standby is whole. The logic then
puts the PFD, the divider and the modulator in reset on the next edge, and stops
the ring and the level shifters on the edge after that. The regulator and the bias stay on, and the
band, the pump code and vctrl are held. Waking, the ring restarts first, the level shifters follow
two edges later, and two edges after that the PFD and the divider leave reset together with hold,
on one ref edge. The sampler closes again on the falling edge of ref in that cycle. The modulator restarts from its reset state, so the first div edges carry none of
the phase that it had accumulated. The lock flag then rises after WAKE_COUNT clean cycles.

Writing the start bit runs the whole sequence again from the start preset, with the N.F and
overrides held in the registers. A start written in standby waits for the wake, which then runs
straight into the start preset. With the band override the start preset leads directly to the pump
calibration, with the pump code override the found band leads directly to the lock watch, and with
both the start preset releases straight into the lock watch.

The table gives the edges. E is the first ref edge after rst_n rises, R an edge that releases the
preset, S and W the fourth edges after standby rises and falls, and w the edge on which a start is
written. The numbers are the RTL defaults.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Step
     - Pins
     - When
   * - Reset
     - en 0, stop 1, lsen 0, hold 0, preset 0, sel 00, pfd_rstb 0, rstb 0, band 8, icp 2, frac 0,
       lock 0, cal_fail 0
     - while rst_n is low
   * - Start preset
     - en 1, stop 0, preset 1 at the middle tap, PFD and divider held, band 8 (or BAND_OVR). lsen 1
       two edges later. N.F is loaded.
     - from E, for 512 cycles
   * - Release
     - preset 0, pfd_rstb 1, rstb 1
     - R = E + 512
   * - Window check
     - decision on the comparators' level at R + 256
     - R + 258
   * - Band step
     - band one lower (above the window) or higher (below), preset 1 at the middle tap, PFD and
       divider held
     - R + 259, for 512 cycles, then a release
   * - Calibration at vlo
     - preset 1, sel 01, pfd_rstb 0, the divider running
     - R + 260 after the check that finds the band. 512 cycles to settle, 1024 counting, at most
       64 to collect the count.
   * - Calibration at vhi
     - sel 10, preset still 1
     - the same
   * - Code choice
     - icp takes the new code
     - 9 cycles, ending one edge before the closing preset
   * - Closing preset
     - preset 1, sel 00, PFD and divider held
     - 512 cycles, then a release
   * - Lock
     - lock 1
     - R + LOCK_COUNT + 2 (R + 258) with no flagged cycle
   * - Loss of lock
     - lock 0
     - after 4 flagged cycles in a row
   * - Search failure
     - cal_fail 1, state 15, loop closed at the last band
     - until the next start
   * - Calibration failure
     - cal_fail 1, the closing preset, then state 15 with the loop closed
     - until the next start
   * - Standby entry
     - hold 1 and lock 0, then pfd_rstb 0 and rstb 0, then stop 1 and lsen 0. en stays 1.
     - S, S + 1, S + 2
   * - Wake
     - stop 0, then lsen 1, then pfd_rstb 1, rstb 1 and hold 0 on one edge
     - W, W + 2, W + 4. lock at W + WAKE_COUNT + 6 (W + 136).
   * - Start
     - preset 1 with the PFD and divider held, then lock 0, then band 8 (or BAND_OVR), icp 2 (or
       ICP_OVR), N.F and frac loaded
     - w + 2, w + 3, w + 4. The preset lasts 513 cycles.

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
   * - Last phis pulse before hold rises, ns, and phis while hold is high, mV (novl_tb)
     - 1.948, 0.24
     - 1.928, 0.27
     - 1.961, 0.27
     - no operating point
     - 1.948, 0.32
   * - hold's fall to the next closing of phis, ns, and that closing after ref falls, ps (novl_tb)
     - 2.031, 81
     - 2.060, 110
     - 2.012, 62
     - no operating point
     - 2.031, 81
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

``novl_tb`` was run again at tt after rshunt was removed from every deck, and its refd delay and
phis figures did not change. The two hold rows come from ``novl_tb`` on the novl of 7e08a7e, run
by hand at tt, ss_hot, ff_cold and the fast-and-hot crossing, with hold rising 50 ps after one
rising edge of ref and falling 50 ps after the one two cycles later. In those runs the refd and phis
figures of the rows above read the same to the digits given. Without a shunt the deck has no
operating point at the slow-and-cold crossing, where its enable sees only gates
(novl_tb_slow_cold in signoff/pending). The divider row was taken before the divider's new reset state, and
``div_tb``'s runs with that state are given under Reset retimer and divider reset.

New analog blocks
-----------------

These blocks joined the top level after the first loop. Each was run from its own testbench in
``benches/blocks/`` at tt and at the corners named in its table, and every figure below is
schematic, from transistor-level ngspice runs of the hand-written netlist. Devices are nominal
unless a seed count is given. In a mismatch run every device carries its own 15 mV sigma threshold
offset, so the blocks whose offset matters are built from unit devices, as they would be laid out,
and average it. In the guard follower a group of units is written as one device with m units, and
its draw has a sigma of 15 mV over the square root of m. That is the spread of the units' mean
offset, which matches m separate draws to first order.

Guard follower and preset driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The guard block (``guard``) contains two amplifiers. The follower copies vctrl onto vguard whenever
en is high. In standby, hold connects vguard to Cs and to the middle of the sampler's T-switch,
and the preset switch's middle sits on vguard whenever the preset is off. No switch then has a
voltage across it and the pump node cannot drift, which is the fix of DR-5 in Design review (First
review).

The follower is a two-stage, Miller-compensated unity-gain amplifier at 12 uA. Its input pair has
512 units a side on a 4 uA tail, and its mirror is 256 long regular-VT units a side on 50 mV source
resistors, which keeps the diode's source-gate voltage near 0.15 V at 125 C. The output device runs
at the mirror's current density over the same 50 mV, so the mirror's two drains rest at the same
voltage for any vctrl. In the first single-stage follower they did not, and that alone gave up to
2.5 mV of offset at the window's edges. 1 pF with a 20 kOhm zero resistor compensates it, and vguard
keeps its 100 fF. Cs and the parked preset driver reach vguard through switches, so the load changes
about tenfold between normal operation and standby. A scratch deck with the loop broken at the
feedback gate gave 57 to 74 dB of gain, a unity-gain frequency of 4.2 to 15 MHz and a phase margin
of 76 to 89 degrees with Cs connected, at tt, ss_hot, ff_cold and FF at 125 C. Over 16 seeds in that
deck the offset's sigma was 0.93 to 1.05 mV, against about 3.1 mV for the single-stage follower.
Each group of units is one device with m units, so the block stays small in the decks.

The preset driver is a two-stage amplifier that is on only while preset and en are both high. It
drives vctrl through the preset switch to the ladder level on vpre. Its feedback input is vctrl
itself, not its own output, so the preset switch sits inside its loop and C1 charges through R1
alone. It replaces the bare ladder tap of about 174 kOhm, through which a preset would have taken
some 100 us (Design review, Review of the revised plan, RV2-6).

.. list-table:: Guard, from ``guard_tb.sp`` (schematic, transistor-level)
   :header-rows: 1

   * - Figure
     - tt
     - FF, 0.665 V, 125 C, passives 0.85
   * - vctrl's distance from the preset level at the end of the 512-cycle wait, mV
     - 0.10 to 0.12
     - 0.12 to 0.24
   * - Preset settling to 1 mV, ns
     - 334 to 431
     - 280 to 351
   * - Follower offset at vlo, at vhi, mV
     - +0.53, +0.39
     - +0.11, +0.11
   * - Kick on vguard at the preset's release, mV
     - -31 to +64
     - -18 to +51
   * - Back within 1 mV of vctrl after the release, ns
     - 143
     - 115 to 120
   * - Supply current in standby, uA
     - 11.9
     - 13.8
   * - Supply current during a preset, uA
     - 152
     - 170
   * - Supply current with en low
     - 8 nA
     - 261 nA (leakage)

The testbench presets vctrl from vhi down to vlo and from vlo up to vhi, so the rows give the range
over both directions. The kick at the release comes from the preset driver. When its output stage
is parked at vdd, its compensation capacitor kicks vpdrv and the park switches pass that onto vguard
and Cs. The follower removes it within about 150 ns, long before the first share after a wake.

Bias select
~~~~~~~~~~~

The bias ladder, which sets vlo and vhi at 0.486 and 0.6 of vdd, now also puts one of its taps on
vpre through a select. This lets the pump calibration preset vctrl at both ends of the window (R2-3
in Design review, Second review). The ladder stays on with en low, so the window and preset levels
are valid at all times. At tt the pump's reference output is 9.89 uA and the guard's 2.01 uA.

.. list-table:: Preset level, from ``bias_tb.sp`` at tt (schematic, transistor-level)
   :header-rows: 1

   * - sel1 sel0
     - Tap
     - vpre, fraction of vdd
   * - 00
     - middle
     - 0.543
   * - 01
     - vlo
     - 0.486
   * - 10
     - vhi
     - 0.600
   * - 11
     - middle
     - 0.543

Window comparators
~~~~~~~~~~~~~~~~~~

The window block contains two continuous-time comparators. One holds above high while vctrl is over
vhi and the other holds below high while vctrl is under vlo, and the logic synchronizes both. Each
has three stages. The first pair has 96 unit devices a side, the second 16 and the third 8 into a
4-unit mirror, and every tail is degenerated by 0.1 V so that a device offset moves its current by
about 15 percent. The first pair is super-low VT and the later pairs low VT. Each later pair sits on
the previous stage's output, so its drain-source voltage equals its own gate-source voltage, and
in super-low VT at 125 C that left the pair out of saturation and the offset at 19 mV. Each group of
units on the same nodes is one instance with m = K, whose threshold draw has sigma over the square
root of K, so the block simulates as 29 devices where the unit version had 511.

The testbench takes its ladder and bias current from the bias block and finds each trip point from a
single operating point with the comparator in negative feedback, through a resistor from its own
output back to vctrl. Each point has one way into its operating point, and a failed point, a NaN, an
output off mid-supply, a short transient or a missing crossing counts as a failure. The vctrl source
is scaled by the mean of the two taps through a 1 ms filter, so vctrl sags with the ladder when the
solver's gmin loads pull the ladder down. Before that, vhi was dragged across vctrl during gmin
stepping, the other comparator flipped and the stepping stalled, which had looked like a seed without
a solution. The delays come from 20 mV steps past each end, on 5 ps steps, from a start in the
middle of the window. ``window_kick_tb.sp`` ramps vctrl at 0.5 mV/ns through each trip on the loop
filter (680 Ohm, 180 pF and 1.5 pF) and reads the disturbance against the same filter without the
window.

.. list-table:: Window comparators, from ``window_tb.sp`` run by hand on the m-instance netlist (schematic, transistor-level)
   :header-rows: 1

   * - Condition
     - Worst offset over 8 seeds, mV
     - Nominal offset, high and low, mV
     - Supply, uA
     - Into vctrl, pA
     - High delay rise, fall, ns
     - Low delay rise, fall, ns
   * - tt
     - 3.92 (seed 2, high)
     - -0.04, +0.04
     - 4.98
     - -2.50
     - 3.59, 2.47
     - 4.38, 2.49
   * - ss_hot
     - 3.70 (seed 1, high)
     - -0.30, +0.26
     - 4.15
     - -4.91
     - 3.24, 2.40
     - 4.05, 2.60
   * - ff_cold
     - 4.04 (seed 2, high)
     - -0.02, +0.02
     - 6.14
     - -1.62
     - 3.63, 2.37
     - 4.44, 2.37
   * - SS, 0.665 V, -40 C
     - 4.02 (seed 2, high)
     - -0.02, +0.02
     - 4.04
     - -1.16
     - 3.67, 2.58
     - 4.41, 2.56
   * - FF, 0.665 V, 125 C
     - 5.14 (seed 1, high)
     - -0.47, +0.37
     - 5.68
     - -5.77
     - 2.86, 2.14
     - 3.68, 2.41

No point failed and none needed a second way. The kickback at tt is 1.40 uV peak and -1.40 aC at
the vlo crossing and 2.02 uV and -0.99 aC at vhi, each output toggling once. The stage-1 pair of the
high comparator has only 81 mV across it at FF, 125 C and 0.665 V, which is tight. With the bias off
(en low) every window current is zero and t1 to t3, m3, o4, d3 and ibias rest on leakage. The
window alone with ibias at zero has no operating point at SS and -40 C. No deck holds the window in
that state today, and it is not defined yet.

Pulse-width detector
~~~~~~~~~~~~~~~~~~~~

pwdet flags a reference cycle whose UP or DN pulse is wider than tau. Either pulse starts an RC
ramp, frac switches in extra capacitance to lengthen tau from 0.15 ns to 0.9 ns while the modulator
runs, and a NOR latch holds the flag until about 70 ps after the pulse ends. Even a pulse just over
tau therefore gives the logic's pulse catcher a full-swing flag. Because a resistor and a capacitor
set tau, it follows the passive spread (0.72 to 1.32 times) and hardly the devices.

The architecture (Blocks and ports) sets 0.6 ns for the fractional mode. In fractional lock the
MASH 1-1-1 moves the div edge by up to two VCO periods, so with the PFD's 72 ps reset pulse the
widest lock pulse is 477 ps at
N = 20.1 (the model closed around the logic at tt, 4000 cycles after lock, tau set out of the way)
and 521 ps with a 30% pump mismatch. 0.6 ns nominal fell to 448 ps at the fast passives, so the
nominal is now 0.9 ns, which leaves 644 ps at ff_cold. At the slow passives it is 1.24 ns, 31% of a
reference period, so a loop more than about 0.24% off frequency is still flagged within the
256-cycle lock count. The model bench measures both values at its corner with
``benches/model/pwdet.sp`` and runs the model with them.

.. list-table:: Pulse-width detector, narrowest flagged pulse from ``pwdet_tb.sp`` (schematic, transistor-level)
   :header-rows: 1

   * - Corner
     - Integer tau on UP, on DN, ps
     - Fractional tau on UP, on DN, ps
   * - tt
     - 150, 148
     - 909, 906
   * - ss_hot
     - 200, 198
     - 1240, 1238
   * - ff_cold
     - 111, 109
     - 645, 644
   * - FF, 125 C, 0.735 V, passives 0.85
     - 115, 113
     - 664, 660
   * - SS, -40 C, 0.665 V, passives 1.15
     - 197, 195
     - 1218, 1215

A flag for a pulse 5% over tau is 57 to 165 ps wide and clears 71 to 136 ps after the pulse ends.
The testbench finds each tau by bisection, one reference cycle from rest for each trial, with a
pulse pair that ends together as the PFD's reset ends both. It runs on KLU, because with the default
solver it has no operating point at ff_cold.

Reset retimer and divider reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The retimer (``retime``) sits in ``pll.sp`` between the logic's rstb and pfd_rstb and the divider
and the PFD (nets rstb_refd and pfd_rstb_refd). It holds the logic's release until the next rising
edge of refd and then lets both resets go together. Two more stages on each output put the release
at least 20 ps behind refd, so that the PFD cannot take the edge that released it. Every node is
static, so a reset held for microseconds cannot leak into a release. The divider's reset rises
30 ps after refd at tt, 41 ps at ss_hot and 23 ps at ff_cold.

For the first div edge to land near the next refd edge, the divider must count a full period from
its release. Its four 2/3 cells therefore reset into the state that normal counting reaches one
input edge after an output edge:

.. list-table::
   :header-rows: 1

   * - Cell
     - 0
     - 1
     - 2
     - 3
   * - qa in reset
     - 0
     - 1
     - 1
     - 0
   * - modout in reset
     - 0
     - 0
     - 0
     - 1

From that state the first output edge comes on input edge N - 1 for every p. Cell 0 and its
critical path are unchanged. Each ``div23`` cell has ten 1-fin regular-VT reset devices, strapped
one way for qa = 1 and modout = 0 (cells 1 and 2) and the other way for qa = 0 and modout = 1
(cell 3), and they hold every node statically with the clock at either level. The reset inverter
in ``div.sp`` went from 1 to 2 fins to drive them. We stopped at N - 1 because a first edge on
input edge N would need cell 0 to hold its state against the running clock, which costs either a
ratioed fight or a device on its critical path.

The missing edge is made up in the logic. Until the first div edge after reset the modulus register
(``rtl/modulus.sv``) presents N_int + 1, that is P = N_int - 15, so the first divided period is
N VCO periods and the first div edge lands within about a VCO period of refd. After that edge P
follows the modulator as before. ``tb/modulus_tb.sv`` checks P = N_int - 15 in reset (24 checks
passed). At N = 22 and 5.5 GHz, for example, the retimer releases the divider about 30 ps after a
refd edge, the divider counts 22 VCO periods (4.0 ns) with P = 7, and the first div edge lands
within about a VCO period of the next refd edge. From then on P = 6 and every period is 22.

The divider's reset testbench (``div_reset_tb.sp``) releases the divider at N = 22 with a static
p = 6, once with the clock stopped at the release and once with it running. The latency is the time
from the input edge that causes the first output edge to that edge.

.. list-table:: Divider reset at N = 22, from ``div_reset_tb.sp`` (schematic, transistor-level)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - First output edge, clock stopped and running
     - input edge 21
     - input edge 21
     - input edge 21
   * - Next two periods, input edges
     - 22, 22
     - 22, 22
     - 22, 22
   * - Latency, ps
     - 75.5
     - 99.2
     - 59.5
   * - Cell outputs in reset
     - at the rails
     - at the rails
     - at the rails

At tt and N = 31 the first edge comes on input edge 30 and the next two periods are 31. The 10 us
reset at FF, 125 C and 0.665 V, where leakage is worst, was not completed. ngspice stops with a
time step too small right after the clock starts, but up to that point cells 1 to 3 held every
output at the rail through the 10 us.

``div_tb.sp`` releases the divider with the modulus at N and then runs one output cycle at each
modulus from 16 to 31. It gave modulus_errors = 0 at tt for N = 20, 22, 24 and 31, and at ss_hot
and ff_cold for N = 22 and 31, with a worst period error of 0.11 ps. The testbench now starts from
power-up with its reset held (uic), because its operating point failed at ff_cold.

``retime_tb.sp`` runs novl, the retimer, the PFD and the divider together and measures the first
div edge against the next refd edge, over eight phases of the 5.5 GHz clock against the reference.
It holds p static at N - 16, so the first period there is N - 1, and every offset below moves one
VCO period later with the register presenting N + 1. A negative offset is a div edge ahead of refd.

.. list-table:: First div edge against the next refd edge, from ``retime_tb.sp`` (schematic, transistor-level)
   :header-rows: 1

   * - Corner
     - N
     - Offset over eight phases, ps
     - The same in VCO periods
   * - tt
     - 20
     - -258 to -83
     - -1.29 to -0.41
   * - tt
     - 22
     - -233 to -74
     - -1.28 to -0.40
   * - tt
     - 24
     - -191 to -45
     - -1.15 to -0.27
   * - ss_hot
     - 22
     - -199 to -40
     - -1.10 to -0.22
   * - ff_cold
     - 22
     - -267 to -108
     - -1.47 to -0.60

Moved one period later, the offsets run from 0.47 VCO periods ahead of refd (ff_cold) to 0.78
behind it (ss_hot) over every phase, corner and N above. The model bench measures the same offset
with the register's N + 1 in its own release deck (see Loop model).

Both tables were made before the first divider cell, the PFD and the retimer got one-fin holders on
the nodes that floated in reset (Design failures, Operating point at ff_cold). With those holders,
and with holders in the static cells that were later taken out again, ``div_reset_tb.sp`` kept the
first edge at input edge 21 and the periods at 22 at every corner, with latencies of 77.2, 101.6 and
60.5 ps at tt, ss_hot and ff_cold, and ``retime_tb.sp`` at ff_cold read -243 to -84 ps. The divider's
supply current rose about 4 percent at tt. These were not run again with the static cells' holders
taken out. The model bench's release deck measures the present divider at every corner.

Sampler dummies
~~~~~~~~~~~~~~~

Each of the sampler's dummy switches has its drain and source on one node. ngspice found the
device's internal nodes singular there, and the loop deck's operating point failed at tt. Each
dummy's source therefore reaches its node through a 1 ohm strap. The sampler_tb figures under Block
figures were taken before the straps.

Ring and band bank
------------------

From the ring bench (regulator, ring, bank and the three level shifters with their loads, every
band at both ends of the window) in the sign-off run named in the README. Every corner reaches
5.0 to 6.0 GHz inside the window with bands that overlap by 83 to 90 percent of a band's span. The
gain from vctrl to frequency at the 5.5 GHz lock point is 36.73 GHz/V at tt, 29.79 at ss_hot, 38.34 at
ff_cold and 45.70 at the slow-and-cold crossing. A band chosen at either temperature end keeps vctrl
75 to 91 mV inside the linear range at the other end for N = 20 to 24 (hold bench).

Preset, standby and divider benches
-----------------------------------

These command benches run a group of blocks together at each corner. Their figures are schematic,
from transistor-level ngspice runs of the hand-written netlists, each bench run alone with
``signoff sim`` at each corner while the design was built. The standby table below comes from the
sign-off run on d75ce6a, which also gave a preset error of 0.424 mV at worst (ss_hot) and a divider
margin of 6.77 GHz at worst (tt). The divider table comes from a run of the divider bench alone with
the divider's new reset state.

The preset bench (``benches/preset.py``) runs bias, the guard's preset driver, the filter and the
sampler, which is held closed so that Cs adds to the load. vctrl starts from the far end of the
window, or from vlo for the middle tap, and the bench reads its distance from the ladder's own tap
at the end of the sequencer's 512-cycle wait (2.05 us). preset_err_mv is the worst of the three
levels and must stay under 1 mV.

.. list-table:: Preset, from ``benches/preset.py`` (schematic, transistor-level)
   :header-rows: 1

   * - Corner
     - preset_err_mv
     - Slowest settling to 1 mV
     - Supply current during the preset
   * - tt
     - 0.116
     - 431 ns
     - 187 uA
   * - ss_hot
     - 0.424
     - 735 ns
     - 153 uA
   * - ff_cold
     - 0.050
     - 260 ns
     - 232 uA

The standby bench (``benches/standby.py``) runs the blocks on vctrl in their standby state (the
pump off, hold high, the guard on Cs and the switch middles, the regulator and the window on vctrl,
vctrl at 0.543 of vdd) with novl wired as in the top level and fed by the reference through
200 Ohm. Each of the nominal devices and eight fixed mismatch seeds runs two decks. The clock deck
runs the first ten reference cycles at a 3 ps maximum step and counts the rising edges of phis while
hold is high (phis_closures, which must be 0). The hold deck runs 10 us with the reference stopped
low, the level at which novl's sample gate would close phis if hold did not open it. drift_mv is
vctrl's move over the hold and must stay under 0.3 mV. cs_offset_mv is the distance of Cs from
vctrl at the end, which the first share after the wake brings back onto vctrl, and must stay under
5 mV. The bench reports the worst sample of each. A 10 us hold with the reference running would
cost about 10,000 CPU-s a sample at the clock deck's step (195 CPU-s for 200 ns of the fixture at
tt), which is why the two decks split the work.

A deck whose operating point fails in every way starts again from the first sample's solution as a
nodeset, and both decks integrate with backward Euler. Below 0 C each sample first walks its
operating point down in temperature from 25 C (40 C where 25 C has none), as the loop decks do, and
each deck's first way into standby repeats the walk's last step. The generated table under Output
clock gate and standby supply gives the bench's figures at the three corners, and the table below
adds the fast process at 125 C from the same run.

.. list-table:: Standby, from ``benches/standby.py`` (schematic, transistor-level, sign-off run on 50cd263)
   :header-rows: 1

   * - Corner
     - phis_closures
     - drift_mv
     - cs_offset_mv
   * - tt
     - 0
     - 0.0049
     - 2.69
   * - ss_hot
     - 0
     - 0.0047
     - 2.96
   * - ff_cold at 125 C
     - 0
     - 0.0077
     - 2.85
   * - ff_cold
     - 0
     - 0.0053
     - 2.52

Every sample's drift is negative, the slow leak of the blocks on vctrl, and seed 6 has the
largest Cs offset at every corner.

The divider bench (``benches/divider.py``) checks case RV-4 of Design review (Review of the first
loop). It finds, by bisection on a 0.5 GHz grid from 8 to 23 GHz, the highest input frequency at
which the whole divider, clocked through a copy of the level shifter's output stage, counts moduli
16 and 31 exactly, each trial lasting 68 input periods past the release. It then runs the ring in
every band with vctrl at the pump's compliance limit, 0.2 V under vdd, where the up source and its
switch run out of headroom. div_margin_ghz is the divider's limit less the fastest band's frequency
there, which is band 0's at every corner, and must be positive.

.. list-table:: Divider against band 0, from ``benches/divider.py`` (schematic, transistor-level)
   :header-rows: 1

   * - Corner
     - Divider limit, GHz
     - Band 0 at the compliance limit, GHz
     - div_margin_ghz
     - Band 0 with vctrl at vdd, GHz
   * - tt
     - at least 23
     - 11.23
     - at least 11.77
     - 11.57
   * - ss_hot
     - at least 23
     - 7.69
     - at least 15.31
     - 7.88
   * - ff_cold
     - at least 23
     - 16.21
     - at least 6.79
     - 16.61

The divider still counts at the top of the grid at every corner, so the limits and the margins are
lower bounds, and the row is met everywhere. Before the new reset state the limit at tt read
18.0 GHz, a margin of 6.77 GHz. Band 0 stays under the divider's limit at every corner even with
vctrl at the rail.

Regulator and supply
--------------------

The regulator (``reg``) is a PMOS-pass regulator from the rail, and vctrl sets its output at 1.3
times vctrl through a 100 Ohm over 333 Ohm divider. Its error amplifier is an NMOS pair of 1536 fins
at six times minimum length, 1.5 mA a side in weak inversion, loaded by a PMOS mirror of three
quarters and 667 Ohm to the rail. The mirror doubles the pair's single-ended gain and cancels most of
the tail's noise at the pass gate, while the resistor and the pass device's own Cgs keep that gate
on the rail, so a rail sine leaves the pass device's Vsg almost alone. The pass device is 3072 fins
at twice minimum length and stays in weak inversion at every corner, so its gds is low even with
the 150 mV that it has at ss_hot's lock point. An 80 pF decap sits on vreg. The divider's 1.2 mA
holds vreg within about 4 mV between the ring stopped and running, so there is no bleed and no
standby load. The tail's mirror gate is filtered (400 kOhm and 10 pF, a 4 us time constant). The
bias block parks its mirrors while en is low, so at a cold start the filter starts empty, and a
switch timed from en (1.5 MOhm and 1 pF into an inverter) shorts its resistor for about 1 us after
en rises. The reference then charges the 10 pF directly, and vreg is within 1 mV of its final value
well inside the sequencer's 2.05 us preset wait: 0.785 us at tt, 1.153 us at ss_hot and
0.4977 us at ff_cold (bench reg's start deck in the sign-off run on 50cd263, schematic). The whole
IP draws 3.421 mW at tt in the loop run of the same sign-off run (schematic), against
0.894 mW with the first regulator on b362245, and most of the difference is the regulator's pair and
divider, which buy its low noise.

The ring takes part too. Its NMOS enables take their gate level from vreg, and an off bit's switch
node in the band bank is pulled weakly to vreg, so that it sits at the same level with the ring
stopped and running (Design failures, Ring enables on the rail, and Regulator, ring and level
shifters).

Bench ``reg`` runs the regulator with the bias block and the running ring at the lock point that
the logic's rules give at N = 22. The noise comes from ``.noise`` with the ring replaced by a
noiseless load that draws the ring's measured current and slope, and reg_jitter_ps integrates it
through the loop equations with the Kvco and Icp that the same bench measures, from 10 kHz to
125 MHz (an estimate). The pole is fitted over at least five time constants of a 5 mV vctrl step
with the ring running, and restart_ppm is the ring's worst 1 ns frequency error from 8 ns after a
release from 20 ns stopped. The start deck runs from en low, with the bias block off, the running
ring's equivalent load and vctrl at the middle tap, and reg_start_us is the time from en's rise until
vreg stays within 1 mV of its final value. It runs Gear at second order, because trap stalled on en's
edge for some of its time points (Design failures, Start deck's stall on en's edge at ff_cold, again). Bench ``supply`` runs the bias block, regulator, ring,
bank, the three level shifters, the clock gate and the output buffer at the same kind of lock point,
and with them every block on vctrl in its locked state: the pump between its pulses, the sampler
clocked by the non-overlapping clock from a 250 MHz reference, the filter, the guard with its preset
driver and the window. vctrl is held at the lock point through 1 MOhm, which is invisible next to
vctrl's own 650 Ohm at 50 MHz. A 10 mV, 50 MHz sine sits on every supply and on the logic-driven
lines at the rail. It takes the output's time-interval error
against the run's own mean period with a fitted line removed, over two modulation periods after
vreg has settled, and multiplies its 50 MHz part by the loop's \|1 - H\| there. In CI's supply runs on
3e7a9c1, which held four periods, any two of them read the error and the tones on vreg and vctrl
within 0.6% of the four together at every corner.

.. regulator table begin (written by benches/results.py from a signoff run)

.. list-table:: Regulator and supply benches, wire loads as drawn, in the sign-off run on commit 50cd263, 2026-12-24 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band, pump code and vctrl at the lock point, V
     - 8, 2, 0.4146
     - 2, 3, 0.39393
     - 8, 0, 0.36609
   * - Kvco, GHz/V, and Icp, uA, that the loop equations take
     - 31.03, 37.87
     - 27.33, 37.99
     - 47.71, 25.6
   * - Noise referred to vctrl at 10 kHz, 1, 10 and 100 MHz, nV/rtHz
     - 22.59, 1.79, 1.641, 1.638
     - 26.78, 2.291, 2.185, 2.181
     - 15.47, 1.427, 1.257, 1.255
   * - reg_jitter_ps through the loop, 10 kHz to 125 MHz (estimate; row at tt, limit 1.0)
     - 0.8504
     - 0.9978
     - 1.062
   * - vctrl-to-vreg pole, MHz (limit 100), and 1 where fitted, 0 where the lowest pole that settles as fast
     - 980.4, 1
     - 286.5, 1
     - 825.7, 0
   * - vreg for a 10 mV, 50 MHz rail sine (ac), mV, and the rejection, dB
     - 0.05425, 45.31
     - 0.1241, 38.12
     - 0.02618, 51.64
   * - restart_ppm from 8 ns after a restart (limit 100)
     - 2.935
     - 5.059
     - 33.84
   * - vreg stopped and running, mV
     - 535.78, 533.73
     - 512.98, 509.74
     - 470.63, 469.62
   * - Ring's current, uA, at the lock point
     - 539.8
     - 366.8
     - 444.8
   * - reg_start_us, from en's rise until vreg stays within 1 mV (limit 2.0)
     - 0.785
     - 1.153
     - 0.4977
   * - pj_pp_ps, supply jitter after the loop (limit 12)
     - 6.244
     - 7.213
     - 6.405
   * - Time-interval error's 50 MHz part open loop, ps pp, and the loop's \|1 - H\|
     - 5.601, 1.115
     - 6.495, 1.111
     - 5.805, 1.103
   * - vreg's 50 MHz part in the supply run, mV
     - 0.1371
     - 0.1996
     - 0.1131
   * - vctrl's 50 MHz part in the supply run, uV
     - 76.08
     - 73.27
     - 74.29
   * - CPU of the reg and supply benches, s
     - 268.8, 437
     - 372.9, 640.8
     - 236.4, 466.7

.. list-table:: Regulator and supply benches, wire loads doubled, in the sign-off run on commit 50cd263, 2026-12-24 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band, pump code and vctrl at the lock point, V
     - 8, 2, 0.41726
     - 2, 3, 0.39812
     - 8, 0, 0.3678
   * - Kvco, GHz/V, and Icp, uA, that the loop equations take
     - 30.52, 37.87
     - 26.73, 37.99
     - 46.91, 25.6
   * - Noise referred to vctrl at 10 kHz, 1, 10 and 100 MHz, nV/rtHz
     - 22.73, 1.793, 1.642, 1.639
     - 27.14, 2.295, 2.187, 2.183
     - 15.58, 1.43, 1.258, 1.255
   * - reg_jitter_ps through the loop, 10 kHz to 125 MHz (estimate; row at tt, limit 1.0)
     - 0.8432
     - 0.9862
     - 1.053
   * - vctrl-to-vreg pole, MHz (limit 100), and 1 where fitted, 0 where the lowest pole that settles as fast
     - 981.3, 1
     - 287.4, 1
     - 827.9, 0
   * - vreg for a 10 mV, 50 MHz rail sine (ac), mV, and the rejection, dB
     - 0.05665, 44.94
     - 0.1369, 37.27
     - 0.02605, 51.69
   * - restart_ppm from 8 ns after a restart (limit 100)
     - 6.964
     - 4.398
     - 10.27
   * - vreg stopped and running, mV
     - 539.27, 537.18
     - 518.46, 515.14
     - 472.93, 471.9
   * - Ring's current, uA, at the lock point
     - 551.1
     - 378.2
     - 453.6
   * - reg_start_us, from en's rise until vreg stays within 1 mV (limit 2.0)
     - 0.7779
     - 1.152
     - 0.4748
   * - pj_pp_ps, supply jitter after the loop (limit 12)
     - 6.582
     - 7.758
     - 6.588
   * - Time-interval error's 50 MHz part open loop, ps pp, and the loop's \|1 - H\|
     - 5.917, 1.113
     - 7.003, 1.108
     - 5.981, 1.101
   * - vreg's 50 MHz part in the supply run, mV
     - 0.1388
     - 0.2118
     - 0.1127
   * - vctrl's 50 MHz part in the supply run, uV
     - 75.9
     - 73.47
     - 74.18
   * - CPU of the reg and supply benches, s
     - 228.4, 554.4
     - 383.6, 671.3
     - 228.8, 552.2

.. regulator table end

The rail reaches vctrl through the gate capacitance of the input pairs on it, whose tails and loads
move with the rail. In a small-signal run at tt's operating point (ring stopped, 10 mV on one
block's rail at a time) vctrl takes 43.5 uV from the core rail, mostly through the regulator's
1536-fin pair, 21.7 uV from the guard follower's, 7.9 uV from the non-overlapping clock's through
the sampler's switch gates, 4.3 uV from the window's, and under 1 uV each from the pump's, the
filter's and the sampler's. With the loop's own answer these come to the vctrl figure in the tables
above. The loop bench's run without the step, with the same sine in series with the IP's supply
against the same run without it (``make supply-closed``, outside CI), reads 5.375 ps peak to peak
with 87.38 uV on vctrl and 144.1 uV on vreg at tt, and 5.972 ps, 83.5 uV and 119.8 uV at ff_cold
(schematic, before the clock gate and the regulator's start-up switch were added), against the
bench's 5.883 and 6.155 ps from the runs of the same design. It was not run at ss_hot.

The supply jitter by path comes from ``make supply-paths`` at tt on 67f3f92 (schematic, the same
supply bench with the sine on one path at a time, after the loop's \|1 - H\|), before the blocks
on vctrl joined the bench, and it has not been run since. The paths do not add exactly, because
their parts at 50 MHz differ in phase. With the blocks on vctrl in place, decks run by hand at tt
read 3.065 ps with the sine on the core path alone and 1.365 ps on the new loop path alone.

.. list-table::
   :header-rows: 1

   * - Path with the 10 mV, 50 MHz sine (pj_pp_ps)
     - tt
     - tt, wires doubled
   * - Regulator, bias and the ring's own supply pin (vreg path)
     - 1.73
     - 1.776
   * - Level shifters
     - 1.265
     - 1.509
   * - Output buffer
     - 1.171
     - 1.168
   * - Band lines from the logic
     - 0.134
     - 0.1328

Output clock gate and standby supply
------------------------------------

The output shifter does not drive the buffer directly. A clock gate (``clkgate``) sits between
them, so that clk_out starts and stops on whole pulses whatever the ring's phase when lsen moves.
lsen comes from the reference's logic, and without the gate the first pulse after a wake and the
last one before a standby entry were runts at every corner (Design failures, Runt pulses at the
output's start and stop).

The gate's enable passes an RC delay (150 kOhm and 20 fF) that charges only while lsen is high and
stop is low, and then two latches clocked by the shifter's output. The second latch is transparent
while the clock is low, so the gated clock, the clock ANDed with that latch, can only open or close
between pulses. The delay covers the self-biased shifter's settling after its enable, about
1.5 ns at tt, and tracks it because both are set by an R and a C. The gate also drives the output
shifter's and the dummy shifter's enable (lsen OR the gate's state), so both taps stay equally
loaded, and the ring's stop. While the gate is open a pull-down holds the ring's stop low, so at a
standby entry the ring runs on until the gate has closed after its last whole pulse. A wake's
falling stop passes straight through a wide switch, which makes the ring's restart about 2.9 ps
later at tt than with stop wired straight to the ring (oscillator fixture, schematic).

Bench ``clock`` runs the bias block, regulator, ring, the three shifters, the gate and the buffer
into 100 fF at band 8 with vctrl at the window's middle (0.543 vdd). A wake drops stop and raises
lsen two reference periods later, and an entry raises stop and drops lsen on one edge, as the logic
does. Both are run at six phases of the ring, one sixth of its period apart. min_pulse_pct is the
shortest high or low time of clk_out over the first three pulses after the wake and the last three
before the entry, and stopped_excursion_pct the largest level of the stopped output.

The standby bench also runs the whole analog top level in its standby state (stop high, lsen low,
hold high, divider and PFD in reset, en high, the reference running) and gives its supply current
averaged over whole reference periods. The regulator stays on in standby and draws most of it.

.. output table begin (written by benches/results.py from a signoff run)

.. list-table:: Output clock and standby benches in the sign-off run on commit 50cd263, 2026-12-24 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Running period of clk_out, ps
     - 227
     - 332.2
     - 141.5
   * - min_pulse_pct, shortest high or low time around an enable or a disable, percent of the period (limit 40)
     - 49.66
     - 49.84
     - 49.47
   * - The same at the wake and at the entry alone, percent
     - 49.67, 49.66
     - 49.86, 49.84
     - 49.51, 49.47
   * - stopped_excursion_pct, largest excursion of the stopped output, percent of vdd (limit 10)
     - 0.7083
     - 0.5162
     - 0.8625
   * - First output edge after lsen rises, earliest and latest over the phases, ns
     - 2.498, 2.688
     - 3.481, 3.758
     - 1.734, 1.852
   * - Last output edge after stop rises, earliest and latest over the phases, ps
     - 130.8, 320.2
     - 194.9, 472.3
     - 97, 214.9
   * - Supply current in standby, mA, and power, mW
     - 3.6670, 2.5669
     - 2.9391, 1.9545
     - 4.6648, 3.4287
   * - CPU of the clock bench, s
     - 130.8
     - 124.8
     - 134.5
   * - phis_closures, rising edges of phis while hold is high over the first ten reference cycles, worst of nominal and eight seeds (limit 0)
     - 0
     - 0
     - 0
   * - drift_mv, vctrl's drift over 10 us with the reference stopped low, worst sample (limit 0.3)
     - 0.00491
     - 0.00474
     - 0.00530
   * - cs_offset_mv, Cs minus vctrl after the 10 us, worst sample (limit 5)
     - 2.6914
     - 2.9557
     - 2.5160
   * - CPU of the standby bench's samples, failed tries and walks included, and of its whole-IP supply deck, s
     - 538.5, 330.4
     - 385.0, 68.8
     - 444.3, 293.6

.. output table end

Closed loop
-----------

The loop values are R1 = 680 Ohm, C1 = 180 pF, C2 = 1.5 pF and Cs = 1 pF, scaled by the corner's
passives. The pump code and the band are those that the logic's own rules give at each corner.

The loop bench (``benches/loop.py``) runs the whole top level on transistors at N = 22. It first
finds the lock point as the logic would. The band walk starts at band 8 and reads the oscillator
alone (``oscillator_fixture.sp``: bias, regulator, ring, level shifters and output buffer, loaded
with the divider's 1 fF and the 100 fF clock spine) with vctrl forced to vlo and to vhi. Where even
vhi runs slow, vctrl would settle above the window and the walk steps to less capacitance, and where
even vlo runs fast it steps to more, as the band search does. The first band whose settled vctrl
lies inside the window is kept. Since a band with more capacitance runs slower at both ends of the
window, the side changes only once along the walk, and the bench finds that band by bisection (four
runs from band 8 down to band 0, where the walk takes up to nine), checking that every band read runs
in order, that the band found lies inside and that the band before it lies on band 8's side. Its
frequencies at vlo and vhi give the counts that icp_cal
takes over its 1024-cycle gate and the code that its rule picks (``rtl/icp_cal.sv``, whose
parameters the bench reads). A gain deck then reads the ring at 5 mV either side of the lock point,
and a pump deck the up and down currents there.

A short release run of the whole deck (15.5 ns) then shows where the first div edge lands after the
logic's retimed release, and how fast the ring runs at the start vctrl in the closed deck before any
pump pulse, read over the reference period that ends at the first div edge. The period before that
one is printed beside it (free_drift_ppm), because the regulator still moves after the ring's
restart, most at ss_hot. The bench moves vctrl by the frequency error over the gain. An early first
div edge is brought onto its refd edge by restarting the ring later by its lead. A late one cannot
be moved earlier that way, because the divider then counts from the next ring edge and its edge
jumps a VCO period later. For a late edge the bench moves the reference's edges from the first edge
pair on later by the same time instead (``ref_align``), which gives the reference one long period
while the PFD and divider are still in reset or counting their first period. The frequency error
left after the correction is stated as 5 percent of the correction plus 30 ppm
(start_uncertainty_ppm), and the run without the step prints its own error over the same period
before its first div edge (still_first_error_ppm). The model then predicts the settling from the
start (the 50 ps reference step at the first edge pair and that frequency error), and the
run lasts that settling times 1.1 plus two cycles, then the 40 counted cycles.

At every corner the whole run is the lock run and the step run of the agreement's pair, and a run
without the step, from the same start, runs beside it for the agreement's 30 cycles. The agreement
compares the pair's difference with the model's step response from cycle 5 to cycle 28, and the
bench checks at its own corner's values that a model with C1 doubled reads over 20 percent there.

Every deck of the loop reaches its operating point by source stepping alone. Below 0 C each deck
first walks its operating point down in temperature from 25 C (40 C where 25 C has none) in steps of
15 C, each step starting from the last one's operating point as a nodeset, and its own run repeats
the walk's last step, with a 10 uV node tolerance. The runs of a pair pose one problem and share one
walk (Design failures, Operating point at -40 C). Every deck of the chain (band walk, gain, pump,
release, the pair) integrates with trap on a 1.5 ps maximum step at an absolute current tolerance of
100 pA. A stall stops both runs of the pair and starts them again together at 1.2 ps, then 1 ps, and
the bench prints the step that they ended at (max_step_ps). Gear at 3 ps ran the ring 0.17 percent
slow and moved refd's period by up to 0.29 ps at ff_cold, and trap at 3 ps stalled and put up to
40 aC of error into the pump's charge in a cycle; gear at 1.5 ps, used for a time, cost the same as
trap at 1.5 ps (Design failures, Whole run at ff_cold still settling, Trap stalls in the loop decks,
and Lock humps at ff_cold). The bench prints refd's
period spread over the counted cycles. The logic's lines reach the IP through 200 Ohm with 15 ps
edges. The reference is two pulse sources in series, the first giving the pulses before step_from
(12 ns) and the second the moved ones after it, so the retimed release is the same with and without
the step. The logic's release comes at 6.8 ns, the retimer lets go on the refd edge that follows the
9 ns reference edge, and the first edge pair meets at the 13 ns reference edge. P is 7 for the first
period and 6 after it, as the modulus register presents it.

The table gives the loop bench's figures from the sign-off run on commit 50cd263 (CI on a fresh
clone, with the rest of CI beside it). At every corner lock_ppm, power and the step run come from
the whole transistor run, and the run without the step from the same start runs beside it; the
count, the correction and the agreement come from that pair. The table is written by
``benches/results.py`` from the run's folder, and ``plots/lock_transient.png`` (the whole run at tt)
and ``plots/ring_curves.png`` (the ring bench at tt) are drawn by ``benches/plots.py`` from the same
run (``make lock`` redraws them from its own run). The first half of the 40 counted cycles reads
3.361, -1.853 and 22.29 ppm above the second at tt, ss_hot and ff_cold, so at ff_cold the counted
cycles still carry the loop's overshoot on its way down. On b362245, with the first regulator, the
error there rose from 26.4 ppm at the first counted cycle to 85.1 ppm at the twelfth with rises of
up to about 22 ppm over three cycles. The pump's charge spread at trap 1.5 ps is about 5 aC, and the
same run at trap 1 ps on the tree of 10b3263 read 77.31 ppm with rises of up to about 10 ppm, so the
step accounts for only part of them (pump_edge_step).

.. loop table begin (written by benches/results.py from a signoff run)

.. list-table:: Loop bench in the sign-off run on commit 50cd263, 2026-12-24 (schematic, transistor-level, whole runs)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band, pump code (the logic's rules)
     - 8, 2
     - 2, 3
     - 8, 0
   * - Kvco at the lock point, GHz/V
     - 31.99
     - 27.54
     - 47.49
   * - Icp up, uA, and down minus up, percent
     - 37.89, 0.0124
     - 38.05, -0.0485
     - 25.59, 0.00569
   * - Ring's change from the reference period before the one read to the one read, ppm
     - 22.89
     - 21.28
     - 15.61
   * - Start uncertainty that the bench states, ppm
     - 34.49
     - 34.27
     - 32.02
   * - Run without the step: error at its first edge pair, ppm
     - -5.006
     - -0.2364
     - -11.75
   * - Start error of the first div edge, ps (step excluded)
     - -3.571
     - -10.12
     - -3.929
   * - Settling predicted by the model, run's allowance, cycles
     - 19, 23
     - 19, 23
     - 21, 26
   * - Last cycle outside 100 ppm, ns
     - 89.93
     - 90.14
     - 97.91
   * - lock_ppm, worst over the last 40 cycles (limit 100)
     - 43.6
     - 26.78
     - 89.37
   * - Mean error of the first half of the 40 counted cycles minus the second, ppm
     - 3.367
     - -1.854
     - 22.34
   * - refd's period spread and rms over the counted cycles, ps
     - 0.001502, 0.0001974
     - 0.000185, 2.808e-05
     - 0.0009293, 0.0002265
   * - count_ok, correction_ok
     - 1, 1
     - 1, 1
     - 1, 1
   * - agreement_pct, cycles 5 to 28 (limit 20)
     - 6.459
     - 2.911
     - 5.202
   * - C1 doubled in the model reads, percent
     - 35.95
     - 29.9
     - 40.26
   * - start_kick_mv
     - 0.01296
     - 0.007781
     - 0.01432
   * - power_mw, last 40 cycles
     - 3.421
     - 2.622
     - 3.847
   * - Maximum step that the runs ended at, ps
     - 1.5
     - 1.5
     - 1.5
   * - CPU of the operating point, s (below 0 C with the walk)
     - 18.82
     - 22.74
     - 262.8
   * - CPU a simulated ns in the release run, s
     - 7.526
     - 8.575
     - 8.038
   * - CPU of the whole run with the step, s, and its simulated ns
     - 2799, 271
     - 2416, 271
     - 2826, 283
   * - CPU of the run without the step, s, and its simulated ns
     - 1526, 135
     - 1267, 135
     - 1335, 135
   * - CPU of the bench at the corner, s
     - 4546
     - 4084
     - 4644

.. loop table end

A stall in any deck of the chain would show as a maximum step under 1.5 ps; none stalled in this run.
The CPU figures are those of the sign-off run with the rest of CI beside it. The whole run at ff_cold
on 814abac, with gear at 3 ps and before the two-run form was removed, read 105.1 ppm (Design
failures, Whole run at ff_cold still settling).

First loop
~~~~~~~~~~

The first loop ran before the PFD had a reset of its own and before the guard, the preset driver,
the window and the pulse-width detector were in the deck. That deck took the PFD's reset from en
and set rshunt. The loop bench found the band and preset vctrl from short open-loop runs of the
whole deck, then ran the whole transistor deck closed from that preset with the first divided edge
placed about a quarter VCO period off the reference, with the modulator co-simulated from its
SystemVerilog source. Figures from the sign-off run on commit 3f05b4f (schematic):

.. list-table:: First loop (schematic, transistor-level)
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

At ff_cold the first loop's deck had no operating point either. Design review (Review
of the first loop, RV-1 and RV-2) traces that failure, and the start-up kick that lengthened these
runs, to the level shifters' enable and the PFD's reset. Both are repaired in the reworked top
level; at -40 C the reworked deck reaches its operating point only by the walk down in temperature
(Design failures, Operating point at -40 C).

Loop model
----------

The model bench measures the blocks at each corner on transistors (every band of the ring at vlo and
vhi, the pump's current at every code, the sampler's sharing constant, the regulator's pole, the PFD
and novl delays and the first div edge after a release), writes the model's
parameters into its run folder, and runs the control logic around the real-number model to find the
band and pump code that the logic picks at N = 20, 22 and 24. With those it computes the sampled
loop in discrete time. ``bw_mhz`` is the open-loop unity-gain frequency, and the closed-loop -3 dB
bandwidth is printed beside it.

The first-edge offset comes from the release deck (``benches/model/release.sp``), which runs novl,
the retimer, the PFD and the divider on transistors with the register's N + 1 for the first period.
It measures the first div edge against the next refd edge at two phases of the clock half a VCO
period apart and prints first_edge_offset_min_periods and first_edge_offset_max_periods. Over every
phase the offset spans one VCO period, so the relock sweep runs from half a VCO period under the
least offset to one period over the greatest, in steps of half a period. Each offset is combined
with 16 restart phases of the ring and with droops of 0 and plus and minus 0.3 mV over the 10 us,
at N = 22 and at N.F = 20.1 and 22.3. 0.3 mV is the standby_drift limit, which the standby bench
holds at every corner over its nine samples, with novl and the reference in its fixture. In the
fractional cases the frequency is judged as a 64-cycle mean, because the modulator moves each cycle
by about 4000 ppm.

The pulse-width detector's two taus come from ``benches/model/pwdet.sp``. The ring deck reads each
band at vlo and at vhi once vreg has settled to 1e-4 of its final value, taken from its own
waveform. The regulator's pole
is fitted over at least five time constants of a 5 mV vctrl step, or, where the response is too fast
to fit from ring-period means, the model takes the lowest pole that settles as fast, which only adds
phase lag (285 MHz at tt and 191.2 MHz at ff_cold, fitted 287.6 MHz at ss_hot, in the sign-off runs on
bc2aa50, 4601c50 and 50cd263). The table below predates the regulator's redesign, and the README
gives the model's rows from the run on 50cd263.

.. list-table:: Loop model at each corner, from the model bench of the sign-off run on d75ce6a (model from schematic block runs)
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_hot
     - ff_cold
     - tt, wires doubled
     - ss_hot, wires doubled
     - ff_cold, wires doubled
   * - Band, pump code at N = 20, 22, 24
     - 8/2, 8/3, 6/3
     - 4/4, 3/5, 1/5
     - 8/1, 8/1, 8/1
     - 8/2, 8/3, 6/3
     - 4/4, 2/4, 1/5
     - 8/1, 8/1, 8/1
   * - Kvco at the lock band, N = 20, 22, 24 (GHz/V)
     - 26.4, 26.4, 29.5
     - 19.2, 20.3, 22.1
     - 40.8, 40.8, 40.8
     - 26.1, 26.1, 29.1
     - 18.9, 20.9, 21.7
     - 40.3, 40.3, 40.3
   * - Phase margin, worst over N (deg)
     - 69.5
     - 70.0
     - 66.9
     - 69.5
     - 70.0
     - 66.8
   * - Open-loop unity-gain frequency over N (MHz)
     - 5.45 to 6.10
     - 5.21 to 5.62
     - 5.82 to 6.88
     - 5.38 to 6.04
     - 5.13 to 5.50
     - 5.75 to 6.80
   * - Closed-loop -3 dB bandwidth (MHz)
     - 8.37
     - 7.89
     - 9.50
     - 8.27
     - 7.70
     - 9.38
   * - Highest-gain band: band, Kvco, PM, unity-gain frequency
     - 0, 39.3 GHz/V, 70.5 deg, 7.97 MHz
     - 0, 22.5 GHz/V, 69.9 deg, 6.07 MHz
     - 0, 57.3 GHz/V, 69.8 deg, 9.50 MHz
     - 0, 38.5 GHz/V, 70.5 deg, 7.82 MHz
     - 0, 22.1 GHz/V, 70.0 deg, 5.97 MHz
     - 0, 56.3 GHz/V, 69.8 deg, 9.34 MHz
   * - First-edge offset at two clock phases (VCO periods)
     - -0.02, +0.48
     - +0.41, +0.91
     - -0.21, +0.29
     - +0.36, +0.86
     - +0.27, +0.77
     - +0.20, +0.70
   * - Relock after 10 us of standby, worst (us), and its N.F
     - 0.329 (20.1)
     - 0.329 (22.3)
     - 0.305 (22.3)
     - 0.337 (20.1)
     - 0.329 (22.3)
     - 0.289 (20.1)
   * - Lock rises after the wake (us)
     - 0.56
     - 0.56
     - 0.56
     - 0.56
     - 0.56
     - 0.56
   * - Assertion failures of the model around the logic
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Standby drift over 10 us, Cs minus vctrl, nominal devices (mV)
     - -0.0032, -0.025
     - -0.0010, -0.021
     - -0.0017, -0.026
     - -0.0027, -0.026
     - -0.0015, -0.018
     - -0.0021, -0.027
   * - pwdet tau, integer and fractional (ps)
     - 149, 906
     - 197, 1237
     - 108, 643
     - 166, 931
     - 223, 1270
     - 122, 662
   * - CPU of the bench (s)
     - 370
     - 386
     - 396
     - 442
     - 420
     - 474

The phase margin and bandwidth rows read the bands that the logic picks at N = 20, 22 and 24. The
highest-gain band is not judged by a row, but its unity-gain frequency at ff_cold is over the 9 MHz
bandwidth limit. Lock rises 0.56 us after a wake in every case, after the relock. Earlier runs of
this bench, before the retimer was wired, the register presented N + 1 and the monitor weighed its
window, read relock figures up to 0.77 us and up to 200 assertion failures (Design failures, Relock
read from the end points of a 64-cycle window).

The planted fault with the pump's mirror at half its ratio gives 19 uA at code 2 and a unity-gain
frequency of 2.92 MHz at tt, under the 3 MHz limit. With the bandwidth row now measured at every
corner, signoff counts it as caught.

Open items
----------

The items below are not met yet. Design failures gives most of their causes in more detail.

From 0 C up the standby bench still tries six ways into standby for each of its two decks, and
restarts a deck that fails from the first sample's solution, which is another circuit's solution.

The whole CI on a fresh clone of 50cd263 (empty HOME) ended in SIGNOFF OPEN in 4063 s (68 minutes)
of wall and 502 CPU-minutes on an 8-core machine. Every whole loop run is in CI at every corner, and
the loop bench at ff_cold took 57 minutes of it. The CI run on 79dde55, on a machine that needed
1.77 times the CPU for the same loop bench, took 98 minutes, and on such a machine the loop runs
alone take over an hour (ci_time).

At ff_cold the counted cycles of the whole run still carry the loop's overshoot (their first half
reads 22.34 ppm above the second on 50cd263), and lock_ppm there, 89.37 ppm, has the least
margin of the three corners (pump_edge_step; Design failures, Lock humps at ff_cold). Trap at 1.5 ps
leaves a spread of about 5 aC in the pump's charge from cycle to cycle. Trap at 1 ps cuts that to
0.27 aC and read 77.31 ppm on the tree of 10b3263, at about 1.37 times the loop bench's CPU, with rises
of up to about 10 ppm still there.

Three limits of the first blocks remain. With a 15 mV sigma threshold offset the pump's up/down
mismatch is 27 percent rms at tt (eight seeds of ``cp`` alone) against a 3 percent aim, and Design
failures (Charge pump and bias) describes it. The sharing time constant misses 0.3 ns at ss, and the PFD
reset pulse reaches 68.55 ps at ss_hot with every wire load doubled (the model bench in the sign-off
run on 50cd263), against a 60 ps aim.

The jitter budget (the ring's ISF, the pump's .noise and the modulator's noise) and the
pump-and-sampler spur bench are not built, so the jitter and spur rows have no figure. The planted sampler slip that must fail the spur row waits for
the spur bench. The logic has not been through the OpenROAD flow, so the setup, hold and routing
rows have no figure either, and the planted one-corner repair that must fail the hold-slack row
waits for the flow.
