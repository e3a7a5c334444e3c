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

The figures below are from transistor runs of the lane bench (`benches/lane.py`) and the block decks, and from the
first-cut peak-distortion model (`model/tercel/peak.py`) where marked. The lane bench compares 381 bits of PRBS7,
sent with both neighbours switching and read off the word registers, at the interpolator and DAC codes that the
model chose from the same run's block simulations. ngspice's devices are silent in transient, so a
transistor run proves no error rate beyond its bit count. Rows that are not met are listed in `signoff/pending`.

### 2.1 Lane at tt

The table gives the lane bench at tt (`python3 benches/lane.py --corner tt`, run folder `build/run/lane_tt`).

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors | 0 of 381 bits | 0 | transistors |
| eye height at the slicer inputs, locked phase | 175 mV | ≥ 70 mV (ss) | transistors |
| eye width around the locked phase | 0.71 UI (44.5 ps) | ≥ 0.55 UI (ss) | transistors |
| timing margin to the nearer eye edge, less 13.1 ps of allowances | 8.4 ps | | transistors |
| energy | 0.461 pJ/bit | ≤ 1.3 pJ/bit, stretch 0.7 | transistors |
| slicer decisions wrong | 0 of 381 | | transistors |
| deserialiser and word-register bits against the decisions they carry | 0 wrong | | transistors |
| slicer clock edge spread with the clock line's neighbours switching | 3.7 ps pk-pk | | transistors |
| model eye height at the chosen code | 186 mV (5.9% from the transistors) | within 20% | model |
| model timing margin | 13.2 ps (56% from the transistors) | within 20% | model |
| interpolator code, DAC code, lock bias | 1, 10, −9.0 ps | | model |

### 2.2 Lane at every corner

The table gives the lane bench at the other corners, each at the codes that the model chose from that corner's own
block runs (run folders `build/run/lane_CORNER`). Every figure is from transistors, except the two model rows.
These runs were made before the lane deck gave clk_c2c a start state. At ss and ss_lr the two 4 GHz dividers then
came up in the wrong order, so the odd data rx_des lost half its bits. With the start state, 3 ns runs at every
corner (at the codes the model chose there) show the dividers in the right order (ck4o leading ck4e by 57 to 66 ps);
the full corner runs with it are those of the sign-off command in CI.

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors, 381 bits | 0 | 49 | 45 | 0 | 0 | 0 |
| slicer decisions wrong | 0 | 0 | 0 | 0 | 0 | |
| rx_des bits against the decisions | 0 wrong | 57 wrong | 56 wrong | 0 wrong | 0 wrong | |
| eye height (mV) | 175 | 151 | 114 | 167 | 205 | ≥ 70 |
| eye width (UI) | 0.71 | 0.58 | 0.57 | 0.70 | 0.74 | ≥ 0.55 |
| timing margin to the nearer edge (ps) | 8.4 | 2.2 | 1.9 | 5.9 | 8.4 | |
| energy (pJ/bit) | 0.461 | 0.352 | 0.454 | 0.639 | 0.488 | ≤ 1.3 at tt |
| interpolator code, DAC code | 1, 10 | 55, 10 | 52, 9 | 42, 8 | 36, 7 | |
| model eye height error (%) | 5.9 | 5.7 | 10.7 | 4.1 | 5.4 | ≤ 20 |
| model timing margin error (%) | 56 | 315 | 388 | 138 | 63 | ≤ 20 |

At ss and ss_lr every slicer decision is right, and the 49 and 45 errors come from the divider start order
described above. The
model's timing margin is far from the transistors' because it has no duty-cycle error, clock jitter or slicer
aperture yet. Both rows are listed in `signoff/pending`.

### 2.3 Energy at tt

The table gives the energy of each supply group over the 381 compared bits of the same run. The clock lane
(its driver and termination, amplifier copy, polyphase filter and limiters) is divided over eight bits.

| Block group | pJ/bit |
|---|---|
| tx_mux2 and tx_mux4 | 0.001 |
| tx_drv with its predriver | 0.094 |
| rx_term (termination current) | 0.161 |
| rx_amp | 0.081 |
| four rx_slicer and two rx_dac | 0.030 |
| rx_des, rx_word and clk_div | 0.005 |
| clk_pi and clk_c2c | 0.031 |
| clock lane ÷ 8 | 0.060 |
| total | 0.461 |

### 2.4 Blocks

The table gives the block decks on transistors, each at the corners named.

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit | Deck |
|---|---|---|---|---|---|---|---|
| slicer resolve, 20 mV, worse of 0 and 105 °C (ps) | 33.5 | 42.9 | 42.4 | 26.9 | 27.2 | ≤ 50 | `benches/slicer.sp` |
| interpolator monotonic | 1 | 1 | 0 | 1 | 1 | 1 | `benches/interp.sp` |
| interpolator largest step (ps) | 3.76 | 5.13 | 11.07 | 7.00 | 5.29 | ≤ 4 | `benches/interp.sp` |
| tx_drv pull-up / pull-down (Ω) | 49.5 / 50.1 | 63.8 / 62.6 | 50.3 / 48.5 | 38.8 / 39.9 | 53.6 / 55.1 | 50 ± 20% | `benches/tx_drv.sp` |
| tx_drv pull-up to pull-down mismatch (%) | −1.3 | +1.9 | +3.6 | −2.9 | −2.7 | ≤ 4 | `benches/tx_drv.sp` |
| tx_mux4 worst setup / hold (ps) | 115.6 / 64.2 over tt, ss and ff | | | | | ≥ 40 | `benches/tx_mux4.sp` |
| rx_dac LSB (mV) | 5.79 | 5.47 | 5.48 | 6.08 | 6.08 | 5 to 6 | `benches/rx_dac.sp` |
| rx_dac full scale (mV) | 365 | 345 | 345 | 383 | 383 | ≥ 1.2 h0 + offset | `benches/rx_dac.sp` |
| rx_amp h0, symbol units (mV) | 93.6 | | 65.0 | | 107.4 | | `benches/rx_amp.sp` |
| line loss at 8 GHz, 50 Ω ends (dB) | 3.02 | | | | | 3.0 ± 0.1 | `tests/test_channel.py` |

The slicer and interpolator rows are from the decks as the sign-off command runs them; the interpolator row at
ss_lr, ss, ff and ff_hr comes from the lane bench's own run of the same deck. The others were run while the blocks
were designed.

### 2.5 Cost

The lane deck holds about 3,600 transistors and costs about 4.7 CPU seconds for each simulated bit at tt (2,409 CPU
seconds for 512 UI at a 2 ps print step, run at a fixed code while the bench was built). The block runs before it (pulse responses, the
interpolator sweep and the DAC) take about 10 CPU minutes more, and run side by side. The lane bench's `minutes`
in `signoff/tercel.toml` is set from this cost.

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
