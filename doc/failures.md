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
- The first DAC (two 64:1 switch trees, 264 transistors) made the DACs 60% of the pulse deck's CPU time. The DAC is
  now a constant-current string of binary segments with complementary shorting switches (39 transistors).
- With slvt switches throughout, the DAC lost monotonicity at ss and 105 °C and its full scale fell to 315 mV,
  because off switches near 0.65 V leaked up to 3 µA. The upper switches are rvt.
- PMOS lower spares measured 36 Ω near 0.29 V, so the string current moved with the code. They are nmos_slvt.
- The closed inner switches of any such string leave 0.3 to 0.8 mV between the outputs at code 0. A ratioed NOR
  detects code 0 and joins both outputs to one node, so code 0 is exact to 0.1 µV.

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

- A one-switch current steering against a fixed gate was tried to remove the interpolator's 32 complement
  inverters. With 0.7 V the unit node moves only about 0.1 V, so the off side leaked half the current (reference at
  0.45 V) or starved the on side (0.30 V). The interpolator keeps its complement inverters.

## 7 Deserialiser and dividers

- One 4 GHz divider on CKB cannot serve the odd slicers, whose outputs change where its edges fall. A second divider
  on CK (xdiv4o) clocks the odd rx_des, so a bit has five dividers.
- Dynamic latches were planned for the slow ranks, but an off lvt fin leaks 1.3 nA at ss and 105 °C. Every latch is
  static, at eight transistors.
- The odd rx_des lose every bit if ck4o does not lead ck4e by 62.5 ps. The start state of every deck sets it with
  `.ic`; silicon needs a common reset of the two 4 GHz dividers.

## 8 Lane

- The first lane deck held about 4,070 transistors and cost 108 CPU seconds a simulated ns, almost all of it device
  evaluation, static devices included. The DAC was rebuilt with 39 transistors and the print step moved from 1 ps
  to 2 ps (the pulse response moved by at most 2.4 mV of a 191 mV peak). A run of 512 UI now takes about 40 CPU
  minutes.
- The operating point of the lane deck failed at ss_lr on the dynamic latch node of tx_mux2, although it converged
  at tt with `.option rshunt=1e9`. The lane decks now use 1e8 (7 nA at 0.7 V, about 2 mV of droop over the latch's
  250 ps).
- At interpolator code 20 the eye measured at the slicer clock crossings read −21 mV, yet every decision was right.
  The code placed the crossing at the eye's early edge, and the StrongARM resolves the input a few picoseconds after
  its clock crosses mid-rail. The eye is still measured at the clock crossing, and the model's code puts that
  crossing near the eye's centre.
- At the code chosen by the model at tt, the words of the odd data slicer first read as 86 of 361 wrong. The bench
  read the word registers from a time whose words held decisions made before its record of slicer decisions began,
  so no forward alignment existed. The deserialiser outputs are now read from 3 ns and the words from 5 ns, and
  both carry every decision.
- With the lane deck's shunt at 1e8 the two 4 GHz dividers came up in the wrong order at every corner (ck4e rising
  184 ps after ck4o instead of 63 ps), so the odd data rx_des lost about 57 of 381 bits (all on its q1 and q3)
  while every slicer decision was right. clk_c2c rests at mid-rail in the operating point, and which edge comes
  first then depends on the interpolator code and the corner. The lane deck now starts the converter's latch pair
  with CK low and CKB high, the state the dividers' start lines are written for. Silicon needs a common reset of
  the two dividers.
- The word stream was aligned to the slicer record with a search of a single shift when the copy ran to the end of
  the record, so a lag of more than one decision read as no alignment. The search now covers 63 decisions.
- The seven load interpolators cost about a fifth of the lane's device evaluations. They all sit at 8 units a phase
  with both signs positive, so one input stage with every width, current and capacitance times seven now loads the
  I and Q lines, and the eye and energy at tt matched the seven copies to four digits. A time step of 5 ps aborted
  the lane at ss_lr (timestep too small at 35 ps) and 10 ps aborted it at tt, so the step is held to 3 ps. The
  lane still costs 4.57 CPU s a bit at tt against 2. Every UI holds two source corners, and ngspice cuts its step
  tenfold after each. Keeping the corners out of the breakpoint list (B sources of time, or a minimum breakpoint
  spacing of 21 ps) made the run abort within the first nanosecond as well.
- With the error slicers checked, ss_lr reads 3 errors of 381 (the data path has none). Three error samples of
  d[k] = 1 read 1 where the input at the slicer clock crossing is 56 mV, 8 mV below the 64 mV threshold that the
  bench interpolates between the DAC codes it bisects (guard one DAC step, 7.1 mV). The 2 ps record of the
  clean-clone CI run shows the same at five samples. Either the slicer's aperture offset (several ps after the
  crossing) or the interpolated threshold can cause it, and neither is yet measured at ss_lr.
