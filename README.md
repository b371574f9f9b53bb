# weymark-pll

weymark-pll is a fractional-N clock synthesizer IP for the core clock of a many-core accelerator.
It makes 5.0 to 6.0 GHz from a 250 MHz reference on ASAP7 FinFETs at 0.7 V, with N.F from 20 to
24 set by a third-order MASH 1-1-1 modulator. It is a pre-layout design on the kit's predictive
models.

The loop is a type-II charge-pump PLL around a regulated ring. The reference and the divided
clock meet in a tri-state PFD, and the pump charges a 1 pF sampling capacitor Cs. Only after the
pump pulses are over does a complementary T-switch with dummies share Cs with the passive filter
(R1 to C1, and C2), so the pump's ripple never reaches the oscillator directly. The filter voltage
vctrl sets the output of a PMOS-pass regulator, which supplies a three-stage inverter ring with a
4-bit capacitor bank. The ring's taps reach the 0.7 V domain through AC-coupled level shifters, one
into a divider of four 2/3 cells (16 to 31) and one into the output buffer.

```
ref ─► novl ─┬─ refd ─► pfd ─ up/dn ─► cp ─► Cs ─[sampler]─► vctrl ─► reg ─► vreg ─► ring + bank ─┬─► lshift ─► outbuf ─► clk_out
             └─ phis ──────────────────────────────┘   (R1, C1, C2)                                └─► lshift ─► div ─┐
                        ▲                                                                                              │
                        └─────────────────────── div ◄─ P[3:0] ◄─ mash111 (clocked by div) ◄──────────────────────────┘
```

## Results

<!-- results begin -->
Figures from `signoff run signoff/weymark.toml` on commit 50cd263, 2026-12-24, verdict OPEN. Each row's text says where its figure comes from: rows marked transistors come from transistor-level simulation of the hand-written netlists, rows marked model from the model fitted at the same corner, and no figure comes from an extracted layout.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Lowest frequency reached inside the band-search window (transistors) | at most 5 | 3.7021 | GHz | ff_cold | met on the schematic |
| Highest frequency reached inside the band-search window, regulator dropout included (transistors) | at least 6 | 6.5491 | GHz | ss_hot | met on the schematic |
| Least overlap of neighbouring bands inside the window, in percent of a band's span (transistors) | at least 0 | 82.65 | % | ss_hot | met on the schematic |
| Phase margin (model) | at least 50 | 64.65 | deg | ff_cold | met on the schematic |
| Loop bandwidth, the open-loop unity-gain frequency (model) | at least 3, at most 9 | 5.286 | MHz | ff_cold | met on the schematic |
| Relock to within 100 ppm after 10 us of standby (model) | at most 0.4 | 0.3287 | us | tt | met on the schematic |
| Integrated jitter, 10 kHz to 125 MHz, N = 22 (model estimate) | at most 4 |  | ps |  | not measured |
| Integrated jitter, 10 kHz to 125 MHz, N.F = 22.3 (model estimate) | at most 20 |  | ps |  | not measured |
| Fractional jitter, stretch goal (model estimate) | at most 12 |  | ps |  | not measured (stretch) |
| Reference spur at N = 22, pump mismatch, no trim (transistors, pump-and-sampler bench) | at most -33 |  | dBc |  | not measured |
| Reference spur, stretch goal (transistors) | at most -35 |  | dBc |  | not measured (stretch) |
| Peak-to-peak jitter from a 50 MHz, 10 mV sine on the rail (transistors, loop rejection from the model) | at most 12 | 7.213 | ps | ss_hot | met on the schematic |
| Worst per-cycle frequency error over the last 40 reference cycles, N = 22 (transistors) | at most 100 | 43.6 | ppm | tt | met on the schematic |
| The same at every corner (transistors) | at most 100 | 89.37 | ppm | ff_cold | met on the schematic |
| Power at N = 22 (transistors, loop run) | at most 20 | 3.421 | mW | tt | met on the schematic |
| Model against transistors on the response to a phase step | at most 20 | 6.459 | % | tt | met on the schematic |
| Area estimate from device sizes, reported and never binding | no limit | 28690 | um2 | tt | measured on the schematic (stretch) |
| Failed checks and assertions of the logic bench closed around the model | at most 0 | 0 |  | tt | met |
| A request outside every band ends in a flagged calibration failure (1 if it did) | at least 1 | 1 |  | tt | met |
| Outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | met |
| Worst setup slack over the slow and fast corners, 5% derate (routed logic) | at least 0 |  | ns |  | not measured |
| Worst hold slack over the slow and fast corners, 5% derate (routed logic) | at least 0 |  | ns |  | not measured |
| Routing and antenna violations left in the routed logic | at most 0 |  |  |  | not measured |
| range_high at the slow process and -40 C (transistors) | at least 6 | 6.6636 | GHz | ss_hot temp=-40 | met on the schematic |
| range_low at the fast process, 125 C and 0.665 V (transistors) | at most 5 | 3.3546 | GHz | ff_cold temp=125 vdd=0.665 | met on the schematic |
| range_low with wire loads doubled | at most 5 | 3.6904 | GHz | ff_cold cwire=3e-16 | met on the schematic |
| range_high with wire loads doubled | at least 6 | 6.4056 | GHz | ss_hot cwire=3e-16 | met on the schematic |
| band_overlap with wire loads doubled | at least 0 | 83.65 | % | ss_hot cwire=3e-16 | met on the schematic |
| phase_margin with wire loads doubled (model) | at least 50 | 64.53 | deg | ff_cold cwire=3e-16 | met on the schematic |
| loop_bandwidth with wire loads doubled (model) | at least 3, at most 9 | 5.22 | MHz | ff_cold cwire=3e-16 | met on the schematic |
| relock with wire loads doubled (model) | at most 0.4 | 0.3331 | us | ss_hot cwire=3e-16 | met on the schematic |
| jitter_integer with wire loads doubled (model estimate) | at most 4 |  | ps |  | not measured |
| jitter_fractional with wire loads doubled (model estimate) | at most 20 |  | ps |  | not measured |
| reference_spur with wire loads doubled (transistors) | at most -33 |  | dBc |  | not measured |
| supply_jitter with wire loads doubled (transistors) | at most 12 | 7.758 | ps | ss_hot cwire=3e-16 | met on the schematic |
| Least distance of vctrl inside the linear range after a band chosen at -40 C or 125 C moves to the other end, N = 20 to 24 (transistors) | at least 0 | 74.6 | mV | ss_hot | met on the schematic |
| Regulator noise referred to vctrl, integrated from 10 kHz to 125 MHz at N = 22 (schematic, estimate through the loop equations) | at most 1 | 0.8504 | ps | tt | met on the schematic |
| vctrl-to-vreg pole with the ring running at the lock point (transistors) | at least 100 | 286.5 | MHz | ss_hot | met on the schematic |
| Worst frequency error of the ring from 8 ns after a restart from the stopped state, against its running value (transistors) | at most 100 | 33.84 | ppm | ff_cold | met on the schematic |
| reg_jitter with wire loads doubled (schematic, estimate through the loop equations) | at most 1 | 0.8432 | ps | tt cwire=3e-16 | met on the schematic |
| reg_pole with wire loads doubled (transistors) | at least 100 | 287.4 | MHz | ss_hot cwire=3e-16 | met on the schematic |
| restart with wire loads doubled (transistors) | at most 100 | 10.27 | ppm | ff_cold cwire=3e-16 | met on the schematic |
| Time from en's rise until vreg stays within 1 mV of its final value, from the bias block off, with the running ring's equivalent load and vctrl at the middle tap (transistors) | at most 2 | 1.153 | us | ss_hot | met on the schematic |
| reg_start with wire loads doubled (transistors) | at most 2 | 1.152 | us | ss_hot cwire=3e-16 | met on the schematic |
| range_low at the fast process, 125 C and 0.735 V (transistors) | at most 5 | 4.2177 | GHz | ff_cold temp=125 vdd=0.735 | met on the schematic |
| vctrl's drift over 10 us of standby, with novl on a reference stopped low (transistors) | at most 0.3 | 0.0053 | mV | ff_cold | met on the schematic |
| Rising edges of phis while hold is high, over the first ten reference cycles of standby, worst of nominal and eight mismatch seeds (transistors) | at most 0 | 0 |  | tt | met on the schematic |
| Cs minus vctrl after 10 us of standby (transistors) | at most 5 | 2.9557 | mV | ss_hot | met on the schematic |
| standby_drift at the fast process and 125 C (transistors) | at most 0.3 | 0.00767 | mV | ff_cold temp=125 | met on the schematic |
| standby_cs_offset at the fast process and 125 C (transistors) | at most 5 | 2.8516 | mV | ff_cold temp=125 | met on the schematic |
| Shortest high or low time of clk_out over the first three pulses after a wake and the last three before a standby entry, at six phases of the ring, in percent of its period (transistors) | at least 40 | 49.47 | % | ff_cold | met on the schematic |
| Largest excursion of clk_out from 0 V while stopped, before the wake's first pulse and after the entry's last, at six phases of the ring, in percent of vdd (transistors) | at most 10 | 0.8625 | % | ff_cold | met on the schematic |
| Assertion failures of the model closed around the logic at the corner (model) | at most 0 | 0 |  | tt | met on the schematic |
| vctrl's distance from each preset level at the end of the sequencer's 512-cycle wait (transistors) | at most 1 | 0.4243 | mV | ss_hot | met on the schematic |
| First divider cell's highest exact toggle frequency minus the fastest frequency of any selectable band at the pump's compliance limit (transistors) | at least 0 | 3.9523 | GHz | ff_cold | met on the schematic |

A row that was not measured at every corner shows no figure here. The datasheet gives the figures of the corners that ran, each with the run that made it.

The loop bench's runs in the same sign-off (schematic), one column a corner:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock run | whole transistor run with the 50 ps step, from the logic's lock point | whole transistor run with the 50 ps step, from the logic's lock point | whole transistor run with the 50 ps step, from the logic's lock point |
| band | 8 | 2 | 8 |
| icp_code | 2 | 3 | 0 |
| kvco_lock_ghz_per_v | 31.99 | 27.54 | 47.49 |
| free_drift_ppm | 22.89 | 21.28 | 15.61 |
| start_uncertainty_ppm | 34.49 | 34.27 | 32.02 |
| still_first_error_ppm | -5.006 | -0.2364 | -11.75 |
| start_error_ps | -3.571 | -10.12 | -3.929 |
| settle_ns | 89.93 | 90.14 | 97.91 |
| lock_ppm | 43.6 | 26.78 | 89.37 |
| counted_trend_ppm | 3.367 | -1.854 | 22.34 |
| refd_spread_ps | 0.001502 | 0.000185 | 0.0009293 |
| count_ok | 1 | 1 | 1 |
| correction_ok | 1 | 1 | 1 |
| agreement_pct | 6.459 | 2.911 | 5.202 |
| power_mw | 3.421 | 2.622 | 3.847 |
| max_step_ps | 1.5 | 1.5 | 1.5 |
| cpu_op_s | 18.82 | 22.74 | 262.8 |
| cpu_per_ns_s | 7.526 | 8.575 | 8.038 |
| cpu_lock_s | 2799 | 2416 | 2826 |
| cpu_still_s | 1526 | 1267 | 1335 |
| cpu_total_s | 4546 | 4084 | 4644 |
<!-- results end -->

## Running it

The project needs the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Icarus Verilog,
Verilator, Yosys and the sign-off command `signoff`, which judges every row of the specification
from the project's benches. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed stands in `signoff/pending`.

These commands set up a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, runs the ring bench and the transistor loop at the typical corner (the whole run with its 50 ps step and the run without it), and draws the plots into `plots/` |
| `make pump-step` | runs the pump's testbench at ff_cold that reads its net charge per reference cycle against the integration method and maximum step (outside CI, about 7 CPU-minutes) |
| `make supply-paths` | runs the supply bench at tt with the 50 MHz rail sine on one path at a time (regulator and bias, level shifters, clock gate and output buffer, band lines, blocks on vctrl), for the datasheet (outside CI) |
| `make supply-closed` | runs the loop bench's run without the step at `SUPPLY_CORNER` (tt by default) with the same sine in series with the IP's supply, against the run without it, the check of the supply bench's open-loop figure (outside CI, about an hour of CPU) |
| `make test` | installs the Python packages, runs the measurement tests (pytest), the logic's testbenches and reset test in Icarus, the Verilator lint and a Yosys synthesis that must infer no latch |

The loop bench first finds the band and pump code that the logic's search and calibration rules give
at the corner, then the start vctrl from the ring's gain there and the ring's restart moment that
puts the first div edge on its reference edge (where the edge comes late, the reference's edges are
moved onto it instead). At every corner it then runs the whole transistor loop through the settling
that the model predicts for a 50 ps reference step, plus 40 counted cycles, beside a run without the
step for the model agreement. Every deck of that chain integrates with trap at a 1.5 ps maximum step.
The reg bench runs the regulator with the bias block and the running ring at the same kind of lock
point and prints its noise through the loop equations, its pole and the ring's restart; the supply
bench puts a 10 mV, 50 MHz sine on every supply, with every block on vctrl in its locked state and
vctrl held at the lock point through 1 MOhm, and prints the output's jitter after the loop. The reg
bench also starts the regulator from en low and prints how long vreg takes to settle, and the clock
bench enables and stops the output at six phases of the ring and prints its shortest pulse. The
standby bench runs every block on vctrl in standby with novl on the running reference, counts the
sampler's closings while hold is high over ten reference cycles, and holds vctrl for 10 us, for the
nominal devices and eight mismatch seeds.
CI runs `.ci/run`, which installs what it uses, calls `make test`, then `signoff run signoff/weymark.toml` whole, prints each bench run's wall and
CPU beside its time-out (`benches/times.py`) and `signoff/pending`, and ends with its wall time and
total CPU.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the levels above (`div.sp`, `pll.sp`) |
| `benches/` | command benches (`ring.py`, `hold.py`, `loop.py`, `model.py`, `reg.py`, `supply.py`, `clock.py`, `logic.py`, `divider.py`, `preset.py`, `standby.py`) with their plain decks, block testbenches in `blocks/`, the modulator's co-simulation wrapper in `cosim/` |
| `rtl/` | the control logic (`weymark_ctrl` and its modules), the modulator and the modulus register |
| `model/` | the real-number SystemVerilog model of the analog blocks, closed around the logic by the testbenches in `tb/` |
| `tb/` | self-checking Icarus testbenches, the logic bench's and relock testbenches around the model |
| `weymark/` | the Python package for measurement and the loop equations, tested in `tests/` (cases written here in `tests/cases/`, planted faults in `tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design failures |
| `plots/` | small PNG plots made by `benches/plots.py` |
