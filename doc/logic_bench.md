# Tercel-link logic bench

## 1 Design

The logic bench closes `tercel_top` in Icarus around a model of the eight receive bits. Every `wclk` cycle the
harness (`tercel.train.Harness`) reads each bit's thermometer, sign and DAC lines, samples a 32-bit word of data and
error decisions from the model case at those codes (`tercel.link`), and hands the word to `rx_data` and `rx_err` two
words later, at the bit's own word phase. `rx_word_clk` of each bit rises 0.5 ns after its word changes. In the
word-phase case the data are unknown (X) for 0.25 ns either side of every change, so a word taken on the wrong `wclk`
edge is caught. The
transmit side is not looped back. The harness sends PRBS7 with the seeds of the TX_SEED registers, and `clk2g` is
held low.

Each bit is sampled at the instant of its phase code in the case's phase table, the odd slicer one UI and the duty
error later, with seeded noise and jitter. A code step across the 63/0 wrap keeps the sampling instant continuous
and moves the word boundary by two symbols, one for each slicer, as on silicon, so the decisions in time order run
on without a gap. Lock words are counted from the `wclk` rise that takes the start write to the
first cycle with `trained` asserted, and a start that has not trained within 2000 words reports 2001.

Every case whose bits must lock is held to a placement limit. Each live bit's final phase code is read through the
case's phase table, with the clock delay of a drift case added, and its distance from the centre of that bit's eye
is taken modulo one UI. The eye is the span about the pulse's peak where every decision of the case's own PRBS7
streams, with both neighbours' crosstalk, the duty error and the offsets, is right without noise
(`tercel.placement.case_eyes`). The limit is 3 ps plus the midpoint error, the worst distance of the midpoint code
of a run from the midpoint of its ends in time over every position around the phase table
(`tercel.placement.midpoint_error`), because the scan takes its midpoint in codes. The error is taken at the lengths
of the open runs that the start's scan placed its live bits on (SCAN_RESULT), so a start whose scan passed no bit has
no limit and fails. The run lengths, the midpoint error and the limit are printed for each start.

## 2 Model case

A case is a JSON file, written by `python3 -m tercel.case` from a finished run folder of block runs, or by
`tercel.case.from_blocks` inside the model and lane benches. The generated file names its generator command. Its
fields are given below.

| Field | Unit | Content |
|---|---|---|
| format | | `tercel-case-1` |
| generator, comment | | command that wrote the file, and a note that it is generated |
| corner | | corner of the block runs |
| ui_s, dt_s | s | unit interval, and the spacing of every response |
| phase_s | s | even slicers' sampling instant of each of the 64 codes (clock crossing plus aperture offset) |
| duty_error_s | s | odd slicers sample one UI plus this after the even ones |
| dac_v | V | error-slicer threshold level T of each DAC code, referred to the slicer input, positive and rising with the code |
| noise_v_rms, jitter_s_rms | V, s | seeded input noise and sampling jitter |
| bits[b].skew_s | s | data arrival of bit b relative to the clock |
| bits[b].t0_s | s | time of the first response sample, from the start of the symbol's own slot |
| bits[b].pulse_v | V | response to one symbol of +1 against -1 (half the lane bench's lone 1 among 0s) |
| bits[b].asym_v | V | half the difference of the +1 response and the negated -1 response, halved the same way |
| bits[b].xtalk_a_v, xtalk_b_v | V | response to a symbol on bit b-1 and on bit b+1 (the group is taken as a ring) |
| bits[b].offset_v | V | slicer offset plus the random-data level at the slicer input |

The sampled voltage of bit b at instant t is the sum of s_m pulse(t - m UI - skew) over the symbols s_m = ±1, the
sum of asym over the same shifts, both neighbours' crosstalk and the offset. The data decision is v > 0 and the error
decision is v > -dac_v[code], each with its own noise draw. The error slicer sits at the -1 level, so its decision is
valid only where the data decision is 0.

The committed cases are listed below. Each names its generator command in the file.

| File | Made by | Content |
|---|---|---|
| `model_tt.json` | `tercel.case` from the block runs at tt of a clean-clone CI run on commit c4e8f5d (the lane bench's folder `build/signoff/tercel/spec/lane/tt`, with the first DAC and phase-table decks) | eight bits with one offset, the slicer's aperture offset of 6.2 ps, 1.0 mV rms of noise and 0.4 ps rms of jitter, h0 95.7 mV |
| `model_tt_closed.json` | the same, with a first-order low-pass at 0.8 GHz at every slicer input | h0 21 mV, eye over PRBS7 -48 mV at the best phase |
| `model_bench_CORNER.json` | `python3 benches/model.py --corner CORNER --no-training` at tt, ss, ss_lr and ff_hr on this revision's decks | the model bench's case, with the clock's duty error, each bit's static offset from the mismatch table, 1.0 mV rms of noise and 0.4 ps rms of jitter |

The model bench's block runs were made one deck at a time for these cases, which changes no result. The cases that
the bench changes from `model_tt.json` (asymmetry, marginal eye, pinned level) are written into the run folder under
`cases/`, each with a comment that says how it was changed.

## 3 Training interface

`tercel.train.run(case_path, starts, folder)` trains the RTL (or a copy of it given by `rtl=`) from every start in one simulator run and returns one
result for each start. It runs Icarus unless `simulator_name="verilator"` is given, as the model bench does.
Verilator is built once for each set of sources in `build/verilator`, and `tests/test_train_simulators.py` requires
both simulators to give the same lock words, codes and error counts for every start on `model_tt.json`. `tercel.train.starts(case)` builds 18 starts. The first nine put every bit at its unstable
phase (half a UI from its h(-1) = h(+1) instant) or 0.4 UI early or late of it, each with DAC codes 0, 31 and 63, and
the other nine rotate the offset and the DAC code from bit to bit. Start codes are written through the START
registers, and LOCK_TIMEOUT and CHECK_TIMEOUT are both set to 2000 words. The result fields are listed below.

| Field | Content |
|---|---|
| lock_words | words from start to `trained`, 2001 when not trained within 2000 |
| trained, train_fail, trained_through_hold | flags at the end of training and over the hold after it |
| phase, dac, locked, capture_edge | each bit's CODES register at the end |
| dither | peak-to-peak phase code of each bit over the 256 words after `trained` |
| rtl_errors, rtl_lock_words | each bit's ERRORS and LOCK_WORDS registers at the end |
| scan_passed, tracking, loop_sign | each bit's scan result, tracking choice and loop sign from CODES |
| scan_centre, open_codes, open_runs | each bit's SCAN_RESULT register |
| centre_votes, vote_slope | each bit's SWEEP register, the votes at the scanned code and the slope sum |
| rtl_errors_after_trained | growth of each bit's ERRORS register from `trained` to the end of the hold |
| decision_errors | errors of each bit's decisions over the hold and the ERRORS reads, by a self-seeded PRBS7 check |
| line_faults | interpolator steps that moved more than one line or a sign under current |

## 4 Cases

The bench `benches/logic.py` runs the Icarus reset test of the logic, then the cases below in one Icarus run. It
prints `failures`, `listed_misses`, `closed_eye_flagged`, `reset_unknown_outputs`, `placement_worst_ps` and the lock
words, with one line for each case and start. A case that fails counts in `failures` unless it is listed, with its
reason, in `tests/cases/logic_misses.txt` (one `case: reason` a line), where it counts in `listed_misses` instead.
The cases are given below.

| Case | Stimulus | Passes when |
|---|---|---|
| extreme_starts | four starts of the list in section 3 (unstable_dac63, early_dac63, late_dac0, mixed_22) on `model_tt.json` | every start trains within 2000 words and holds 256 words with no error after `trained`, no line fault, a DAC code inside 1 to 62, exactly two open runs on every bit and every bit inside the placement limit |
| corners | each `model_bench_CORNER.json`, every bit half a UI from its h(-1) = h(+1) instant with DAC code 63 | the same |
| asymmetry | `model_tt.json` with every bit's +1/-1 asymmetry set to zero, and reversed, DAC code 0 | the same |
| marginal_eye | `model_tt.json` with 20 mV rms of noise, DAC code 63, which shortens the open runs from 25 to 30 codes to 19 to 26 | the same |
| closed_eye | the closed-eye case | `train_fail` is raised, `trained` never is, no bit finds two open runs and STATUS[11:8] names the scan |
| stuck_low | bit 5 sends only zeros | `train_fail` is raised, `trained` never is, bit 5 fails its scan without two open runs, and STATUS[11:8] names the scan |
| dead_bits | bits 2 and 5, then bits 1, 3, 5 and 7, send only zeros, DAC code 63 | `train_fail` is raised, `trained` never is, no dead bit finds two open runs, STATUS[11:8] names the scan, every live bit finds two open runs and locks inside the placement limit |
| pinned_level | DAC transfer scaled to 0.15 (pins at 63), then lifted by 200 mV (pins at 0) | no bit locks and `trained` never rises |
| word_phases | bit b's word changes at shift + 250 ps × b, shifts 0, 60, 125 and 190 ps | every shift trains clean inside the placement limit, and every bit away from a `rx_word_clk` edge takes the edge that its word clock names |
| drift | after `trained`, the clock delay ramps to +15 ps with h0 to 1.2, then to -15 ps with h0 to 0.8, over 1024 words | no error in the RTL's checkers or in the decisions, and every bit inside the placement limit at the end |

The drift of 15 ps stands for the clock path's drift against the data path from 0 to 105 °C until that drift is
measured. A test (`tests/test_logic_placement.py`) patches `tests/cases/placement_slip.patch` into a copy of the RTL,
which moves every scanned centre four codes late, trains one start on `model_tt.json`, and requires the placement
check to fail while the PRBS check stays clean.

## 5 Results

The bench was last run (`python3 benches/logic.py --dir build/run/logic_final`) on the RTL of the logic's datasheet,
with the error slicers at the -1 level and both loops on data zeros. It took 249 CPU seconds on a machine with a load
average of about 5 to 7 and printed `failures = 0`, `listed_misses = 1` (drift), `closed_eye_flagged = 1`,
`reset_unknown_outputs = 0`, `placement_worst_ps = +19.9` (the drift case), `placement_worst_without_drift_ps = +6.5`,
`scan_run_codes_min = 19`, `scan_run_codes_max = 34` and `midpoint_error_worst_ps = +9.7`. Every figure comes from
the model, with the noise and jitter of each case. The results of each case are given below.

| Case | Result | Figures |
|---|---|---|
| extreme_starts | pass | trained in 1 599 to 1 614 words, no error after `trained`, DAC codes 9 to 10, no dither, open runs of 25 to 30 codes, +0.6 to +4.9 ps from the centre against 10.7 to 11.0 ps |
| corners | pass | trained in 1 598 to 1 615 words, DAC codes 12 to 23; from the centre -3.5 to +0.1 ps (tt, limit 7.8), -5.2 to +1.5 (ss, 12.7), -2.1 to +2.9 (ss_lr, 10.0) and -2.5 to +1.7 ps (ff_hr, 8.7) |
| asymmetry | pass | trained in 1 622 words with the asymmetry zero and reversed, +0.7 to +5.5 ps from the centre against 10.1 to 11.0 ps |
| marginal_eye | pass | trained in 1 619 words with open runs of 19 to 26 codes, +0.6 to +6.5 ps from the centre against 11.2 ps |
| closed_eye | pass | no bit found an open run of 8 codes, `train_fail` raised right after the scan with STATUS[11:8] = 3 |
| stuck_low | pass | bit 5 found no open run and failed its scan, the others found two and locked, `train_fail` raised after the check with STATUS[11:8] = 3 |
| dead_bits | pass | the dead bits found no open run, every live bit found two and locked within +0.6 to +4.8 ps of the centre, `train_fail` raised after the check with STATUS[11:8] = 3 |
| pinned_level | pass | the DAC codes pinned at 63 and at 0, and no bit locked |
| word_phases | pass | all four shifts trained in 1 622 words, every bit took the edge its word clock names |
| drift | listed miss | no error in the RTL's checkers or in the decisions over 1 024 words of drift, and the level loop followed h0 (DAC codes 7 to 12), but the bits hold their phase codes, so they end +15.6 to +19.9 ps (late drift) and -10.1 to -14.4 ps (early drift) from the centre against 10.7 and 10.9 ps |

No line fault was seen in any case, and no bit tracked, so the phase codes stayed still after `trained`. With the
planted fault `faults/logic_vote_sign.patch` applied to a copy of the tree (run `build/run/logic_fault`, 252 CPU
seconds), the bench printed `failures = 6`. The four extreme starts on `model_tt.json` trained with no error but left
bits 17.7 to 18.8 ps from the centre, so every placed case failed its check. The planted slip of
`tests/cases/placement_slip.patch` is caught by `tests/test_logic_placement.py` in the same way.

## 6 Training on the model bench's cases

The model bench trains the 18 starts of section 3 in Verilator on the case that it writes from its own block runs.
It prints each bit's final code's distance from the centre of its model eye (`trained_bitN_from_centre_ps`, the
worst over the starts), their worst (`placement_worst_ps`), the lengths of the open runs that the scans placed their
bits on (`scan_run_codes_min`, `scan_run_codes_max`), the phase table's midpoint error at those lengths, the limit of
3 ps plus it, and each bit's Mueller-Muller vote against code at the trained codes (`bitN_mm_votes_K`). With
`--case FILE` the bench trains on a stored case alone, and takes the eye from the case's pulse responses with each
bit's own offset and skew. A case whose bits differ in their responses is refused.

The bench was run at tt from its own block runs (`python3 benches/model.py --corner tt --dir build/run/model_tt`),
then with `--case` on the case that this run wrote (`build/run/model_case_tt`) and on each committed
`model_bench_CORNER.json` (`build/run/model_case_bench_CORNER`). The model bench was not run from block runs at the
other corners on this revision. These figures come from the model, with 1.0 mV rms of noise and 0.4 ps rms of
jitter. The results are given below.

| Case | Trained | Lock words | DAC codes | Open runs | From the eye's centre | Midpoint error | Limit | CPU seconds |
|---|---|---|---|---|---|---|---|---|
| own tt case, from block runs | 18 of 18 | 1 604 to 1 618 | 16 to 20 | 26 to 29 | -3.4 to +0.2 ps | +4.8 ps | 7.8 ps | 140.7 |
| own tt case, `--case` | 18 of 18 | 1 604 to 1 618 | 16 to 20 | 26 to 29 | -3.3 to +0.2 ps | +4.8 ps | 7.8 ps | 35.6 |
| `model_bench_tt.json` | 18 of 18 | 1 608 to 1 618 | 16 to 20 | 26 to 29 | -3.4 to +3.6 ps | +4.8 ps | 7.8 ps | 37.6 |
| `model_bench_ss.json` | 18 of 18 | 1 604 to 1 620 | 14 to 18 | 27 to 34 | -5.0 to +1.4 ps | +10.1 ps | 13.1 ps | 38.0 |
| `model_bench_ss_lr.json` | 18 of 18 | 1 596 to 1 610 | 11 to 15 | 27 to 32 | -2.0 to +3.8 ps | +7.0 ps | 10.0 ps | 40.9 |
| `model_bench_ff_hr.json` | 18 of 18 | 1 598 to 1 612 | 19 to 23 | 26 to 29 | -2.7 to +5.0 ps | +5.8 ps | 8.8 ps | 38.7 |

No start counted an error after `trained` or made a line fault. Every bit holds its scanned code, so the dither after
`trained` is zero. The CPU seconds are those of the 18 starts (`cpu_training_s`), and the first row includes the
Verilator build. The two tt rows differ only in the eye, which the run from block runs takes without the bits' static
offsets. The ss and ff corners were not run, because no case was made for them.
