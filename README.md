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

The figures below come from the clean-clone run of `.ci/run` on commit eafcbb0, made on 2026-12-20 on eight
cores, whose `signoff run signoff/tercel.toml` ran the lane bench (`benches/lane.py`) and the `slicer` and `interp`
decks at every corner (run folders `build/signoff/tercel/spec/BENCH/CORNER`). It ended SIGNOFF OPEN with every
failed row on the pending list. Figures are from transistors unless marked model, which is the first-cut
peak-distortion model (`model/tercel/peak.py`) built from the same run's block simulations. The lane bench compares
381 bits of PRBS7, sent with both neighbours switching and read off the word registers, at the interpolator and DAC
codes that the model chose. ngspice's devices are silent in transient, so a transistor run proves no error rate
beyond its bit count. Rows that are not met are listed in `signoff/pending`.

### 2.1 Lane at every corner

The table gives the lane bench at each corner. The timing margin is the distance from the slicer clock's mid-rail
crossing to the nearer eye edge, less 13.1 ps of allowances.

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors, 381 bits compared | 0 | 0 | 0 | 0 | 0 | 0 |
| slicer decisions wrong | 0 | 0 | 0 | 0 | 0 | |
| rx_des and rx_word bits against the decisions they carry | 0 wrong | 0 wrong | 0 wrong | 0 wrong | 0 wrong | |
| eye height at the slicer inputs, locked phase (mV) | 175.4 | 151.5 | 112.4 | 167.3 | 204.9 | ≥ 70 |
| eye width around the locked phase (UI) | 0.720 | 0.592 | 0.559 | 0.707 | 0.747 | ≥ 0.55 |
| timing margin to the nearer edge (ps) | 8.6 | 2.5 | 0.6 | 6.2 | 8.6 | |
| slicer clock edge spread, clock line's neighbours switching (ps pk-pk) | 2.2 | 3.8 | 4.3 | 2.9 | 2.5 | |
| energy (pJ/bit) | 0.463 | 0.353 | 0.453 | 0.640 | 0.489 | ≤ 1.3 at tt, stretch 0.7 |
| h0 at the slicer inputs (mV) | 191.3 | 170.3 | 128.7 | 185.2 | 220.7 | |
| interpolator code, DAC code (model) | 33, 10 | 55, 10 | 51, 9 | 42, 8 | 36, 7 | |
| lock bias chosen for the corner (model, ps) | −9.1 | +21.6 | +0.9 | −19.1 | −4.8 | |
| model eye height error (%) | 5.8 | 6.1 | 12.9 | 4.1 | 5.4 | ≤ 20 |
| model timing margin error (%) | 52 | 275 | 1394 | 130 | 62 | ≤ 20 |

The eye width at ss_lr passes by 0.6 ps. The model's timing margin is far from the transistors' because it has no
duty-cycle error, clock jitter or slicer aperture yet, and the lock bias is still chosen for each corner from the
model's own eye, which the logic cannot know. Both are listed in `signoff/pending`.

### 2.2 Energy at tt

The table gives the energy of each supply group over the 381 compared bits of the same run at tt. The clock lane
(its driver and termination, amplifier copy, polyphase filter and limiters) is divided over eight bits.

| Block group | pJ/bit |
|---|---|
| tx_mux2 and tx_mux4 | 0.001 |
| tx_drv with its predriver | 0.094 |
| rx_term (termination current) | 0.161 |
| rx_amp | 0.081 |
| four rx_slicer and two rx_dac | 0.030 |
| rx_des, rx_word and clk_div | 0.006 |
| clk_pi and clk_c2c | 0.031 |
| clock lane ÷ 8 | 0.060 |
| total | 0.463 |

### 2.3 Blocks

The table gives the block decks on transistors, each at the corners named.

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit | Deck |
|---|---|---|---|---|---|---|---|
| slicer resolve, 20 mV, worse of 0 and 105 °C (ps) | 33.5 | 43.4 | 42.8 | 27.0 | 27.4 | ≤ 50 | `benches/slicer.sp` |
| interpolator monotonic | 1 | 1 | 0 | 1 | 1 | 1 | `benches/interp.sp` |
| interpolator largest step (ps) | 3.76 | 5.13 | 11.07 | 7.00 | 5.29 | ≤ 4 | `benches/interp.sp` |
| tx_drv pull-up / pull-down (Ω) | 49.5 / 50.1 | 63.8 / 62.6 | 50.3 / 48.5 | 38.8 / 39.9 | 53.6 / 55.1 | 50 ± 20% | `benches/tx_drv.sp` |
| tx_drv pull-up to pull-down mismatch (%) | −1.3 | +1.9 | +3.6 | −2.9 | −2.7 | ≤ 4 | `benches/tx_drv.sp` |
| tx_mux4 worst setup / hold (ps) | 115.6 / 64.2 over tt, ss and ff | | | | | ≥ 40 | `benches/tx_mux4.sp` |
| rx_dac LSB (mV) | 5.79 | 5.47 | 5.48 | 6.08 | 6.08 | 5 to 6 | `benches/rx_dac.sp` |
| rx_dac full scale (mV) | 365 | 345 | 345 | 383 | 383 | ≥ 1.2 h0 + offset | `benches/rx_dac.sp` |
| rx_amp h0, symbol units (mV) | 93.6 | | 65.0 | | 107.4 | | `benches/rx_amp.sp` |
| line loss at 8 GHz, 50 Ω ends (dB) | 3.02 | | | | | 3.0 ± 0.1 | `tests/test_channel.py` |

The slicer and interpolator rows are from the decks as the sign-off command ran them in the same clean-clone run.
The others were run while the blocks were designed.

### 2.4 Cost

The table gives the cost of each bench in the same clean-clone run, in which every bench started at once on eight
cores with one ngspice thread a run. At the start more runs than cores were waiting, so the wall minutes of the
block runs and decks overstate their CPU minutes. The lane runs came later and their CPU time was measured. These
are benchmarks, not timed tests.

| Bench | Minutes a corner | Corners | Minutes in all |
|---|---|---|---|
| `slicer` deck, one temperature (wall) | 0.7 to 1.0 | 10 | 9 |
| `interp` deck, 64 codes through the clock lane (wall) | 17 to 19 | 5 | 90 |
| `lane`, block runs (pulse responses, phase table, DAC), sum of their wall times | 27 to 29 | 5 | 141 |
| `lane`, transistor lane of 512 UI (CPU) | 66 to 71 | 5 | 340 |
| the whole of `.ci/run`, 92 minutes of wall time (CPU) | | | 534 |

The lane deck holds about 3,600 transistors and cost 7.7 to 8.3 CPU seconds for each simulated bit in this run
(4.7 when it ran alone while the bench was built). The lane bench's longest corner (ff_hr) took 91.5 minutes, so
its `minutes` in `signoff/tercel.toml` is 115, which still fits the 120 minutes that CI is given. On two cores the
same run would take more than 260 minutes, so CI does not yet fit a two-core machine. This is listed in
`signoff/pending`.

## 3 Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every circuit simulation (one thread a run) |
| ASAP7 in `$PDK_ROOT/asap7` | BSIM-CMG models and OSDI library |
| Python 3.11 with numpy, matplotlib, pytest | model, measurements, plots and tests (`requirements.txt`) |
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

`make tables` regenerates the sizing tables and `make channel` the line model and its plot. `.ci/run` calls
`make test`.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one block a file, one `.subckt` each, sizes with their reasons |
| `channel/` | the coupled line and the pad model, generated by `model/tercel/channel.py` |
| `benches/` | ngspice decks, their shared includes and the lane bench script |
| `model/tercel/` | sizing sweeps, channel generator, peak-distortion model, measurements |
| `tables/` | gm/ID and delay tables, generated by `model/tercel/sizing.py` |
| `rtl/` | the logic (not built yet) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, failures, logic rules and plots |
| `tests/` | unit tests, with `tests/cases/` and `tests/fixtures/` |
