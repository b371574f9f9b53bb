Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that was kept.

Modulator and co-simulation
---------------------------

Exact mean over 65536 cycles
   The modulator's output over the first 65536 cycles after reset sums to F + 1 for every odd F,
   not to F. Cause: for odd F the second accumulator gains 32768 on each pass of the first, so the
   state repeats every 131072 cycles and the differentiators leave an edge term of one count. No
   65536-cycle window is exact for every odd F. Fix: the testbench checks the exact forms that do
   hold (first pass F + F[0], second pass F - F[0], both together exactly 2F), so the mean over
   131072 cycles is exactly F/65536.

Reset missed at time zero
   The first modulator testbench started with rst_n low, so the asynchronous-reset flops never saw a
   falling edge and started unknown. Fix: the testbench drives a real 1 to 0 edge on rst_n, and the
   co-simulated decks hold rst_n low for at least one clock period.

One-nanosecond bridge delays
   d_cosim, adc_bridge and dac_bridge each default to a 1 ns delay, a quarter of the reference
   period, which moved P late into the divider's cycle. Fix: every delay is set explicitly (1 ps on
   the input bridge, 10 ps on the modulator and its output bridges).

Bit order across d_cosim
   ivlng hands a vector port over most significant bit first, so P came out reversed. Fix: the
   output list names p3 first.

Time step too small at the bridges
   With a maximum step of 10 ps or more, runs stopped with "Timestep too small" near a dac_bridge
   edge driving kit inverters. The root cause was not found. Fix: benches that co-simulate the
   modulator use a maximum step of 5 ps or less.

Icarus crash on an automatic task
   vvp crashed on an automatic task whose output argument was an array element. Fix: the task
   writes a temporary variable, which the caller copies.

Charge pump and bias
--------------------

Pump mismatch under threshold offsets (open)
   With a 15 mV sigma threshold offset on every device, eight seeds of the pump alone (tt, code 3,
   0.38 V) gave up/down mismatch of -59 to +26 percent, 27 percent rms, and Icp from 30 to 70 uA.
   Cause: the current sources run in weak inversion at 0.7 V, so each device's offset becomes about
   40 percent of its current, and the replica loop removes only the systematic part. Not fixed. A
   slow servo that nulls the dummy-node buffer's average output current in lock would match the two
   sides directly, and needs review because it changes the pump.

Bias mirror spread
   With the same offsets the four bias outputs spread from 5.3 to 19.2 uA over eight seeds. Fix:
   0.136 V of source degeneration on every PMOS mirror device narrowed this to 8.1 to 12.8 uA. The
   rest is the amplifier's offset, common to all outputs.

Bias without start-up
   A power-up ramp ended in the zero-current state. Fix: a start-up leg, checked at every corner
   and the two crossings, and checked to fail with the leg disabled.

Time step too small at the stop time
   The pump transient aborted with "Timestep too small" exactly at its stop time, after every
   measurement had completed. Fix: a stop time off the step grid.

PMOS device names
   Devices named P... were rejected with "model type mismatch". Every OSDI device must start with
   N, PMOS included.

Regulator, ring and level shifters
----------------------------------

Unloaded bench nodes
   The first ring bench stopped with "Timestep too small", naming a node inside the ring. Cause: the
   bench's load inverters had outputs with no capacitance. Fix: each load output carries 1 fF.

Regulator collapse
   With a 64-fin pass device and 12 kOhm amplifier loads the regulator could not supply 0.2 mA and
   vreg went negative in the DC check. Fix: 192 fins on the pass device and 20 kOhm on the
   pass-gate side.

Regulator gain of 0.83
   The gain came out at 0.83 instead of 1.3. Cause: the unused half of the error amplifier had the
   same 20 kOhm load and went into triode, which clipped the tail current, and with the ring
   stopped the pass device's leakage held vreg high. Fix: 5 kOhm on the unused side and a 40 uA
   bleed on vreg, so vreg settles within 2 ns.

Slow bands at slow and cold
   The ring bench failed at the slow-and-cold crossing because the slowest bands run under 2 GHz
   there and gave only three edges in the first window. Fix: the bench accepts two whole periods.

Regulator targets (open)
   At tt the regulator passes 0.30 mV of a 10 mV, 50 MHz rail sine to vreg (0.25 mV budget), and at
   ss_hot vreg sits 38 mV above 1.3 vctrl at vlo. Both come from the error amplifier's low gain. Not
   fixed. A cascode or a second stage would raise it.

Sampler and loop filter
-----------------------

Charge sharing too slow
   The first switch size (24 and 28 fins) shared Cs with the filter with a 310 ps time constant at
   tt. Fix: 28 and 32 fins give 262 ps, and the ripple rises only from 8 to 10 uV. At ss the
   constant is still 398 to 467 ps (open), which leaves about 1.7 percent of the charge unshared
   when the switch opens at ss_hot.

Preset release measured too early
   The first kick figure included leftover preset settling at ss. Fix: the bench releases the
   preset at 5 us. The preset needs up to 3.4 us at ss to come within 1 mV, so the sequencer must
   hold it for about 1024 reference cycles.

Phase detector and non-overlapping clock
----------------------------------------

Enable released the reset
   The first reset gate gave rst = q_up q_dn en, so en low released the reset and up latched high.
   Fix: rst = NAND(NAND(q_up, q_dn), en), which holds both flip-flops in reset while en is low.

Reset pulse too long
   A four-gate reset chain gave 54 ps at tt and 72 ps at ss_hot. Fix: a two-gate NAND-NAND reset
   with trimmed fins gives 33 to 57 ps over corners and crossings. With every wire load doubled it
   still reaches 72 ps at ss_hot (open), because the 0.15 fF wire dominates a path of 1 to 3 fin
   devices.

refd delay spread
   Plain RC sections gave 0.63 to 1.13 ns, because R and C both follow the passive spread and the
   gates move the same way. Fix: about half of each section's capacitance is a PMOS gate capacitor,
   which moves against the passive corner, for 0.74 to 0.94 ns. A weak long-L driver had also made
   the delay 1.15 ns at tt, so each R is driven from a 2-fin buffer.

Operating point at -40 C
   The operating point failed on the gate-only en node at -40 C. Fix: the benches set
   .options rshunt=1e12.

Divider and output buffer
-------------------------

First cell stopped swallowing at ss_hot
   With p and modin high the TSPC cell divided by 2. Cause: the clocked PMOS sat at the supply end
   of the input stack, so charge in the stack lifted the input node to 0.33 V while the clock was
   high. Fix: the clocked PMOS is placed next to the input node.

Swallow-branch charge sharing
   A rising qb shared stray charge from a floating middle node onto the input node (0.25 V) and
   bumped qa in divide-by-2. Fix: the static swallow device is placed next to the input node.

Buffer duty cycle
   With equal PMOS and NMOS fins the output buffer gave 44.1 percent duty at ss_hot and 6 GHz.
   Fix: every PMOS is a third wider, for 48.9 percent.

Operating point at -40 C in the divider bench
   The operating point failed with a 1e12 shunt. Fix: 1e10, which gives the first cell's dynamic
   nodes a path to ground.

Divider too costly to simulate
   The first static cells (86 devices each) made the divider more than half of the loop deck's
   devices, and a 400 ns lock run took an hour of CPU. Fix: the later cells are TSPC flip-flops with
   a shared clock foot, and the stored qb flip-flop is replaced by the registered modout, which holds
   the same value through the next period. The divider went from 315 to 133 devices and counts every
   modulus at every corner and crossing.

Dynamic nodes at FF and 125 C
   A lone TSPC cell lost its divide-by-3 with a 5 ns clock-high phase at FF, 125 C, because the
   precharged nodes leak by 300 to 600 mV. In the loop the last cell's high phase is at most about
   1.8 ns, and the whole divider counts correctly at a 3 GHz input there. Weak keepers removed the
   droop but made one cycle count 28 instead of 22 at tt, and an RVT clock device made the bench
   stop with "Timestep too small", so both were dropped and the limit is stated in the cell.

Modulus timing budget
   The plan let P settle up to 1.2 ns after the divided edge at 6 GHz. At ss_hot the divider reads
   its first bit 8 VCO periods less its 0.18 to 0.24 ns delay after that edge, so the real limit is
   about 1.09 to 1.15 ns at 6 GHz and 0.90 ns at 7 GHz. The flow must time the modulator against
   about 0.9 ns.

Band hold over temperature
--------------------------

Band switched inside one transient
   The hold bench first switched bands inside one transient and saw no change. Cause: the band
   lines reach the bank through a 120 kOhm, 1 pF filter (120 ns). Fix: one transient per band.

Slow downward vctrl steps
   A 40 mV downward step of vctrl was still 2 to 3 percent off after 1.5 ns, because the regulator
   pulls vreg down only through the ring's load. Fix: every bench run steps vctrl upward.

Closed loop
-----------

Stand-in divider edges on the time grid
   With behavioural stand-ins the per-cycle periods read 0 or plus and minus 750 ppm. Cause: the
   B-source latches switched within one 3 ps step, so every divided edge sat on the time grid.
   Fix: an RC on every stand-in logic output and trtol=1 for stand-in runs. About 400 ppm of
   numerical jitter remains in the stand-in divider, so stand-in runs are never used for lock
   figures. The transistor divider's edges are smooth.

Pause that never resumed
   The 100 ns timing mark (stop when time > 100n, then resume) stopped again at once, because the
   condition stays true. Fix: delete all before resume.

CPU time read as wall time
   ngspice's rusage cputime line printed elapsed time. Fix: CPU seconds come from the operating
   system for each ngspice call, and the 100 ns figure from the transient analysis time at the
   pause.

First divided cycle after reset
   The modulus register resets P to 0, so the first divided cycle after rstb counts 16, not 22, and
   the first edge came early. Fix: the open-loop runs that place the reference use the same
   co-simulated modulator, so their first edge includes that cycle.

Regulator settling in the open-loop runs
   The regulator needs about 3 ns to settle a vctrl step, so the first frequency windows read low.
   Fix: the windows sit at 3 to 5 ns and 8 to 11 ns.

Whole transistor run too long (open)
   The first deck had about 600 devices and a 400 ns lock run took 60 minutes of CPU at tt, with
   lock_ppm at 93, close to the 100 ppm limit because of the slow tail of the filter's zero. The
   divider rework brought the projection to about 43 minutes for 400 ns. The settling time was
   raised to 360 ns so the counted cycles start well inside the tail. The run is still over the
   30-minute aim.

Two-run form at tt (open)
   The plan's two-run form was built: a settling run with the oscillator and divider replaced by
   behavioural models fitted at the corner, and ten transistor cycles started in lock. At tt the
   settling run took 27 minutes of CPU and ended at 206 ppm, and the transistor cycles moved the
   phase from +16 ps to -76 ps while vctrl fell 4 mV, a correction of the wrong sign. Cause: the PFD's up latch starts set at the
   operating point, so the pump runs for 1.8 ns before the first divided edge and kicks vctrl by
   4 mV. Holding only up and dn low does not reach the latch. Fix, not yet in the committed bench:
   an initial condition on the PFD's own q_up and q_dn nodes, which cut the kick to 0.009 mV and
   gave a correction of the right sign. That fix was not kept, because no deck may set an initial
   condition on a latch. The PFD now has its own reset input (rstb), held low until the release
   edge, so its latches start cleared in every deck as in the product.

Operating point at ff_cold (partly open)
   At ff_cold (FF, -40 C) the whole deck's operating point fails. ngspice names an internal drain
   of a sampler dummy, but bisection shows the level shifters and the divider fail alone. Cause:
   the self-biased shifter output sits at its trip point at DC, so the first divider cell sees a
   mid-rail clock at -40 C. rshunt of 1e9 and gmin of 1e-11 did not help. An initial condition of
   0 V on the three shifter outputs let it converge, but such a condition is not allowed in a deck.
   The shifters now follow their own enable (lsen), low while the ring is stopped, so their outputs
   are held low at the operating point. With that and no rshunt the whole deck still had no
   operating point at ff_cold: Newton, gmin and source stepping failed on the divider's dynamic nodes
   in reset. Fix: every node that sat between two off devices in reset got a one-fin holder to the
   level it has anyway (stack nodes of the first divider cell, the shared foot and two stack nodes of
   the static cells, the shifters' self-biased inverter and NOR middle, the PFD's latch and stack
   nodes, the retimer's run and set nodes). The divider alone in reset then converged at ff_cold, and
   its block testbenches kept their first period, modulus and latency at tt, ss_hot and ff_cold. The
   whole deck still failed at ff_cold with the first window comparators, whose gmin stepping stalled
   where the gmin-loaded ladder dragged vhi across vctrl, and converged by gmin stepping with the
   present window and guard. The model bench's release deck then put the first div edge 7.2 VCO
   periods early at ss_hot with every wire load doubled, and the holders of the static cells alone
   did it (the release deck with only those taken out read the first edge where it was before). They
   were taken out, and the first cell's holders stay.

Top level with the new blocks
-----------------------------

Guard follower slows the whole deck
   With the guard follower, the window comparators and the pulse-width detector in pll.sp, a
   simulated nanosecond of the loop deck cost 25 to 80 times what it did, and at tt the loop bench's
   2 ns probe stopped with a time step too small at 52 ps. Three causes were found by taking the
   blocks out of the deck one at a time. The follower's output vguard carried only wire and junction
   charge, so its pole sat near the mirror's and the deck needed tiny steps around it. At the
   default absolute tolerance of 1 pA, Newton chased the leakage of the follower's weak-inversion
   units and took about ten iterations a step. And its 160 unit devices were each evaluated on
   their own. Fix: 100 fF on vguard, an absolute current tolerance of 100 pA in the loop decks only
   (the hold decks keep the defaults), and each group of units written as one device with m units,
   whose mismatch draw has sigma over the square root of m. The transistor loop now costs about
   10 to 13 CPU-s a simulated nanosecond at tt.

Trap aborts after the release
   With no rshunt, trapezoidal integration aborted on a Newton failure just after the release edge
   in band 0 at ss_hot. Fix: the loop decks use gear.

Co-simulated modulator at the operating point
   The d_cosim modulator's event passes made the ff_cold operating point loop and slowed every step,
   and before its first clock its unknown output put a mid-rail level on a p line. Fix: at N = 22
   with F = 0 the modulator's output is constant, so the loop deck ties p to 6 through bench
   drivers.

Divider's first edge after a release
   The divider's first output edge came about nine VCO periods after its reset was released, not
   N, so a retimed release left the first div edge 13 VCO periods early, and a release straight on
   a ref edge left it 0.8 ns late. Either way the loop had a large phase error to pull in after
   every wake. Fix: the cells now reset into the state one input edge after an output edge in
   normal counting (qa = 0, 1, 1, 0 and modout = 0, 0, 0, 1), which gives a first period of N - 1
   for every p, the modulus register presents N_int + 1 until the first div edge, and the retimer
   is wired. Offset N would need cell 0 to hold its state against the running 7 GHz clock, which
   costs either a ratioed fight or a device on its critical path.

Sampler dummies at the operating point
   With the guard written as m-multiplied devices, the loop deck's operating point at tt failed in
   gmin and source stepping on the internal nodes of the sampler's dummies, whose drain and source
   are one node. Fix: each dummy's source reaches its node through a 1 ohm strap, and the loop
   decks try plain Newton before gmin stepping. At ff_cold the whole loop deck still has no
   operating point.

Window comparator convergence
   The window comparator's block testbench stopped with a time step too small at node vhi in 3 of 16
   mismatch sweeps at tt and 7 of 16 at SS, -40 C, 0.665 V. Shorter steps, more iterations and
   100 fF on the ladder taps did not cure it. Cause: at the failure every node is NaN and ngspice
   names the first node of its list. The transistor model has no limiting of the Newton step, so an
   iteration that puts a node far off overflows. An ideal current into the bias diode gave NaN at
   the first iteration, and the sweep through each trip, where 1 mV moves the output from rail to
   rail, sent Newton back to zero. Fix: the testbench takes its bias from the bias block, finds each
   trip from one operating point with the comparator servoed through a resistor from its output,
   tries four solver settings for each point, and runs its delay transients on 5 ps steps. At tt and
   ss_hot no point fails. At SS, -40 C, 0.665 V one draw of sixteen and at ff_cold one still find no
   solution from zero with any setting.

Standby deck at -40 C (partly open)
   The standby hold deck has no operating point at ff_cold with any solver setting. The sampler
   dummies' and the preset switch's internal nodes are singular there. Fix, for the model bench's
   nominal deck: ngspice's own transient start with the supplies ramped over 100 ns, which lets the
   model bench give its figures at ff_cold. With mismatch drawn, the transient after that start
   stopped at the preset's release (seed 1), so the standby bench still fails at ff_cold.

Model bench's standby deck at ss_hot
   The model bench ran its copy of the standby deck on KLU with the pump released off, and at ss_hot
   that one setting failed its operating point, so the model bench gave no figure there although the
   standby bench passed. Fix: both benches take the same list of ways into standby (pump released
   off or on, three solver settings), kept in weymark/standby.py.

Lock before the loop has settled after a wake
   With the divider released straight on a ref edge, a wake lock count of 90 cycles raised lock
   0.42 us after a wake at tt, before the model's frequency was within 100 ppm. WAKE_COUNT was reset
   to 130 cycles, and the integer case then raised lock at 0.70 to 0.72 us, after settling at
   0.41 us. The fractional cases still raised lock at 0.56 us before the 64-cycle figure was within
   100 ppm. That figure turned out to be wrong (next entry).

Relock read from the end points of a 64-cycle window
   With the modulator running, the model's monitor judged a cycle by the window's VCO count over the
   time between its two end div edges, which reads the VCO phase at just those two edges. While the
   loop tracks the modulator that phase moves by about 30 ps peak to peak at tt, and over 256 ns this
   reads as up to 120 ppm on a loop whose mean frequency is exact (-0.16 ppm over 3000 cycles after
   a wake). The relock at N.F = 22.3 read 0.7687 us in every condition for that reason, because the
   modulator restarts from reset and repeats the same pattern after every wake. Fix: the monitor
   takes the slope between the mean div edge of each half window, a triangle weighting of the same
   64 cycles, credited to the same middle cycle, against the same 100 ppm. tb/monitor_tb.sv checks it
   on synthetic edges: exactly plus and minus 150 ppm for real offsets, and within 12 and 30 ppm for
   15 ps of phase wander at 50 and 13 MHz on an exact frequency. Run by hand at tt with the N - 1
   first edge, the worst relock went from 0.7687 to 0.349 us, with no assertion failure.

Lock tail after a start a VCO period early
   The first pair run from the lock point with the retimed release, whose first div edge came a VCO
   period early, still read 100 to 240 ppm a cycle from 130 to 257 ns. The phase error pulled in
   within 12 cycles, but the filter's zero at R1 C1 (122 ns) leaves a slow tail whose size follows
   the starting error. Fix: the modulus register presents N_int + 1 for the first period, which
   moves the first edge a VCO period later, and the whole run allows 90 cycles before its counted
   40.

Loop runs that stall
   The transistor loop runs stop now and then with a time step too small, naming a bench node such
   as ref or the rstb driver's middle. At tt the run without the step stopped at 18 ns while its
   twin with the step ran through, and at ss_hot both runs of the pair stopped, at 22 and 46 ns.
   Dropping a 10 uV voltage tolerance did not cure it. Fix: the bench starts a stalled run again at
   once with a 2.4 ps step, and then 2.7 ps. Every stalled run so far went through at 2.4 ps, at the
   cost of a quarter more CPU for that run.

Fixture's modulus change after the second period's read
   The two-run form at ss_hot on commit 032d09f read a second divided period of 23 VCO periods, in
   both runs, and an agreement of 29.3 percent against 20. The cells read their p bits eight VCO
   periods after a div edge, so after the first div edge at 14.13 ns the second period's read came
   near 15.6 ns, and the fixture changed P from 7 to 6 only at 15.5 ns plus its driver's delay. The
   same read comes near 15.45 ns at tt. Fix: the fixture changes P at 13.5 ns, between the first
   period's read near 11.2 ns and the second's. On the chip the modulus register changes P on the
   first div edge, inside the same gap. The pair at ss_hot on commit bb76789 with this fixture
   then read count_ok 1 and correction_ok 1.

Ring gain read before the ring settled
   With the counts right the pair at ss_hot read an agreement of 27.6 percent. The transistor step
   response crossed zero at cycle 12 and the model's at cycle 15, as if Kvco times Icp were 1.3 times
   larger. The div-edge shifts of the two runs against the integral of their vctrl difference gave a
   closed-loop gain of about 23 GHz/V, where the band search had given 17.5. Cause: at ss_hot the
   ring settles with a time constant near 1 ns after its start and after a vctrl step, and the band
   search read its first level from 3 ns, about 0.6 percent fast. The same error put the lock vctrl
   2.2 mV low, and the model bench's ring deck, read from 1.8 ns and 2 ns after the start and the
   step, gave gains about 10 percent low there. The pump current also came from the design formula
   (51.9 uA at code 5) where the pump gives 49.3 uA. Fix: the loop bench measures the gain at the
   lock point with a deck that reads each level over the last 1.5 ns of 10 ns and of 7 ns (23.5 GHz/V
   at ss_hot, 31.0 at tt), and the pump's up and down currents at the lock vctrl. The band search and
   the model bench's ring deck read each level from 4 ns and 3.5 ns after the start or the step.
   With the measured values the stored ss_hot pair reads 1.8 percent. The first cycle of the step
   response still reads about 3 ps over the step, because the refd delay's two RC sections remember
   the longer low phase, and the model leaves that out.

Pair run at two time steps
   A stalled run goes on at 2.4 ps, and at tt the ring runs 0.1 percent faster at 2.4 ps than at 3 ps.
   A pair whose one run stalled and whose twin did not compared two loops at different frequencies,
   which the model puts at up to 22 ps of response error. Fix: after a stall the other run of the
   pair runs again at the same step.

Reference switch that stalled the loop runs
   Every stalled loop run at ss_hot named node ref with a time step near 4e-24 s, at 22.26, 26.21
   and 98.21 ns, each in the middle of a high phase. The reference came from a behavioural source
   that switched between the plain and the moved pulse train at step_from. Fix: two pulse sources in
   series, the first stopping after the pulses before step_from and the second starting after it.
   The run with the step that had stalled at 22.26 ns at a 3 ps step then ran to 30 ns, which is one
   run and shows only that this stall is gone.

Operating point lost with the reference's form
   With the reference built from two pulse sources in series, the loop deck's operating point at tt
   fell back to ngspice's transient step, which the bench refuses, and the cost probe of a pair run
   stopped there. Only the form of one source had changed, and a behavioural sum of the same two
   pulse trains converged. Cause: gmin stepping ran out of iterations at the default limits (100
   and 50), and whether it finishes in time depends on the matrix order. Fix: the loop decks allow
   1000 iterations for the operating point (itl1 and itl2), and the series form converged with it.

Ramped start first at -40 C in the model bench
   The model bench tried the ramped transient start first at -40 C, because no other way had served
   there. With every node defined in reset the first ordinary way converged, but the ramped start
   ran for nine minutes before it failed at each ff_cold run, which cost CI about 27 CPU-minutes in
   all. Fix: the ramped start goes last at every corner.

Pulse-width detector testbench at ff_cold
   With ngspice's default solver the pwdet testbench had no operating point at ff_cold, with NaN in
   the devices and the log naming a latch device's thermal node, and the ramped start failed too.
   KLU converges at every corner, so the testbench and the model bench's pwdet deck use it.

No cheaper setting for the loop deck
   A search for a cheaper loop deck at tt (a 20 ns closed-loop deck, each setting run once) found
   none that keeps the answer. Device evaluation is 89 percent of the time and the 3 ps maximum step
   sets 96 percent of the steps. Gear at 2, 5 ps or unbounded and trap at 2.5 to 5 ps stalled, KLU
   lost the operating point, and gear at 4 ps doubled the error. Gear at 3 ps itself runs the ring
   0.17 percent slow against trap at 1 ps (28 ps of div edge in 20 ns), alike in the band search and
   in both runs of a pair. The decks now name the sparse solver.

Settling run with stand-ins no longer cheap
   The loop bench's settling run replaced the ring, shifters and divider with fitted stand-ins. With
   the guard, window, pulse-width detector and retimer in the deck, the rest still cost about 6 CPU-s
   a simulated nanosecond, so a settling run of 500 ns cost more than the transistor pair, and it
   stopped with a time step too small at the release. Fix: the stand-ins are dropped, and the
   two-run form gives its figures from the transistor pair alone, with no lock figure.

First divided period after reset
   The modulus register reset P to 0, so after every release the divider's first period was 16 VCO
   periods whatever N_int was, which moved the first div edge by up to eight VCO periods. Fix: the
   register presents N_int - 16 until the first div edge after reset (N_int is static while reset is
   held), so the first period is N_int.

Guard offset leaves Cs off vctrl
   With 15 mV threshold offsets the guard follower's own offset left Cs 10.2 mV from vctrl at tt in
   the worst of eight seeds, against 5 mV, although the follower is built from 64 units a side. With
   the units drawn as m-multiplied devices the seeds gave 6.83 mV at ss_hot and 12.2 mV at ff and
   125 C. Two causes: too few input units, and the single stage's mirror, whose output drain moved
   with vctrl while its diode's did not, which alone gave up to 2.5 mV at the window's edges. Fix: a
   two-stage follower with 512 input units a side, a long regular-VT mirror, and an output device at
   the mirror's density, so both mirror drains rest at one voltage. The standby bench by hand then
   read 1.36 mV at tt, 1.31 mV at ss_hot and 1.22 mV at FF and 125 C.

Standby seed that stops at the preset's release (partly open)
   Seed 4 at tt stopped in all six ways into standby and with the ramped start. There were two
   failures. Its operating point fails in every way, and a single -0.34 mV draw on one preset-switch
   device in lpf does it alone, so the deck's operating point is fragile rather than the sample bad.
   Fix in the bench: a seed that fails every way starts again with the nominal's solution as a
   nodeset. After the release plain trap rang on the control nodes (200 Ohm into femtofarads), with
   a sign change every step, and with the new follower some seeds stopped at 120 to 140 ns this way.
   The standby deck now integrates with backward Euler, as the preset bench does, and those stops
   are gone. At ff_cold seed 3 still finds no operating point in any of twelve ways, so the standby
   bench gives no figure there.

Pulse-width detector at fast passives
   The detector's tau follows its RC, so with passives at 0.85 and fast devices at 125 C the
   fractional tau fell to 448 ps, under the widest fractional lock pulse of about 0.46 ns. The
   model closed around the logic then put the widest fractional lock pulse at 477 ps (N = 20.1,
   PFD reset 72 ps) and 521 ps with a 30% pump mismatch. Fix: the fractional capacitor went from
   18 fF to 30 fF for 0.9 ns nominal, so the lowest fractional tau is 644 ps at ff_cold, and a
   one-fin PMOS holds the switched capacitor's far node in integer mode, where it had floated. The
   model bench now measures both taus at its corner instead of taking the design values.

Divider limit read from a short window
   The divider bench first read 16.5 GHz at tt, because its run was too short for four modulus-16
   intervals and a missing interval read as a miscount. Fix: each trial runs 50 input periods past
   the release, and the limit read 18.0 GHz. With the divider's new reset state the first edge
   comes later, so the trials now run 68 periods, and the limit reads 23 GHz, the top of the grid.

Window units that every loop deck paid for
   Each window comparator's input pair was 96 unit transistors a side, each with its own threshold
   draw, so the window was 511 of the whole loop deck's 1106 transistors and the deck cost about 16
   CPU-s a simulated ns. Fix: each matched group of units on the same nodes is one instance with
   m = K, whose threshold draw has sigma over the square root of K. The deck then cost 7 to 10 CPU-s
   a simulated ns, with three to eight runs side by side.

Bench drivers that tripled the operating point
   The loop fixture drove the ring's stop line, the shifters' enable, the two releases and the P lines
   through two-inverter drivers. The deck's operating point took 42,700 Newton iterations (300 CPU-s
   at tt), and with the same lines driven through 200 Ohm from sources with 15 ps edges it took
   17,400 (120 CPU-s). Fix: the fixtures drive the logic's lines through 200 Ohm. At the same vctrl
   the ring then ran about 1000 ppm slower, with vreg unchanged to 0.02 mV, so the ring feels the
   source impedance of its stop or enable line. That was not traced further. The oscillator fixture
   (band search and gain deck) takes the same drivers as the loop fixture, because otherwise the lock
   point that it finds is 1000 ppm off for the closed deck.

Operating point at -40 C
   At ff_cold the whole loop deck found no operating point by any stepping once the window's units
   became m-instances and the fixture's drivers became resistors: dynamic and true gmin stepping met
   singular internal nodes of the sampler dummies, and source stepping failed in the first
   millivolts of its ramp. At 25 C, 0 C and 125 C on FF it converged, and at -20 C it failed. Cause:
   below about 0 C every device sits far under threshold early in the ramp, and the model's own
   current noise (about 1e-18 A a device) moves nodes of a few pS by about 1 uV, the default node
   tolerance, so Newton never passes its test. Parks on the nodes that rest on leakage did not help,
   because a park is off there too. Fix: below 0 C the decks take plain Newton, gmin and source
   stepping with a node tolerance of 10 uV, which converges at ff_cold by dynamic gmin stepping in
   22,000 iterations. From 0 C up they take source stepping alone, about 5000 iterations at tt
   against 17,000 by gmin stepping, to the same solution within 32 uV.
