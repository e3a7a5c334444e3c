# Tercel-link logic

## 1 Design

The logic is SystemVerilog on the 500 MHz word clock `wclk`, with 32-bit words for each of eight bits. Only the
transmit gearbox runs on the 2 GHz clock `clk2g`, which comes from the same source as `wclk`. Every register has an
asynchronous reset on `rst_n`, and the logic holds no latch and no initial block.

Each bit has its own slice. The slice takes its receive word on the `wclk` edge chosen for it, and two loops adapt
it. The phase loop drives the interpolator's 16 thermometer lines and two sign lines, and the data-level loop drives
the 6-bit DAC code of the error slicers. A sequencer trains the eight slices together and raises `trained` or
`train_fail`. Each bit's sampling phase is placed by an eye scan, which counts the PRBS checker's errors at every
interpolator code and sets the phase to the middle of the open codes. The data level is then found at that code, and
the sign-sign Mueller-Muller detector is measured over nine codes about it. A bit tracks with that detector only
where its measured vote slope can hold the code against the vote's noise, and otherwise holds its scanned code until
the next training. The modules are listed below.

| Module | Function |
|---|---|
| tercel_prbs_gen | PRBS7 (x^7 + x^6 + 1), 32 bits a word for each bit, seed from a register |
| tercel_tx_gearbox | 32 bits at 500 MHz to 8 bits at 2 GHz for the four tx_mux2 |
| tercel_rx_capture | `wclk` edge choice for each bit's word |
| tercel_prbs_check | self-seeding PRBS7 checker with error count, and each word's error count for the scan |
| tercel_scan | open runs of the scan and their midpoint, and the vote sweep's bias, loop sign and tracking choice |
| tercel_mm_pd | sign-sign Mueller-Muller votes on patterns 100 and 001, less the scanned code's vote, times the loop sign |
| tercel_pi_filter | proportional-integral step of at most one code every 8 words, placed codes, and the line walker |
| tercel_dlev | data-level code by a six-step search, then sign-sign adaptation on d[k] = 0 |
| tercel_train | reset, edge choice, scan, level, sweep, lock, check and done, with time-outs and a fail flag |
| tercel_regs | control and status registers on a 6-bit address bus |
| tercel_top | eight bit slices, the sequencer and the registers |

The PRBS7 bit order is the one of `tercel.prbs.prbs7` in the model: bit n of the stream is the register's top bit
after n shifts, so bits 0 to 6 are the seed, top bit first.

## 2 Ports

The ports of `tercel_top` are given below. Bit b of the lane group owns the slice of each bus shown in the last
column, and within a word or a 2 GHz group the lowest index is the earliest in time.

| Port | Direction | Width | Clock | Function | Slice of bit b |
|---|---|---|---|---|---|
| wclk | in | 1 | | 500 MHz word clock | |
| clk2g | in | 1 | | 2 GHz transmit clock, edges aligned with `wclk` | |
| rst_n | in | 1 | async | reset, active low | |
| rx_data | in | 256 | rx_word_clk | data-slicer decisions, 32 a word | [32b+31:32b] |
| rx_err | in | 256 | rx_word_clk | error-slicer decisions of the same UIs, 1 above the DAC threshold at the -1 level, valid where rx_data is 0 | [32b+31:32b] |
| rx_word_clk | in | 8 | | word clock of each bit, rising 0.5 ns after its word changes | [b] |
| tx_data | out | 64 | clk2g | transmit bits, 8 a 2 GHz cycle | [8b+7:8b] |
| pi_therm | out | 128 | wclk | interpolator thermometer lines t0 to t15 | [16b+15:16b] |
| pi_sign | out | 16 | wclk | interpolator signs si (low) and sq (high), 1 for plus | [2b+1:2b] |
| dac_code | out | 48 | wclk | error-slicer DAC code | [6b+5:6b] |
| reg_addr | in | 6 | wclk | register address | |
| reg_wdata | in | 32 | wclk | register write data | |
| reg_we | in | 1 | wclk | register write strobe, one cycle a write | |
| reg_rdata | out | 32 | wclk | register read data, registered, one cycle after reg_addr | |
| trained | out | 1 | wclk | training passed, held until the next start | |
| train_fail | out | 1 | wclk | a training phase timed out, held until the next start | |

The thermometer and sign lines follow `tercel.picode.code_lines`, and code 0 to 63 covers one 8 GHz period from
early to late. A code step writes one line a `wclk` cycle, so a step across a quadrant corner takes two cycles and a
sign only moves while its phase carries no current.

## 3 Registers

The registers are 32 bits wide on the 6-bit address bus. A write takes effect on the `wclk` rise with `reg_we`
asserted, and unlisted bits read as zero. The per-bit registers are at the base address plus b. The map is given
below.

| Address | Register | Field | Bits | Reset | Access |
|---|---|---|---|---|---|
| 0x00 | CONTROL | start, one-cycle pulse that starts or restarts training | [0] | 0 | W, reads 0 |
| 0x01 | STATUS | training state (section 4) | [3:0] | 0 | R |
| | | trained | [4] | 0 | R |
| | | train_fail | [5] | 0 | R |
| | | state that failed (3 for a bit that failed its scan) | [11:8] | 0 | R |
| | | lock flags of bits 7 to 0 | [23:16] | 0 | R |
| | | capture edge of bits 7 to 0, 1 for falling | [31:24] | 0 | R |
| 0x02 | TRACK | least size of the sweep's slope sum for a bit to track, in votes times codes | [13:0] | 900 | RW |
| 0x03 | LOOP | integral shift, the integral path's weight is 2^-shift | [3:0] | 10 | RW |
| | | dead band of the vote sum, in votes | [15:8] | 8 | RW |
| 0x04 | WORD_CLOCK_TIMEOUT | words to wait for every word clock to toggle | [15:0] | 256 | RW |
| 0x05 | LOCK_TIMEOUT | words allowed after the sweep before every bit with an open eye has locked | [23:0] | 16384 | RW |
| 0x06 | CHECK_WORDS | error-free words needed by every bit with an open eye to pass the check | [15:0] | 256 | RW |
| 0x07 | CHECK_TIMEOUT | words allowed for the check | [23:0] | 4096 | RW |
| 0x08 | TX_SEED_LOW | PRBS7 seeds of bits 0 to 3, one a byte | [6:0], [14:8], [22:16], [30:24] | 0x7F, 0x35, 0x5A, 0x1B | RW |
| 0x09 | TX_SEED_HIGH | PRBS7 seeds of bits 4 to 7, one a byte | [6:0], [14:8], [22:16], [30:24] | 0x66, 0x4C, 0x2D, 0x71 | RW |
| 0x0A | SCAN | settle words after each placed code, before counting | [3:0] | 4 | RW |
| | | counted words at each code of the scan, 0 read as 1 | [11:8] | 8 | RW |
| 0x10 + b | START | phase code that the scan starts from | [5:0] | 0 | RW |
| | | DAC code that training starts from | [13:8] | 31 | RW |
| 0x18 + b | CODES | phase code | [5:0] | 0 | R |
| | | DAC code | [13:8] | 31 | R |
| | | locked | [16] | 0 | R |
| | | capture edge, 1 for falling | [17] | 0 | R |
| | | word clock seen toggling | [18] | 0 | R |
| | | scan passed | [19] | 0 | R |
| | | tracking | [20] | 0 | R |
| | | loop sign, 1 where the vote rises with the code | [21] | 0 | R |
| 0x20 + b | ERRORS | PRBS errors since the check started, saturating | [31:0] | 0 | R |
| 0x28 + b | LOCK_WORDS | words from the start to lock, counting on while unlocked, saturating at 4095 | [23:0] | 0 | R |
| 0x30 + b | SCAN_RESULT | scanned code, the midpoint of the longest open run | [5:0] | 0 | R |
| | | codes in that run | [13:8] | 0 | R |
| | | open runs of at least 8 codes, saturating at 7 | [18:16] | 0 | R |
| 0x38 + b | SWEEP | votes of one 8-word update at the scanned code, signed | [15:0] | 0 | R |
| | | slope sum, offset times votes over offsets -4 to +4, signed | [31:16] | 0 | R |

The transmit stream of each bit starts from its seed when reset is released and again whenever a different seed is
written, and otherwise runs free. A seed of zero gives an all-zero stream on that bit. Loading the start registers
does not move the codes until training is started, and every start loads them again.

## 4 Training

Training is started by a write of 1 to CONTROL[0] and passes through the states below. Every state that can wait
on the channel has its own time-out, and a time-out sets `train_fail` and records the state in STATUS[11:8].

| Code | State | Action | Leaves when | Time-out |
|---|---|---|---|---|
| 0 | idle | codes held at the START reset values | start | none |
| 1 | settle | codes loaded from START, loops held | every word clock has read differently on a rise and the next fall of `wclk` | WORD_CLOCK_TIMEOUT |
| 2 | edge | one `wclk` sample of each synchronised `rx_word_clk` picks the capture edge, then 4 words to fill the pipeline | after 5 words | none |
| 3 | scan | each bit's phase steps one code at a time over all 64 codes from its start code, the checker's errors counted at each | 64 codes done | none, bounded by its counts |
| 4 | centre | each bit that passed its scan walks to its scanned code | every bit has arrived | none |
| 5 | level | six-step search of the DAC code, then 32 words of sign-sign adaptation | after the search and 32 words | none |
| 6 | sweep | level held, votes counted at the scanned code and 4 codes either side, then back to the scanned code | 9 codes done and every bit back | none |
| 7 | track | both loops run, lock sought for each bit that passed its scan | every such bit has locked | LOCK_TIMEOUT |
| 8 | check | PRBS checkers seed themselves and count | every bit that passed its scan has had CHECK_WORDS error-free words in a row | CHECK_TIMEOUT |
| 9 | done | `trained` asserted | next start | none |
| 10 | fail | `train_fail` asserted | next start | none |

The word clocks run at the `wclk` rate, so a running one reads differently on the two edges of `wclk` and a stopped
one does not. A sample of `rx_word_clk` that reads high picks the rising edge of `wclk`, and one that reads low picks
the falling edge.

Every placed code is held for a dwell. The sequencer first waits until each bit's lines have reached its code, which
takes one `wclk` cycle, or two across a quadrant corner. It then waits SCAN[3:0] words (4 at reset) before it
counts. One of them lets the slicer clock settle after the write, because the clock lane's converters need about
2 ns to take up their new bias, and three cover the word's way from the slicers through the deserialiser, the
receive register and the capture register. The scan then counts the checker's errors over SCAN[11:8] words (8 at
reset, 256 decisions, two PRBS7 periods), and the sweep counts votes over 8 words, one loop update. A scan code
therefore takes 14 or 15 words, and the whole scan about 930 words.

A bit that fails its scan fails alone. Its codes stay at its start values, and it takes no part in the level, the
sweep, the lock or the check, so the other bits train as usual. When they have passed the check, training ends in
the fail state with STATUS[11:8] = 3. If no bit passes its scan, training fails right after the scan. `trained` is
therefore raised only when every bit has been placed by its own scan.

A bit is locked when, over a 64-word window, its phase code and its DAC code have each stayed within a span of three
neighbouring codes, the DAC code has been neither 0 nor 63, and at least 256 samples had d[k] = 0. The DAC code is
held to the span because a data level still on its way is no lock. The lock flag is held until the next start,
except that a DAC code reaching 0 or 63 in the track state clears it. Both loops keep running through check, done
and fail.

The PRBS checker seeds itself from the first seven bits of a word and then runs free, so each wrong bit counts once.
A word with more than 8 mismatches is taken as lost alignment, and the next word seeds the checker again. The
checker runs through the scan as well, where only its per-word error count is used, and it is cleared before the
check. Each word's count is registered before it is summed, so ERRORS trails the word by one `wclk` cycle, while the
clean-word count of the check sees every word in its own cycle.

On every model case of the logic bench and the model bench the training takes 1,596 to 1,622 words from the start
write to `trained`, of the 2,000 allowed. The scan takes about 930 of them, the level search and its 32 words 86,
the sweep about 135, and the lock window and the check at least 64 and 257.

## 5 Placement

### 5.1 Eye scan

The 64 interpolator codes span one 8 GHz period, which is two UIs, so an open eye appears twice around the code
circle. At each code the scan sums the checker's errors over the counted words, and a code with no error is open.
The scan follows the runs of open codes around the circle, the wrap from the last code to the first included, and
keeps the longest. A bit passes the scan only with exactly two open runs of at least 8 codes, one a UI. A closed,
dead or stuck bit has none, and an eye broken by errors inside it has more.

Where the phase table steps back inside the crossing (by up to 2.1 ps from code 55 to 56 at ss), a code there can
read open between closed codes. The model bench's ss case gave bit 6 a third run of one code this way, so an open
run shorter than 8 codes (about 16 ps) is taken as part of the crossing and not counted.

The scanned code is the midpoint of the longest run, counted in codes from its first open code. A run of an even
number of codes has its midpoint between two codes, and it is rounded towards the end whose closed neighbour counted
fewer errors, because that neighbour lies nearer the eye's edge. The midpoint is taken in codes, so the phase
table's integral nonlinearity moves it from the eye's centre in time. The placement limit of both benches is 3 ps
plus that error, taken over every position of a run around the phase table at the lengths of the runs that the scan
placed its bits on. The lengths found and the error at them on the logic bench's cases (run `build/run/logic_final`)
are given below.

| Case | Open runs (codes) | Midpoint error |
|---|---|---|
| `model_tt.json`, every start of a placed case | 25 to 32 | -8.0 to -7.7 ps, +7.1 ps with the asymmetry zero |
| `model_tt.json` with 20 mV rms of noise | 19 to 26 | -8.2 ps |
| `model_bench_tt.json` | 27 to 29 | +4.8 ps |
| `model_bench_ss.json` | 28 to 34 | +9.7 ps |
| `model_bench_ss_lr.json` | 27 to 32 | +7.0 ps |
| `model_bench_ff_hr.json` | 27 to 29 | +5.7 ps |

Over 20 to 24 codes, the lengths that the limit took before, the same tables gave -8.3, +5.1, +10.1, -6.8 and
+6.4 ps. At the lengths found, the ss_lr error changes sign and grows by 0.2 ps, and the others are 0.3 to 0.7 ps
smaller.

### 5.2 Data level

The error slicers sit at the -1 level. DAC code k sets a threshold level T_k > 0 that rises with the code, and the
error slicer reads 1 when its input v > -T_k, so only a sample with d[k] = 0 is valid. A zero that reads 0 lies
beyond the threshold and asks for a larger code, and a zero that reads 1 asks for a smaller one. Every one reads 1
and is ignored.

With the phase at its scanned code, the DAC code is found by successive approximation. Each of six trials sets the
next lower bit of the code, waits the settle words, counts the samples with d[k] = 0 and those beyond the threshold
over 4 words, and keeps the bit when more than half were beyond. The sign-sign loop then takes over. It moves the
code by one after every 16-word frame, up when most samples with d[k] = 0 were beyond its threshold, and by two codes
when all of them fell on one side. Each word's counts are registered before they are summed. A search step takes
its last word as it steps, and the loop moves the code in the word after its frame. The level is held through the
sweep and runs again from the track state on. No floor is taken from the other bits.

### 5.3 Vote sweep and tracking

The Mueller-Muller detector votes on d[k] = 0 with the patterns 100 and 001 (in time order d[k-1] d[k] d[k+1]).
A zero of pattern 100 reads -h0 + h(+1) - h(-1) and one of pattern 001 reads -h0 - h(+1) + h(-1), so against a
threshold at the level -h0 pattern 100 votes e[k] and pattern 001 votes its inverse, both read as the sign of
h(+1) - h(-1). These are the patterns 110 and 011 of a detector on ones with d[k] inverted. The vote is zero
away from the data level, because the error sample is then the same for every pattern, so it is measured only after
the level has settled at the scanned code. With the level held, the sweep counts the votes of one 8-word update at
the scanned code and at 4 codes either side. The update at the scanned code becomes the bias, which is taken off
every later update so that the loop rests at the scanned code. The sum of offset times votes over the nine codes is
60 times the least-squares slope in votes a code. The loop sign is set so that a later code draws a smaller vote.

The loop updates every 8 words and moves the code by one when the bias-free votes plus the integral path exceed the
dead band. A bit tracks only when the size of its slope sum reaches TRACK (900, a slope of 15 votes a code). At that
slope the restoring vote 2 codes from the scanned code is 30, which is the dead band of 8 plus twice the noise of an
update at the level (about 11 votes for about 120 votes an update). A bit below it holds its scanned code, and the
drift of the clock path against the data path must then fit inside its timing margin until the next training.

The vote against code was measured by the RTL's own sweep on the logic bench's corner cases (start unstable_dac63,
run `build/run/logic_final`), and by the model bench at tt from its own case at the trained codes with the trained
DAC codes held (`bitN_mm_votes_K` and `bitN_mm_vote_slope`, run `build/run/model_tt`). The slope sums of the RTL's
sweep are given below. No bit at any corner reaches 900, so every bit holds its scanned code. The model bench's
slope sums at tt lie between -28 and +552. The votes at the scanned code are mostly negative (-65 to +22), and the
slope is that of the vote's mean, which is no restoring force within a code or two. ss, ss_lr and ff_hr give both
signs of slope among the bits, so no single loop sign could serve. At ss the same bit's slope sum changes sign
between starts (bit 1 reads +166 here and -219 in the first start of the model bench's `--case` run on the same
case), so the sweep there reads noise. A pure post-cursor of 20% of h0 votes later and a pure pre-cursor votes
earlier on zeros (`tests/test_placement.py`), which fixes the sense of the patterns.

| Corner | Slope sums of bits 0 to 7 (RTL sweep) | Largest size | Bits tracking |
|---|---|---|---|
| tt | 561, 285, 375, 300, 365, 230, 594, 521 | 594 | none |
| ss | -104, 166, 57, 114, -248, -107, 160, 196 | 248 | none |
| ss_lr | 222, 301, 3, -28, 81, 225, 325, 242 | 325 | none |
| ff_hr | 395, 306, 438, -47, 266, 266, 477, 402 | 477 | none |

The ss and ff corners without their own resistor scaling were not run, because no case was made for them.

### 5.4 Placement on the model cases

The placement of each bit's final code was checked against the centre of its eye in each case, as found from the
case's own pulse responses, crosstalk and PRBS7 streams without noise (`tercel.placement.case_eyes`), and by the
model bench against its model eye. The results are summarised below from the logic bench's datasheet (sections 5
and 6). Every figure comes from the model, with 1.0 mV rms of noise and 0.4 ps rms of jitter, and every limit is
3 ps plus the midpoint error at the run lengths found.

| Case | Run | From the eye's centre | Limit |
|---|---|---|---|
| `model_tt.json`, every start and changed case | logic bench | +0.6 to +6.5 ps | 10.1 to 11.2 ps |
| `model_bench_tt.json`, start unstable_dac63 | logic bench | -3.5 to +0.1 ps | 7.8 ps |
| `model_bench_ss.json`, start unstable_dac63 | logic bench | -5.2 to +1.5 ps | 12.7 ps |
| `model_bench_ss_lr.json`, start unstable_dac63 | logic bench | -2.1 to +2.9 ps | 10.0 ps |
| `model_bench_ff_hr.json`, start unstable_dac63 | logic bench | -2.5 to +1.7 ps | 8.7 ps |
| the model bench's own tt case | model bench, 18 starts | -3.4 to +0.2 ps | 7.8 ps |

The placement rests inside its limit on every case. With `benches/model.py --case` on the same four
`model_bench_CORNER.json` cases, all 18 starts of each trained and rested -5.0 to +5.0 ps from the centre, inside
limits of 7.8 to 13.1 ps (logic bench datasheet, section 6). The midpoint error itself, up to 10.1 ps, is the phase
table's, and is left to the interpolator's linearity target. The model bench was not run from block runs at ss,
ss_lr and ff_hr on this revision.

## 6 Rules

The rules below come from the review of the plan. Each is a case that the logic's testbench must hold.

1. The interpolator is driven by 16 thermometer lines and two sign lines straight from registers. Each code step
   changes exactly one line, and a sign changes only while its phase carries no current (map in
   `tercel.picode.code_lines`).
2. Votes are summed over 8 words before a step of at most one code, and the integral path is weak. The code's peak
   to peak after lock is printed by the testbench and used by the model as loop dither.
3. The phase is placed by the eye scan before any loop runs. Both loops keep running after `trained` is asserted
   where the vote slope allows the phase loop to track, and the data level always does. The testbench drifts the
   clock delay and h0 after `trained` and requires error-free operation and the placement limit.
4. Lock needs the phase code within ±1 for 64 words, a DAC code that is neither 0 nor 63, and at least 256 samples
   with d[k] = 0 in that window. A pinned DAC code is a failure, never a lock.
5. The PRBS checker counts every run of seven or more zeros as an error, so a stuck-low bit never passes. The
   testbench has a stuck-low bit whose training must time out and raise `train_fail`.
6. `rx_word_clk` of each bit is shifted by a quarter word period (0.5 ns) from the instant its word changes, so one
   `wclk` sample of it selects the safe capture edge. The testbench sweeps the word phase over the whole 2 ns.
7. The capture edge is chosen before joint adaptation, because the word clock runs without lock. The training bench
   includes words that change at the default edge, with skew between the bits.
8. Training starts include, for every bit, its unstable phase and the phases 0.4 UI from lock, each with DAC codes 0,
   31 and 63. A failed start prints a lock count above the time-out.
9. The testbench includes a closed-eye channel, on which training must time out and raise its flag.

## 7 Checks

The checks below are run by `make rtl`, apart from the checker and simulator comparisons, which are pytest cases,
and `make sta`. The figures are those of the last run of each.

| Check | Tool | Result |
|---|---|---|
| lint of every module, `-Wall` | Verilator 5.046 | no warning |
| synthesis, `synth -flatten`, `check -assert`, no `$dlatch` | yosys 0.69 with `read_slang` | no latch, 50 051 cells of which 5 750 flip-flops |
| smoke testbench (`tb/smoke_tb.sv`) on a toy channel | Icarus 13 | trained in 1 370 words, no PRBS error, no line write that changed more than one line or moved a sign under current, transmit PRBS7 recurrence held, a bit held low after training counts errors |
| smoke testbench with bit 5 low from the start (`+dead`) | Icarus 13 | bit 5 failed its scan, the other seven bits locked (STATUS lock flags 0xDF), then `train_fail` with STATUS[11:8] = 3 |
| line walker (`tb/pi_filter_tb.sv`), 20 000 cycles of random loop steps and place-code jumps | Icarus 13 | 9 631 writes, none changing more than one line or moving a sign under current, no phase jump over one code, all 64 codes visited |
| reset test (`tb/reset_tb.sv`, `tercel.reset`) | Icarus 13 | 0 output bits unknown in reset, after release and over a read of every address |
| PRBS checker against `tercel.prbs.check_self_seeded` (`tests/test_prbs_check_rtl.py`) | Icarus 13 | equal counts for flipped bits and zero runs inside and across words |
| training of all 18 starts on `model_tt.json` (`tests/test_train_simulators.py`) | Icarus 13 and Verilator 5.046 | equal lock words, codes, lock flags, capture edges and error counts for every start |
| slow-corner timing (`make sta`) | yosys 0.69 mapped to the asap7 RVT SS libraries, OpenSTA | section 8 |

The toy channel of the smoke testbench repeats its eye every 32 codes, with random decisions further than 10 codes
from each peak. It checks the logic's plumbing, and the closed loops on the lane's own pulse responses are left to
the logic's cocotb bench.

## 8 Timing

`make sta` maps the logic with yosys onto the asap7sc7p5t RVT SS libraries of the OpenROAD-flow-scripts platform
(flip-flops by `dfflibmap`, the rest by ABC with its buffering and sizing), and times the netlist with OpenSTA at
2 ns on `wclk` and 0.5 ns on `clk2g` with ideal clocks and no wires. The receive buses and `rst_n` are taken as
false paths. The target prints the worst path of each clock with the source line of its start and end registers.
The runs on four revisions of the RTL are given below. The last took 117 CPU seconds.

| RTL | Run | Cells | Flip-flops | Worst setup slack, `wclk` | Worst setup slack, `clk2g` | Total negative slack |
|---|---|---|---|---|---|---|
| data-level climb (4d4962e) | `build/sta_main` | 43 883 | 5 186 | -982.0 ps | | -365 500 ps |
| eye scan (e7782f7) | `build/sta_before` | 41 494 | 5 423 | -1 306.5 ps | +169.2 ps | -1 972 685 ps |
| timing rework (de84b30) | `build/sta_timing` | 42 866 | 5 750 | +279.9 ps | +236.2 ps | 0 |
| error slicers at the -1 level (this revision) | `build/sta_zeros` | 42 815 | 5 750 | +261.7 ps | +236.2 ps | 0 |

ABC buffers only inside the logic it maps, so a flip-flop's output net carries no buffer tree, and a register with
a large fanout sets the slack. The eye scan's worst path started at the start pulse, whose output drove 661 loads
and took 1 871 ps alone. The structure of this revision is therefore built so that no register drives more than a
few tens of loads and no cycle holds a popcount followed by a wide sum. The changes are listed below.

| Path | Change | Added latency |
|---|---|---|
| start pulse to every slice's clears | 24 copies of the start register, one for each slice, scan and lock detector, besides the sequencer's own | none |
| gearbox load to the 32 transmit registers | load decided a 2 GHz cycle ahead, in two registers for the two halves of the word | none |
| checker's reseed loop | each word counted against the running register and against its own first seven bits at once, and the count chosen last | none |
| checker's count to ERRORS and to the scan | the word's count is registered, and the scan takes the last word of each code at its done strobe | ERRORS one cycle |
| level counts to the search and the loop | each word's counts are registered, and the search takes its last word at its step | DAC code one word |
| integral path of the phase filter | the shifted integral is held in its own register, a cycle after the integral and in time for the next update | none |

The copies carry the `keep` attribute, because yosys merges identical registers. The scan, the sweep and the
training sequence count exactly the words they counted before. On the logic bench (run `build/logic_after` against
`build/logic_before` on commit e7782f7) every case gives the same phase codes, lock words (1 598 to 1 622 words on
the placed cases) and placement as before, with `failures = 0` and the drift case as its listed miss. The DAC codes
differ by up to two codes on some bits, because the level loop moves one word later and so meets other noise. The
closed eye's error count, read a few words after `train_fail`, is 593 against 672, because ERRORS trails its word.
The 18 starts of section 6 of the logic bench's datasheet were trained in Verilator on each `model_bench_CORNER.json`
case by both revisions (`build/starts_before_CORNER` and `build/starts_after_CORNER`). All 72 starts trained, with
the same phase codes and lock words (1 596 to 1 620 words), and 30 to 44 of each corner's 144 DAC codes differ by
one or two codes, within the same range as before. These figures come from the model.

The worst path at 2 ns runs from the receive register to a register of the PRBS checker, and the worst at 0.5 ns
from the gearbox's load register to its transmit bits. Neither includes wires or clock skew, which the flow adds. The
popcounts are not shared between the loops, and the checker now has two mismatch counts, so every bit carries seven
32-bit popcounts. No multiplier is left. The status counters already match their register fields. Every flip-flop
keeps its asynchronous reset, which maps to DFFASRHQNx1, the only asap7 flip-flop with one, so each still takes a
tie cell on its set input.

A hold check of the same netlists with the asap7 RVT FF libraries and ideal clocks was run by hand
(`build/hold_ff`, OpenSTA with `report_checks -path_delay min`). Between registers the worst hold slack is +34.0 ps
(+34.6 ps before), from `wclk` to the gearbox's `clk2g` registers. A register address input with no input delay
gives -3.7 ps, on both revisions, which the flow's input constraints must cover.
