# Tercel-link

Tercel-link is a 16 Gb/s NRZ die-to-die lane group for chiplets on a silicon interposer, designed on the ASAP7
predictive FinFET models at 0.7 V ±5% from 0 to 105 °C. Eight single-ended data bits run beside one forwarded
half-rate clock at 8 GHz over an 8 mm, 50 Ω interposer line. Each bit places its own samples with a baud-rate
Mueller-Muller loop that reads only its data and error slicers, so the lane has no edge samplers and one phase
interpolator a bit is its whole clock recovery.

This is a pre-layout design. Every block is a hand-written SPICE subcircuit of ASAP7 transistors with ideal
resistors and capacitors scaled by corner, and every local net carries 0.15 fF of estimated wire load.

## 1 Block diagram

One bit is drawn below. The clock lane is shared by eight bits.

```
 TX die                                          interposer, 8 mm                 RX die
 words -> tx_mux2 x4 -> tx_mux4 -> tx_drv -> pad == line == pad -> rx_term -> rx_amp -+
                                                                                      |
   +----------------------------------------------------------------------------------+
   +-> rx_slicer x4 (data and error, even and odd) -> rx_des x4 -> rx_word x16 -> words
          ^ thp/thn from rx_dac          ^ ck, ckb from clk_c2c    ^ 4, 2, 1, 0.5 GHz from clk_div
 8 GHz -> tx_drv -> pad == line == pad -> rx_term -> rx_amp -> clk_ppf -> clk_lim x2 -> clk_pi -> clk_c2c
```

## 2 Results

This revision trains the logic on the model and runs the transistor lane at the codes that the logic reached. The
lane bench makes the model bench's block runs, builds the eight-bit model and its case, trains the RTL from reset
(Verilator) and runs the lane at the phase and DAC codes that the RTL holds for bit 3. The lane and the model are
now both read where the slicer decides, at the clock crossing plus the slicer's aperture offset. The model's edges
are fitted to a crossing run at the slicer input, the model takes its static offsets from the mismatch bench, and a
third planted fault (an rx_dac slip) moves the model's training. The figures below come from bench runs of the
merged design at one corner at a time, made before its clean-clone CI run (run folders under `build/final/`,
`build/smoke/` and `build/run/`, not committed). They are from transistors unless marked model. ngspice's devices are silent in
transient, so a transistor run proves no error rate beyond its bit count. The CI run's `signoff run` measures every
row at every corner, and every row that is not met is listed with its reason in `signoff/pending`.

### 2.1 Lane

The table gives the lane bench (`benches/lane.py`, runs `build/final/lane_CORNER` on this revision's deck, with the
block runs and training of `build/smoke/lane_CORNER`). It compares 381 bits of PRBS7, sent with both neighbours
switching and read off the word registers, at the codes that the RTL reached for bit 3 in one training from reset on
the bench's own model case. The timing margin is the distance from the sampling instant (clock crossing plus
aperture offset) to the nearer eye edge, less 13.1 ps of allowances.

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors, 381 bits compared | 0 | 0 | 0 | 0 | 0 | 0 |
| RTL's phase and DAC codes for bit 3 | 17, 18 | 4, 16 | 5, 12 | 1, 17 | 51, 19 |  |
| word clocks to trained, from reset | 723 | 562 | 547 | 515 | 674 | ≤ 2000 |
| lock from the model eye's centre (ps) | -2.0 | +3.0 | +1.4 | +9.8 | -4.3 |  |
| eye height at the slicer inputs (mV) | 159.8 | 138.1 | 101.7 | 141.8 | 200.1 | ≥ 70 |
| eye width (UI) | 0.714 | 0.655 | 0.643 | 0.746 | 0.738 | ≥ 0.55 |
| timing margin to the nearer edge (ps) | 6.90 | 6.28 | 3.83 | 1.95 | 4.11 |  |
| model timing margin (ps) | 7.27 | 6.38 | 4.62 | 1.33 | 4.43 |  |
| model eye height error (%) | 6.7 | 4.9 | 8.4 | 6.1 | 1.1 | ≤ 20 |
| model timing margin error (%) | 5.5 | 1.5 | 20.4 | 31.7 | 7.8 | ≤ 20 |
| error samples judged, and those that disagree | 118, 0 | 93, 2 | 27, 11 | 118, 55 | 192, 192 |  |
| slicer clock edge spread (ps pk-pk) | 2.0 | 3.7 | 3.7 | 3.6 | 3.2 |  |
| energy (pJ/bit) | 0.458 | 0.347 | 0.449 | 0.625 | 0.477 | ≤ 1.3 at tt, stretch 0.7 |
| CPU s a simulated bit, clean-clone CI run | 3.81 | 3.90 | 3.53 | 4.10 | 3.89 |  |

The model rows compare the transistor eye with the fitted edge model sampled where the clock lane at the same
code puts CK and CKB (`benches/clock_code.sp`). The margin agreement misses 20% at ss_lr and ff, where the margins
are 3.83 and 1.95 ps, and stays in `signoff/pending`. Error-slicer samples that disagree with the DAC deck's
threshold are printed apart from the PRBS errors (`signoff/pending`, error_slicer_threshold).

The table comes from the previous deck. The current deck drives the four neighbour lines from bench sources with
tx_drv's impedance and edges, which lowers the neighbours' pulse responses at tt from 6.04 to 5.50 mV, and gives the
victim and clock drivers their own enable registers. On it the RTL trained to codes 19 and 19 (tt), 62 and 17
(ff) and 3 and 16 (ss), and the lanes of 480 UI (build/lane_CORNER) read no PRBS error in 381 bits, eye heights of
161.2, 149.1 and 139.1 mV, eye widths of 0.700, 0.739 and 0.665 UI, timing margins of 6.87, 5.51 and 4.55 ps and
0.458, 0.625 and 0.347 pJ a bit. ss_lr and ff_hr have not run the full lane on this deck.

The deck runs the error copies' word registers as their pin loads, and compares the error samples at the slicer
and at rx_des. At ff the lane stopped with timestep too small until every node was given 10 aF, and the tt
operating point then needed stricter pivots. The deck carries both settings at every corner, and the attempts are
in `doc/failures.md`, section 8. The clean-clone CI run of this revision made the same lane sources at every
corner and printed the same figures, and its CPU figures are given here.

### 2.2 Blocks

The table gives the block decks at the five corners. Resolve is the worse of 0 and 105 °C, and the offsets are 3σ
over 20 seeds referred to the slicer input (`benches/mismatch.py`, run `build/run/mismatch`).

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit | Deck |
|---|---|---|---|---|---|---|---|
| slicer resolve, 20 mV (ps) | 34.3 | 44.9 | 44.1 | 27.5 | 28.0 | ≤ 50 | `benches/slicer.sp` |
| interpolator monotonic | 1 | 1 | 1 | 1 | 1 | 1 | `benches/interp.sp` |
| interpolator largest step (ps) | 3.01 | 4.10 | 5.22 | 4.56 | 3.31 | ≤ 4 | `benches/interp.sp` |
| interpolator deck CPU (s) | 309 | 220 | 267 | 268 | 279 | | `benches/interp.sp` |
| DAC step at the slicer input (mV) | 5.17 to 5.49 | 5.05 to 5.18 | 5.06 | 5.29 to 5.77 | 5.43 to 5.85 | 5 to 6 | `benches/rx_dac.sp` |
| slicer offset, 3σ (mV) | 11.5 | 13.8 | | 11.5 | | ≤ 15 | `benches/mismatch.py` |
| rx_amp offset at the slicer, 3σ (mV) | 8.9 | 8.2 | | 9.2 | | ≤ 10 | `benches/mismatch.py` |

The interpolator rows come from the interp deck of this revision (runs `build/run/interp_CORNER`), which finds each
edge from the interpolator output and starts no converter or divider with `.ic`. The step misses 4 ps at ss, ss_lr
and ff. At ss and ss_lr the largest step is the first of an interpolator, read while the converter's self-bias still
moves the edge, and read from the eighth edge after the write the same steps at ss_lr are at most 3.45 ps. The row
stays in `signoff/pending` with its attempts in `doc/failures.md`.

The block decks were also run at four crossed corners outside CI (`make crossed`, table in `doc/crossed.md`): slow
and cold, fast and hot at low supply, and slow and fast transistors with R and C at the opposite ends. No row of the
specification fails there. Slicer resolve is at most 44.9 ps, the interpolator is monotonic with a largest step of
3.70 ps, and the dividers start in order from all 16 states. Block targets of the architecture miss at some
crossings: the tx_drv pull-down (60.3 Ω) and its pad edge (up to 29.9 ps), the DAC step (4.91 to 4.96 mV), rx_amp's
±1 asymmetry and its cursor-lock placement, the odd error copy's setup in rx_des (17.4 ps), the limiter's rise and
swing at the interpolator pins and the slicer clocks' duty cycle over the codes. Each is listed in
`signoff/pending`. The rx_des deck at the fast, high-R crossing had not finished when the table was written.

### 2.3 Logic and training

The logic bench (`benches/logic.py`, Icarus) closes both loops of the RTL around the model case
`tests/cases/model_tt.json` and passes its six cases with failures 0, closed_eye_flagged 1 and
reset_unknown_outputs 0 in a run on this revision's RTL (105 CPU s), where the extreme starts lock in 483 to
931 words with at most 4 codes of dither. Synthesis with Yosys gives 50,460 generic cells with 5,186 flip-flops and no
latch. The model bench trains the RTL (Verilator, the same results as Icarus on the tt
case, `tests/test_train_simulators.py`) from 18 starts: every bit's unstable phase and the phases 0.4 UI from lock,
each with DAC codes 0, 31 and 63.

The table gives the training on the model bench's cases of this revision (model bench runs
`build/smoke/model_CORNER`, trained again on the final RTL). The distance is the worst bit's, at the end of the hold,
from the centre of the model eye.

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit |
|---|---|---|---|---|---|---|
| starts trained, of 18 | 18 | 18 | 18 | 18 | 18 | 16 or more |
| lock words, worst start | 995 | 1,187 | 994 | 755 | 947 | ≤ 2000 |
| worst bit from the eye's centre (ps) | −6.5 | +14.6 | +8.0 | −15.2 | −26.0 | about 2 |
| training CPU of 18 starts (s) | 24.6 | 22.8 | 23.1 | 22.3 | 24.1 | |

At ff_hr bit 5 rests 26 ps early at DAC code 10 in two of the late starts. On the same cases the RTL of the first
merge left three tt starts untrained (bit 1 followed the level down to DAC code 5 just after the symbol crossing),
which a floor on each bit's DAC code, taken from the other bits' codes, now prevents (`doc/failures.md`, section 9).

The phase detector climbs the data level that the error slicer measures, with no corner-dependent bias. Near the
level's flat top its vote is a few counts against about 11 counts of noise a frame, so the trained bits rest up to
the distances above from the model eye's centre, against about 2 ps (`signoff/pending`, review_18_lane_codes).

### 2.4 Model

The model bench (`benches/model.py`) builds the eight-bit peak-distortion model from block runs at the corner: the
±1 pulse responses of the victim and both neighbours, the serialiser's edges, a crossing run that fits each edge to
the slicer input by the run before it and the run before that, the phase table, the slicer clocks' duty cycle, the
slicer's aperture offset and the DAC transfer. Its voltage margin takes the root-sum-square of the mismatch bench's
3σ offsets (14.6 mV at tt, 16.1 at ss and ss_lr, 14.7 at ff and ff_hr) in place of the budget's 18 mV, and each
bit carries the static offset of one seed. Error rates from the model are estimates with 1.0 mV and 0.4 ps rms of
noise and jitter from the budgets.

On the clean-clone CI lanes of the previous revision at their own codes, the fitted model sampled at the clock run's
CK and CKB placed the late edge within 0.6 ps of the transistor eye at every corner and the early edge 0.3 to
1.9 ps outside it. Its eye height was within 0.9 to 14.6% and its timing margin within 1.7% (tt), 26.3% (ss), 8.7%
(ss_lr), 10.3% (ff) and 25.6% (ff_hr), on margins within 4.4 ps of zero (`doc/failures.md`, section 10).

### 2.5 Cost

The table gives the CPU minutes of each bench. The model and lane rows and the total come from the clean-clone CI
run of this revision (eight cores, empty HOME), the others from bench runs on a shared machine. These are
benchmarks, not timed tests.

| Bench | CPU minutes a run | Runs in CI | CPU minutes in all |
|---|---|---|---|
| `slicer` deck, one temperature | 1.1 to 1.9 | 10 | about 15 |
| `interp` deck, 64 codes on eight interpolators | 3.7 to 5.2 | 5 | about 23 |
| `model`, block runs and training of 18 starts | 8.9 to 11.9 | 5 | 51 |
| `lane`, the same block runs, one training and the clock run at the code | 11.3 to 12.3 | 5 | 59 |
| `lane`, transistor lane of 480 UI (3.53 to 4.10 CPU s a bit; 3.15 to 4.00 at ss, ff and tt on the current deck, build/lane_CORNER on a shared machine) | 28.3 to 32.8 | 5 | 154 |
| `logic`, six cases and the reset test | 2 | 1 | 2 |
| unit tests, with the Verilator build and the two-simulator test | about 3 | 1 | 3 |
| planted rx_dac fault, the model bench at every corner | 8.2 to 12.2 | 5 | 51 |
| the whole of `.ci/run` (user and system time) | | | 379 |

The CI run took 67.6 minutes on eight cores. Its model and lane rows are the sums of each ngspice run's own CPU and
the training, which the benches print. The lane is still above the 2 CPU s a bit aimed at, and the whole run is
above 200 CPU minutes, so it does not fit 120 minutes on two cores. Running the error copies' word registers as pin
loads saved 24% of a short tt run, but the settings that carry the ff lane through cost more than that. Both
targets are listed in `signoff/pending`. The current deck drives the neighbour lines from bench sources and gives
each driver its own enable register, and its lanes of 480 UI at tt, ff and ss (build/lane_CORNER) cost 4.00, 3.88 and
3.15 CPU s a bit with 10 aF on every node and 3 ps steps.

## 3 Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every circuit simulation (one thread a run) |
| ASAP7 in `$PDK_ROOT/asap7` | BSIM-CMG models and OSDI library |
| Python 3.11 with numpy, matplotlib, pytest, cocotb | model, measurements, plots, tests and the logic bench (`requirements.txt`) |
| Icarus Verilog 13 | the logic bench and the reset test |
| Verilator 5 | training of the RTL on the model in the model and lane benches, and lint |
| Yosys and Verilator | synthesis and lint of the logic (`make rtl`) |
| `signoff` | the project's sign-off command |

`signoff run signoff/tercel.toml` is the sign-off of the design. Only its verdict SIGNOFF PASS is signed off. Every
row that is not met yet, and every part that is not built yet, is listed with its reason in `signoff/pending`, which
CI prints.

## 4 Use

Two commands do all the set-up on a fresh machine that has the tools above:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the lane bench at tt and prints its figures (`CORNER=ss` for another corner) |
| `make test` | installs the Python packages, runs the unit tests and then `signoff run` on every configuration in `signoff/` |

`make model`, `make logic`, `make mismatch` and `make rtl` run the model bench at one corner, the logic bench, the
mismatch bench (and its offset table `tables/mismatch.txt`) and the logic's lint, synthesis and Icarus tests.
`make crossed` runs the block decks at the crossed corners and writes `doc/crossed.md`. `make tables` regenerates
the sizing tables and `make channel` the line model and its plot. `.ci/run` calls `make test`.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one block a file, one `.subckt` each, sizes with their reasons |
| `channel/` | the coupled line and the pad model, generated by `model/tercel/channel.py` |
| `benches/` | ngspice decks, their shared includes and the lane, model, logic and mismatch bench scripts |
| `model/tercel/` | sizing sweeps, channel generator, peak-distortion model, measurements |
| `tables/` | gm/ID and delay tables, generated by `model/tercel/sizing.py` |
| `rtl/` | the logic, one module a file |
| `tb/` | Icarus testbenches and the cocotb cases of the logic bench |
| `faults/` | planted faults, each a patch that the sign-off command applies to a copy |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, failures, logic rules and plots |
| `tests/` | unit tests, with `tests/cases/` and `tests/fixtures/` |
