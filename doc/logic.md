# Tercel-link logic

## 1 Design

The logic is SystemVerilog on the 500 MHz word clock `wclk`, with 32-bit words for each of eight bits. Only the
transmit gearbox runs on the 2 GHz clock `clk2g`, which comes from the same source as `wclk`. Every register has an
asynchronous reset on `rst_n`, and the logic holds no latch and no initial block.

Each bit has its own slice. The slice takes its receive word on the `wclk` edge chosen for it, and two loops adapt it
together. The phase loop drives the interpolator's 16 thermometer lines and two sign lines, and the data-level loop
drives the 6-bit DAC code of the error slicers. A sequencer trains the eight slices together and raises `trained`
or `train_fail`. The phase loop climbs the data level by default (section 5), and the sign-sign Mueller-Muller
detector remains selectable. The modules are listed below.

| Module | Function |
|---|---|
| tercel_prbs_gen | PRBS7 (x^7 + x^6 + 1), 32 bits a word for each bit, seed from a register |
| tercel_tx_gearbox | 32 bits at 500 MHz to 8 bits at 2 GHz for the four tx_mux2 |
| tercel_rx_capture | `wclk` edge choice for each bit's word |
| tercel_mm_pd | phase votes, sign-sign Mueller-Muller or data-level climb, plus the lock bias |
| tercel_pi_filter | votes summed over 8 words, then a proportional-integral step of at most one code, to thermometer and sign registers |
| tercel_dlev | sign-sign data-level adaptation of the 6-bit DAC code on d[k] = 1, above a floor set by the other bits |
| tercel_prbs_check | self-seeding PRBS7 checker with error count |
| tercel_train | reset, edge choice, joint adaptation, lock, check and done, each with a time-out and a fail flag |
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
| rx_err | in | 256 | rx_word_clk | error-slicer decisions of the same UIs, 1 above the DAC threshold, valid where rx_data is 1 | [32b+31:32b] |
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
asserted, and unlisted bits read as zero. The per-bit registers are at the base address plus b.

| Address | Register | Field | Bits | Reset | Access |
|---|---|---|---|---|---|
| 0x00 | CONTROL | start, one-cycle pulse that starts or restarts training | [0] | 0 | W, reads 0 |
| 0x01 | STATUS | training state (section 4) | [2:0] | 0 | R |
| | | trained | [4] | 0 | R |
| | | train_fail | [5] | 0 | R |
| | | state that timed out | [10:8] | 0 | R |
| | | lock flags of bits 7 to 0 | [23:16] | 0 | R |
| | | capture edge of bits 7 to 0, 1 for falling | [31:24] | 0 | R |
| 0x02 | DETECTOR | phase detector, 0 for Mueller-Muller, 1 for data-level climb | [0] | 1 | RW |
| | | lock bias, signed votes added to every loop update | [15:8] | 0 | RW |
| 0x03 | LOOP | integral shift, the integral path's weight is 2^-shift | [3:0] | 10 | RW |
| | | dead band of the vote sum, in votes | [15:8] | 8 | RW |
| 0x04 | WORD_CLOCK_TIMEOUT | words to wait for every word clock to toggle | [15:0] | 256 | RW |
| 0x05 | LOCK_TIMEOUT | words of joint adaptation allowed before every bit has locked | [23:0] | 16384 | RW |
| 0x06 | CHECK_WORDS | error-free words needed by every bit to pass the check | [15:0] | 256 | RW |
| 0x07 | CHECK_TIMEOUT | words allowed for the check | [23:0] | 4096 | RW |
| 0x08 | TX_SEED_LOW | PRBS7 seeds of bits 0 to 3, one a byte | [6:0], [14:8], [22:16], [30:24] | 0x7F, 0x35, 0x5A, 0x1B | RW |
| 0x09 | TX_SEED_HIGH | PRBS7 seeds of bits 4 to 7, one a byte | [6:0], [14:8], [22:16], [30:24] | 0x66, 0x4C, 0x2D, 0x71 | RW |
| 0x10 + b | START | phase code that training starts from | [5:0] | 0 | RW |
| | | DAC code that training starts from | [13:8] | 31 | RW |
| 0x18 + b | CODES | phase code of the loop, without the climb's probe | [5:0] | 0 | R |
| | | DAC code | [13:8] | 31 | R |
| | | locked | [16] | 0 | R |
| | | capture edge, 1 for falling | [17] | 0 | R |
| | | word clock seen toggling | [18] | 0 | R |
| 0x20 + b | ERRORS | PRBS errors since the check started, saturating | [31:0] | 0 | R |
| 0x28 + b | LOCK_WORDS | words from the start of joint adaptation to lock, counting on while unlocked, saturating | [23:0] | 0 | R |

The transmit stream of each bit starts from its seed when reset is released and again whenever a different seed is
written, and otherwise runs free. A seed of zero gives an all-zero stream on that bit. Loading the start registers
does not move the codes until training is started, and every start loads them again.

## 4 Training

Training is started by a write of 1 to CONTROL[0] and passes through the states below. Every state that can wait
has its own time-out, and a time-out sets `train_fail` and records the state in STATUS[10:8].

| Code | State | Action | Leaves when | Time-out |
|---|---|---|---|---|
| 0 | idle | codes held at the START reset values | start | none |
| 1 | settle | codes loaded from START, loops held | every word clock has read differently on a rise and the next fall of `wclk` | WORD_CLOCK_TIMEOUT |
| 2 | edge | one `wclk` sample of each synchronised `rx_word_clk` picks the capture edge, then 4 words to fill the pipeline | after 5 words | none |
| 3 | adapt | both loops run, lock sought for each bit | every bit has locked | LOCK_TIMEOUT |
| 4 | check | PRBS checkers seed themselves and count | every bit has had CHECK_WORDS error-free words in a row | CHECK_TIMEOUT |
| 5 | done | `trained` asserted | next start | none |
| 6 | fail | `train_fail` asserted | next start | none |

The word clocks run at the `wclk` rate, so a running one reads differently on the two edges of `wclk` and a stopped
one does not. A sample of `rx_word_clk` that reads high picks the rising edge of `wclk`, and one that reads low picks
the falling edge. Both loops keep running through check, done and fail.

A bit is locked when, over a 64-word window, its phase code and its DAC code have each stayed within a span of three
neighbouring codes, the DAC code has been neither 0 nor 63, and at least 256 samples had d[k] = 1. The DAC code is held
to the span because a data level still on its way leaves the phase votes cancelling and the phase code still. The
lock flag is held until the next start, except that a DAC code reaching 0 or 63 in the adapt state clears it.

The PRBS checker seeds itself from the first seven bits of a word and then runs free, so each wrong bit counts once.
A word with more than 8 mismatches is taken as lost alignment, and the next word seeds the checker again.

## 5 Phase detector and lock placement

### 5.1 Loop

The phase loop sums its votes and then moves the loop code by at most one code, up when the sum plus the integral
path (the summed votes shifted down by LOOP[3:0], rounded towards zero) exceeds the dead band, and down when it is
below minus the dead band. An update with no votes at all moves neither the code nor the integral, and at the reset
shift the integral term is at most 3 votes. A higher code places the slicer clock later. The DAC code moves by one
code at the end of every 16-word frame, up when most samples with d[k] = 1 were above its threshold, and by two
codes when all of them fell on one side, which halves the walk from a start code far from the data level. The DAC
code never steps below its floor, which is the sum of the other seven bits' DAC codes plus 15, divided by 16 (about
half their mean), and a code below a floor that has risen climbs one code a frame. The lines walk to a new code one
write a `wclk` cycle.

The data-level climb compares two neighbouring codes within each 16-word frame. The interpolator is at the loop code c
in words 0 to 7 and at c + 1 in words 8 to 15. The first 4 words of each half are skipped, because a code change
reaches the captured words only after the interpolator, slicers and word registers. Over the 4 counted words of each
half the detector counts the samples with d[k] = 1 and those of them above the DAC threshold, and its vote is the
cross product (above at c + 1 times ones at c, less above at c times ones at c + 1) divided by 32. A positive vote
means that c + 1 sees the higher level. The vote is about twice the difference of the two fractions times 64, it is
zero when the threshold lies outside the level's spread, and a difference in the ones counts alone casts none, so the
phase holds while the data level is still on its way. The loop updates once a frame, and the DAC code holds through
the frame so that both codes are judged against the same threshold. The lane therefore samples at c and c + 1 in
turn, which is one step of dither.

A slicer clock on the symbol crossing sees a one only where two ones meet, so about a quarter of its decisions are
ones, and their level stays flat over several codes (about 30 mV over codes 6 to 9 of bit 0 in the model bench's tt
case). The climb finds no gradient there. A frame with fewer than 112 ones in its 256 counted samples therefore steps
the loop code up by one, whatever its vote, and leaves the integral alone. PRBS7 gives 64 or 65 ones in every 128
consecutive bits, so a bit inside the eye never meets this rule.

Just after the crossing the ones fall into two groups, those after a one at well under half the data level and
those after a zero near zero. A DAC code that followed them down would put the threshold between the groups, where
the fraction above it can fall from c to c + 1 and hold the climb at the crossing. The floor of the DAC code keeps
the threshold above both groups there. A frame whose DAC code is at its floor, with fewer than a quarter of its ones
above the threshold, therefore steps the loop code up in the same way as a sparse frame. A bit inside its eye has
nearly all its ones above half the other bits' level, so it never meets this rule.

The interpolator can place a code earlier than the code below it. The model bench's phase tables at ss and ss_lr
step back by up to 2.1 ps from code 7 to 8, 55 to 56 and 63 to 0. Across such a step the climb's comparison is
reversed, so wherever the level slopes the loop rests on the two codes either side of it, up to 24 ps from the eye's
centre at ss_lr. An update that would reverse the loop's last step therefore continues that step instead when the
two controls together exceed three dead bands, and the next step is taken afresh. Near the level's peak the
controls mostly stay within a dead band or two, so the rule seldom acts there. A sparse step or a load clears the
last step. The Mueller-Muller detector's votes compare no codes, so the rule is left out with that detector.

The Mueller-Muller detector votes on d[k] = 1 with the patterns 110 and 011 (in time order d[k−1] d[k] d[k+1]).
Pattern 110 votes e[k] and pattern 011 votes its inverse, both read as the sign of h(+1) − h(−1), and the loop
updates every 8 words.

### 5.2 Placement

The lock placement of each candidate rule was computed from the lane's transistor pulse responses at every corner
(the clean-clone CI run's pulse runs), with both neighbours' crosstalk at their lane alignment, 1.0 mV rms of noise
and 4000 random patterns, by `tercel.placement`. The eye's centre is the midpoint of the edges found by
`tercel.peak.eye_edges` with both neighbours. Each figure below is the lock's distance from the eye's centre in ps,
positive when late, and the register value of each row is the single one that gives the smallest worst case over
the five corners.

| Rule | Register value | tt | ss | ss_lr | ff | ff_hr | Worst |
|---|---|---|---|---|---|---|---|
| h(−1) = h(+1), the model's cursor lock | | +9.1 | −21.6 | −0.9 | +19.1 | +4.8 | 21.6 |
| Mueller-Muller, sign-sign votes | bias 0 | +15.2 | −21.6 | −14.1 | +19.1 | +14.1 | 21.6 |
| Mueller-Muller, sign-sign votes | bias +19 votes an update (+0.145 a one) | +17.2 | −20.8 | −7.5 | +19.8 | +16.9 | 20.8 |
| Cursor ratio h(−1) = ρ·h(+1) | ρ = 0.10, searched 0 to 4 | +13.6 | +13.9 | −13.9 | +13.8 | +10.6 | 13.9 |
| Data-level climb | bias 0 | +3.0 | +2.5 | +3.0 | +3.5 | +1.7 | 3.5 |
| Data-level climb | bias −1 vote an update (−0.015 a one) | +2.7 | +0.9 | +2.9 | −0.2 | +1.4 | 2.9 |

The pulses have almost no pre-cursor, so h(−1) stays near zero over the whole early half of the eye while h(+1)
swings by a few mV about zero. Every cursor rule therefore locks where h(+1) happens to cross zero, and no single bias
or ratio brings all corners within 10 ps. The climb locks at the peak of the data level, which lies 1.7 to 3.5 ps
late of the eye's centre at every corner. It is the detector at reset, with a bias of 0. A bias of −1 vote an update
narrows the worst case only to 2.9 ps, which is inside the uncertainty of the noise assumed, so it is not used.

Note that the level is flat near its peak at tt, ss and ff. There the climb's mean vote stays within 5 of the 128
samples counted a frame over about 10 ps, so the count noise moves the code within that span, and only the integral
path pulls it to the peak. The loop's dither after lock must be taken from the logic's bench on the model, not from
this analysis.

## 6 Rules

The rules below come from the review of the plan. Each is a case that the logic's testbench must hold.

1. The interpolator is driven by 16 thermometer lines and two sign lines straight from registers. Each code step
   changes exactly one line, and a sign changes only while its phase carries no current (map in
   `tercel.picode.code_lines`).
2. Votes are summed over 8 words before a step of at most one code, and the integral path is weak. The code's peak
   to peak after lock is printed by the testbench and used by the model as loop dither.
3. Both loops run together from the start, and both keep running after `trained` is asserted, so that the phase and
   the data level track temperature drift. The testbench drifts the clock delay and h0 after `trained` and requires
   error-free tracking.
4. Lock needs the phase code within ±1 for 64 words, a DAC code that is neither 0 nor 63, and at least 256 samples
   with d[k] = 1 in that window. A pinned DAC code is a failure, never a lock.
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

The checks below are run by `make rtl`, apart from the checker and simulator comparisons, which are pytest cases.
The figures are those of the last run of each.

| Check | Tool | Result |
|---|---|---|
| lint of every module, `-Wall` | Verilator 5.046 | no warning |
| synthesis, `synth -flatten`, `check -assert`, no `$dlatch` | yosys 0.69 with `read_slang` | no latch, 50 460 cells of which 5 186 flip-flops |
| smoke testbench (`tb/smoke_tb.sv`) on a toy channel, climb and Mueller-Muller (`+mm`) | Icarus 13 | trained in 965 and 628 words, no PRBS error, no line write that changed more than one line or moved a sign under current, transmit PRBS7 recurrence held, a bit held low after training counts errors |
| smoke testbench with bit 5 low from the start (`+dead`), LOCK_TIMEOUT 1500 | Icarus 13 | `train_fail` asserted from the adapt state, the dead bit's LOCK_WORDS 1554, the other seven bits locked |
| line walker (`tb/pi_filter_tb.sv`), 20 000 cycles of random loop steps and probe reversals | Icarus 13 | 11 052 writes, none changing more than one line or moving a sign under current, no phase jump over one code, all 64 codes visited |
| reset test (`tb/reset_tb.sv`, `tercel.reset`) | Icarus 13 | 0 output bits unknown in reset, after release and over a read of every address |
| PRBS checker against `tercel.prbs.check_self_seeded` (`tests/test_prbs_check_rtl.py`) | Icarus 13 | equal counts for flipped bits and zero runs inside and across words |
| training of all 18 starts on `model_tt.json` (`tests/test_train_simulators.py`) | Icarus 13 and Verilator 5.046 | equal lock words, codes, lock flags, capture edges and error counts for every start |

The toy channel of the smoke testbench is a level that falls one DAC step a code from a peak at code 20 + b, with ISI
that tilts with phase and one step of noise. It checks the logic's plumbing, and the closed loops on the lane's own
pulse responses are left to the logic's cocotb bench.
