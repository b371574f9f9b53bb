Design review
=============

The plan was reviewed before any circuit was drawn, from the requirements and the plan alone, by
readers who had no part in it. Each worked concrete cases with numbers at the worst corner and
reported only the faults it could show. The plan was then fixed. A second reading of the fixed plan
found six more cases (R2-1 to R2-6 below). Neither reading simulated anything, so each case also
names the bench or run that must show it fixed.

The column "Carried by" names the part whose bench holds the test. Where that part is not built yet
the case also stands in ``signoff/pending``.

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
     - Model relock at every corner over 16 restart phases, vctrl droop of plus and minus 0.3 mV
       and passives at 0.85 and 1.15, worst printed. Carried by the model bench (not built).
   * - DR-2
     - The agreement row could not be measured where a lock run exceeds 30 minutes, since the
       fallback's transistor cycles start in lock with no step.
     - serious
     - The agreement gets its own transistor run at every corner: 60 reference cycles from lock
       with a 50 ps reference step.
     - The loop bench prints the CPU time of each run (built). The agreement measure and its
       known-answer tests come with the model (not built).
   * - DR-3
     - Reading the loop bandwidth as the closed-loop -3 dB figure fails the row above a 5.4 MHz
       crossover, because that figure is 1.5 to 1.9 times the crossover.
     - serious
     - The bandwidth row is the open-loop unity-gain frequency Kvco Icp R1 / (2 pi N). The model
       prints the -3 dB figure beside it.
     - Known-answer test of the bandwidth measure (5 MHz reads 4.9 to 5.1 MHz). Carried by the model
       (not built).
   * - DR-4
     - The window was checked while the preset still held vctrl inside it, so band search ended at
       band 8 at once and an unreachable request ended in cal_done.
     - blocking
     - Preset at band 8, release and close the loop, first window check 256 cycles later.
     - Logic bench cases with a target in band 3 and one outside every band, and an assertion that
       no window check happens under preset. Carried by the logic bench (not built).
   * - DR-5
     - vctrl and Cs drifted over 10 us of standby at 125 C through the preset switch's leakage and
       the floating pump node, with a 95 mV kick on wake.
     - serious
     - A guard follower drives Cs and the middles of the T-switches in standby, and the preset
       switch is at twice minimum length. The sampler and lpf carry the T-switches and the guard
       ports now.
     - Transistor hold bench at every corner and the fast-and-hot crossing. Carried by the guard
       (not built).
   * - DR-6
     - Waking, the divider left reset one edge before the PFD was enabled, so the PFD could miss a
       reference edge and slip a cycle.
     - serious
     - PFD and divider leave reset together on one ref edge, at least half a reference period
       before the first edge pair.
     - Model relock over first-edge offsets of -0.5 to +1 VCO period and a logic-bench assertion.
       Carried by standby_ctrl and the logic bench (not built).
   * - DR-7
     - The lock detector was blind to a fast VCO and kept lock through standby, and it dropped lock
       on a small rail or temperature move near the window edge.
     - serious
     - pwdet flags a pulse wider than tau (0.15 ns integer, 0.6 ns fractional). Lock is cleared on
       entering standby. The window sets a recal bit and leaves lock alone.
     - Logic bench cases (VCO 2000 ppm fast, standby with a Cs offset, lock 2 mV inside vhi followed
       by a rail step). Carried by pwdet and lock_detect (not built).
   * - DR-8
     - Phase margin fell to 46.9 deg at an 8.7 MHz crossover with slow passives, because Cs sits
       beside C2 while phis is closed.
     - serious
     - C2 is 1.5 pF, so C2 plus Cs is 2.5 pF.
     - Model bench at ss_hot in the highest-gain band at N.F = 20. Carried by the model (not built).
   * - DR-9
     - phis opened by a long open-loop delay, so at ss the sampler was still closed when the pump
       fired, and in fractional mode pulses started up to 0.4 ns early.
     - serious
     - phis opens on the rising edge of ref itself, and the PFD compares refd, ref delayed by about
       0.8 ns.
     - ``phis_gap_ps`` of the loop bench, the time from phis opening to the first pump edge in the
       settled cycles, must be positive (built). The spur bench repeats it with the div edge moved by
       plus and minus 2 VCO periods (not built).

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
     - Logic bench with the fitted slow-corner model. Carried by band_search (not built).
   * - R2-3
     - icp_cal needs vctrl preset to vlo and vhi, but the bias ladder offers only vpre, so on
       transistors both counts are equal and the pump code runs to its end.
     - serious
     - bias gains a select input that puts vlo, vhi or the middle tap on vpre, driven by the logic.
     - Block bench of all three preset levels on transistors. Carried by bias and icp_cal (the
       select is not built).
   * - R2-4
     - After a wake, 64 clean cycles (256 ns) can pass while the loop is still about 150 ppm off,
       since pwdet does not flag the small phase errors of a nearly aligned restart.
     - serious
     - lock_detect waits more than 100 clean cycles after a wake, the count set from the slowest
       settling, and the lock assertion runs with every corner's fitted model and the largest droop.
     - Logic bench at every corner's model. Carried by lock_detect (not built).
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
     - Logic bench, both orders. Carried by the sequencer and standby_ctrl (not built).
