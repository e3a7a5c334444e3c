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
(`tercel.placement.case_eyes`). The limit is 3 ps plus the case's midpoint error, the worst distance of the midpoint
code of any 20 to 24 codes from the midpoint of their ends in time (`tercel.placement.midpoint_error`), because the
scan takes its midpoint in codes. Both are printed for each start.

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
| dac_v | V | error-slicer threshold of each DAC code, referred to the slicer input |
| noise_v_rms, jitter_s_rms | V, s | seeded input noise and sampling jitter |
| bits[b].skew_s | s | data arrival of bit b relative to the clock |
| bits[b].t0_s | s | time of the first response sample, from the start of the symbol's own slot |
| bits[b].pulse_v | V | response to one symbol of +1 against -1 (half the lane bench's lone 1 among 0s) |
| bits[b].asym_v | V | half the difference of the +1 response and the negated -1 response, halved the same way |
| bits[b].xtalk_a_v, xtalk_b_v | V | response to a symbol on bit b-1 and on bit b+1 (the group is taken as a ring) |
| bits[b].offset_v | V | slicer offset plus the random-data level at the slicer input |

The sampled voltage of bit b at instant t is the sum of s_m pulse(t - m UI - skew) over the symbols s_m = ±1, the
sum of asym over the same shifts, both neighbours' crosstalk and the offset. The data decision is v > 0 and the error
decision is v > dac_v[code], each with its own noise draw.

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
| extreme_starts | four starts of the list in section 3 (unstable_dac63, early_dac63, late_dac0, mixed_22) on `model_tt.json` | every start trains within 2000 words and holds 256 words with no error after `trained`, no line fault, a DAC code inside 1 to 62 and every bit inside the placement limit |
| corners | each `model_bench_CORNER.json`, every bit half a UI from its h(-1) = h(+1) instant with DAC code 63 | the same |
| asymmetry | `model_tt.json` with every bit's +1/-1 asymmetry set to zero, and reversed, DAC code 0 | the same |
| marginal_eye | `model_tt.json` with 20 mV rms of noise, DAC code 63, which shortens the open runs from 27 to 30 codes to 19 to 26 | the same |
| closed_eye | the closed-eye case | `train_fail` is raised and `trained` never is |
| stuck_low | bit 5 sends only zeros | `train_fail` is raised, `trained` never is, and bit 5 fails its scan |
| dead_bits | bits 2 and 5, then bits 1, 3, 5 and 7, send only zeros, DAC code 63 | `train_fail` is raised, `trained` never is, no dead bit passes its scan, every live bit locks inside the placement limit |
| pinned_level | DAC transfer scaled to 0.15 (pins at 63), then lifted by 200 mV (pins at 0) | no bit locks and `trained` never rises |
| word_phases | bit b's word changes at shift + 250 ps × b, shifts 0, 60, 125 and 190 ps | every shift trains clean inside the placement limit, and every bit away from a `rx_word_clk` edge takes the edge that its word clock names |
| drift | after `trained`, the clock delay ramps to +15 ps with h0 to 1.2, then to -15 ps with h0 to 0.8, over 1024 words | no error in the RTL's checkers or in the decisions, and every bit inside the placement limit at the end |

The drift of 15 ps stands for the clock path's drift against the data path from 0 to 105 °C until that drift is
measured. A test (`tests/test_logic_placement.py`) patches `tests/cases/placement_slip.patch` into a copy of the RTL,
which moves every scanned centre four codes late, trains one start on `model_tt.json`, and requires the placement
check to fail while the PRBS check stays clean.

## 5 Results

The bench was last run (`python3 benches/logic.py --dir build/logic_after`) on the RTL of the logic's datasheet, with
the eye scan, the level search and the vote sweep. It took 334 CPU seconds and printed `failures = 0`,
`listed_misses = 1` (drift), `closed_eye_flagged = 1`, `reset_unknown_outputs = 0`, `placement_worst_ps = +19.9`
(the drift case) and `placement_worst_without_drift_ps = +6.5`. Every figure comes from the model, with the noise
and jitter of each case. The results of each case are given below.

| Case | Result | Figures |
|---|---|---|
| extreme_starts | pass | trained in 1 599 to 1 614 words, no error after `trained`, DAC codes 9 to 11, no dither, +0.6 to +4.9 ps from the centre against 11.3 ps |
| corners | pass | trained in 1 598 to 1 615 words; from the centre -3.5 to +0.1 ps (tt, limit 8.1), -5.2 to +1.5 (ss, 13.1), -2.1 to +2.9 (ss_lr, 9.8) and -2.5 to +1.7 ps (ff_hr, 9.4) |
| asymmetry | pass | trained in 1 622 words with the asymmetry zero and reversed, +0.7 to +5.5 ps from the centre |
| marginal_eye | pass | trained in 1 619 words with open runs of 19 to 26 codes, +0.6 to +6.5 ps from the centre |
| closed_eye | pass | no bit passed its scan, `train_fail` raised right after it |
| stuck_low | pass | bit 5 failed its scan, the others locked, `train_fail` raised after the check |
| dead_bits | pass | the dead bits failed their scans, every live bit locked within +0.6 to +4.8 ps of the centre, `train_fail` raised after the check |
| pinned_level | pass | no bit locked with its DAC code at 0 or at 63 |
| word_phases | pass | all four shifts trained in 1 622 words, every bit took the edge its word clock names |
| drift | listed miss | no error in the RTL's checkers or in the decisions over 1 024 words of drift, but the bits hold their codes, so they end +15.6 to +19.9 ps (late drift) and -10.1 to -14.4 ps (early drift) from the centre against 11.3 ps |

No line fault was seen in any case, and no bit tracked, so the phase codes stayed still after `trained`. With the
planted fault `faults/logic_vote_sign.patch` applied to a copy, two starts on `model_tt.json` trained with no error
but left bits up to 17.7 ps from the centre, so every placed case fails its check. The planted slip of
`tests/cases/placement_slip.patch` is caught by `tests/test_logic_placement.py` in the same way.

## 6 Training on the model bench's cases

The 18 starts of section 3 were trained in Verilator by the model bench, `python3 benches/model.py --corner CORNER
--dir build/run/model_CORNER --reuse`, on the block runs that made the `model_bench_CORNER.json` cases. The bench
prints each bit's final code's distance from the centre of its model eye (`trained_bitN_from_centre_ps`, the worst
over the starts), their worst (`placement_worst_ps`), the phase table's midpoint error and the limit of 3 ps plus
it, and each bit's Mueller-Muller vote against code at the trained codes (`bitN_mm_votes_K`). The model eye is the
model bench's own, from its edge responses and random offsets, so it is narrower than the case eye of section 1. These
figures come from the model, with 1.0 mV rms of noise and 0.4 ps rms of jitter. The results are given below.

| Corner | Trained | Lock words | DAC codes | Dither | From the model eye's centre | Midpoint error | Limit | CPU seconds |
|---|---|---|---|---|---|---|---|---|
| tt | 18 of 18 | 1 608 to 1 618 | 16 to 21 | 0 | -3.4 to +3.6 ps | +5.1 ps | 8.1 ps | 43.6 |
| ss | 18 of 18 | 1 604 to 1 620 | 15 to 19 | 0 | -5.4 to +1.1 ps | +10.1 ps | 13.1 ps | 36.4 |
| ss_lr | 18 of 18 | 1 596 to 1 610 | 11 to 15 | 0 | -1.8 to +4.0 ps | -6.8 ps | 9.8 ps | 37.7 |
| ff_hr | 18 of 18 | 1 598 to 1 612 | 17 to 22 | 0 | -2.6 to +5.0 ps | +6.4 ps | 9.4 ps | 37.3 |

No start counted an error after `trained` or made a line fault. Every bit holds its scanned code, so the dither after
`trained` is zero. The CPU seconds are those of the 18 starts (`cpu_training_s`), with the Verilator build already
made. The model eye's width is 44.6 ps (tt), 40.2 (ss), 39.9 (ss_lr) and 46.6 ps (ff_hr) at its narrowest bit. The
ss and ff corners were not run, because no case was made for them.
