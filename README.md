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
<!-- results end -->

## Running it

The project needs the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Icarus Verilog,
Verilator, Yosys and the sign-off command `signoff`, which judges every row of the specification
from the project's benches. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed stands in `signoff/pending`.

Two commands do the whole set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, builds the modulator image, runs the ring bench and the transistor loop at the typical corner, and draws the plots into `plots/` |
| `make test` | installs the Python packages, runs the measurement tests (pytest), the modulator testbenches in Icarus and the Verilator lint |

CI runs `.ci/run`, which installs what it uses, calls `make test`, then `signoff run
signoff/weymark.toml` whole, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the levels above (`div.sp`, `pll.sp`) |
| `benches/` | command benches (`ring.py`, `loop.py`), block testbenches in `blocks/`, behavioural stand-ins in `standins/` (used only in benches), the modulator's co-simulation wrapper in `cosim/` |
| `rtl/` | the modulator and the modulus register |
| `tb/` | self-checking Icarus testbenches |
| `weymark/` | the Python package for measurement, tested in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design failures |
| `plots/` | small PNG plots made by `benches/plots.py` |
