# Design failures

Each failure met while the blocks and benches were built is kept here with its cause and fix, block by block.

## 1 Channel

- The first bisection bound on the line's DC resistance (20 Ω/mm) made the main inductance negative, and the
  generator raised. The bound is now 0.1 to 4 Ω/mm.
- ngspice warned of an incomplete set of K couplings in every segment. A zero coupling between the two outer lines
  completes the set.

## 2 Sizing tables

- The FO4 deck failed its operating point at ff with all three flavours in one deck. Each flavour now runs as its own
  deck.

## 3 Transmitter

- The pad edge read 50 ps at ss, because the incident step and the far-end echo of a 60 Ω termination were mixed in
  one 10-90% figure. The edge is now measured on the incident step only.
- The pad fell slowly and drew crowbar current, because the pull-up's turn-off path was as weak as the pull-down's
  turn-on path. The turn-off sides of the final predriver inverters were made about twice as strong.
- The first driver had 98 transistors, with a NAND, a NOR and an enable inverter in every segment. The enables were
  moved into static series devices beside the switches, with one shared predriver (56 transistors).
- The pull-up and pull-down differed by 4.25% at ss_lr. The pull-up resistor was trimmed from 307 Ω to 303 Ω, so the
  corners span +3.6% to −2.9%.
- The d1 latch node of tx_mux2 floats at DC while ck is low, and ngspice's operating point failed with all four
  muxes present. Every deck that holds the serialiser sets `.option rshunt=1e9`.
- A `>` inside an ngspice `let` redirected the output to a file, and every bit was counted wrong. The bench uses `gt`.

## 4 Receive front end

- nmos_lvt with 96 fins and 155 Ω with 400 fF of degeneration gave h0 = 89 mV with h(+1) = −18 mV, because the lvt
  device needs 0.14 V across the source resistor and the boost was too large for this channel. nmos_rvt reaches
  gm/ID 14 with less drop.
- 200 fins of nmos_lvt with 120 Ω gave h0 = 105 mV, but the ±1 responses differed by 18% and the common mode fell to
  396 mV. A gain above about 1.3 from the tap cannot stay linear at a 0.45 V common mode.
- 400 fF of source capacitance with nmos_rvt raised h0 to 113 mV but moved the h(−1) = h(+1) point 18 ps ahead of the
  eye's centre and the ±1 mismatch to 6%. The capacitor is 200 fF.
- 100 fins of nmos_rvt met every pulse figure but gave a 10.6 mV 3σ input offset (13 mV at the slicer against 10 mV
  budgeted). 192 fins at the same current bring it to 7.7 mV.

## 5 Slicer and DAC

- A NAND output latch on the StrongARM's nodes loaded the two sides unequally with the held state and gave about
  35 mV of hysteresis. Inverters now sit between the latch nodes and a NOR latch (under 1 mV).
- slvt input pairs of 128 fins with a 64-fin tail referred the latch offset at 0.71 mV/mV, 24 mV 3σ. rvt pairs of
  160 fins with a smaller tail give 0.31 mV/mV and 14.3 mV 3σ.
- Behind 400 Ω the threshold gain was 3.9 with a 64-fin tail. 5 fF integration capacitors and a 32-fin tail bring
  it to 1.8 (10 fF gave 1.1 but 58 ps at ss).
- The first slicer bench changed its inputs 50 ps late, during evaluation, so the 2 mV cycles failed. The inputs now
  change at the falling edge of ck.

## 6 Clock lane

- A limiter of two stages with a 32-fin output pair gave 250 mV at the interpolator pins, not switched, because each
  stage gains about 2 at 0.7 V and the pair needs about 0.4 V to steer. It now has three gain stages and a 64-fin
  output pair.
- The limiter's output pair was wired with inverted polarity in the first netlist. Its gates were swapped.
- clk_c2c gave 47.4% duty cycle with 6-fin output inverters, because two slicer clock inputs are about 5 fF each. The
  outputs are 24 fins with a 6-fin predriver (49.3 to 50.9%).
- The ss operating point of the interpolator deck failed with every node NaN, because an idle current node is held
  only by leakage. Every deck that holds interpolators sets `.option rshunt=1e9`.
- The path delay at code 0 read one period long, because the interpolator adds only 0.5 ps and the crossing search
  found the next edge. Each stage's search now opens 30 ps before the previous crossing.
- With a 330 Ω limiter load the step at ff was 5.2 ps (rise 30.6 ps). A 430 Ω load gives 4.45 ps, still over the
  limit (see `signoff/pending`).
- The code map of the plan changes two lines at each quadrant corner. Each corner step is two register writes, the
  thermometer line and then the sign, so that no write changes more than one line.

## 7 Lane
