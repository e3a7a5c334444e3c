# Mismatch

## 1 Method

Every transistor of rx_slicer, rx_amp, the error slicers' rx_dac and clk_pi carries a threshold offset `delvtrand`
drawn from a normal distribution with σ = 25 mV/√nfin. The device list is read from the netlist that the bench is
given, and each seed gets a renamed copy of the cell. A draw is fixed by the seed, the cell and the device name, so
a device added to a cell leaves the draws of the others unchanged. Resistors and capacitors carry no mismatch. The
bench runs seeds 1 to 20 at tt, ss and ff in one command. In CI it measures the slicer and rx_amp offsets, and
`make mismatch` adds the interpolator (`--interp`) and writes the model's offset table.

In the ASAP7 BSIM-CMG model a positive `delvtrand` lowers |Vth| by exactly its value. The bench checks this before
its loops on one nmos_lvt and one pmos_lvt of 4 fins, at the gate voltage that gives 100 nA a fin, and stops if
either shift is more than 0.5 mV from the 30 mV set.

The slicers are driven as the lane drives them. In the lane rx_amp's outp rests at its output level L and the signal
swings on outn alone, so each slicer's inp is held at L and its inn carries the signal, each through 260 Ω × rscale
(rx_amp's load). L and the data-level code come from runs of the same bench, described below. The offset is the
differential input at which the decision flips, referred to those sources. The input ramps over 20 mV each way in 10
clock cycles and back, with the clock running at 8 GHz, and the offset is the mean of the two flips, which cancels
the first-order effect of any memory of the previous decisions. The way down samples halfway between the levels of
the way up, so the offset is resolved to 2 mV. A ramp of 48 cycles each way (1 mV steps) on the earlier deck gave
seeds 3 and 9 at tt within 1.5 mV of that deck's figures (3.7 and 12.7 mV against 5.2 and 13.2 mV).

Every seed's data and error slicer and two unseeded error slicers share one run. Slicers go in pairs, one on CK and
one on CKB, each pair on its own pins and with its own rx_dac, as the data and the error slicers of the lane. The
data DACs sit at code 0, where thp and thn are both taken from the replica's output, so a replica offset moves both
alike and these DACs are left unseeded. Each error DAC carries the draws of the seed of its CK slicer, so its
replica's share of the threshold is common to two seeds. An error slicer's offset is its flip less the mean flip of
the two unseeded error slicers, which is the code's threshold at the slicer input. A data slicer's offset is its
flip itself. rx_des is left off the outputs because the decision is taken behind the inverters that isolate the
latch nodes.

The data-level code is found first, at each corner. rx_term's pad is held at a settled zero through 61.4 Ω (tx_drv's
50 Ω, set against the off-die resistor and left unscaled, and the line's 11.4 Ω of DC resistance), and rx_amp's
operating point gives L and the zero level at the slicer input, v(dn) − v(dp). A pair of data and a pair of error
slicers then take those two levels through rx_amp's loads, with their DACs and clocks as in the ramp run. The even
error slicer's decision at the second CK edge gives, by bisection over the 64 codes in seven runs, the first code at
which the settled zero reads above the threshold, which is where the lane's level loop dithers. The error slicers'
ramp is centred half a step above the zero level, taking the step at the slicer input as the zero level over the
code less one half. A run in which the even error slicer has not latched stops the bench.

The rx_amp offset is the differential output at the operating point, less that of the unseeded amplifier. rx_term
drives both inputs, with its pad held at VDD/2 through 50 Ω. The output is the slicer input, so no gain is divided
out. The slicers that rx_amp drives in the lane are left off, because at the operating point they draw only gate
leakage. With four slicers in evaluation and a DAC on each amplifier no seed's offset at ff moved by 0.1 µV, and the
run cost 37 CPU s against 0.02 s (`build/exp/amp/ff`).

The interpolator's unit currents come from one operating point with all 16 units on I and one with all on Q. By
default the code table is the angle of the signed Q and I sums, which holds for sinusoidal I and Q of equal
amplitude only. Given the unseeded transient table of the same corner (`--phase-table`, from `benches/interp.sp`),
each code's delay is instead read off that table at the code's share of Q current, so the shape of the real I and Q
carries over.

The sinusoidal map does not reproduce the transient table at tt. Its steps run from 1.32 to 2.47 ps and peak in the
middle of each quadrant, while the transient steps run from 1.09 to 3.76 ps and peak a few codes after 16 and 48. On
the earlier clk_pi its rise of a step over the unseeded map (`interp_step_added_ps`, 0.55 ps at tt) was close to
that of the table map (0.63 ps), so it is the figure to add to the transient table's largest step at corners without
a table.

## 2 Results

The table gives the figures of 20 seeds at each corner from the run that wrote `tables/mismatch.txt`
(`python3 benches/mismatch.py --interp --table tables/mismatch.txt --dir build/run/mismatch2`, transistors, the -1-level
rx_dac). The 3σ figure is |mean| + 3σ. With 20 seeds a σ carries a standard error of about 16% of its value, which
is about 0.6 mV on the error slicer's 3σ at tt.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| data-slicer offset mean (mV) | −0.92 | −0.92 | −0.92 | |
| data-slicer offset σ (mV) | 2.47 | 3.01 | 2.10 | |
| data-slicer offset 3σ (mV) | 8.3 | 9.9 | 7.2 | 15 |
| error-slicer offset mean (mV) | −0.90 | −1.90 | −2.00 | |
| error-slicer offset σ (mV) | 3.58 | 3.70 | 3.31 | |
| error-slicer offset 3σ (mV) | 11.6 | 13.0 | 11.9 | 15 |
| rx_amp offset mean (mV) | −0.16 | −0.15 | −0.16 | |
| rx_amp offset σ (mV) | 2.92 | 2.69 | 3.00 | |
| rx_amp offset 3σ (mV) | 8.9 | 8.2 | 9.2 | 10 |
| root-sum-square of the data-slicer and rx_amp 3σ (mV) | 12.2 | 12.9 | 11.7 | 18 |
| data-level code | 37 | 34 | 35 | |
| settled zero at the slicer input (mV) | 92.6 | 88.2 | 89.3 | |
| unseeded error threshold at that code (mV) | 95.7 | 89.3 | 93.4 | |
| thn − thp at that code (mV) | 142.6 | 117.1 | 154.8 | |
| rx_amp's outp level L (V) | 0.457 | 0.448 | 0.456 | |
| largest interpolator step, sinusoidal map (ps) | 3.75 | 3.55 | 3.76 | |
| largest rise of a step, sinusoidal map (ps) | 1.28 | 1.07 | 1.29 | |

Every offset row of the configuration is met. The data-slicer offsets are smaller than with the previous drive
(11.5, 13.8 and 11.5 mV at tt, ss and ff, both pins at 0.671 VDD behind 400 Ω and the +1-level DAC). The error
offsets are taken against the mean of two unseeded slicers, each resolved to 2 mV, so their mean moves in steps of 1
mV. An earlier run of the same deck with one more lead cycle read 12.6, 12.0 and 11.9 mV (`build/run/mismatch`), and
its unseeded data slicers read +0.18 (tt), −0.82 (ss) and +0.18 mV (ff), within one step of zero.

The error slicer's threshold at the slicer input is 0.67 (tt), 0.76 (ss) and 0.60 (ff) of thn − thp, so the DAC's
step referred to the slicer input is that fraction of its step at thn. The cause has not been traced. The threshold
gates sit behind 400 Ω inside the slicer and the signal gates behind rx_amp's 260 Ω.

The interpolator rows come from the current clk_pi with the sinusoidal map. An earlier run on an earlier clk_pi with
the transient table map at tt gave a largest step of 4.11 ps (mean 3.86 ps, σ 0.13 ps, 3 of the 20 seeds over 4 ps).
A least-squares fit on the earlier deck, with both pins at 0.671 VDD behind 400 Ω, referred the signal pair at 0.95
to 1.02 mV/mV, the threshold pair at 1.00 to 1.08 mV/mV, the regenerative NMOS pair at 0.42 (tt, ff) to 0.63 mV/mV
(ss) and the PMOS pair at under 0.12 mV/mV. It has not been repeated with the lane's drive.

## 3 Offsets in the model

`make mismatch` writes the data-slicer and rx_amp offsets of every seed at tt, ss and ff to `tables/mismatch.txt`,
and the model bench reads that table before its block runs. ss_lr and ff_hr take the rows of ss and ff, from which
they differ only in rscale. The bench stops with an error when the table is missing, cannot be parsed, or lacks a
corner or any of seeds 1 to 8. The error slicers' offsets are not in the table.

Bit b of the case carries the sum of the slicer and rx_amp offsets of seed b + 1 in its `offset_v`, on top of the
level of random data, so training meets eight different offsets. The voltage margin takes the root-sum-square of the
two 3σ extents over all 20 seeds in place of the budget's 18.0 mV, and subtracts it from the nearer of the worst one
and the worst zero, which is the sign that hurts. The case offsets are not added to the margin again, because the 3σ
extent already covers them.

The table gives the offsets that the model bench takes from the committed table.

| Figure | tt | ss, ss_lr | ff, ff_hr |
|---|---|---|---|
| random offset in the voltage margin (mV) | 12.2 | 12.9 | 11.7 |
| voltage allowance with the linear items (mV) | 36.2 | 36.9 | 35.7 |
| bit 0 static offset (mV) | −1.72 | −1.81 | +0.31 |
| bit 1 static offset (mV) | −3.22 | −3.19 | −3.23 |
| bit 2 static offset (mV) | −1.12 | −0.95 | −1.19 |
| bit 3 static offset (mV) | +4.52 | +0.10 | +4.67 |
| bit 4 static offset (mV) | −0.97 | −0.80 | −3.03 |
| bit 5 static offset (mV) | +6.65 | +6.38 | +4.76 |
| bit 6 static offset (mV) | −7.36 | −7.01 | −5.49 |
| bit 7 static offset (mV) | +0.29 | +0.21 | +2.33 |

The budget's allowance is 42.0 mV at every corner, of which 24 mV are linear items (4, 10, 7 and 3 mV). The model
bench has not been run with this table.

## 4 Cost

The table gives the CPU time of the bench's runs on this machine, which other work shared at a load average of 4 to
9 on 8 cores.

| Run | CPU seconds |
|---|---|
| whole bench with `--interp`, tt, ss and ff (`build/run/mismatch2`) | 934 |
| of which the interpolator's operating points | 189 |
| the rest, which is the CI form | 745 |
| CI form of the earlier deck, with the slicer load on rx_amp and one more lead cycle (`build/run/mismatch_ci`) | 698 |
| trial ramp run at ss, ±20 mV, 2 ps step (`build/exp/full2_ss_2e-12`) | 212 |
| trial ramp run at ss, ±20 mV, 1 ps step (`build/exp/full2_ss_1e-12`) | 297 |
| trial rx_amp operating point at ff, with and without four slicers on each amplifier (`build/exp/amp/ff`) | 37.5 and 0.02 |
| unseeded phase table at tt (`benches/interp.sp`) | 985 |

The ramp run holds 42 slicers, 21 DACs and their clock buffers (about 1,980 transistors) and takes most of the time.
The CI form took 11.6 and 12.4 CPU minutes under this load against the 10 minutes allowed. It has not been measured
on a quiet machine.