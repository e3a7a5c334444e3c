# Mismatch

## 1 Method

Every transistor of rx_slicer, rx_amp, the error slicers' rx_dac and clk_pi carries a threshold offset `delvtrand`
drawn from a normal distribution with σ = 25 mV/√nfin. The device list is read from the netlist that the bench is given, and each seed
gets a renamed copy of the cell. A draw is fixed by the seed, the cell and the device name, so a device added to a
cell leaves the draws of the others unchanged. Resistors and capacitors carry no mismatch. The bench runs seeds 1
to 20 at tt, ss and ff in one command. In CI it measures the slicer and rx_amp offsets, and `make mismatch` adds
the interpolator (`--interp`) and writes the model's offset table.

In the ASAP7 BSIM-CMG model a positive `delvtrand` lowers |Vth| by exactly its value. The bench checks this before
its loops on one nmos_lvt and one pmos_lvt of 4 fins, at the gate voltage that gives 100 nA a fin, and stops if
either shift is more than 0.5 mV from the 30 mV set.

The slicers are driven as the lane drives them. In the lane rx_amp's outp rests at its output level L and the
signal swings on outn alone, so each slicer's inp is held at L and its inn carries the signal, each through
260 Ω × rscale (rx_amp's load). L and the data-level code come from runs of the same bench, described below. The
offset is the differential input at which the decision flips, referred to those sources. The input ramps over 16 mV
each way in 8 clock cycles and back, with the clock running at 8 GHz, and the offset is the mean of the two flips,
which cancels the first-order effect of any memory of the previous decisions. The way down samples halfway between
the levels of the way up, so the offset is resolved to 2 mV. A ramp of 48 cycles each way (1 mV steps) on the
earlier deck gave seeds 3 and 9 at tt within 1.5 mV of that deck's figures (3.7 and 12.7 mV against 5.2 and
13.2 mV).

Every seed's data and error slicer and two unseeded copies of each share one run. Slicers go in pairs, one on CK
and one on CKB, each pair on its own pins and with its own rx_dac, as the data and the error slicers of the lane.
The data DACs sit at code 0, where thp and thn are both taken from the replica's output, so a replica offset
moves both alike and these DACs are left unseeded. Each error DAC carries the
draws of the seed of its CK slicer, so its replica's share of the threshold is common to two seeds. An error
slicer's offset is its flip less the mean flip of the two unseeded error slicers, which is the code's threshold at
the slicer input. A data slicer's offset is its flip itself. rx_des is left off the outputs because the decision
is taken behind the inverters that isolate the latch nodes.

The data-level code is found first, at each corner, with the front end of the lane. rx_term's pad is held at a
settled zero through 61.4 Ω (tx_drv's 50 Ω, set against the off-die resistor and left unscaled, and the line's
11.4 Ω of DC resistance), and rx_amp drives two data and two error slicers with the lane's DACs and clocks. The even
error slicer's decision at the second CK edge gives, by bisection over the 64 codes in seven runs, the first code
at which the settled zero reads above the threshold. That is the code around which the lane's level loop dithers.
The same runs give L (outp at the operating point) and the zero level v(dn) − v(dp). The error slicers' ramp is
centred on minus the zero level. A run in which the even error slicer has not latched stops the bench.

The rx_amp offset is the differential output at the operating point, less that of the unseeded amplifier. rx_term
drives both inputs, with its pad held at VDD/2 through 50 Ω, and four slicers in evaluation load the outputs. The
output is the slicer input, so no gain is divided out.

The interpolator's unit currents come from one operating point with all 16 units on I and one with all on Q.
By default the code table is the angle of the signed Q and I sums, which holds for sinusoidal I and Q of equal
amplitude only. Given the unseeded transient table of the same corner (`--phase-table`, from `benches/interp.sp`),
each code's delay is instead read off that table at the code's share of Q current, so the shape of the real I and
Q carries over.

The sinusoidal map does not reproduce the transient table at tt. Its steps run from 1.32 to 2.47 ps and peak in
the middle of each quadrant, while the transient steps run from 1.09 to 3.76 ps and peak a few codes after 16
and 48. On the earlier clk_pi its rise of a step over the unseeded map (`interp_step_added_ps`, 0.55 ps at tt) was
close to that of the table map (0.63 ps), so it is the figure to add to the transient table's largest step at
corners without a table.

## 2 Results

The table gives the figures of 20 seeds at each corner. The slicer, rx_amp, root-sum-square and sinusoidal-map
rows come from the run that wrote `tables/mismatch.txt`, with the threshold gain at 0.98 (400 Ω in front of the
threshold gates) and the current clk_pi. The table-map rows come from an earlier run on an earlier clk_pi. The 3σ figure is |mean| + 3σ. With 20 seeds a σ carries a standard error of about 16% of its value,
which is about 2.0 mV on the slicer's 3σ at ss.

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| slicer offset mean (mV) | −0.42 | −0.62 | −0.42 | |
| slicer offset σ (mV) | 3.70 | 4.40 | 3.70 | |
| slicer offset 3σ (mV) | 11.5 | 13.8 | 11.5 | 15 |
| rx_amp offset mean (mV) | −0.16 | −0.15 | −0.16 | |
| rx_amp offset σ (mV) | 2.92 | 2.69 | 3.00 | |
| rx_amp offset 3σ (mV) | 8.9 | 8.2 | 9.2 | 10 |
| root-sum-square of the two 3σ offsets (mV) | 14.6 | 16.1 | 14.7 | 18 |
| largest interpolator step, sinusoidal map (ps) | 3.75 | 3.55 | 3.76 | |
| largest rise of a step, sinusoidal map (ps) | 1.28 | 1.07 | 1.29 | |
| largest interpolator step, table map (ps) | 4.11 | | | 4 |
| largest rise of a step, table map (ps) | 0.63 | | | |

With the table map at tt the largest step has a mean of 3.86 ps and a σ of 0.13 ps over the seeds, and 3 of the
20 seeds exceed 4 ps.

The slicer offsets of tt and ff have the same spread, but not seed by seed (8 of the 20 seeds differ by one 2 mV
step). A least-squares fit of the slicer offsets to the pair differences of `delvtrand` refers the signal pair at
0.95 to 1.02 mV/mV, the threshold pair at 1.00 to 1.08 mV/mV, the regenerative NMOS pair at 0.42 (tt, ff) to 0.63
mV/mV (ss) and the PMOS pair at under 0.12 mV/mV. The regenerative pair is the largest term at ss. With the
threshold gain at 1.7 the same fit gave 1.4 to 2.2 mV/mV for the threshold pair and 0.5 to 0.6 mV/mV for the
regenerative pair.

## 3 Offsets in the model

`make mismatch` writes the slicer and rx_amp offsets of every seed at tt, ss and ff to `tables/mismatch.txt`, and
the model bench reads that table before its block runs. ss_lr and ff_hr take the rows of ss and ff, from which they
differ only in rscale. The bench stops with an error when the table is missing, cannot be parsed, or lacks a corner
or any of seeds 1 to 8.

Bit b of the case carries the sum of the slicer and rx_amp offsets of seed b + 1 in its `offset_v`, on top of the
level of random data, so training meets eight different offsets. The voltage margin takes the root-sum-square of
the two 3σ extents over all 20 seeds in place of the budget's 18.0 mV, and subtracts it from the nearer of the worst
one and the worst zero, which is the sign that hurts. The case offsets are not added to the margin again, because
the 3σ extent already covers them.

The table gives the offsets that the model bench takes from the committed table, written by the run of 20 seeds
in section 2.

| Figure | tt | ss, ss_lr | ff, ff_hr |
|---|---|---|---|
| random offset in the voltage margin (mV) | 14.6 | 16.1 | 14.7 |
| voltage allowance with the linear items (mV) | 38.6 | 40.1 | 38.7 |
| bit 0 static offset (mV) | −1.72 | −3.81 | −3.69 |
| bit 1 static offset (mV) | −3.22 | −5.19 | −3.23 |
| bit 2 static offset (mV) | +0.88 | +3.06 | +0.81 |
| bit 3 static offset (mV) | −1.48 | −1.90 | −1.33 |
| bit 4 static offset (mV) | −0.97 | −2.80 | −3.03 |
| bit 5 static offset (mV) | +6.65 | +6.38 | +6.76 |
| bit 6 static offset (mV) | −7.36 | −7.01 | −9.49 |
| bit 7 static offset (mV) | +4.29 | +2.21 | +2.33 |

The budget's allowance is 42.0 mV at every corner, of which 24 mV are linear items (4, 10, 7 and 3 mV). With the
table at tt the model bench (`build/run/model_tt`) gave a worst voltage margin of −1.1 mV (bit 7) at the
h(−1) = h(+1) instant, against −4.6 mV with the budget's random offsets on the same eye in CI, and trained from
all 18 starts in at most 1,410 words.

## 4 Cost

The table gives the CPU time of each run. The runs of all three corners used the same decks and seeds on a shared
machine.

| Run | CPU seconds |
|---|---|
| tt, ss and ff, 20 seeds each | 478 and 580 |
| tt, ss and ff one at a time, 20 seeds each, threshold gain 0.98 | 178, 189 and 180 |
| tt, ss and ff, 20 seeds each, writing `tables/mismatch.txt` | 698 |
| tt with the table map, 20 seeds | 182 |
| unseeded phase table at tt (`benches/interp.sp`) | 985 |

In a trial at tt the slicer runs took 77 CPU seconds for ten seeds, the rx_amp operating point 13 and the
interpolator operating points 35.
