Design review
=============

The plan was reviewed before any circuit was drawn, from the requirements and the plan alone, by
readers who had no part in it. Each worked concrete cases with numbers at the worst corner and
reported only the faults it could show. The plan was then fixed. A second reading of the fixed plan
found six more cases (R2-1 to R2-6 below). Neither reading simulated anything, so each case also
names the bench or run that must show it fixed. Later the first closed loop was reviewed from its
netlists and its sign-off run (RV-1 to RV-6), and the plan as revised after it was read once more
(RV2-1 to RV2-6). The control logic, the model and the blocks around them were then reviewed from
their netlists and one sign-off run (RV3-1 to RV3-12), the loop as CI runs it on a clean
clone (RV4-1 to RV4-12), and the redesigned regulator with its benches (RV5-1 to RV5-8).

The last column names the test or run that covers each case and the part that carries it. A case
that no running test covers yet also stands among the open items of the sign-off, and the column
says why it is still open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, carried by
   * - DR-1
     - Relock at a 3 MHz crossover took 0.41 to 0.49 us, because the ring restarted at a random
       phase after standby (first div edge off by up to 182 ps) and the wake took 100 ns.
     - serious
     - The regulator stays on in standby and a clamp stops the ring, so waking takes about 20 ns.
       PFD and divider are released together, delayed by the divider latency. icp_cal raises the
       slowest crossover to about 4.5 MHz.
     - Model relock in ``tb/relock_tb.sv`` at N = 22, 20.1 and 22.3, over 16 restart phases, vctrl
       droops of plus and minus 0.3 mV and the first-edge offsets that the model bench's release
       deck measures on transistors, with each corner's passives, worst relock_us printed. Carried
       by the model bench (built), which now reaches ff_cold through a ramped start of its standby
       deck. The relock row is still open. In runs by hand with the retimed release and a first
       period of N - 1 the worst was 0.77 us at tt (N.F = 22.3, the same for every offset, phase
       and droop, cause not found) and 0.82 us at ff_cold, against 0.4 us.
   * - DR-2
     - The agreement row could not be measured where a lock run exceeds 30 minutes, since the
       fallback's transistor cycles start in lock with no step.
     - serious
     - The agreement gets its own transistor run at every corner: 60 reference cycles from lock
       with a 50 ps reference step.
     - The loop bench's transistor pair in CI (at every corner the whole run and its partner without
       the step), which prints agreement_pct and the CPU of each run, with the measure's
       known-answer tests in ``tests/test_agreement.py``. In the sign-off run on b362245 it read
       6.349 percent at tt, 1.957 at ss_hot and 8.201 at ff_cold.
   * - DR-3
     - Reading the loop bandwidth as the closed-loop -3 dB figure fails the row above a 5.4 MHz
       crossover, because that figure is 1.5 to 1.9 times the crossover.
     - serious
     - The bandwidth row is the open-loop unity-gain frequency Kvco Icp R1 / (2 pi N). The model
       prints the -3 dB figure beside it.
     - Known-answer test of the bandwidth measure in ``tests/test_model.py`` (5 MHz reads 4.9 to
       5.1 MHz), and the model bench prints bw_mhz beside bw3db_mhz. Carried by the model (built).
   * - DR-4
     - The window was checked while the preset still held vctrl inside it, so band search ended at
       band 8 at once and an unreachable request ended in cal_done.
     - blocking
     - Preset at band 8, release and close the loop, first window check 256 cycles later.
     - An assertion in ``rtl/sequencer.sv`` that no window check happens while the preset is high,
       and cases in ``tb/ctrl_seq_tb.sv`` with a target in band 3 and one outside every band, which
       must end in cal_fail at band 15 (built). The logic bench (``benches/logic.py``) repeats both
       closed around the model, as its cases ``band3`` and ``out_of_band`` (built).
   * - DR-5
     - vctrl and Cs drifted over 10 us of standby at 125 C through the preset switch's leakage and
       the floating pump node, with a 95 mV kick on wake.
     - serious
     - A guard follower drives Cs and the middles of the T-switches in standby, and the preset
       switch is at twice minimum length. The sampler and lpf carry the T-switches and the guard
       ports now.
     - The standby bench prints drift_mv, the drift of vctrl over 10 us of standby, at every corner
       and the fast-and-hot crossing. Carried by the guard and the standby bench (built). In the
       sign-off run on 814abac the worst of nine samples read 0.00312 mV at tt, 0.00249 at ss_hot,
       0.00396 at ff_cold (each sample's operating point walked down in temperature) and 0.00519 at
       FF and 125 C.
   * - DR-6
     - Waking, the divider left reset one edge before the PFD was enabled, so the PFD could miss a
       reference edge and slip a cycle.
     - serious
     - PFD and divider leave reset together on one ref edge, at least half a reference period
       before the first edge pair.
     - An assertion in ``rtl/sequencer.sv`` that pfd_rstb never rises without the divider's reset on
       the same edge, and checks of the wake order on every edge in ``tb/ctrl_seq_tb.sv``. Carried
       by standby_ctrl and the sequencer (built). The logic bench repeats them around the model,
       whose monitor also flags a first refd or div edge met with the PFD in reset (built). The
       retimer (``spice/retime.sp``) is wired in ``pll.sp`` and releases both resets together just
       after a refd edge (the divider's 23 to 41 ps after it over the corners), a whole reference
       period before the first edge pair. The divider resets into a first period of N - 1 and the
       modulus register adds one for that period. ``retime_tb.sp`` measures the first div edge
       against the next refd edge over eight clock phases at tt, ss_hot and ff_cold, and the model
       bench's release deck (``benches/model/release.sp``) measures it with the register's N + 1
       for the relock sweep (built).
   * - DR-7
     - The lock detector was blind to a fast VCO and kept lock through standby, and it dropped lock
       on a small rail or temperature move near the window edge.
     - serious
     - pwdet flags a pulse wider than tau (0.15 ns integer, 0.9 ns fractional). Lock is cleared on
       entering standby. The window sets a recal bit and leaves lock alone.
     - ``tb/ctrl_seq_tb.sv`` keeps lock and the band with vctrl held above the window (recal set),
       keeps lock through three flagged cycles and drops it after four, and clears lock on entering
       standby. Carried by lock_detect (built). The logic bench runs the loop cases around the model
       as ``fast_open`` (VCO 2000 ppm fast), ``standby_cs_offset`` (standby with Cs 20 mV off) and
       ``rail_step`` (lock 2 mV inside vhi followed by a rail step) (built). pwdet's testbench
       (``benches/blocks/pwdet_tb.sp``) has run at tt, ss_hot, ff_cold and both crossings, and its
       lowest fractional tau (644 ps at ff_cold) is over the widest fractional lock pulse of the model
       (477 ps). The model bench measures both taus at its corner.
   * - DR-8
     - Phase margin fell to 46.9 deg at an 8.7 MHz crossover with slow passives, because Cs sits
       beside C2 while phis is closed.
     - serious
     - C2 is 1.5 pF, so C2 plus Cs is 2.5 pF.
     - The model bench prints high_gain_pm_deg, the phase margin in the highest-gain band at N = 20
       with the code picked there, at each corner that it reaches, ss_hot included. Carried by the
       model (built).
   * - DR-9
     - phis opened by a long open-loop delay, so at ss the sampler was still closed when the pump
       fired, and in fractional mode pulses started up to 0.4 ns early.
     - serious
     - phis opens on the rising edge of ref itself, and the PFD compares refd, ref delayed by about
       0.8 ns.
     - ``phis_gap_ps`` of the loop bench, the time from phis opening to the first pump edge in the
       settled cycles, must be positive (built). It was 801 ps at tt and 927 ps at ss_hot in the
       first loop, and 805 ps at tt in the first pair run of the reworked loop. The case is still
       open, because the spur bench that repeats it with the div edge moved by plus and minus 2 VCO
       periods is not built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, carried by
   * - R2-1
     - The window is a fraction of vdd while the ring follows vctrl, so the slowest band's lowest
       in-window frequency is highest at fast, 125 C and 0.735 V, a case no locked row covers. A ring
       passing at 0.665 V can miss 5.0 GHz there by about 0.4 GHz.
     - serious
     - A project row holds f_low at fast, 125 C and 0.735 V, and the bank is sized for it.
     - ``range_low_fast_hot_high_supply`` of the ring bench (built).
   * - R2-2
     - With vctrl saturated high at the slow corner, band search keeps removing capacitance faster
       than vctrl can fall, and can run the ring near 8 GHz, past the divider's 7 GHz.
     - serious
     - band_search presets vctrl to vpre at every band step and then releases it. The wait per step
       lets vctrl leave the window at the lowest Icp/C1.
     - ``tb/ctrl_seq_tb.sv`` checks on every edge that the band changes only under the preset.
       Carried by band_search (built). The logic bench runs the search around the model with
       typical values and with a ring 0.8 times as fast (``band3``), and the model bench runs the
       cold starts at N = 20, 22 and 24 around the model fitted at each corner, ss_hot included
       (built). The divider bench shows the divider outrunning band 0 at vctrl's top (RV-4).
   * - R2-3
     - icp_cal needs vctrl preset to vlo and vhi, but the bias ladder offers only vpre, so on
       transistors both counts are equal and the pump code runs to its end.
     - serious
     - bias gains a select input that puts vlo, vhi or the middle tap on vpre, driven by the logic.
     - ``bias_tb.sp`` checks every select code, and the preset bench (``benches/preset.py``) drives
       vctrl to each of the three levels through the preset driver at every corner. Carried by bias
       and icp_cal, which drives it (built).
   * - R2-4
     - After a wake, 64 clean cycles (256 ns) can pass while the loop is still about 150 ppm off,
       since pwdet does not flag the small phase errors of a nearly aligned restart.
     - serious
     - lock_detect waits more than 100 clean cycles after a wake, the count set from the slowest
       settling, and the lock assertion runs with every corner's fitted model and the largest droop.
       RV2-2 revises the count.
     - ``tb/ctrl_seq_tb.sv`` checks that lock rises after the wake count. Carried by lock_detect,
       whose count is the WAKE_COUNT register (built). The model bench runs the lock assertion in
       relock around each corner's fitted model with the droop spread (built). The case is still
       open. In the fractional cases lock rises about 0.56 us after a wake while the 64-cycle mean
       is over 100 ppm, 31 times at tt and 200 times at ff_cold in runs by hand with the retimed
       release and a first period of N - 1.
   * - R2-5
     - A band chosen at -40 C and kept while the die heats to 125 C may need more than the 60 mV of
       linear range below vlo, and the loop then loses lock in service.
     - serious
     - A ring-bench row picks the band at each temperature extreme, keeps it, moves to the other
       extreme and requires vctrl to stay in the linear range for N = 20 to 24.
     - ``band_hold_over_temperature`` of the hold bench (built), which measures both directions
       for N = 20 to 24 at every corner.
   * - R2-6
     - A start request written in standby can run band search with the loop stopped, accept band 8
       at once and set cal_done with untested codes.
     - serious
     - A start request made in standby waits for the wake. A standby request made during start-up
       or calibration waits until that ends.
     - ``tb/ctrl_seq_tb.sv`` runs both orders, a start written in standby and a standby request
       made during calibration. Carried by the sequencer and standby_ctrl (built). The logic bench
       repeats both around the model as ``start_in_standby`` and ``standby_in_calibration`` (built).

Review of the first loop
------------------------

The first closed loop was reviewed from its netlists and decks, from the lock transient and the
tuning curves of the sign-off run on 3f05b4f, and from one rerun of the ring bench at 60 C. Six
cases were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, carried by
   * - RV-1
     - The PFD's reset followed the global enable, so the loop deck enabled it at power-up. Its
       latches settled with the up side set, and the pump ran from 0.5 to 1.8 ns, before the first
       div edge and while the sampler was still closed. The charge reached vctrl directly (382.3 to
       395.8 mV within 4 ns at tt, about 5 percent in frequency), and settling ended at 134 ns at tt
       and after 462 ns at ss_hot.
     - serious
     - The PFD has its own reset (pfd_rstb), released by the logic on the same rising ref edge as
       the divider's, just as phis opens, in every deck as in the product. No deck sets an initial
       condition on a latch.
     - The loop bench prints start_kick_mv, the move of vctrl before the first div edge, and
       settle_ns in its transistor runs in CI. Carried by the PFD and the loop bench. In the
       sign-off run on b362245 (whole runs) it read 0.0148 mV and 93.88 ns at tt, 0.01051 mV and
       98.04 ns at ss_hot, and 0.01444 mV and 85.88 ns at ff_cold.
   * - RV-2
     - The level shifters ran from the global enable, so they stayed on with the ring stopped. A
       self-biased inverter on a stopped tap idles at its trip point, so the divider's first cell
       saw a mid-rail clock and the ff_cold operating point did not converge. In standby the
       shifters would also draw crowbar current and could clock the divider on wake.
     - serious
     - The shifters have their own enable (lsen), which follows the ring's run state and rises two
       cycles after the ring restarts.
     - The loop bench's ff_cold operating point, solved with no .ic on a latch and no rshunt, which
       the bench's cost probe needs at every corner in CI. Carried by the loop bench.
       ``tb/ctrl_seq_tb.sv`` checks on every edge that lsen is low while stop is high (built). With
       the shifters on lsen and holders on the nodes that floated in reset (first divider cell,
       shifters, PFD, retimer), the whole loop deck's operating point converges by source stepping
       at tt and ss_hot, and at ff_cold only by the walk down in temperature from 25 C that RV3-3
       describes.
   * - RV-3
     - The loop deck set rshunt=1e10, 10 GOhm from every node to ground. It leaks 38 pA from vctrl,
       2.1 mV over 10 us of standby on about 182 pF, seven times the 0.3 mV hold budget, so any
       hold, droop or relock figure taken with it is wrong.
     - serious
     - No deck uses rshunt. The defined states of RV-1 and RV-2 give the operating point instead.
     - No deck uses rshunt, which a loop bench test checks, and the standby bench measures the hold
       without it (built). The ff_cold operating point that must do without it is RV-2's; the loop
       and standby decks reach it by the walk down in temperature (RV3-3).
   * - RV-4
     - Band 0 reaches 9.3 GHz at vhi at tt and about 10 GHz at 0.735 V, more with vctrl above the
       window, but the first divider cell was sized for 7 GHz. An overshoot of vctrl in a fast band
       (at start-up, a band step or a new N) makes the divider drop edges. The PFD then pumps up,
       vctrl rises further and the loop latches at its top.
     - serious
     - The first cell outruns the fastest frequency that any selectable band reaches with vctrl at
       the pump's compliance limit, or the selectable bands and vctrl's top are bounded below the
       divider's measured limit.
     - The divider bench prints div_margin_ghz at every corner, the divider's highest exact
       frequency less the fastest band's frequency with vctrl at its top, which must be positive.
       Carried by the divider bench (built). With the divider's new reset state the divider counts
       at the top of the 23 GHz grid at every corner, and the least margin is at least 6.79 GHz, at
       ff_cold.
   * - RV-5
     - The pump's sources run in weak inversion. With 15 mV offsets (8 seeds, tt) Icp spreads from
       30 to 70 uA and the up/down mismatch from -59 to +26 percent. The crossover spreads by the
       same plus or minus 40 percent on top of the corners, which icp_cal cannot see because it
       measures Kvco and not Icp. The mismatch also sets about 16 ps of static phase offset and
       folds the modulator's noise.
     - serious
     - Degenerate the sources with resistors and raise their overdrive, or build each source from
       unit devices as it would be laid out. The PMOS cascode stays if the headroom at ss and
       0.665 V allows it.
     - A pump bench over 8 fixed seeds at every corner, printing the Icp spread and the mismatch as
       rows of the project. The case is still open, because that bench is not built. The pump is
       unchanged, with 27 percent rms mismatch at tt (eight seeds of cp alone) against a 3 percent
       aim.
   * - RV-6
     - The whole transistor lock took 3632 s of CPU at tt (696 s for a simulated 100 ns), and CI
       took 66 minutes on 8 cores with three such runs. With the model, spur, supply and agreement
       runs at every corner and their doubled-wire repeats, CI on a two-core machine would pass its
       two-hour limit.
     - serious
     - Lock runs whose length follows the settling, and CI printing its total CPU. The two-run form
       that first stood in at corners over 30 CPU-minutes is gone (RV4-1): the whole run and its
       partner at every corner, every time.
     - The loop bench's whole runs in CI, and the wall time and total CPU that CI prints: on b362245
       2625 s and 242 CPU-minutes on 8 cores, with a whole run at every corner (ci_time holds the
       plan for slower machines).

The same review noted, without a failing case, that the regulator passes 0.30 mV of a 10 mV, 50 MHz
rail sine at tt against the 0.25 mV budget and that the PFD reset pulse reaches 72 ps at ss_hot with
doubled wires against a 60 ps aim. The supply row will judge the first, and the second stands among
the open items of the sign-off.

Review of the revised plan
--------------------------

The plan as revised after the first loop was read again from the requirements and the plan alone,
with the first loop's measured values (Kvco 30.9 GHz/V, R1 680 Ohm, C1 180 pF, 134 ns settling at
tt and 7 CPU-s per simulated nanosecond). Five cases were shown, and a sixth (RV2-6) came from
checking one of the reader's suspicions against the bias netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, carried by
   * - RV2-1
     - icp_cal holds the PFD in reset while it counts div cycles, but RV-1 had put the PFD on the
       divider's reset, so the divider stopped too. Both counts read 0, and the code either clamps
       to 80 uA (a 12.2 MHz crossover) or every request ends in cal_fail.
     - blocking
     - The PFD has its own reset input from the logic. It is released on the same ref edge as the
       divider's in start-up and wake (DR-6), and held alone while icp_cal counts.
     - An assertion in ``rtl/icp_cal.sv`` that both counts are nonzero and inside 438 to 2410 at
       1024 cycles, and ``tb/ctrl_seq_tb.sv`` running the calibration with the PFD held and the
       divider counting. Carried by icp_cal and the sequencer (built). The logic bench
       (``benches/logic.py``) repeats it closed around the model, whose monitor also flags a
       calibration preset that sees no div edge (built).
   * - RV2-2
     - A fixed wake count of more than 100 clean cycles raises lock no earlier than 424 ns after the
       wake, after the 0.4 us relock, although the worst integer case is within 100 ppm at about
       360 ns. A 172 ps first up pulse at ss_hot with doubled wires (half a VCO period plus the
       72 ps reset pulse) also restarts the count.
     - serious
     - The wake count is set from the model's worst settling to 100 ppm over corners and droop, so
       that lock rises after it and close to it. WAKE_COUNT resets to 130, raised from 90 after the
       model with the divider released straight on a ref edge settled at 0.52 us at tt while lock
       rose at 0.42 us.
     - The model bench prints lock_rise_us beside the relock time and counts lock_before_settled,
       the runs in which lock rises before 100 ppm. Carried by the model bench (built). In the sign-off
       run on e241478 lock_before_settled is 0 at ss_hot and 20 at tt, all in the fractional case at
       N.F = 22.3, so the case is still open there. With the retimed release the model still raises
       lock early in the fractional cases at tt and ff_cold (R2-4).
   * - RV2-3
     - In fractional lock the div edges sit at refd plus the modulator's accumulated phase, up to
       about 2 VCO periods. A wake that puts the first edge at refd while the modulator continues
       from its held state makes a phase step of up to 400 ps at 5 GHz (about 11000 ppm), and relock
       takes 397 to 444 ns at a 4.5 MHz crossover. DR-1's sweep over the ring's restart phase never
       finds it.
     - serious
     - The modulator is held in reset through standby and restarts from its reset state with the
       divider, so the first edges carry no accumulated phase. In the logic the modulator's reset is
       the divider's.
     - Model relock in ``tb/relock_tb.sv`` at N.F = 20.1 and 22.3 as well as N = 22. Carried by
       the model bench (built).
   * - RV2-4
     - The agreement's transistor run started in lock from a lock point found by fitted open-loop
       runs. A start 0.1 mV off (560 ppm) adds a hidden frequency step whose transient (11.8 ps
       peak) makes a perfect model read 46 percent against a 50 ps step. A 20-cycle window also
       misses the integral path, so a model with C1 doubled reads only 10.6 percent.
     - serious
     - The transistor step response is the difference of two runs from the same start, one with the
       step and one without, and the model starts from the same state. The window is long enough
       that a model with C1 doubled reads over 20 percent.
     - The loop bench's paired step runs and agreement_pct, with known-answer tests of the measure
       (identical responses read 0 percent, twice the response 100 percent, C1 doubled over 20
       percent at every corner's values, and a missing cycle fails). Carried by the loop bench's
       transistor pair in CI (cycles 5 to 28 compared, RV3-9) and the measure's tests in
       ``tests/test_agreement.py``. On b362245 the pair read 6.349 percent at tt, 1.957 at ss_hot
       and 8.201 at ff_cold.
   * - RV2-5
     - At 7 CPU-s per nanosecond, 150 CPU-minutes buy about 1290 ns of the whole deck. A whole tt
       run of about 294 ns is already over the 30-minute rule, and paired step runs at three corners
       add about 480 ns, before the model, ring, spur, supply, hold and fault runs.
     - serious
     - The loop rows have no doubled-wire repeats, so no loop run is paid twice, and a run lasts the
       settling that the model predicts plus 40 counted cycles. The two-run form that first stood in
       at corners over 30 CPU-minutes is gone (RV4-1): CI runs the whole run at every corner.
     - The CPU that the loop bench prints for each run, and the total CPU that CI prints. Carried by
       the loop bench and CI. On b362245 the whole runs took 2028, 1958 and 1981 CPU-s at tt, ss_hot
       and ff_cold, and CI 242 CPU-minutes.
   * - RV2-6
     - vpre was a bare tap of the 700 kOhm bias ladder, about 174 kOhm Thevenin. Presetting C1 and
       C2 (181.5 pF) through it has a time constant of about 31 us, so each preset would need some
       100 us to settle within 1 mV, and counts taken sooner read a moving vctrl. The first loop
       never showed it because its deck set vctrl by an initial condition.
     - serious
     - A preset buffer (the guard's amplifier with an input select) drives vctrl through the preset
       switch from the selected tap and settles within the sequencer's 512-cycle wait.
     - The preset bench prints preset_err_mv, the distance of vctrl from each preset level at the
       end of the wait, at every corner. Carried by the guard and the preset bench (built). The
       worst is 0.424 mV, at ss_hot.

Two suspicions were not shown. The 256-cycle band wait may be short for C1 at 1.15 times its value
with the lowest pump code (about 207 to 259 cycles to leave the window), and a 5 mV guard offset at
125 C may still let 0.9 mV of drift through in 10 us. The wait and the guard are sized from their
benches. Over eight mismatch seeds the standby bench has since measured at most 0.019 mV of drift in
10 us, at ff_cold and 125 C, although the guard's larger offset leaves Cs 8 to 10 mV from vctrl
(weymark-pll datasheet, Open items). Both figures were measured before the guard's units became
m-unit devices.

Review of the control logic and the model
-----------------------------------------

The logic, the model and the new blocks were reviewed from their netlists, RTL and benches and from
one whole sign-off run, with the loop deck's operating point and first 6 ns rerun with and without
the window. Six cases were shown, five more came from a reading of the plan as revised for them, and
one from runs of the model around the logic. The cases below are the ones the loop bench and the
decks carry. RV3-4, RV3-6, RV3-7, RV3-10 and RV3-12 belong to the lock flag and the host's view of
lock and recal, and are built with that work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, carried by
   * - RV3-1
     - No transistor loop ran in CI. The loop bench stopped after its cost probe and band search at
       every corner, so lock_typical, lock_corners, power and model_agreement had no figure, and no
       run showed that the present netlist locks. A whole run was 539 ns at about 16 CPU-s a
       simulated ns.
     - blocking
     - The loop runs are back in CI: at every corner a whole transistor run with the 50 ps step,
       beside a run without it (the two-run form that first stood in is gone, RV4-1). A run lasts
       the settling that the model predicts for its start, plus 40 counted cycles, and no cost probe
       runs.
     - The loop bench in CI's sign-off run. On b362245, whole runs: lock_ppm 47.36 at tt, 38.4 at
       ss_hot and 85.08 at ff_cold, agreement 6.349, 1.957 and 8.201 percent, 0.8943 mW at tt.
   * - RV3-2
     - The window was 511 of the loop deck's 1106 transistors, 96 unit instances a side in each
       comparator's first stage, and every whole-loop deck paid for them.
     - serious
     - Each matched group of units on the same nodes is one instance with m = K and a threshold draw
       of sigma over the square root of K. The loop bench prints the CPU of each run and of a
       simulated ns.
     - The loop bench's CPU figures (9.4 CPU-s a simulated ns in the whole run at tt in the
       sign-off run on 814abac, with the rest of CI beside it) and window_tb by hand (worst offset
       over eight seeds 5.14 mV over five corners and crossings, against 10 mV). The whole loop and
       standby decks, which lost their -40 C operating points with the m-instances, reach them by
       the walk down in temperature (RV3-3).
   * - RV3-3
     - Operating points that rest on leakage. The whole loop deck reached its operating point only
       by dynamic gmin stepping (about 15,000 Newton iterations), and some standby and window seeds
       had none at -40 C.
     - serious
     - The loop decks take source stepping alone (about 5000 iterations at tt, the same solution
       within 32 uV). Three parks hold the bias block's NOR stacks. The fixtures drive the logic's
       lines through 200 Ohm, which cut the gmin route's iterations from 42,700 to 17,400. Below
       0 C every loop and standby deck walks its operating point down in temperature from 25 C (40 C
       where 25 C has none) in 15 C steps, each from the last one's operating point as a nodeset,
       and its own run repeats the last step (``weymark/oppoint.py``).
     - The loop bench prints each deck's walk and the CPU of its operating point (the release
       deck's walk took 26 CPU-s at ff_cold on 814abac), and the standby bench ran all nine samples
       at ff_cold on its first way. Closed by the walk: each step's operating point is the same
       deck's own converged solution at a warmer temperature, so every node's level is a solution
       of the free circuit and nothing comes from another circuit or seed. The standby bench's
       retry from the nominal's solution for a mismatch seed from 0 C up is another circuit's
       solution and stays open as standby_retry.
   * - RV3-5
     - The loop bench locked in a band and code of its own choosing (the band nearest mid-window),
       not those that the logic picks near the window's edge.
     - moderate
     - The bench finds the band in which the band search's walk from band 8 ends, by bisection on
       the oscillator at vlo and vhi with the bands checked to run in order, and takes icp_cal's code from the counts at vlo and vhi with the parameters read from
       ``rtl/icp_cal.sv``.
     - The loop bench prints the band, the code, the frequencies at vlo and vhi and the counts.
       tests/test_loopbench.py checks the search and the code against known answers, and the
       search against a walk band by band over 300 drawn banks.
   * - RV3-8
     - A whole run that starts aligned and on frequency shows the loop holding lock, not settling
       from a phase error, and a phase error added to it breaks its use as the pair's run without
       the step.
     - serious
     - At tt the whole run is the pair's step run, so the 50 ps step at the first edge pair is its
       phase error. A short release run of the whole deck measures where the first div edge lands
       and the ring's own frequency. The bench moves vctrl onto the target, restarts the ring later
       for an early edge, and moves the reference's edges from the first pair on later for a late
       one, so that the first div edge meets its refd edge.
     - The loop bench prints start_error_ps and settle_ns: -1.91 ps and 93.88 ns at tt, -4.919 ps
       and 98.04 ns at ss_hot, -3.077 ps and 85.88 ns at ff_cold (whole runs) in the sign-off run on
       b362245, against a tenth of a VCO period (18 ps). tests/test_loopbench.py checks both moves
       with known answers.
   * - RV3-9
     - From cycle 2 a model with C1 doubled read only 16.4 percent at ss_hot's values, so a model
       with its integral path off by two could pass the agreement row.
     - serious
     - The agreement's window runs from cycle 5 to cycle 28.
     - tests/test_agreement.py checks C1 doubled over 20 percent at tt, ss_hot and ff_cold values,
       and the loop bench prints c1_doubled_pct at its own corner's measured values and stops if it
       is not over 20 percent.
   * - RV3-11
     - CI took 156 CPU-minutes with no loop run, and the loop runs alone would take it to 250 to 280.
     - serious
     - The window's m-instances and the cheaper operating points first. The model bench takes the
       hold over standby from its budget, which the standby bench holds, instead of running its own
       copy of the standby deck. The overrun stands in signoff/pending as ci_time.
     - .ci/run prints its wall time and total CPU (2625 s and 242 CPU-minutes on b362245, 8 cores);
       the loop bench prints each run's CPU. The plan for slower machines stands as ci_time.

Review of the loop in CI
------------------------

The loop was then reviewed as CI runs it, on a clean clone with an empty HOME on an 8-core machine,
from the loop bench's decks and waveforms at every corner, the regulator alone and the ring fixture.
That CI run ended in SIGNOFF FAIL at ff_cold. Twelve cases were shown (RV4-1 to RV4-12). The loop
bench and its fixtures carry RV4-1, RV4-2 and the bench parts of RV4-5 and RV4-6. The regulator's
redesign with its reg and supply benches carries RV4-3, RV4-4, RV4-9 to RV4-12 and the circuit
parts of RV4-5 and RV4-6, the spur bench RV4-7, and the host's view of lock and recal RV4-8, so
these stand among the open items of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, carried by
   * - RV4-1
     - The loop bench took the whole run or the two-run form from a CPU reading of its own release
       run. A machine at 4.3 to 5.0 CPU-s a simulated ns took the whole run everywhere and failed
       at ff_cold (105.1 ppm), and one at about 11 took the two-run form and passed (55.04 ppm).
     - blocking
     - The whole transistor run and its partner without the step at every corner, every time. The
       settling run and its behavioural stand-ins are removed, and no bench reads a time to choose
       what it runs.
     - CI's sign-off run: lock_typical, lock_corners, power and model_agreement from whole runs at
       tt, ss_hot and ff_cold. On b362245: lock_ppm 47.36, 38.4 and 85.08, agreement 6.349, 1.957
       and 8.201 percent, power 0.8943, 0.688 and 0.9072 mW.
   * - RV4-2
     - ff_cold's whole run wandered from 3 to 105 ppm over its counted cycles, following vctrl,
       while refd's period varied by up to 0.29 ps from cycle to cycle. With trap at 3 ps in every
       deck it read 128.3 ppm, with two humps of about 100 ppm in the counted cycles.
     - serious
     - Every deck of the chain integrates with trap at a 1.5 ps maximum step, fixed in the bench.
       Trap at 3 ps holds refd too but stalled at tt, and gear at 1.5 ps, used for a time, holds it
       at the same cost (Design failures, Trap stalls in the loop decks). A stall restarts both runs
       of a pair together. The humps are the step's error on the pump's switching edges, not the
       pump, which at 1 ps gives the same charge every cycle (Design failures, Lock humps at
       ff_cold), so the pump is unchanged; what remains at ff_cold stands as pump_edge_step.
     - The loop bench prints refd's period spread over the counted cycles and the step that the runs
       ended at: on b362245 a spread of 0.001678, 0.0002155 and 0.001115 ps at tt, ss_hot and
       ff_cold, at 1.5 ps. ``make pump-step`` reads the pump's net charge per cycle at ff_cold
       against the step: a spread over 20 cycles of 39.5 aC at trap 3 ps, 5.4 at trap 1.5 ps and
       0.27 at trap 1 ps.
   * - RV4-3
     - The regulator's noise referred to vctrl is 22.4 nV/rtHz from 1 to 100 MHz at tt, about 9.2 ps
       through the loop at N = 22 against its 1.0 ps share.
     - blocking
     - The regulator's redesign: a low-ohmic divider (100 over 333 Ohm), a 1.5 mA-a-side pair at six
       times minimum length with a mirror load, and a filtered tail bias (Design failures, First
       regulator against the jitter and supply budgets).
     - Bench reg in CI's sign-off run on bc2aa50: 1.64, 2.184 and 1.257 nV/rtHz
       at 10 MHz, reg_jitter_ps 0.8464 at tt (row, at most 1.0), 0.9948 at ss_hot and 1.055 at
       ff_cold (printed), all estimates.
   * - RV4-4
     - A 10 mV, 50 MHz rail sine gives 26.7, 40.5 and 14.7 ps peak to peak of time-interval error
       at tt, ss_hot and ff_cold, open loop, with the bias block.
     - blocking
     - Loop gain at 50 MHz from the mirror-loaded pair, a pass device in weak inversion with low gds
       at ss_hot's headroom, the pass gate held on the rail, and the ring's NMOS enables taken off the
       rail (Design failures, Ring enables on the rail).
     - Bench supply in CI's sign-off run on bc2aa50: supply_jitter 2.758, 4.276 and 1.673 ps
       peak to peak at tt, ss_hot and ff_cold (3.031, 4.72 and 1.856 with doubled wires),
       against 12.
   * - RV4-5
     - vreg is 549.7 mV with the ring stopped and 515.0 mV running at ss_hot, so a restart starts the
       ring 11 percent fast. The release run's 5 to 12.5 ns window read 422 ppm where the ring at the
       first pair was near 170, and the run without the step started 253 ppm slow against a stated
       51 ppm.
     - serious
     - In the bench: the release run reads the ring over the reference period that ends at the first
       div edge, once vreg has settled. In the circuit: the divider's 1.2 mA standing load and the
       regulator's loop gain hold vreg within a few mV between stopped and running, and the band
       bank's off switch nodes are held at vreg so that the ring itself restarts at its running
       frequency (Design failures, Ring restart from the bank).
     - Bench reg in CI's sign-off run on bc2aa50: restart_ppm 4.726, 4.609 and 32.93 at tt, ss_hot
       and ff_cold, against 100. The loop bench's still_first_error_ppm against start_uncertainty_ppm:
       -9.795, 0.6086 and -16.41 against 48.81, 33.12 and 41.58.
   * - RV4-6
     - The ring fixture fed the regulator an ideal 10 uA where the IP has the bias block, so the range
       rows and the model's ring saw a ring about 5 percent faster at ss_hot, and the model picked
       band 3 there where the loop takes band 2.
     - serious
     - Every fixture takes the IP's own bias block. The regulator's output still follows its tail
       current, by 12 mV between a 6 uA and a 10 uA reference at ss_hot, so this stays open.
     - The ring bench's range rows and the model bench in CI, with the bias block (range_high 6.422
       GHz at ss_hot on b362245, band 2 and code 4 in the model at ss_hot).
   * - RV4-7
     - The spur bench as planned costs about 400 CPU-minutes in CI.
     - serious
     - Open: a spur deck without the ring, with the static offset computed from each seed's currents.
     - Open: bench spur does not exist yet.
   * - RV4-8
     - The search's first band inside the window puts every corner's lock point within 2 to 6 mV
       of an edge.
     - moderate
     - Open: the search reads the next band on and keeps the one nearer the window's middle, or the
       watch gets hysteresis.
     - Open: with the host's view of lock and recal.
   * - RV4-9
     - Rail rejection from decap alone would put the vctrl-to-vreg pole at 6.7 MHz or below, about
       38 deg of phase margin at ss_hot.
     - serious
     - The rejection comes from the pass device's low gds and loop gain at 50 MHz, with 80 pF on vreg.
     - Bench reg in CI's sign-off run on bc2aa50: reg_pole_mhz 980.5, 286.5 and 825.7 at
       tt, ss_hot and ff_cold (fitted: 1, 1 and 0, where 0 is the lowest pole that
       settles as fast, given when the response is too fast to fit from ring-period means).
   * - RV4-10
     - Fixed read windows 2 to 7 ns after a vctrl change read a true 25 MHz regulator pole as
       129 MHz, and a slower regulator would fail range_high falsely.
     - serious
     - Each read of the ring bench, the model bench, the hold bench and the loop bench's sweeps, gain
       and release run starts once vreg has settled to a set fraction of its final value, taken from
       its own waveform. The pole is fitted over at least five time constants, or, for a response too
       fast for ring-period means, bounded from below by its settling.
     - tests/test_settle.py: poles of 25, 40, 100 and 150 MHz read within 2 percent (the old read gives
       128 to 174 MHz), and a span under five time constants fails; the ring, model, hold and loop
       bench tests each have a slow-vreg case that the fixed window would have read.
   * - RV4-11
     - The supply measure against the nominal 5.5 GHz reads a carrier 654 ppm off as 8.3 ps of
       supply jitter.
     - serious
     - The time-interval error against the run's own mean period with a fitted line removed, over
       whole modulation periods after vreg has settled.
     - tests/test_supply.py: a known sine, twice its amplitude, the carrier 650 ppm off with a
       decaying start, and garbled inputs.
   * - RV4-12
     - A 1.0 ps regulator share at every corner needs about 1.5 nV/rtHz at ff_cold's 42 GHz/V.
     - moderate
     - The share is held at tt and printed at the other corners.
     - Bench reg: the reg_jitter row at tt, reg_jitter_ps printed at ss_hot and ff_cold (see RV4-3).

Review of the regulator
-----------------------

The redesigned regulator was reviewed with its reg and supply benches, on a clean clone run as CI
runs it, from the regulator's loop gain, noise and start, the ring fixture with a rail sine, and the
loop bench's run without the step with the same sine on the IP's supply. The regulator's own loop
showed no fault (57 to 86 deg of phase margin over corners and loads). Eight cases were shown. The
start, the supply bench's vctrl, the bench time-outs and the output's first and last pulses are
covered here. The spur bench carries RV5-3 to RV5-5 and the jitter budget RV5-6, so those stand
among the open items of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, carried by
   * - RV5-1
     - The regulator's tail filter (50 kOhm and 40 pF) started empty, because the bias block parks
       every mirror while en is low. vreg was 0 at 2.2 us and 96, 269 and 25 mV low at 3.1 us after
       en rose (tt, ss_hot and ff_cold), so the band search's first read at a cold start could go
       the wrong way. The model's regulator follows vctrl at once, so no logic bench case saw it.
     - serious
     - The filter is 400 kOhm and 10 pF, and a switch timed from en shorts its resistor for about
       1 us after en rises, so the reference charges the capacitor directly (Design failures,
       Regulator slow to start from en).
     - Bench reg's start deck, from en low with the bias block off, the running ring's equivalent
       load and vctrl at the middle tap, with the reg_start rows at every corner and with doubled
       wires (at most 2.0 us). In the whole CI on 4601c50 (schematic) it read reg_start_us 0.785,
       1.153 and 0.4977 us at tt, ss_hot and ff_cold (0.7779, 1.152 and 0.4748 with doubled wires),
       and reg_jitter_ps 0.8504 at tt (0.8432).
       tests/test_regulator.py and tests/test_settle.py for the measure.
   * - RV5-2
     - The supply and reg fixtures forced vctrl with an ideal source, so every path from the rail into
       vctrl was left out. The whole IP in closed loop read 5.38, 5.93 and 5.97 ps at tt, ss_hot and
       ff_cold, with 82 to 87 uV on vctrl, against the bench's 2.76, 4.28 and 1.67 ps.
     - serious
     - Bench supply keeps the pump between its pulses, the sampler and its clock from a 250 MHz
       reference, the filter, the guard with its preset driver and the window in their locked state
       on a rail path of their own, with vctrl held at the lock point through 1 MOhm, and prints
       vctrl's 50 MHz part beside vreg's. No block was changed, because supply_jitter holds with
       them (Design failures, vctrl forced in the supply bench).
     - Bench supply with the supply_jitter rows at every corner and with doubled wires. Without the
       clock gate (signoff sim on ff64bd4, schematic) it read 5.883, 6.814 and 6.155 ps at tt, ss_hot
       and ff_cold (6.087 at tt with doubled wires) against 12, with 76.21, 73.36 and 74.43 uV on
       vctrl, and with the gate 6.236 ps and 76.2 uV at tt (7a3e547). In the whole CI on 4601c50 it
       read 6.244, 7.213 and 6.405 ps (6.582, 7.758 and 6.588 with doubled wires), with 76.09, 73.27
       and 74.29 uV on vctrl and 0.137, 0.200 and 0.113 mV on vreg.
       The loop bench's closed-loop check (``make supply-closed``, outside CI, on the design before
       the clock gate and the regulator's start-up switch) read 5.375 ps with 87.38 uV on vctrl at
       tt and 5.972 ps with 83.5 uV at ff_cold, against 5.883 and 6.155 ps from the bench on the same
       design. It was not run at ss_hot.
   * - RV5-3
     - A spur bench with the regulator and bias block costs 83 CPU-s of operating point and 2.9 CPU-s
       a simulated ns, 320 to 360 CPU-minutes for CI in all as planned.
     - blocking
     - Open: no search, each sample's offset from its own pump currents, the samples side by side in
       one deck.
     - Open: bench spur does not exist yet.
   * - RV5-4
     - The bias block alone spreads the pump's current by 12.2 percent rms at tt, which icp_cal does
       not see, and the pump built from its present fins as units would still read about 22 percent
       up/down mismatch at ff_cold code 0.
     - serious
     - Open: the bias block's pair, reference and output mirrors and the pump's sources as m-unit
       groups sized at ff_cold code 0.
     - Open: bench pump does not exist yet.
   * - RV5-5
     - Every sampler dummy on the wrong phase reads -45.9 dBc at tt, inside the spur row, so that
       slip would be caught by nothing.
     - serious
     - Open: a sampler slip that moves about 1 fC onto vctrl at a phis edge.
     - Open: the sampler fault needs the spur bench.
   * - RV5-6
     - R1 gives 1.69 ps of integer jitter at tt against its 1.2 ps line, and the sampler's kT/C and
       refd's edge are not in the planned budget.
     - margin
     - Open: the budget takes these lines.
     - Open: the jitter budget does not exist yet.
   * - RV5-7
     - A bench's minutes is wall time. The hold bench took 17 min 53 s of wall against its 20-minute
       time-out alone on a lightly loaded machine, and with other work beside CI it ran out and the
       sign-off failed with no figure for band_hold_over_temperature.
     - serious
     - Each extreme's bands in the hold bench go into two decks that run side by side, and every
       bench's time-out is at least twice its wall in the full CI run (Design failures, Hold bench
       near its time-out).
     - CI prints each bench run's wall and CPU beside its time-out (benches/times.py, with
       tests/test_times.py). The hold bench took 7.3 minutes of wall at tt with other simulations on
       the machine (17.2 before). In the whole CI on 3e7a9c1, stopped after 61 minutes, the longest
       runs were the supply bench at ss_hot (49 minutes) and the model bench at ff_cold (over 59),
       so their time-outs are now 120 minutes. That run did not reach the other benches. The CI run
       on 1c5504e did not finish within CI's two hours; the ring, hold, model and supply benches
       then lost their waits past vreg's settling, the band search's end is found by bisection and
       the longest benches start first (Design failures, CI past its two hours). The whole CI on
       4601c50, on a fresh clone with an empty HOME, ended in SIGNOFF OPEN in 3276 s of wall and 422
       CPU-minutes. Its longest runs were the loop bench at ff_cold (46.1 minutes against 170), the
       supply bench at ss_hot with doubled wires (28.8 against 120) and the ring bench with doubled
       wires at ff_cold (13.7 against 90), and every bench's time-out is over twice its longest run.
       CI on a slower machine stands as ci_time.
   * - RV5-8
     - The output's first pulse after the level shifters are enabled is a runt at every corner (at
       tt a 55 ps high and a 42 ps low pulse where the half period is 91 ps), and at a standby entry
       the last pulse is cut short (46.2 ps at tt, 12.8 ps at ff_cold) and followed by a partial
       pulse to 0.22 to 0.25 V.
     - serious
     - A clock gate (``clkgate``) between the output shifter and the buffer. It opens after an RC
       delay that covers the shifter's settling and changes only while the clock is low, and it
       holds the output shifter on and the ring running until it has closed (Design failures, Runt
       pulses at the output's start and stop).
     - Bench clock with the clock_pulse row (at least 40 percent) and the clock_stopped row (at most
       10 percent of vdd) at every corner, over six phases of the ring at a wake and an entry.
       With signoff sim on 7a3e547 (schematic) min_pulse_pct read 49.66, 49.84 and 49.47 percent at
       tt, ss_hot and ff_cold, and stopped_excursion_pct 0.71, 0.52 and 0.86, the same in the whole
       CI on 4601c50. The same bench with a
       plain buffer in place of the gate read 18.2 percent at tt. tests/test_clock.py for the measure.

Standby on the built design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - SB-1
     - In standby novl kept closing the sampler every cycle, integrating the guard follower's offset
       into vctrl (about 1.4 times it a microsecond).
     - serious (relock)
     - hold gates novl's sample gate.
     - Bench standby: standby_phis_closures and standby_drift.
