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

This revision adds the logic (`rtl/`) with its cocotb bench, the model bench and the mismatch bench, makes the
order of the 4 GHz clocks in the circuit (`clk_retime`), removes the slicer's memory of its last decision, brings
the DAC step at the slicer input to 5 to 6 mV and gives the interpolator's units headroom. The figures below come
from runs of one bench at one corner at a time on the merged design, made before its clean-clone CI run (run folders
under `build/run/`, not committed). They are from transistors unless marked model. ngspice's devices are silent in
transient, so a transistor run proves no error rate beyond its bit count. The CI run's `signoff run` measures every
row at every corner, and every row that is not met is listed with its reason in `signoff/pending`.

### 2.1 Lane

The table gives the lane bench (`benches/lane.py`) at tt and ss_lr. It compares 381 bits of PRBS7, sent with both
neighbours switching and read off the word registers, at the interpolator and DAC codes that the first-cut
peak-distortion model chose from its own eye. The lane does not yet run at the codes that the logic reaches on the
model bench. The timing margin is the distance from the slicer clock's mid-rail crossing to the nearer eye edge,
less 13.1 ps of allowances, so it does not yet hold the slicer's aperture offset of section 2.3.

| Figure | tt | ss_lr | Limit |
|---|---|---|---|
| PRBS7 errors, 381 bits compared | 0 | 0 | 0 |
| slicer decisions, rx_des and rx_word copies wrong | 0 | 0 | |
| error samples judged against the threshold, and those that disagree | 64, 0 | 8, 6 | |
| eye height at the slicer inputs, locked phase (mV) | 172.9 | 119.1 | ≥ 70 |
| eye width around the locked phase (UI) | 0.672 | 0.601 | ≥ 0.55 |
| timing margin to the nearer edge (ps) | 3.9 | 5.5 | |
| slicer clock edge spread (ps pk-pk) | 1.9 | 5.7 | |
| energy (pJ/bit) | 0.457 | 0.450 | ≤ 1.3 at tt, stretch 0.7 |
| h0 at the slicer inputs (mV) | 191.4 | 128.8 | |
| interpolator code, DAC code (first-cut model) | 23, 19 | 45, 13 | |
| model eye height error (%) | 7.6 | 6.7 | ≤ 20 |
| model timing margin error (%) | 227 | 76 | ≤ 20 |
| CPU s a simulated bit | 4.25 | 3.76 | |

The runs are `build/run/lane_tt` and `build/run/lane_ss_lr`. The error slicers' samples are read at the clock
crossing, several picoseconds before the slicer decides, so a sample that disagrees with the threshold there is
printed on its own and not counted as a bit error. At ss_lr six of the eight samples judged disagree.

### 2.2 Energy at tt

The table gives the energy of each supply group over the compared bits of the same tt run. The clock lane (its
driver and termination, amplifier copy, polyphase filter and limiters) is divided over eight bits.

| Block group | pJ/bit |
|---|---|
| tx_mux2 and tx_mux4 | 0.001 |
| tx_drv with its predriver | 0.094 |
| rx_term (termination current) | 0.160 |
| rx_amp | 0.081 |
| four rx_slicer and two rx_dac | 0.030 |
| rx_des, rx_word, clk_div and clk_retime | 0.006 |
| clk_pi and clk_c2c | 0.025 |
| clock lane ÷ 8 | 0.060 |
| total | 0.457 |

### 2.3 Blocks

The table gives the block decks. Resolve, aperture and memory are the worse of 0 and 105 °C, and the offsets are
3σ over 20 seeds referred to the slicer input.

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit | Deck |
|---|---|---|---|---|---|---|---|
| slicer resolve, 20 mV (ps) | 34.3 | 44.9 | 44.1 | 27.5 | 28.0 | ≤ 50 | `benches/slicer.sp` |
| slicer aperture offset, 0 / 105 °C (ps) | 7.4 / 6.9 | 10.4 / 8.9 | 10.2 / 8.8 | 4.9 / 4.7 | 5.1 / 4.8 | | `benches/slicer.sp` |
| slicer memory of the last decision (ps) | 0.004 | 0.004 | 0.16 | 0.006 | 0.007 | | `benches/slicer.sp` |
| interpolator monotonic | 1 | 0 | 1 | 1 | 1 | 1 | `benches/interp.sp` |
| interpolator largest step (ps) | 3.12 | 3.95 | 5.27 | 4.59 | 3.34 | ≤ 4 | `benches/interp.sp` |
| DAC step at the slicer input (mV) | 5.17 to 5.49 | 5.05 to 5.18 | not run | 5.29 to 5.77 | 5.43 to 5.85 | 5 to 6 | `benches/rx_dac.sp` |
| DAC full scale at the slicer input (mV) | 339 | 323 | not run | 355 | 357 | ≥ 1.2 h0 + offset | `benches/rx_dac.sp` |
| ck4o ahead of ck4e over 16 start states (ps) | | 63.2 to 66.0 | | 60.8 to 64.1 | | 62.5 nominal | `benches/clk_div.sp` |
| slicer offset, 3σ (mV) | 11.5 | 13.8 | | 11.5 | | ≤ 15 | `benches/mismatch.py` |
| rx_amp offset at the slicer, 3σ (mV) | 8.9 | 8.2 | | 9.2 | | ≤ 10 | `benches/mismatch.py` |
| tx_drv pull-up / pull-down (Ω) | 49.5 / 50.1 | 63.8 / 62.6 | 50.3 / 48.5 | 38.8 / 39.9 | 53.6 / 55.1 | 50 ± 20% | `benches/tx_drv.sp` |
| tx_mux4 worst setup / hold (ps) | 115.6 / 64.2 over tt, ss and ff | | | | | ≥ 40 | `benches/tx_mux4.sp` |
| rx_amp h0, symbol units (mV) | 93.6 | | 65.0 | | 107.4 | | `benches/rx_amp.sp` |
| line loss at 8 GHz, 50 Ω ends (dB) | 3.02 | | | | | 3.0 ± 0.1 | `tests/test_channel.py` |

The interpolator rows are from one run of the merged deck at each corner. At ss the step from code 55 to 56 is
−0.36 ps, and the step is over 4 ps at ss_lr and ff, so these rows stay in `signoff/pending` with their attempts in
`doc/failures.md`. The tx_drv, tx_mux4, rx_amp and line rows are from the first lane, whose blocks did not change.

### 2.4 Logic and training

The logic bench (`benches/logic.py`) closes both loops of the RTL in Icarus around the model case
`tests/cases/model_tt.json` and passes all six of its cases (failures 0): extreme starts lock in 515 to 1,395 words
with at most 4 codes of dither, the closed-eye case raises `train_fail`, a stuck-low bit fails, a pinned data level
never locks, words changing at every phase over the word period take the right capture edge, and drift of the clock
delay and h0 after `trained` is tracked with no error. Its Icarus reset test finds no unknown output after reset.
Synthesis with Yosys gives 45,746 generic cells with 4,922 flip-flops and no latch.

The phase detector is a data-level climb (`doc/logic.md`, section 5), chosen because with one register value every cursor rule
left some corner 13.9 to 21.6 ps from the eye's centre on the first lane's pulse responses. On those responses the
climb locks 1.7 to 3.5 ps late of the centre (model). Trained on the model bench's cases from 18 starts (model), the
RTL trains from every start at tt (worst 1,475 words), ss (1,234) and ff_hr (1,394) in the model bench runs
`build/run/model_tt2`, `model_ss` and `model_ff_hr`. At ss_lr, on an earlier case without noise, 12 of 18 trained,
because six starts with bits 0.4 UI late stall on a flat shoulder of the data level. The details are in
`doc/logic_bench.md`.

### 2.5 Model

The model bench (`benches/model.py`) builds the eight-bit peak-distortion model from short block runs at the corner:
the ±1 pulse responses of the victim and both neighbours, the serialiser's pattern-dependent edges, the phase table,
the slicer clocks' duty cycle, the slicer's aperture offset and the DAC transfer. At tt (model) its worst bit has an
eye of 146 mV and 0.736 UI, its h(−1) = h(+1) point lies 7.5 ps late of the eye's centre, the aperture offset is
7.8 ps, the duty error −0.02 ps, the timing margin 2.4 ps and the voltage margin 29 mV. Against the transistor eye of
the first lane at the same codes, its early edge lies within 0.2 ps and its late edge 3.4 ps outside at tt, and
3.4 ps and 10.3 ps outside at ss_lr (`doc/failures.md`, section 10).

### 2.6 Cost

The table gives the CPU minutes of each bench, measured while other runs shared the machine. These are benchmarks,
not timed tests.

| Bench | CPU minutes a run | Runs in CI | CPU minutes in all, estimated |
|---|---|---|---|
| `slicer` deck, one temperature | 1.1 to 1.9 | 10 | 15 |
| `interp` deck, 64 codes on eight interpolators | 3.8 to 5.7 | 5 | 25 |
| `model`, block runs | about 12 at tt | 5 | 60 |
| `model`, training of 18 starts | 5 to 9 | 5 | 35 |
| `lane`, block runs (pulse responses, phase table, DAC) | about 12 | 5 | 60 |
| `lane`, transistor lane of 512 UI | 32 (ss_lr) to 36 (tt) | 5 | 175 |
| `logic`, six cases and the reset test | 5 | 1 | 5 |
| `mismatch`, 20 seeds at tt, ss and ff | 9 | 1 | 9 |
| planted faults (slicer rows at every corner, logic bench) | | 2 | 22 |
| the whole of `.ci/run` | | | about 400 |

The lane deck now loads the I and Q lines with one merged input stage standing for the seven other interpolators,
saves only the nets it measures and steps at 3 ps, which took it from 7.1 to 4.57 CPU s a bit at tt. It is still
above the 2 CPU s a bit aimed at, and the CI run does not fit 120 minutes on two cores. Both are listed in
`signoff/pending`.

## 3 Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every circuit simulation (one thread a run) |
| ASAP7 in `$PDK_ROOT/asap7` | BSIM-CMG models and OSDI library |
| Python 3.11 with numpy, matplotlib, pytest, cocotb | model, measurements, plots, tests and the logic bench (`requirements.txt`) |
| Icarus Verilog 13 | logic simulation, training on the model and the reset test |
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
mismatch bench and the logic's lint, synthesis and Icarus tests. `make tables` regenerates the sizing tables and
`make channel` the line model and its plot. `.ci/run` calls `make test`.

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
