# Tercel-link

Tercel-link is a 16 Gb/s NRZ die-to-die lane group for chiplets on a silicon interposer, designed on the ASAP7
predictive FinFET models at 0.7 V ±5% from 0 to 105 °C. Eight single-ended data bits run beside one forwarded
half-rate clock at 8 GHz over an 8 mm, 50 Ω interposer line. Each bit places its own samples in training by an
eye scan: the logic steps the bit's phase interpolator over all 64 codes, counts the PRBS7 checker's errors at
each, sets the phase to the middle of the open codes and then finds the data level there. A baud-rate
Mueller-Muller loop, measured over nine codes about the scanned code, tracks only where its slope can hold the
code. On every model case of this revision it cannot, so each bit holds its scanned code until the next training.
The lane has no edge samplers, and one phase interpolator a bit is its whole clock recovery.

This is a pre-layout design. Every block is a hand-written SPICE subcircuit of ASAP7 transistors with ideal
resistors and capacitors scaled by corner, and every local net carries 0.15 fF of estimated wire load.

## 1 Block diagram

One bit is drawn below. The clock lane is shared by eight bits. Its four I and Q lines, from the two clk_lim to
the eight clk_pi, are part of the lane group and carry 50 Ω and 50 fF each, scaled by corner like the other
resistors and capacitors.

```
 TX die                                          interposer, 8 mm                 RX die
 words -> tx_mux2 x4 -> tx_mux4 -> tx_drv -> pad == line == pad -> rx_term -> rx_amp -+
                                                                                      |
   +----------------------------------------------------------------------------------+
   +-> rx_slicer x4 (data and error, even and odd) -> rx_des x4 -> rx_word x16 -> words
          ^ thp/thn from rx_dac          ^ ck, ckb from clk_c2c    ^ 4, 2, 1, 0.5 GHz from clk_div
 8 GHz -> tx_drv -> pad == line == pad -> rx_term -> rx_amp -> clk_ppf -> clk_lim x2 -> I/Q lines -> clk_pi -> clk_c2c
                                                                                     4 x 50 Ω, 50 fF
```

## 2 Results

This revision places each bit by an eye scan in the logic, trains the RTL on the model at every corner and runs the
transistor lane at the codes that the RTL reached for the bit whose placement is worst. The lane and model figures
below come from the clean-clone CI run of this revision (commit 5497fb4, `.ci/run` on six cores), whose lane decisions
and eye figures equal the bench runs of the same codes (`build/h_CORNER`) to three digits. Other figures come from the bench runs
named with them (run folders under `build/`, not committed). They are from transistors unless marked model or
RTL. ngspice's devices are silent in transient, so a transistor run proves no error rate beyond its bit count. The
CI run's `signoff run` measures every row at every corner, and every row that is not met is listed with its reason
in `signoff/pending`.

### 2.1 Lane

The lane bench (`benches/lane.py`) makes the block runs, builds the eight-bit model and its case, trains the RTL from
reset (Verilator) and runs the transistor lane at the codes that the RTL holds for the bit whose phase code lies
farthest from its model eye's centre. That bit's data arrive at its stated skew against the forwarded clock, so the
deck sends the forwarded clock and its line's neighbours that skew early and each data neighbour at its own skew.
The neighbour lines are driven by bench sources with tx_drv's impedance and pad edge. Every slicer decision is
compared with the bit sent, at the slicer and at each copy (rx_des, word registers) that holds it, and the bits that
reach every copy are counted as compared. The timing margin is the distance from the sampling instant (clock
crossing plus aperture offset) to the nearer eye edge, less 13.1 ps of allowances. The model rows read the fitted
edge model on the lane's own victim and neighbour bits at the lane's own sampling instants, and the model's worst
case over every pattern is given beside them.

The table gives the lane bench runs of a clean-clone CI run of commit 71b5727 pinned to two cores
(`build/signoff/tercel/spec/lane/CORNER`, transistors, 456 UI).

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit |
|---|---|---|---|---|---|---|
| bit run, the worst placed (RTL) | 5 | 7 | 2 | 4 | 2 |  |
| its skew against the clock (ps) | +5 | +12 | −5 | +2 | −5 |  |
| phase and DAC codes (RTL) | 20, 38 | 9, 33 | 4, 29 | 33, 37 | 19, 41 |  |
| code from the model eye's centre (ps, RTL) | −3.0 | −3.6 | +3.2 | +5.9 | −3.3 |  |
| word clocks to trained, from reset (RTL) | 1,562 | 1,568 | 1,551 | 1,569 | 1,566 | ≤ 2000 |
| PRBS7 errors in bits through every copy | 0 of 384 | 0 of 384 | 0 of 384 | 0 of 384 | 0 of 384 | 0, 381 bits or more |
| eye height at the slicer inputs (mV) | 159.2 | 140.8 | 108.9 | 148.5 | 195.6 | ≥ 70 |
| eye width (UI) | 0.716 | 0.637 | 0.650 | 0.777 | 0.772 | ≥ 0.55 |
| eye edges about the sampling instant (ps) | −20.7, +24.0 | −14.5, +25.3 | −19.4, +21.2 | −29.8, +18.7 | −20.8, +27.5 |  |
| timing margin to the nearer edge (ps) | 7.58 | 1.38 | 6.27 | 5.61 | 7.70 |  |
| eye height, model (mV) | 175.0 | 152.7 | 120.9 | 165.0 | 205.0 |  |
| timing margin, model (ps) | 7.69 | 1.46 | 6.12 | 3.46 | 7.56 |  |
| model edges against the lane's, early and late (ps) | −0.11, −1.46 | −0.08, −1.88 | −0.09, −2.02 | −0.18, −2.15 | +0.14, −1.76 |  |
| eye height and margin, model's worst case (mV, ps) | 170.3, 7.85 | 146.1, 2.70 | 114.6, 6.71 | 157.5, 3.20 | 202.5, 7.89 |  |
| model eye height error (%) | 9.9 | 8.4 | 11.1 | 11.1 | 4.8 | ≤ 20 |
| model timing margin error (%) | 1.5 | 5.8 | 2.4 | 38.3 | 1.9 | ≤ 20 |
| error samples judged | 216 | 138 | 196 | 216 | 216 | ≥ 20 |
| error samples that disagree with the model's threshold (%) | 0.0 | 0.0 | 0.0 | 0.0 | 26.4 | ≤ 2 |
| slicer clock edge spread (ps pk-pk) | 2.1 | 5.4 | 3.6 | 1.8 | 2.6 |  |
| energy (pJ/bit) | 0.498 | 0.376 | 0.484 | 0.685 | 0.523 | ≤ 1.3 at tt, stretch 0.7 |
| lane step (ps) | 3 | 3 | 3 | 2.5 | 2.5 |  |
| CPU s a simulated bit, two cores | 1.66 | 1.53 | 1.25 | 1.52 | 1.50 | ≤ 2 (cost aim) |
| CPU s of the whole bench | 1,173 | 1,093 | 960 | 1,119 | 1,078 |  |

The eye rows, the PRBS rows and the height agreement are met at every corner, and the error slicers agree with the
model's threshold on every judged zero at tt, ss, ss_lr and ff. At ff_hr the odd error slicer (CKB) reads 0 on
zeros up to 11.4 mV above −T while the even one agrees on all of them, so 26.4% of the judged zeros disagree
(`signoff/pending`, error_slicer_agreement and error_slicer_threshold). At tt every judged zero lies 5.6 mV or more
above −T, because the lane's zeros sit about 8 mV higher than the model's, so there the check sees one side of the
threshold only. The margin agreement misses 20% at ff, where the scan places bit 4 5.9 ps late and the lane's
margin of 5.61 ps lies 2.15 ps above the model's (`signoff/pending`, model_margin_agreement). The model's eye lies
5 to 11% above the lane's, because at the sampling instant the slicers' kickback lifts the zeros, which the pulse
run with its slicer clocks held cannot see (`doc/failures.md`, section 10). Its edges lie within 2.2 ps of the
lane's at every corner.

The error slicers sit at the −1 level (section 2.2). The lane writes the trained codes at 50 ps, rx_dac settles
within 1.5 ns of a write, and the DAC decks read the threshold on the pins at the sampling instant, as the lane
judges it. The PRBS check does not use the error slicers, and the scan places the phase from the data slicers'
errors, so the phase code does not depend on that threshold. The fast corners run on 2.5 ps steps, because on 3 ps
steps the ff and ff_hr lanes stopped with timestep too small in the line ladder, and a lane that still stops is run
once more on 2 ps (`lane_step_ps`, `lane_runs`, `doc/failures.md`, section 8). No lane of this run needed the
second run.
The deck holds 1,670 FinFETs. Six of the eight data word registers and all eight of the error copies are pin
loads, and each data rx_des keeps the full word register on its output 0, so every bit is compared at the slicer
and at rx_des and a quarter of the bits also at a word register. The victim's serialiser is fed by V sources with
20 ps ramps, whose corners share one time grid. The two data neighbours, the forwarded clock and the clock line's
neighbours, which arrive at their own skews, are fed by sources with tanh edges of the same 10% to 90% time, which
set no breakpoints. With ramps on those five as well, every skew added its own corners to each UI and the run took
45 time points a UI. It now takes 27 (`doc/failures.md`, section 8). The bench reports each block run, the training
and the lane's simulated time on standard error, and ends with a table of the rows that signoff judges from it.

### 2.2 Blocks

The table gives the block decks at the five corners. Resolve is the worse of 0 and 105 °C, and the offsets are 3σ
over 20 seeds referred to the slicer input, with the slicers driven as the lane drives them (`benches/mismatch.py`
in the clean-clone CI run of commit 71b5727, `build/signoff/tercel/spec/mismatch/tt`, which ss_lr and ff_hr share
with ss and ff). The DAC figures are
thresholds at the slicer input from the three DAC decks (runs `build/run/dac_CORNER` of the DAC work), and the slicer
figures come from the slicer deck with one input at rx_amp's output level and the signal on the other
(`build/run/slicer/CORNER_T` of the slicer work). All figures come from transistors, on machines at a load average of
4 to 10.

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit | Deck |
|---|---|---|---|---|---|---|---|
| slicer resolve, 20 mV (ps) | 35.9 | 43.6 | 41.2 | 29.6 | 33.2 | ≤ 50 | `benches/slicer.sp` |
| slicer input common mode less the lane's, 20 mV edges (mV) | −8.2 to +1.2 over the corners | | | | | | `benches/slicer.sp` |
| interpolator monotonic | 1 | 1 | 1 | 1 | 1 | 1 | `benches/interp.sp` |
| interpolator largest step (ps) | 3.07 | 4.10 | 5.22 | 4.56 | 3.31 | ≤ 4 | `benches/interp.sp` |
| interpolator deck CPU (s) | 214 | 220 | 224 | 286 | 275 | | `benches/interp.sp` |
| DAC full scale at the slicer input (mV) | 179.0 | 175.4 | 149.7 | 198.0 | 214.6 | ≥ 1.2 × largest level + 15 | `benches/rx_dac.sp`, `benches/rx_dac_string.sp` |
| DAC largest step at the slicer input (mV) | 3.89 | 3.84 | 3.83 | 4.46 | 4.96 | ≤ 6 | as above |
| thp less rx_amp's outp (mV) | −0.06 | −0.06 | −0.08 | −0.06 | −0.04 | | as above |
| DAC settling to one step, slowest write (ns) | 1.15 | 1.47 | 1.24 | 0.83 | 1.10 | | `benches/rx_dac_settle.sp` |
| DAC glitch after a carry write (mV) | 102 | 78 | 63 | 127 | 144 | | as above |
| data-slicer offset, 3σ (mV) | 8.3 | 9.7 | | 7.2 | | ≤ 15 | `benches/mismatch.py` |
| error-slicer offset at its data-level code, 3σ (mV) | 10.6 | 13.1 | | 11.9 | | ≤ 15 | `benches/mismatch.py` |
| rx_amp offset at the slicer, 3σ (mV) | 8.9 | 8.2 | | 9.2 | | ≤ 10 | `benches/mismatch.py` |

The error slicers work at the −1 level. rx_dac takes thp from a half-size replica of rx_amp's reference side, so it
sits at rx_amp's outp level, and thn from a 63-unit string between vdd and the replica's output, so the error
slicer reads 1 while the slicer input lies above −T. A tree without DC current picks one of eight coarse taps, and
two short chains of 1, 2 and 4 units with shorting switches shift the whole string by the code's three low bits.
The DAC decks drive the slicer through rx_term and rx_amp with four slicers and two DACs, as the lane does. Because
the slicers' kickback moves dp and dn at the decision, the bisection deck reads the threshold on the pins at the
clock crossing plus the aperture, as the mean of the even and the odd error slicer, 6 to 11 mV below the static
figure at tt. The range ratio against 1.2 times the largest data level plus 15 mV is 1.40 at tt
(`build/run/lane_tt`), 2.69 at ss, 1.61 at ss_lr (`build/run/lane_ss_lr`), 2.07 at ff and 1.50 at ff_hr
(`build/run/model_CORNER` of the DAC work). After a code write the DAC settles within one step in at most 1.47 ns, but a carry write
leaves a glitch of up to 144 mV for about 0.3 ns (`signoff/pending`, dac_settling). The offsets above are of this
rx_dac. Its error ramp spans 20 mV each way, because with 16 mV error seed 20 at ss flipped 12 mV below the nominal
threshold and its first decision read 1 (`doc/failures.md`, section 5).

The interpolator rows come from the interp deck of this revision (runs `build/exp/is_CORNER` and
`build/final_ff_hr/interp`, a machine near a load of 10). They hold with 50 Ω and 50 fF on each I and Q line between
the limiters and the interpolators, whose RC filters the limiters' third harmonic. With the limiters wired straight
to the interpolators that harmonic reaches them, and the largest step misses 4 ps at ff_hr as well: one interpolator
on the lane's clock path, walked through codes 0 to 63 and the wrap in the logic's order of writes, each code held
0.75 ns and read from its last two CK rises, stepped at most 3.71 (tt), 6.77 (ff) and 4.32 ps (ff_hr) without the
lines against 2.89, 4.79 and 3.33 ps with them, and the interp deck without the lines read 3.56, 6.22 and 3.82 ps
(trial runs outside the tree, transistors). The interp deck's quiet clock-line neighbours are held low by a merged
output leg of the driver, which moved the tt table by at most 0.05 ps against full quiet drivers. The step misses 4
ps at ss, ss_lr and ff. At ss and ss_lr the largest is the first step of an interpolator, read while the converter's
self-bias still moves the edge, and at ff it lies at code 54, where the clock's third harmonic gives quadrature
error. A trial deck that steps one interpolator on the lane's own clock path through all 64 codes and the wrap, as
the logic writes them, cost a third less but read the wrap at ss as a step back of 0.29 ps, so it was not adopted
(`doc/failures.md`, section 6, and `signoff/pending`, interp_sign_write). In sign-off the model bench prints both
rows from its own phase-table run (`interp_monotonic`, `interp_max_step_ps`), which gave 1 and 3.071 ps at tt
(`build/meas/model_tt`, schematic), and the lane bench prints the same figures from its own run.

The block decks were also run at four crossed corners outside CI (`make crossed`, table in `doc/crossed.md`, runs
of the previous rx_dac): slow and cold, fast and hot at low supply, and slow and fast transistors with R and C at
the opposite ends. Slicer resolve is at most 42.2 ps, tx_mux4 keeps at least 115.6 ps of setup and 64.2 ps of hold, and the
dividers start in order from all 16 states. At ff_hot_lv the interp deck stopped at its first picoseconds with KLU,
and without KLU it read monotonic with a largest step of 3.44 ps (`signoff/pending`, crossed_interp_klu). Block
targets of the architecture miss at some crossings: the tx_drv pull-down (60.3 Ω) and its pad edge (up to 29.9 ps),
rx_amp's ±1 asymmetry and its cursor-lock placement, the odd error copy's setup in rx_des (17.4 ps at ss_cold and
19.4 ps at ss_lrc, 22.3 ps at ff_hrc), the limiter's rise and swing at the interpolator pins and the slicer clocks'
duty cycle over the codes. Each is listed in `signoff/pending`. The rebuilt rx_dac and rx_amp were run again at the
four crossings with `benches/crossed.py --bench rx_dac --bench rx_amp` (trial runs outside the tree, transistors,
7.4 CPU minutes): the DAC is monotonic at every crossing with a largest step of 3.26 (ss_cold), 4.12 (ff_hot_lv),
3.99 (ss_lrc) and 4.90 mV (ff_hrc), a full scale of 155.6, 191.6, 158.4 and 232.2 mV, and a range ratio of 1.21,
1.85, 1.79 and 1.47, and rx_amp's ±1 asymmetry reads 5.50% at ff_hrc. `doc/crossed.md` still holds the previous
rx_dac's runs, because its other benches were not run again (`signoff/pending`, crossed_table_dac).

### 2.3 Logic and training

The logic places each bit by an eye scan in training (doc/logic.md, section 5). It steps the bit's interpolator over
all 64 codes, counts the PRBS7 checker's errors at each, and passes the bit only with exactly two open runs of at
least 8 codes, one a UI, since the 64 codes span two UIs. The phase goes to the midpoint of the longer run, rounded
towards the end whose closed neighbour counted fewer errors, and the data level is then searched at that code. With
the level held, the Mueller-Muller vote is counted at the scanned code and 4 codes either side. Its bias is the vote
at the scanned code and its loop sign the measured slope, and the bit tracks only where that slope reaches the
TRACK register (900, 15 votes a code). No bit on any model case reaches it (largest slope sums 317 to 566), so every
bit holds its scanned code. A bit that fails its scan fails alone, no DAC floor is kept, and `trained` is raised only
after placement. The error slicers sit at the −1 level, so the detector votes on the patterns 100 and 001 and the
level loop and its search count data zeros, raising the code while most zeros lie beyond −T.

The model bench trains the RTL (Verilator) on its own case from 18 starts: every bit's unstable phase and the phases
0.4 UI from lock, each with DAC codes 0, 31 and 63. The table gives the model bench runs of the clean-clone CI run
(`build/signoff/tercel/spec/model/CORNER`). Placement is
the worst bit's distance from its model eye's centre over every start, and its limit is 3 ps plus the phase
table's midpoint error, because the scan takes its midpoint in codes. All figures come from the model, with 1.0 mV
rms of noise and 0.4 ps rms of jitter.

| Figure | tt | ss | ss_lr | ff | ff_hr | Limit |
|---|---|---|---|---|---|---|
| starts trained, of 18 | 18 | 18 | 18 | 18 | 18 | 16 or more |
| lock words, worst start | 1,618 | 1,620 | 1,610 | 1,615 | 1,612 | ≤ 2000 |
| worst placement (ps) | −3.4 | −4.9 | +3.8 | +5.8 | +5.3 | |
| phase table's midpoint error (ps) | +5.0 | +10.1 | −6.8 | +8.6 | +6.4 | 1 (interpolator target) |

The midpoint error is now taken at the run lengths that the scan finds (26 to 29 codes at tt in the model bench of
this revision, +4.8 ps, `build/run/model_tt` of the integration tree, which trained 18 of 18 starts in at most 1,618
words on the −1-level DAC's transfer). The table above is from the previous revision.

Placement is inside 3 ps plus the midpoint error at every corner, and outside 3 ps alone, because the
phase table's integral nonlinearity moves the midpoint code from the midpoint in time (`signoff/pending`,
review_40_midpoint).

The logic bench (`benches/logic.py`, cocotb on Icarus) closes the RTL around the stored model cases: the extreme
starts, the model bench's cases at tt, ss, ss_lr and ff_hr with duty error and per-bit offsets, the ±1 asymmetry set
to zero and reversed, a marginal eye, two and four dead bits, a stuck-low bit, the closed eye, a pinned data level,
the word-phase sweep, and drift after `trained` of the clock delay by 15 ps and of h0 by ±20%. Each live bit's
final code is held to 3 ps plus its case's midpoint error. Its run on this revision's RTL (`build/logic_after`,
334 CPU s) printed `failures = 0`, `listed_misses = 1`, `closed_eye_flagged = 1` and `reset_unknown_outputs = 0`.
The listed miss is the 15 ps clock drift, which leaves the holding bits 10.1 to 19.9 ps from their centres with no
PRBS error (`tests/cases/logic_misses.txt`). Without it the worst placement is +6.5 ps.

Mapped onto the asap7 RVT slow libraries and timed by OpenSTA with ideal clocks and no wires (`make sta`, run
`build/sta_timing`), the logic has 42,866 cells and 5,750 flip-flops and a worst setup slack of +279.9 ps at 2 ns on
`wclk` and +236.2 ps at 0.5 ns on `clk2g`. Before the pipelining the eye-scan RTL read −1,306.5 ps. Yosys finds no
latch. The routed flow is not built (`signoff/pending`).

### 2.4 Model

The model bench (`benches/model.py`) builds the eight-bit peak-distortion model from block runs at the corner: the
±1 pulse responses of the victim and both neighbours, the phase table, the slicer clocks' duty cycle, the slicer's
aperture offset and the DAC transfer. These are what the case file holds, and the bench prints the lock, eye and
margins of this pulse model, as training from a stored case does. The lane bench adds a crossing run that fits each
edge to the slicer input by the run before it and the run before that (the serialiser's edges are read from the
same run), and compares that fitted edge model with the transistor lane.

The pulse model reads a wider eye than the fitted edges. On the same block runs at tt (those of `build/final_tt`
with the previous interp deck, measured again in `build/reuse_old` and `build/reuse_new`) the model bench's worst
timing margin is +1.36 ps against −2.98 ps with the fitted edges, its eye 0.85 UI wide against 0.71 UI and its
height 163.4 against 157.1 mV. The case file is the same with and without the crossing run, so training is not
changed.

The model bench's voltage margin takes the root-sum-square of the mismatch bench's 3σ offsets (14.6 mV at tt, 16.1 at ss and ss_lr, 14.7 at ff and ff_hr) in place of the budget's 18 mV, and each
bit carries the static offset of one seed. Error rates from the model are estimates with 1.0 mV and 0.4 ps rms of
noise and jitter from the budgets.

The lane bench judges the model against the transistor lane like for like. The fitted edge model is evaluated on
the lane's own victim and neighbour bits, with the lane's skews, at each of the lane's own sampling instants, and
its eye height, edges and timing margin are compared with the transistor eye read at the same instants on the same
bits (section 2.1). The worst case over every pattern is printed beside them and enters no agreement row. On the
previous revision's clean-clone CI lanes the worst case read above the lanes' own eyes at four of five corners, so
pattern coverage and model error could cancel. In this revision's lanes the model on the lane's bits reads 4 to 16%
above the transistor eye, and its worst case lies between the two (section 2.1, `doc/failures.md`, section 10).

The model bench also measures the drift of the clock path against the data path from 0 to 105 °C, from a clock-lane
run at one code and a run of the pulse deck at each temperature, and prints the timing margin that each bit keeps
at its trained code (`model/tercel/drift.py`). The table gives the drift from transistor runs of those decks
(`build/drift2_CORNER`, at code 49 at tt and code 0 elsewhere) and the model's holding margins from the model bench
runs of the clean-clone CI run (`build/signoff/tercel/spec/model/CORNER`), which measured the drift again at the
corner's own clock code as 2.85, 1.47, 9.84, 0.78 and 1.72 ps. The short windows were checked against longer runs
at tt only.

| Figure | tt | ss | ss_lr | ff | ff_hr |
|---|---|---|---|---|---|
| clock path, 0 to 105 °C (ps) | +8.67 | +8.30 | +16.53 | +6.08 | +5.76 |
| data path, 0 to 105 °C (ps) | +5.76 | +6.37 | +6.44 | +5.27 | +5.48 |
| drift of the clock path against the data path (ps) | +2.91 | +1.92 | +10.09 | +0.81 | +0.28 |
| smallest margin at a trained code, worst of 18 starts (ps, model) | 10.60 | 9.17 | 10.83 | 7.72 | 8.25 |
| bits whose margin holds the drift, of 8 | 8 | 8 | 8 | 8 | 8 |
| CPU of the four runs (s) | 84 | 96 | 116 | 112 | 118 |

With the eye scan every holding bit fits the drift at every corner, with 7.7 (tt), 7.7 (ss), 1.0 (ss_lr), 6.9 (ff)
and 6.5 ps (ff_hr) to spare in the model (`signoff/pending`, clock_path_drift).

The model's timing margin is the distance from the sampling instant to the nearer eye edge less the timing budget
below. The transistor lane's margin, and the model margin that the lane bench compares with it, take every line
but the clock crosstalk, because the lane reads its eye at its real slicer clock edges.

| Line | Allowance (ps) |
|---|---|
| phase quantisation | 2.0 |
| loop dither | 4.0 |
| duty cycle | 1.3 |
| jitter | 2.8 |
| slicer aperture | 3.0 |
| slicer clock crosstalk, model only | 1.91 |
| total, model bench | 15.01 |
| total, transistor lane | 13.1 |

The crosstalk line is the largest move of one slicer clock edge that the clock line's switching neighbours cause,
over the corners. It comes from pairs of clock runs at one code (`benches/clock_crosstalk.py`, runs
`build/xtalk_CORNER`, transistors), one with the neighbours sending PRBS7 and one with them held low, each read over
the 11 CK and CKB rises from 3 ns on. The table gives the spread of the rises about the ideal 125 ps grid in both
runs, and the largest move of an edge from its mean position in the difference of the two runs.

| Corner | Code | CK spread, switching (ps pk-pk) | CK spread, quiet | CKB spread, switching | CKB spread, quiet | Largest move (ps) |
|---|---|---|---|---|---|---|
| tt    | 17 | 1.58 | 0.04 | 2.23 | 0.01 | 1.27 |
| ss    | 4  | 3.00 | 0.05 | 3.10 | 0.02 | 1.80 |
| ss_lr | 5  | 2.98 | 0.04 | 2.36 | 0.02 | 1.91 |
| ff    | 1  | 2.57 | 0.04 | 1.81 | 0.01 | 1.51 |
| ff_hr | 51 | 1.82 | 0.04 | 1.63 | 0.01 | 1.08 |

With quiet neighbours the edges spread by 0.05 ps or less, so the spread is crosstalk. The ff and ff_hr pairs ran
with gmin stepping skipped in the operating point, which at tt gave the same edges within 1e-6 ps. The codes are
those of the lane runs in section 2.1, whose spread over 480 UI (2.0 to 3.7 ps pk-pk) is wider than that of the 11
edges here. Half of the largest lane spread (1.85 ps) lies within the line.

### 2.5 Cost

Every bench makes each run that it reads, in its own run folder, and a run that two of its own measurements read is
made once. No bench takes another bench's runs and nothing is cached, so the model and lane benches both make the
pulse, phase-table, DAC, clock and aperture runs at every corner, and a planted fault reruns its bench whole. The
benches print the CPU of each ngspice run (`cpu_NAME_s`), of the training (`cpu_training_s`) and of the whole bench
(`cpu_bench_s`, the process and every child it has waited for). The `--reuse` option measures again from a bench's
own finished folder while designing and is never used in sign-off.

A clean-clone CI run of commit 71b5727 (empty HOME, `CI=true`, the reference folder read-only beside the clone)
was pinned to two cores of this 8-core machine, with nothing else running on the machine until another CI run took
the other six cores for the last 6 minutes of the faults. It ended SIGNOFF OPEN with exit 0
after 91.7 minutes and took 167.1 CPU minutes: 69.4 minutes for the spec stage, 21.0 for the planted faults and
1.3 for the set-up and unit tests. Its own runs kept the load average between 1 and 5, because up to three ngspice
runs queue on the two cores. The table gives the CPU of each bench from its `cpu_bench_s` (`cpu_s` for the logic
bench) in that run (`build/signoff/tercel/spec/BENCH/CORNER` and `build/signoff/tercel/faults/FAULT`).

| Bench | tt | ss | ss_lr | ff | ff_hr | CPU minutes in all |
|---|---|---|---|---|---|---|
| `lane` (block runs, crossing run, one training, 456 UI lane) | 1,173 | 1,093 | 960 | 1,119 | 1,078 | 90.4 |
| `model` (block runs, drift runs, 18 trainings) | 298 | 304 | 274 | 380 | 380 | 27.3 |
| `mismatch` (tt, ss and ff, 20 seeds) | 533 | | | | | 8.9 |
| `logic` | 99 | | | | | 1.7 |
| `model` under the planted DAC slip | 420 | 399 | 317 | 355 | 356 | 30.8 |
| `logic` under the planted vote slip | 114 | | | | | 1.9 |
| slicer decks with and without the tail slip, unit tests, set-up | | | | | | 6.1 |

The transistor lane took 1.25 (ss_lr) to 1.66 (tt) CPU s a simulated bit, under the 2 aimed at, and the mismatch
bench 533 CPU s, under its 10 CPU minutes. The whole run misses its budget of 150 CPU minutes by 17 and of 80
minutes on two cores by 12 (`signoff/pending`, ci_two_cores). With the logic's flow, planned at about 35 minutes on
two cores and not built yet, the run would take about 127 minutes, over the 120 that CI allows. The lanes take 54% of it, and each lane bench also
makes its own pulse, phase-table, DAC, clock and aperture runs and the crossing run, about 400 CPU s a corner
(model_block_cost, interp_deck_cost, crossing_run_cost). The fast corners run on 2.5 ps steps, 17% more time points
than 3 ps (section 2.1).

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
| `make lane` | installs the Python packages, runs the lane bench at tt and prints its figures, with a table of the rows it judges on standard error (`CORNER=ss` for another corner) |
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
