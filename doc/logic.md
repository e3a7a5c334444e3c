# Tercel-link logic

## 1 Status

The logic is not built yet, and `rtl/` is empty. Until it lands, the lane takes its interpolator and DAC codes from
the first cut of the model (section 9 of the datasheet in the README), and the rows of the logic bench, the flow and
training stand in `signoff/pending`. This page holds the rules that the logic must meet when it is written, so that
its testbench has them from its first version.

## 2 Modules

The logic is SystemVerilog on the 500 MHz word clock `wclk`, with 32-bit words for each of eight bits. Only the
transmit gearbox runs on the 2 GHz clock `clk2g`. The modules are listed below.

| Module | Function |
|---|---|
| tercel_prbs_gen | PRBS7 (x^7 + x^6 + 1), 32 bits a word for each bit, seed from a register |
| tercel_tx_gearbox | 32 bits at 500 MHz to 8 bits at 2 GHz for the four tx_mux2 |
| tercel_rx_capture | wclk edge choice for each bit's word |
| tercel_mm_pd | sign-sign Mueller-Muller votes on patterns 110 and 011 where d[k] = 1, plus a lock bias |
| tercel_pi_filter | votes summed over 8 words, then a step of at most one code, to thermometer and sign registers |
| tercel_dlev | sign-sign data-level adaptation of the 6-bit DAC code on d[k] = 1 |
| tercel_prbs_check | self-seeding PRBS7 checker with error count |
| tercel_train | reset, capture-edge choice, joint adaptation, lock, check and done, each with a time-out and a fail flag |
| tercel_regs | control and status registers on a 6-bit address bus |
| tercel_top | eight bit slices, the sequencer and the registers |

The PRBS7 bit order is the one of `tercel.prbs.prbs7` in the model: bit n of the stream is the register's top bit
after n shifts, so bits 0 to 6 are the seed, top bit first.

## 3 Rules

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
