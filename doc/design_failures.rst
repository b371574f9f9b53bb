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

The figures in the regulator entries below come from ``.ac``, loop-gain, ``.noise`` and ring-fixture
transient runs of the schematic made while the design was worked out, none of them a committed
bench, except where a bench or a sign-off run is named.

First regulator against the jitter and supply budgets
   The first regulator (a 20 uA-a-side pair with 20 kOhm and 5 kOhm loads, a 192-fin pass device,
   a 30 kOhm over 100 kOhm divider, 10 pF on vreg and a 40 uA bleed) missed every budget that
   follows it. Referred to vctrl its noise was 22.4 nV/rtHz from 1 to 100 MHz at tt, about 9.2 ps
   through the loop against its 1.0 ps line, because the divider's 23 kOhm alone gives 19.5 nV/rtHz.
   It passed 0.81, 1.51 and 0.33 mV of a 10 mV, 50 MHz rail sine to vreg at tt, ss_hot and ff_cold,
   and vreg sat at 549.7 mV with the ring stopped and 515.0 mV running at ss_hot, so every restart
   began 11 percent fast. All three come from an error amplifier whose single-ended gain is only
   gm R / 2 with a resistive load that must drop the pass device's whole Vsg, about 2 at ss_hot,
   which also made vreg follow the tail current. A larger decap alone would have put the regulator's
   pole near 6.7 MHz inside the PLL's loop (Design review, RV4-3 to RV4-6 and RV4-9).

   The regulator that replaced it keeps the PMOS pass device but changes everything around it. The
   pair runs 1.5 mA a side in weak inversion (1536 fins, six times minimum length), its load is a
   PMOS mirror of three quarters plus 1 kOhm to the rail, so the gain doubles, the tail's noise and
   ripple mostly cancel at the gate and the resistor drops only a quarter of the current, and the
   pass gate still follows the rail. The divider is 100 Ohm over 333 Ohm (77 Ohm Thevenin), which
   also holds a 1.2 mA standing load, so vreg moves by microvolts between the ring stopped and running.
   The pass device is 3072 fins at twice minimum length, in weak inversion at every corner, so its
   gds stays low with about 150 mV across it at ss_hot. The tail's mirror gate is filtered (50 kOhm,
   40 pF), because the bias block's own noise and rail ripple, multiplied by the mirror of 200 to 300 times, were
   the largest noise source of an early version of this design (2.1 nV/rtHz at 5 MHz).

Diode load that starved the feedback side
   The first mirror tried had a 256-fin diode, which dropped 0.3 V at ss_hot and left the feedback
   transistor near triode. Its drain followed the rail, its gds carried the ripple onto the tail
   node, and the pair amplified it onto the pass gate, which then moved 22 percent more than the
   rail. vreg carried 0.3 to 0.8 mV of the 10 mV sine at ss_hot whatever the loop gain at 50 MHz
   (1.7 to 4.8 across the sizes tried). Fix: a diode as wide as the pair (1024 fins then, 1536 in
   the kept design), after which the gate followed the rail within 2 percent.

Ring enables on the rail
   With the new regulator vreg carried only 0.02 to 0.08 mV of the rail sine, yet the ring's output
   still moved 5.9 ps peak to peak at tt with the sine on the ring's own supply pin alone. Cause: the
   NMOS enables of the three stages had their gates on the rail (two tied, one from an inverter on
   the rail), so the sine modulated their resistance. Fix: the gates take vreg, as the PMOS enables'
   Vsg already did, and the enables grow from 128 to 160 fins to keep the ring's speed (6.639 GHz
   against 6.624 GHz at tt in band 5 at vctrl 0.418 V). The ring's share then fell to 0.01 ps.

Ring restart from the bank
   With vreg steady through a stop, the reg bench still read the ring 141.7 ppm fast 8 ns after a
   release at ss_hot, decaying over about 7 ns. Cause: the switch node of a bank bit that is off
   floats between its capacitor and the off switch. While the ring is stopped it drifts to a level
   set by the switch's leakage, and once the ring runs it takes several ns to find its running level
   again, which moves the bank's load on the stage. Fix: each switch node has a one-fin PMOS at
   four times minimum length to vreg, gated by the bit's filtered line, so an off bit's node sits
   at vreg with the ring stopped and running. The same deck then read -1 ppm at 8 ns, and the ring
   ran 1.8 percent faster at the same vctrl (5.597 against 5.499 GHz in band 2 at ss_hot).

Regulator noise a hair over its share
   The first version of the new regulator ran its pair at 1 mA a side with a 130 over 433 Ohm
   divider, and bench reg read reg_jitter_ps 1.009 at tt against the 1.0 share (1.95 nV/rtHz at
   10 MHz). The divider, the pair and the mirror each gave about a third of the noise. Fix: 1.5 mA a
   side with the pair and mirror widened to match, a 100 over 333 Ohm divider and 40 pF on the tail
   filter, which read 0.8464 ps in the sign-off run on bc2aa50.

Release check against a regulator that follows vctrl
   With the new regulator the loop bench stopped at ss_hot and ff_cold in the release run: vreg, as
   a mean over one ring period, never settled to 2e-5 of its level before the read. Cause: the
   regulator is now fast enough to follow the kicks of about 30 uV that each reference edge gives
   vctrl, so vreg moves by 40 uV every cycle. Fix: the check averages vreg over one reference period,
   the span that the read itself covers, and keeps its 2e-5.

Pole too fast to fit
   The model bench stopped at ff_cold because the single-pole fit of vreg's step left a residual of
   23.8 percent of the step. The regulator settles there within a few ring periods, so ring-period
   means cannot show its shape. Fix: where the fit fails, the model and bench reg take the lowest
   pole that settles within 5 percent as fast (3 over 2 pi times the settling time), which only adds
   phase lag, and a response that settles later than a fifth of the span still fails, so a slow
   regulator cannot read fast. bench reg prints reg_pole_fitted beside the figure.

Regulator slow to start from en
   With the bias block and a resistor for the ring, vreg was still 96, 269 and 25 mV low 3.1 us
   after en rose at tt, ss_hot and ff_cold, where the band search first reads the window at a cold
   start, and 8, 18 and 2 mV low at 6.2 us. Cause: the bias block parks every mirror while en is
   low, so the tail filter (50 kOhm and 40 pF) started empty, and the 3 mA tail followed its gate
   over several microseconds. The model's regulator follows vctrl at once, so the logic bench's
   cold starts never showed it. A shorter filter alone broke the noise share (50 kOhm with 4 pF read
   reg_jitter_ps 1.091 at tt). Fix: the filter is 400 kOhm and 10 pF, and an slvt NMOS
   shorts the resistor until an RC delay on en (1.5 MOhm and 1 pF) has passed an inverter, about
   1 us after en rises. The reference then charges the 10 pF directly, and the switch opens with the
   gate already at the diode's level. The switch was first an NMOS and a PMOS side by side, but
   source stepping then failed on the whole IP's operating point at tt, so it is an NMOS alone.
   With eight fins that NMOS cost the ring bench its operating point at ss_hot and -40 C (band 5,
   after dynamic gmin, true gmin and source stepping had all failed), and the whole CI run was
   stopped for it. Of the variants tried on that deck and on the whole IP's standby deck at tt,
   only a switch of two fins passed both, so the switch is two fins.

Start deck stalled on en's edge
   Bench reg's start deck, a 6 us run at a 0.5 ns maximum step, stalled on en's 15 ps edge at
   ff_cold in plain trap, so it runs trap at first order. Lengthened to 12 us it stalled there again,
   because the longer stop time gives ngspice another first step, and the bench's stall retry only
   knows the loop chain's picosecond steps. Fix: the deck stays at 6 us, which ran through at every
   corner and wire load, since every start settles within 1.2 us.

Runt pulses at the output's start and stop
   The first pulse of clk_out after a wake and the last one before a standby entry were runts at
   every corner. lsen comes from the reference's logic at any phase of the ring. At the wake it
   enabled the output shifter while its AC-coupled inverter was still settling, and at the entry it
   cut the shifter's output at once while stop clamped the ring's first stage, which pulls tap2 high
   out of turn. Fix: a clock gate between the output shifter and the buffer. Its enable opens after
   an RC delay that tracks the shifter's settling and passes two latches clocked by the shifter's
   output, so it changes only while the clock is low. The gate keeps the output shifter and its
   dummy on, and the ring's stop low, until it has closed. The clock bench with a plain buffer in
   place of the gate read a shortest pulse of 18.2 percent of the period at tt. The ring's stop now
   passes a switch, which makes its restart about 2.9 ps later at tt. With both of that switch's
   halves off at the low supplies of source stepping, the whole IP's operating point then failed at
   tt, so stop also reaches the ring's stop through 100 kOhm, which the open gate's pull-down holds
   off.

vctrl forced in the supply bench
   The supply bench forced vctrl with an ideal source, so it left out every path from the rail into
   vctrl, and together they were the largest. The rail reaches vctrl through the gate capacitance of
   the input pairs on it, whose tails and loads move with the rail. At tt, in a small-signal run,
   the core path (mostly the regulator's 1536-fin pair) gives about 43 uV and the guard's follower
   about 22 uV, the sampler's switch gates driven from the non-overlapping clock 8 uV and the
   window's comparators 4 uV, into vctrl's 650 Ohm at 50 MHz. The bench read 2.475 ps of
   time-interval error at tt where the whole IP in closed loop reads 5.375 ps. Fix: the bench keeps
   every block on vctrl in its locked state and holds vctrl at the lock point through 1 MOhm. On the
   same design it read 5.279 ps open loop and 5.883 ps after \|1 - H\| at tt. No block was changed,
   because supply_jitter stays within 12 ps at every corner. The blocks cost the bench about four
   times its CPU, and source stepping failed at tt with doubled wires until the filter's nodes took
   the loop fixture's preset .ic.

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

Sampler switching through standby
   In standby the sampler kept closing every reference cycle. novl's sample gate saw only ref, its
   delayed copy and en, and en stays high in standby, so phis kept running. hold reached only the
   small guard switches, which put Cs and the T-switch's middle on vguard, so each closure shared
   vctrl with Cs sitting at vguard. vguard follows vctrl plus the guard follower's offset, so the
   offset was integrated rather than held, at about Cs f_ref / (C1 + C2), some 1.4 times the offset
   a microsecond. With the follower's offset sigma of about 1 mV that is over 10 mV in 10 us of
   standby. The model's relock testbench (N = 22, restart phase 0, with the parameters of the model
   bench at tt on the tree of 7e08a7e) reads 0.433 and 0.441 us
   from droops of +3 and -3 mV and 0.553 and 0.557 us from +12.3 and -12.3 mV, against 0.241 us
   with none and the 0.4 us limit. The standby bench missed it because its fixture drove phis low
   from ideal sources, which novl never did, and the model's relock sweep spans the drift that
   bench holds. The standby bench now carries novl on the reference, wired as in the top level. On
   the design before the fix (signoff sim on 5f32559) it counted 10 closings in the first 10
   reference cycles of every sample at tt, and with the reference stopped low, where the sample gate holds phis closed, read drifts
   of up to 27.99 mV over 10 us (49.3 mV at tt and 125 C). Fix: novl takes hold into its sample
   gate (a NOR of en's complement and hold enables it), and refd keeps running for the wake. hold
   comes from a flop on the rising edge of ref, while phis is already open, so the last closing
   before standby is whole and the first one after it comes on the next falling edge of ref
   (novl_tb). The standby bench at tt (signoff sim on 7e08a7e) then counted no closing and read a
   drift of 0.0049 mV at worst over its nine samples, the figure that the fixture with ideal
   sources had given.

Standby clock deck stalled above 3 ps
   With novl and the reference in the standby fixture, transients at maximum steps of 5, 10 and
   20 ps stopped with a time step too small on the first edges in novl at tt, and 3 ps ran through.
   A bare pair of kit inverters fed through 200 Ohm stalls the same way at a 50 ns maximum step, and
   runs with the cards' gate tunnelling current off (igcmod = 0), which the design keeps on because
   it is the gate leakage that drains vctrl in standby. At 3 ps the fixture costs 195 CPU-s for
   200 ns, so 10 us with the reference running would cost about 10,000 CPU-s a sample. Fix: the
   clock deck runs ten reference cycles at 3 ps, and the 10 us hold deck runs with the reference
   stopped low, where the sample gate would hold the sampler closed without hold.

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
   At ff_cold the whole loop deck finds no operating point by any stepping since the window's units
   became m-instances and the fixture's drivers became resistors. Dynamic and true gmin stepping meet
   singular internal nodes of the sampler dummies, and source stepping fails in the first millivolts
   of its ramp. On FF it converges at 25 C, 0 C and 125 C, and fails at -20 C. Below about 0 C every
   device sits far under threshold early in the ramp, and the model's own current noise (about
   1e-18 A a device) moves nodes of a few pS by about 1 uV, the default node tolerance, so Newton
   never passes its test. Parks on the nodes that rest on leakage did not help, because a park is off
   there too. With the unit-device window the standby deck converges at ff_cold, so the many unit
   devices' gmin loads held those nodes before. Below 0 C the loop decks now take plain Newton, gmin
   and source stepping with a node tolerance of 10 uV. That converged at ff_cold from tt's start (22,000
   iterations) but not from ff_cold's own lock point, nor at 100 uV, so the loop bench stops at the
   operating point there. From 0 C up the decks take source stepping alone, about 5000 iterations at
   tt against 17,000 by gmin stepping, to the same solution within 32 uV. The standby deck at -40 C
   fails for the nominal devices in every way into standby, and the model bench, which ran a copy of
   it, now takes the hold from its budget.
   A second round of trials kept none of its changes, and ff_cold stays without a loop or standby
   figure. Every block alone, with its ports held at their levels, converges by gmin stepping at
   ff_cold, and so does the whole loop deck with the bias's outputs held by sources, and the standby
   deck with either the bias or the window taken out. With everything in, dynamic gmin stepping stops
   at a fold near 6e-8 S in the standby deck, and in the loop deck with the straps below a 0.3 uV
   change in vctrl's preset level turns a converging deck into a failing one. The failures show as NaN and singular-matrix
   reports at on devices with no current (the sampler's dummies, the preset T-switch and the MOS
   capacitors of the reference delay). Source stepping stalls near 0.33 percent of the
   supplies, and node tolerances of 10 and 100 uV do not carry it through. None of these converged every deck: ngspice's transient start with 10
   to 1000 ps steps over 30 ns to 3 us (it completed only at 100 ps, and 100 and 200 ns runs left
   the bias still starting, 0.36 V apart on vguard), a supply ramp, a pivot tolerance of 1e-24, node
   damping, a gmin factor of 2, KLU, fixed gmin and source ladders, a stronger start-up sense device,
   a resistor-fed amplifier tail with no start-up leg, 1 ohm straps on the MOS capacitors and 10 MOhm
   bleeds on the window's internal nodes. The bias with a resistor-fed tail kept every output within
   0.1 percent and started faster, but it lost the operating point in more decks, not fewer.
   Fix in the benches (weymark.oppoint): below 0 C each deck's operating point is walked down in
   temperature. The same deck's transient operating point at 25 C (40 or 55 C where 25 C has none)
   is the nodeset for the deck 15 C colder, a failed step is halved, and the deck's own run at the
   corner starts from the operating point that the walk's last step started from. A nodeset only
   holds its nodes while Newton starts, so each operating point is a converged solution of the free
   circuit at its temperature. Three traps on the way. With Newton and gmin stepping, steps of 45 C
   failed in two runs of three and steps of 8 to 12 C took 90 to 130 CPU-s each on the whole loop
   deck; source stepping alone from a nodeset 15 C warmer converges in about a CPU-s, and from 25 C
   straight to -40 C it fails. The deck's own run started from the exact -40 C solution of a plain
   operating point failed by every stepping, because that solution left out the deck's .ic lines;
   so every step is the deck's own transient operating point, and the run repeats the last step's
   search. And the stand-in settling deck and one seed of the standby deck have no operating point
   at 25 C, and start at 40 C. The runs of a pair pose one problem and share one walk. The review's
   fix for operating points that rest on leakage (Design review, RV3-3) asks that no nodeset come
   from another run; these come from the same deck's own runs at warmer temperatures, so RV3-3
   stays open.

Settling run with stand-ins, again
   With the window as m-instances the settling run with stand-ins for the ring, shifters, output
   buffer and dividers costs about 2.5 CPU-s a simulated ns, a quarter of the whole deck, so the
   two-run form takes it again. Maximum steps of 10 and 20 ps stopped with a time step too small at
   node ref within the first 8 ns at tt, and 5 ps runs through. Its divided edges are read where the
   stand-in's count passes each whole modulus, because the count is smooth while the div waveform's
   20 ps edge lands on a 5 ps grid, and the run's error floor once locked is under 1 ppm.

First div edge late after the release
   At ss_hot the first div edge after the release came 33 to 49 ps after its refd edge. Restarting
   the ring later by a VCO period less that lead moved the edge a whole period late (181.9 ps), not
   onto its refd edge. Cause: the divider counts from the first ring edge after its release, so the
   div edge can only land within one VCO period after the earliest edge, and here the earliest
   already came late. Fix in the bench: an early edge still moves the ring's restart, and a late one
   moves the reference's edges from the first edge pair on later by the same time, which gives the
   reference one long period while the PFD and divider are in reset or counting their first period.
   The ss_hot start error was -2.87 ps in the sign-off run on f20be7f, against 38.5 ps before.

Operating point's CPU read from elapsed time
   In the sign-off run on 814abac the loop bench printed 0 CPU-s for the release run's operating
   point at ff_cold, where the walk alone took 26 CPU-s, and 11 CPU-s a simulated ns against 8.4 in
   the next run. Cause: the bench took the run's CPU less ngspice's own transient time, and
   ngspice's times are elapsed times, which CI's load stretches. Fix: a run's CPU is split by the
   ratio of ngspice's two times, as before, and the walk's CPU is added to the operating point.

Whole run at ff_cold still settling
   The whole transistor run at ff_cold, run alone on the tree of 814abac, read 105.1 ppm over its 40
   counted cycles against the 100 ppm row, and a clean clone of dede76b on a faster machine, which
   took the whole run at every corner, failed CI on it. Over the last 40 cycles the error wandered
   between 3 and 105 ppm and followed each cycle's mean vctrl at the corner's 42 GHz/V. Cause:
   gear's own error at a 3 ps maximum step. With the reference exactly periodic, refd's period
   varied by up to 0.29 ps from cycle to cycle at ff_cold, where refd rises in about two steps, and
   by 0.003 ps at tt and ss_hot (Design review, RV4-2). Fix: every deck of the loop chain integrates
   at a 1.5 ps maximum step, first with gear and now with trap (Trap stalls in the loop decks). With
   gear, on 687404f (``signoff sim signoff/weymark.toml loop --corner ff_cold``) refd's period
   spread over the counted cycles was 0.0006 ps and lock_ppm 75.27 at ff_cold, 48.35 at tt and 38.56
   at ss_hot. The same chain with trap at 3 ps read 128.3 ppm at ff_cold with refd held to 0.0002 ps
   (see Lock humps at ff_cold).

Trap stalls in the loop decks
   Trap at a 3 ps maximum step, which holds refd as well as gear at 1.5 ps and costs 0.6 times as
   much, stopped with a time step too small in the tt pair on a1c81e8: the run without the step at
   44.9 ns with the trouble at node ref, and after a restart at 2 ps at the 6.8 ns release edge. The
   same 50 ns deck stalled again at 2.8 ps (30 ns, node phis) and with a 0.45 trap damping factor
   (44.9 ns), and ran through at 2.4 and 2.6 ps and with gear at 1.5 ps. Raising itl4 to 100 did not
   move the stall. Three stalls in about 180 simulated ns leave a 275 ns lock run little chance, so
   the chain took gear at 1.5 ps, and a stall restarts both runs of a pair together at 1.2 ps and
   then 1 ps. Gear at 1.5 ps takes about 1.7 times trap's Newton iterations at 3 ps (629,000 against
   368,000 in the ff_cold lock run). Trap at 1.5 ps, run later on the tree of 10b3263 with only the
   chain's method and step changed, went through the whole runs at tt and ff_cold with no stall, at
   gear's cost (1836 and 1850 CPU-s for the whole runs against gear's 1865 and 1834 on 2732f7d),
   reading 47.36 and 85.08 ppm. Trap at 1 ps went through too, reading 47.92 and 77.31 ppm for 2510
   and 2533 CPU-s. Fix kept: trap at 1.5 ps in every deck of the chain, the method that the tool
   notes give for these decks, with the same restarts at 1.2 and 1 ps.

Lock humps at ff_cold
   With trap at 3 ps in every deck of the chain (a1c81e8), the whole run at ff_cold read 128.3 ppm:
   two humps of about 100 ppm, each about six cycles long, before the error settled to 6 ppm, and
   none at tt or ss_hot. The up and down pulse widths changed smoothly through the humps, so charge
   that they do not account for reached Cs. Cause: the integration of the pump's switching edges,
   not the pump. The pump's switches turn in about 5 ps, one or two time steps at 3 ps, and the node
   above them moves by about 90 mV where up and upb cross, so a cycle's net charge depends on where
   the time points fall on those edges, and in the loop they fall somewhere new each cycle. The pump
   testbench ``benches/blocks/pump_step_tb.sp`` (``make pump-step``) drives the PFD and the pump as
   the ff_cold lock does, from edges that no source breakpoint lines up with the time steps, and
   reads the net charge of 20 cycles with the output held, the pump biased by the IP's bias block.
   Its spread from cycle to cycle was 39.5 aC with trap at 3 ps, 29.8 with gear at 3 ps, 5.4 with
   trap at 1.5 ps, 2.0 with gear at 1.5 ps and 0.27 with trap at 1 ps, around a mean of 256 to 259
   aC, on the tree of b362245. With pulse sources for refd and div, whose breakpoints reset the step
   at every edge (an earlier run of the deck, with an ideal bias current), every setting gave the
   same charge to 0.3 aC, so a testbench driven by pulse
   sources does not show the error. The ff_cold lock deck of a1c81e8, rerun with only its maximum
   step changed, read 113.4 ppm at 2.7 ps, with the humps at other cycles, and 41.7 ppm at 1 ps with
   none, at about 2.4 times the CPU of the analysis (3035 CPU-s against about 1270). Fix kept: no
   change to the pump, which delivers the same charge every cycle to 0.3 aC at 1 ps, and a 1.5 ps
   step in the chain: with gear its whole run at ff_cold read 75.27 ppm on 2732f7d, and with trap,
   the chain's method now (Trap stalls in the loop decks), 85.08 ppm on b362245. On the tree of
   10b3263 the ff_cold run at trap 1 ps still read 77.31 ppm, with rises of up to about 10 ppm on
   the way up and down of the loop's overshoot, so the step's error is not the only cause of what
   remains there (pump_edge_step).

Loop form chosen from a CPU reading
   The loop bench took the whole run or the two-run form at ss_hot and ff_cold from the CPU of a
   simulated ns in its own release run, against 30 CPU-minutes. A machine that read 4.3 to 5.0 CPU-s
   a ns took the whole run everywhere and failed at ff_cold, and one that read about 11 took the
   two-run form and passed, so one commit's verdict depended on the machine. Fix: the whole run and
   its partner at every corner, every time, and the settling run with its behavioural stand-ins is
   gone. No bench reads a time to choose what it runs.

Ring read during its restart
   The release run read the ring's own frequency from 5 to 12.5 ns. At ss_hot the ring restarts about
   11 percent fast (vreg falls 35 mV as the ring's current returns) and is still about 200 ppm above
   its final frequency 8 to 12 ns after the restart, so the window read 422 ppm where the ring at the
   first edge pair was near 170 ppm, and the run without the step then started 253 ppm slow against
   the 51 ppm that the bench stated. Fix in the bench: the ring is read over the reference period
   that ends at the first div edge, and the period before it is printed beside it (free_drift_ppm,
   -182.6 ppm at ss_hot, -22.5 at tt and -8.4 at ff_cold on 687404f). The run without the step now
   prints its own error over the same period (still_first_error_ppm): -7.7, 1.4 and -14.3 ppm at tt,
   ss_hot and ff_cold against stated uncertainties of 35.9, 39.0 and 31.9 ppm. The restart itself
   is the regulator's (Design review, RV4-5) and stays open.

Ideal bias in the ring fixture
   The ring fixture fed the regulator an ideal 10 uA where the IP has the bias block, which gives it
   9.9 uA at tt, 8.0 uA at ss_hot and 12.3 uA at ff_cold. With little loop gain left the regulator's
   output follows its tail, so the range rows and the model's ring were measured on a faster ring at
   ss_hot and a slower one at ff_cold than the IP's, and the model picked band 3 at ss_hot where the
   transistor loop takes band 2. Fix: the fixture instances the bias block (its other outputs end
   in diodes, as in the oscillator fixture). range_high at ss_hot moved from 6.769 to 6.422 GHz,
   range_high at SS and -40 C from 6.823 to 6.365 GHz, and range_low at FF, 125 C and 0.735 V from
   4.396 to 4.698 GHz, all still met, and the model bench now picks band 2 and code 4 at ss_hot for
   N = 22. The slowest bands at SS and -40 C then gave only two div edges in the ring bench's first
   window, so a band with fewer than three there is read from 1 ns. The standby fixture's guard and
   the model bench's sharing deck lost their ideal sources for vpre and vguard in the same way.

Standby with one way in
   With the retries taken out of the standby bench, one solver setting failed seeds at tt and ss_hot
   (seed 1) and the nominal devices at -40 C. The bench keeps its six ways and the nodeset restart.
   Sparse with source stepping alone, the loop decks' way from 0 C up, still failed three of nine
   samples at tt and one each at ss_hot and at FF and 125 C, by a failed stepping or a time step too
   small.

Window testbench that read failures as figures
   The window testbench printed delays of -2, -10, -18 and -26 ns because its transient never ran,
   and its own check never fired, since a plot reference in braces does not work inside an if, and
   inside let the signs < and > redirect to files. Fix: every failure counts, the check reads plain
   vectors, and ngspice's last-resort transient start is switched off in that testbench.

Sign-off runs
-------------

Hold bench near its time-out
   The hold bench ran its 32 band runs in series in two decks, 17 minutes of wall at tt against a
   20-minute time-out. With other work on the machine the time-out ran out and the sign-off failed
   with no figure for band_hold_over_temperature. Cause: a bench's minutes is wall time, and this
   bench's wall was its CPU. Fix: each extreme's bands go into two decks that run side by side
   (7.3 minutes of wall at tt with other simulations on the machine, the same margins), and every
   bench's time-out is at least twice its wall in the full CI run, which CI prints. Shorter levels
   were not taken, because vreg took up to 5.5 ns at tt to settle after a step, against 7.2 ns
   that a 9 ns level allows.

CI past its two hours
   The CI run on 1c5504e did not finish within CI's 7200 s. Causes, read from runs of single decks
   on this machine on 2026-12-23: the whole loop deck with the step costs 13.5 CPU-s a simulated ns
   (3648 CPU-s for the 271 ns run at tt, about an hour of wall), where the sign-off run on bc2aa50
   printed 7.1. The deck of bc2aa50 itself ran 30 ns of the same run in 371 CPU-s against 420 for
   this design, so the output gate and the regulator's start-up switch add 13% and the machine is
   about 1.5 times slower than on the day of that run. The supply bench with every block on vctrl
   took 1400 to 2260 CPU-s a run, its band walk at ss_hot 716 CPU-s, and the ring, hold and model
   benches held their first vctrl level 12 ns where vreg settled within 2.6 ns. Fixes: the first
   level is 6 ns in those three benches (the ring bench's range at tt within 0.1 MHz of CI's run on
   3e7a9c1, the model bench's loop figures at tt to the printed digit, the hold margin at tt 82.6 mV
   as before); the supply bench reads two modulation periods
   where it read four (Regulator and supply benches in the datasheet); the band search's end is
   found by bisection, four runs at ss_hot where the walk took seven; and the project's rows list
   the longest benches first, since signoff starts the benches in the order of their rows. The
   whole loop runs are kept at every corner. The supply run at ss_hot went from 2256 to 804 CPU-s
   and the reg run there from 1124 to 520.

   The CI run on 79dde55 with those cuts took 5857 s and ended in SIGNOFF FAIL on its spec check. The
   part of its output that was kept does not name the row, and the start deck at ff_cold stalls on that
   tree when run alone (below). Two more costs lay on the path of the loop runs, as the start times of
   the run folders in the next CI showed. signoff runs eight benches at once in the order of the rows,
   and the loop runs are the tenth to twelfth, so they start only once the ring and model benches of
   the first eight have ended. The fault check runs after the benches, and the pump fault runs the
   model bench, which ran its decks one after another (315 s at tt by ``signoff sim`` on this machine,
   214 s of it the ring's 16 bands). Fix: the model bench runs the ring's bands in two decks beside its
   other decks, and its relock cases side by side, in 147 s at tt with the same figures. In the whole
   CI on 4601c50 the loop runs started 3 to 5 minutes after the benches, the fault check took 191 s
   where it had taken 565, and CI took 3276 s. That machine ran the loop deck at 6.5 to 7.0 CPU-s a
   simulated ns. The machine of the 79dde55 run needed 1.77 times the CPU for the same loop bench, and
   there CI still takes over 75 minutes (ci_time in signoff/pending).

Supply fixture's source stepping at ss_hot with doubled wires
   The supply bench at ss_hot with doubled wires failed: source stepping did not converge with vctrl
   held at 0.3981 V, and ngspice's transient step left the bias dead, which the bench refuses. At
   0.3939 V, the lock point with the wires as drawn, it converged. Wire loads do not enter the
   operating point, so the lock point alone moved it. Fix: a deck whose source stepping fails runs
   again once by dynamic gmin stepping first, which there found the ring's nodes within 6 mV of the
   source-stepped solution at 0.3939 V, as the 4 mV of vctrl moves them; the deck read 7.758 ps.

Start deck's stall on en's edge at ff_cold, again
   In the whole CI on 943f65b the reg bench's start deck at ff_cold, 6 us long, stalled on en's edge at
   10 ns (time step too small at node en), so the bench gave no figure there and the sign-off failed.
   It stalled the same way when run alone on 79dde55. The deck's copies, run by hand with en rising
   at 10, 10.5, 11 and 12 ns and runs of 6 and 6.5 us, showed the cause. Trap at first order stalled
   at ff_cold only with en at 10 ns (2 of 16 decks there), while plain trap and Gear at second order
   ran all 16, and all 16 more at tt and ss_hot with both wire loads. Plain trap had stalled on an
   earlier design, so the stall follows where the time points fall on en's edge, not a corner. The
   bench's stall retry could not help either, because it finds the step in a "tran 1p" line and the
   deck's line began "tran 1n". Fix: the start deck runs Gear at second order, its transient line
   starts at 1 ps, and a stall runs it once more at a 0.25 ns maximum step. On 79dde55's design it
   read 0.4977 us at ff_cold (0.4748 us with doubled wires), where trap at first order had read
   0.5107 us in the decks that ran.

Failed source stepping run through to its end
   The whole CI on 7e08a7e took 4773 s and ended in SIGNOFF FAIL. At tt the lock and still decks'
   source stepping failed, ngspice went on to its transient operating point and ran each whole
   transient (1664 CPU-s for the lock deck), and the runner then threw both runs away and ran them
   again by gmin stepping, so the loop bench at tt took 72 minutes of wall. Their start differed by
   15 uV of vctrl from the release deck's, whose source stepping passed, and the same operating
   point fails the same way with novl as it was before it took hold. At ff_cold the release deck's
   walk down spent its 12 operating points on failed steps to -40 C and stopped at -39.69 C, from
   which -40 C converged at once, so lock_corners and model_agreement had no figure there. Fix: the
   runner watches the log of each run on source stepping until its operating point is found, and
   stops a run that reports a failed source stepping and starts it again by gmin stepping at once.
   The walk allows 20 operating points, and on that deck it reached -40 C in 13.
