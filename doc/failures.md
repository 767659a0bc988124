# YERDO design failures

Each design failure met while building the receiver, with its cause and its fix. Figures name the bench and corner that showed them, all on the schematic.

## 1. Post-amplifier input pair had no headroom at slow_cold
The first-stage NMOS pair needs about 0.48 V of Vgs at slow_cold (20/0.5 um at 150 uA), while the self-biased TIA output sits at its trip point of 0.52 V, which left nothing for a tail. A pseudo-differential first stage was rejected because the TIA current, and with it the load drop, changes twelvefold over the corners. Fix: a bleed resistor from each TIA input to vss draws some 70 uA through the feedback resistor and lifts the TIA output about 0.15 V above the trip point (0.66 V at slow_cold), and the pair uses L = 0.5 um for its lower threshold.

## 2. Offset loop sense pair in triode, loop gain near 1
In the first cut the sense OTA's gates sat at the post-amplifier's output common mode (about 1.0 V) and its PMOS mirror needed 0.73 V of Vsg, so the pair's drains and sources were 2 mV apart. The loop gain was about 1 and 82 mV of the 5 uA mean was left at op/on (scratch core run, tt). Fix: each sense resistor now works into an equal resistor to vss, which halves the sense common mode, and the PMOS mirror sets the injector gates. The residual fell to 1.9 mV (ac bench operating point, tt).

## 3. Offset loop residual too large for the offset budget
With the pair out of triode, the OTA's gain of about 30 still left 6.5 mV at the mean (tt) and 12 mV at fast_hot. Fix: a wider sense pair (8/4 um), longer PMOS loads (0.3/20 um) and less injector degeneration (2 kohm), which raise the DC loop gain to about 42 (stability bench, tt).

## 4. Injector gates could not follow both the TIA input and vdd
An NMOS injector pair driven from the OTA's PMOS mirror had its gates at vdd - Vsg, which tracks the supply, while its drains sit at the TIA input, which tracks the trip point; no sizing kept both the pair and its tail saturated at slow_cold and fast_hot. Fix: a degenerated PMOS injector pair sourcing into the TIA inputs, whose gates and sources both refer to vdd; the bleed resistors absorb its 20 uA of common-mode current.

## 5. Tian loop gain read 1 instead of 42
The first stability bench read the offset loop's gain as 0.96 at 1 kHz. The current-injection term halved the differential return current and had its sign reversed. Fix: Ti = iy/(1 - iy) with iy the full differential current into the return side, which gives 42.6 at 1 kHz (stability bench, tt), matching the loop gain from the injector and OTA figures.

## 6. Tails in triode at fast_hot and 1.08 V
The constant-gm bias gives 1.6 times its typical current at fast_hot, and at 1.08 V the post-amplifier's first tail showed Vds 112 mV below the model's Vdsat (headroom bench). Fix: tails twice as wide (48/1 um), with the reference diode widened to keep the 1:6 ratio. The first tail still misses at that crossing by 48 mV and the OTA by more, so the headroom row stays open.

## 7. Bias start-up did not release at slow_cold
The start-up sense device (1/1 um) had a higher threshold than the 2 um core diode, so at slow_cold it could not pull the start-up node down against its 1 uA pull-up and the injector kept 1 % of the core current (startup bench). Fix: a sense device with the core diode's length (4/2 um) and a weaker pull-up (L = 20 um).

## 8. Bias output on an unconnected node
A netlist slip left the second core transistor's drain on a node of its own; the first operating point showed it. Fix: the drain was joined to pb.

## 9. Post scripts could not find the waveform columns
The benches write v(xdut.op) while the measurement looked for v(op). Fix: the reader takes a net at the top or inside exactly one instance, and fails where none or several match.

## 10. Offset loop OTA out of saturation at fast_hot and 1.08 V
The OTA's sub-uA tail is a long, narrow mirror device (0.15/10 um) in strong inversion, whose model Vdsat reaches 0.41 V at fast_hot, while its drain sits at 0.29 V; the sense pair above it is short of Vds there too (headroom bench, fast_hot at 1.08 V, -119 mV). A reference diode widened to weak inversion (40/2 um) with a 0.4/2 um tail at the same density cleared the tail at fast_hot, but the lower OTA current at slow_cold raised the injector gates and pushed the injector tail 59 mV into triode there. That change was taken back. The OTA needs its own low-current reference, so the headroom row stays open.

## 11. Loop residual set by the sense dividers' mismatch
With mismatch, the residual at op/on reached 10.2 mV (offset bench, fast_hot, sample 14), five times the nominal 2 mV. The sense dividers halve a common mode of about 1 V, so a 1 % ratio mismatch between the two sides leaves 5 mV at the sense pair, which the loop doubles at op/on. The offset row misses, at 0.91 uA in the CI run of commit 3da0084, where the comparator's share is the larger. Fix, for the next round: a sense path that takes the outputs' common mode without dividing it, such as a folded sense OTA, so that resistor matching no longer enters the offset.

## 12. Comparator slower and with more offset than budgeted
The first comparator showed an 11 mV offset with no mismatch at all (offset bench, tt). It was replaced by an integrating double-tail comparator with kickback neutralisers, whose nominal offset is 0.1 to 0.7 mV. That comparator takes 484 ps from clock to output at tt and 600 ps at slow_cold with 2 mV of overdrive (comparator bench), and its offset reaches 12.4 mV over 20 samples at fast_hot (offset bench, CI run of commit 3da0084). Decisions still land inside the 1 ns cycle at every corner, so the PRBS rows are met, but the comparator rows stay open.

## 13. Offset ramp too short for one sample
One fast_hot sample never flipped within the +/-12 mV ramp, so the offset rows could not be measured at all. Fix: the ramp now spans +/-25 mV at 0.4 mV a cycle, in about the same simulated time.

## 14. Comparator: StrongARM stalled at slow_cold, and the fixes on the way to the double tail
These notes come from the comparator bench and scratch runs made while the comparator was designed. At slow_cold Vtn + abs(Vtp) is about 1.07 V on a 1.08 V supply, so a single-stack StrongARM's outputs stalled at mid-rail and 2 mV took over 500 ps or was not decided. Fix: a double-tail latch that regenerates while its outputs are still low. On the way:
- Unequal NAND loads on the latch outputs made one side win every decision. Inverters now sit between the latch and the SR latch.
- The NAND inputs' state-dependent capacitance caused hysteresis. The latch-driven NMOS now sits at the bottom of the stack.
- Kickback through the 1.5 kohm source halved the input during integration. Half-width cross-coupled neutralising devices now cancel it.
- A sizing search on nominal delay alone gave a latch that fired before the preamp had gain, with 10 to 50 mV of offset. Fix: the latch tail opens one gate later, and every sizing is checked on mismatch samples before it is accepted.
- A mismatch run was voided when the +/-2 mV instance's own offset exceeded 2 mV and its tcq measure failed. Fix: tcq is measured only on edges where q toggled.

## 15. Offset bench lost its search state after each transient
The first in-place offset bench kept the bisection's bounds in vectors, which belong to the plot that was current when they were made, so every transient hid them and the search stopped with errors (offset bench, tt). Fix: the bounds and thresholds live in shell variables, which outlive the plots.

## 16. Bandwidth read with the comparator in precharge only
With its clock held low the comparator's input pair is off and loads the post-amplifier with about 15 fF, against 55 to 90 fF once it evaluates, so the ac bench could read a bandwidth some 50 MHz higher than the receiver has at slow_cold (fourth review reading). Fix: the ac bench runs with the clock held low and held high and keeps the worse figure.

## 17. Drawing the core: design-rule and wiring slips
These came from `signoff run signoff/core.toml` (DRC and LVS) while the core was drawn:
- Metal2 rails shortened below their last via pad, a via pad taller than a 0.26 um gate bar, contacts of two tail rows 0.12 um apart, and two Metal3 via pads 0.05 um apart on the first stage's output track. Fix: rails only stretch, gate bars of 0.30 um, the second tail row 1.2 um above the first, stage-2 gate bars 0.9 um past the outer finger.
- The TIA's vdd via stack put a Metal2 pad on the feedback resistor's wire and shorted tp and tn to vdd (LVS). Fix: the supply drop moved to the nwell tie.
- pSD gaps of 0.6 um in the PMOS ABBA rows, and of 0.28 um across the axis between mirrored PMOS units. Fix: 0.36 um gaps so the implants merge, and a pSD bridge across the axis.
- Metal1 below its minimum area on the contact stripes of the 0.15 and 0.3 um devices, and under a via stack that landed on a Metal2-only track. Fix: wider stripes, low via pads, and stacks that start at Metal2.
- A via stack at the degeneration resistors' heads crossed both sense tracks and shorted gp, gn and ct (LVS). Fix: the resistors moved 1 um up.
- The first drawn core gave 623 MHz of core bandwidth at slow_cold, with 3.5 fF between the first stage's outputs and 5.4 fF from ocp to the integrator node. Fix: a 1.0 um differential track pitch and the op/on trunks moved outward, 628 MHz (core configuration, slow_cold).

## 18. Comparator: kick, delay and offset after three attempts each
Figures come from the comparator bench (schematic, 1.5 kohm sources at the receiver's own common mode) unless a run is named. The committed comparator returns the charge that the input pair draws at the clock edge through small gate capacitors on each pin, cancels the clock feedthrough onto p, dp and dn with capacitors on the clock's complement, and equalises dp and dn in precharge. The common-mode kick fell from 167 to 44.5 mV at tt (55.9 mV at fast_hot), and the carried-over differential from 0.25 to 0.08 mV (0.14 mV at slow_cold). Clock to output with 2 mV stays at 475 ps at tt and 603 ps at slow_cold, and the kick stays above its 30 mV row. Attempts on the delay:
- A shorter, wider latch PMOS (0.13 um) with an earlier latch clock and a 16 um2 pair reached 350 ps at tt, but the offset grew to a sigma of 6.5 mV (worst -14.6 mV over 20 samples), because the latch committed before the integrator had gain.
- StrongARM and plain-tail double-tail variants, some stopping the tail after the decision, decided in 260 to 470 ps with 250 to 520 mV of kick, and some decisions went wrong from differential kickback.
- A steady-tail integrator that resets itself after the decision gave 385 to 560 ps and 45 to 185 mV of kick, and kept about 100 fF a side of gate capacitance on the post-amplifier, some 300 MHz of bandwidth.

Attempts on the offset, whose sigma stays near 3 mV: a pair doubled to 16 um2 raised the latch devices' share (sensitivity 0.26 to 0.37), larger or longer hold devices stopped the latch resolving in the cycle or changed nothing, and a shorter pair channel gave wrong decisions at +/-2 mV. The integrator's gain is only about 4 when the latch commits, so the hold devices add about 2.3 mV against the pair's 1.9 mV. Attempts on the kick: the committed compensation (about 70 to 75 % of the pair's 10 to 20 fC), a bleeder on the tail node (no change), and a steady tail (45 mV at a third of the speed). Meeting all three rows needs a comparator with more gain ahead of its latch, such as a resistively loaded preamplifier, which costs delay, power and bandwidth. The rows stay open with these figures.
- Further slips met on the way: the compensation drive arrived 60 ps late when taken from ck through two inverters, and a strong driver from ckb kicked the pins up 70 mV, so a weak 0.7 um driver from ckb is used; a steady tail feeding a StrongARM second stage starved the latch, and a charge-limited StrongARM stopped its outputs near 0.9 V; adding instances reshuffles the mismatch draws, so comparator variants were compared by gate-shift sensitivities and not sample by sample.
- The carried-over differential of 0.054 mV at fast_hot was judged as missing a unit prefix; the bench's `as_printed` names it.

## 19. Offset loop: the folded-cascode OTA on the way
These come from scratch operating points and the benches named, on the schematic, while the loop was rebuilt.
- In the first folded cascode the tail copied a short NMOS diode about 0.4 V below the tail's Vds. Long NMOS devices here have a gm/gds of only 40 to 50, so the tail ran some 30 % high and the cascode branch got 2 nA at slow_cold and 1.08 V; vres reached 182 mV at slow_cold and 1.32 V. Fix: a long-L NMOS reference and tail in strong inversion, and fold current at 1.5 times the pair current.
- At 0.78 uA the fold sources ran at gm/Id 6 and were crushed at fast_hot and 1.08 V (-42 and -61 mV). Fix: the OTA's currents cut to about 0.1 uA.
- A wide-swing NMOS mirror cannot fit, because long NMOS have a threshold of about 0.1 V at fast_hot and the diode's Vgs cannot cover two saturation voltages (cascode at -107 mV). Fix: a plain long-L mirror with a cascode on the output side only.
- The mirror diode (0.29 V) and the output (0.52 V) sat at different Vds and left +0.5 mV of mean residual (offset bench, tt, 20 samples). Fix: the output cascode biased from a replica of the mirror branch; the nominal residual fell to 0.02 to 0.09 mV.
- The 40 um-long mirror's gate area at about 35 nA adds a pole, and with a 1.35 pF integrator the loop margin fell to 58 deg (stability bench, fast_hot, 1.32 V). Fix: the 3.9 pF integrator, which lowers the crossover.
- Doubling the injectors at L 2 um dropped the slow_cold bandwidth to 679 MHz (ac bench, 1.08 V). Fix: L 1 um at W 16 um, 694 MHz.
- The sinking injectors lift the TIA outputs 0.26 to 0.34 V above the trip point at 1.08 V, which also cleared the post-amplifier's first tail at fast_hot and 1.08 V (from -50 mV to +135 mV) without a change to the post-amplifier.
- The driven injector half runs at an effective gm/Id of 5.8 at slow_cold and 1.08 V (4.3 at tt, 3.1 at fast_hot), above the plan's 5. More degeneration would push it out of saturation at fast_hot and 1.08 V. The limit was set for PMOS injectors whose Vsg carries the supply tone; these NMOS injectors and their gates refer to vss, and the supply row is met at 0.25 uApp worst. The trade is kept and written down here; no three attempts were made at it.

## 20. Real-number model: the loop's peaking and the comparator's kickback
These come from the model bench at tt (`signoff sim signoff/yerdo.toml model --corner tt`) while the model was built.
- A first-order high-pass for the offset loop fitted the ac run with 1.1 dB and 6 deg rms error and put the mid-band gain 7 % high, because the loop peaks about 2.5 dB near 500 kHz. Fix: the loop as an integrator with the pole of its filter, 0.16 dB and 1.0 deg rms.
- With the chain fitted to 0.2 dB the model's noiseless PRBS7 eye was 164 mV against 121 mV on the transistors (35 % off), and 82 against 61 mV at 5 uApp. The transistor pins dip towards zero by about a fifth of their value 50 to 100 ps after each rising clock edge, inside the aperture, as the integrating pair's drains fall apart and couple back through their overlap. Fix: the comparator bench records its pins, the model bench fits a triangular kickback of the pins' own value to it (30 % peak at 78 ps at tt, with 1.5 kohm sources), and the model shows it on the pins while deciding on the input before it. The eye error fell to 4.5 %.

## 21. Steered offset loop: supply tone through the unbalanced pair
At a mean photocurrent the injector pair splits its tail unequally, so any tone on the tail current or on the tail node becomes differential current at the TIA inputs. The first steered loop gave 27.6 dB of split rejection at tt and 0.06 to 0.09 uApp at the 5 uA mean (supply_sweep, schematic). Four paths fed it: the output conductance of the bias core's M2, supply coupling into the loop's reference through the bias output, the well of the common-mode sense pair on vdd, and the OTA outputs' common mode following the supply through the cascodes' junctions. Fix: a cascode on M2, an RC filter of about 1 MHz on the tail gate, the sense pair in a well of its own, and 1 pF from each OTA output to a replica level held by 2 pF. Split rejection rose to 48.4 dB at tt.

## 22. Offset loop power-up: a hard pull-down on the OTA reference
Pulling `pr` down hard at power-up overdrove the NMOS reference `nr`, whose slow recovery dragged the OTA outputs' common mode down to 0.17 V, and the start-up fired again at 5 us (scratch power-up runs, tt). Fix: the start-up adds taps in parallel with the reference tap instead of pulling `pr` down, and is released by `nr` once the reference branch conducts; the common-mode capacitors return to the replica level, so the outputs start there.

## 23. Offset loop corner spread twelvefold
A narrow 0.27 um tap gave 0.25 to 2.5 times its typical current over the corners, and the loop's high-pass corner ran from 46 kHz at slow_cold to 568 kHz at fast_hot (ac bench, schematic). Fix: the OTA reference copied from the tail gate by whole-finger mirrors (4, 0.5, 0.2 uA), which gives 104 to 431 kHz.

## 24. Loop residual doubled by shorter OTA devices
Halving L in the OTA for speed doubled the loop residual (sigma 1.1 mV at op - on at fast_hot and 1.08 V; offset bench, 6 samples, and a 10-seed scratch scan), because the fold sources and the pair set it. Fix: the PMOS fold sources back at L = 20 um.

## 25. Split-ratio loop: bleed, trim and reference
These come from the ac, headroom and supply_sweep benches and scratch power-up runs on the schematic while the loop was built.
- A 3.4 kohm bleed cost 1 dB of Zt and 35 MHz at slow_cold (82.31 dBohm and 669.6 MHz against 83.28 and 705.1), because the two bleeds meet at `rb`, a virtual ground for the difference signal, and shunt it. Fix: 5.5 kohm. To keep the trim sink saturated with it, the replica's dark level follows the trip point through a resistive bleed of its own rather than a bias copy.
- The OTA's mirror output `xnb` left saturation by 20 mV at fast_hot, 1.08 V, 20 uA and split ratio 0.3, because the integrator sat at the weak-inversion Vgs of a trim device at L = 1 um. Fix: the trim device at L = 0.2 um, 36 mV of margin there.
- The NMOS tap meant to feed the trim reference diode sank current instead and held it at 1 mV, so at power-up the integrator started at vss and the TIA common mode sat 140 mV low for tens of us. Fix: a PMOS copy feeds the diode.
- That PMOS copy coupled vdd into the reference, and the integrating capacitor carried it onto the trim gate: split rejection at fast_hot fell from 40.14 to 40.00 dB (20 samples). Fix: 2 pF on the reference, 40.24 dB.

## 26. Operating points that fell back to a transient
Newton, gmin and source stepping failed at some states with a 20 uA mean and split ratio 0.7 (ss, 1.08 V, 105 C; tt, 1.32 V; ss, -40 C, 1.32 V), and ngspice's 10 us transient fallback left the offset loop's integrator at vss, so the headroom bench printed margins down to -206 mV. Fix, in the split and headroom benches: each operating point is checked by a 50 ns transient that must stay put, and one that moves is settled by a 300 us transient with the clock source flat, which voids the figure if it still moves.

## 27. Redrawing the core symmetric
These come from scratch DRC, LVS and capacitance and RC extractions of the first half of the redraw (both TIAs and the post-amplifier).
- The first mirrored drawing had 7.8 fF between x1n and x1p, from duplicate upper tracks and trunks to reach the loads. Fix: the stage-2 units stacked over the stage-1 units and the loads dropped straight onto the tracks, about 2 fF.
- tp to x1n was 1.51 fF against 1.41 fF from tn to x1p, because the innermost drain columns passed beside the tp/tn crossover's Metal3 step (a mirrored Z-shaped crossover made it worse). Fix: stage 1 drawn upside down, 0.706 against 0.701 fF.
- vss shields on the middle tracks loaded each track more than its partner did (12.6 fF on x1 against 9.7 fF without). Fix: removed, 5 MHz more bandwidth at slow_cold.
- The straps' Metal3 had no Via2 down to Metal2, so it carried no current, and the second tail row was fed through a 0.3 um Metal1 bar. Fix: Via2 arrays along the straps and a Metal2 rail with eight Metal3 drops, which took the post-amplifier's drop from 4.7 to 3.5 mV on vdd and from 2.6 to 1.5 mV on vss at fast_hot.
- First LVS and DRC runs: gate vias beyond the ends of unit gate bars, tail rails not joined across the axis, poly contacts 0.16 um apart on the axis, a Metal1 notch on the axis and Via1 arrays over 3 x 3 at the narrow gap. Fix: gate bars under the stubs, rails to the axis, the ipa poly short of the axis, wider gaps in large arrays.

## 28. Supply tone of two mismatched inverters
With both loops on steered tails, what is left of a supply tone at the TIA inputs comes from the two inverters' own mismatch. Below the loops' corners each inverter's trip point follows vdd at about 0.6 V/V, and a threshold mismatch turns that into differential current through 1/Rf + 1/Rb. At slow_cold the 0.2 um NMOS carried 33 of 96 uA in weak inversion (gm/Id about 22), where 4 mV of threshold mismatch moves its current 12 %. Near 1 GHz, above the TIA loop's bandwidth, the PMOS puts vdd onto the outputs, which carry 2.2 times the tone in common mode and return it through about 300 fF of input capacitance, so 1 uApp of difference needs the halves matched within 2 %. The PMOS's drawn-length mismatch sets that. With the first TIA the 10 kHz to 10 MHz band gave 0.401 uApp (slow_cold sample 7, 4 of 60 over 0.25) and 10 kHz to 1 GHz gave 1.74 uApp (slow_cold sample 12, 8 of 60 over 1.0). These and the attempts below come from supply_sweep on the schematic with 20 mismatch samples a corner.
- NMOS at L 0.3 um, for a lower threshold and strong inversion: band 0.262 uApp (1 of 60 over), wide 1.66 uApp (9 over), split rejection 40.5 dB.
- Then the PMOS 28 um wide, to keep the input level that the injectors need: band 0.233 uApp (none over), wide 1.71 uApp at fast_hot sample 8 (9 over), 41.3 dB.
- Then Rf drawn 1 um wide and 13 um long, which halves its mismatch: band 0.216 uApp (none over), wide 1.61 uApp at fast_hot sample 8 (3 over), 41.25 dB. Kept.
- The PMOS at L 0.25 um on top of that: band 0.193, wide 1.49 uApp (2 over), but the bandwidth at fast_hot fell by 50 MHz, so it was not kept.

The band rows are met with this TIA. The wide row stays open after the last three attempts, because near 1 GHz the figure is set by matching between the two inverters and their feedback resistors that the kit's mismatch models do not allow at these sizes. Larger devices would cost the bandwidth that the TIA needs.

## 29. Receiver transients on the drawn core too slow for CI
The redrawn core extracts to 406 MOS devices, one for each finger, against about 70 multi-finger devices in its schematic, and a 12 ns supply transient took 55 s of analysis against 11 s on the schematic (supply bench, tt sample 1, run alone). A first full run would have taken well over an hour on 8 cores, with the offset bench alone at about 3 minutes a sample. What was tried:
- KLU in place of Sparse 1.3 cut the matrix factor time of that transient from 19 s to 1.4 s and the run from 65 to 32 s with the same figure (0.0303 uApp). A whole run with KLU then stopped six transients of about 250 with a timestep too small (supply tt sample 8 and slow_cold sample 9, offset slow_cold sample 11, prbs at slow_cold and 5 uApp, powerup at tt and fast_hot), and each of them ran through on Sparse. Trapezoidal integration, tighter abstol and vntol, a larger gmin and pivot tolerances each mended some of them but not all. The benches stay on Sparse.
- Merging each device's extracted fingers into one multi-finger device more than halved the transients, but the kit's model gives one device of ng fingers about 14 % less gate capacitance than the same fingers as separate devices (an NMOS of 4 x 3/0.2 um at 1 GHz: 17.9 against 21.5 fF), and the bandwidth at slow_cold rose from 631 to 726 MHz (ac bench, first redrawn core). The sign-off keeps Magic's netlist, the pessimistic one of the two.

What was kept:
- The offset bench tries the step from below and from above in one 7 ns run and alters the step's levels in place instead of resetting the circuit, five runs a sample instead of ten. One sample gave the same thresholds (0.164 and 0.211 uA) in 46 s against 104 s.
- The planted fault that shrinks the loop's capacitors is caught by row oc_corner, which bounds the loop's corner, and no longer reruns the model bench at three corners at the end of the run, where it took up to 568 s a corner with KLU and three cores busy.
- The supply bench is an AC analysis at 100 MHz with the clock held low and held high, in place of a 12 ns transient in each state. Over eight mismatch samples at the three corners the transient and the clock-low AC figures agreed within 4 % (0.0603 against 0.0580 uApp at slow_cold sample 18, the largest difference).

## 30. The symmetric core at the new TIA sizes
These come from DRC, LVS and extraction of the redrawn core and from the supply_sweep bench on it (nominal, no mismatch).
- The 13 um feedback resistor did not fit under the vdd strap, so it is drawn as two 1 um segments in series standing over the bleed, joined at the top, with both ends at its foot. The NMOS substrate tie's implant then sat 0.14 um from the resistor's (pSD.b and EXTB.c). Fix: the tie starts 0.3 um in from the NMOS edge.
- Split rejection at slow_cold was 39.75 dB on the extracted core against 41.25 dB on the schematic. At the 5 uA mean the steered pair turns a common-mode tone on loop nodes into differential current, and deleting groups of extracted capacitors from a 100 MHz deck found the couplings: rb to the tail-gate rail (2.4 fF), ct to pq (5.7 fF), pq to mid (11 fF), and 0.2 fF more from intp than from intn to vdd. Fix: a vss shield under the rb track, a shield between ct and pq, pq's gate contact among its units, and a mirrored vdd column in the axis bundle, which gave 40.38 dB.
- The planted fault that shrinks the loop's capacitors first took only the two integrating ones to a tenth, and the model's Q at 10 uApp stayed at 11.8 against 7.03 (model bench, tt), because the common-mode capacitors to mid also integrate the difference. Fix: the fault shrinks all four, and Q falls to 6.4.

## 31. A floating dummy in the drawn core
The sink reference row of the loops' singles is placed rightward from x = 31 um, and its last dummy (NMOS 3.75/2 um) stood beyond the end of the vss bar, at 57 to 61 um. Its gate and both ends were joined to each other but to nothing else, so only wiring capacitance held the net. At ff, 1.32 V and -40 C with bcs passives the receiver then had no operating point: gmin and source stepping failed and the transient operating point stopped with a timestep too small (ac bench, extracted core). The sign-off corners do not include that point. Fix: the vss bar runs on under the dummy, and row zt_ff_cold holds the receiver's transimpedance there (83.1 dBohm, signoff sim ac at fast_hot with temp -40).

## 32. Residual offset set by the comparator, outside the loop
The offset loop senses op/on, ahead of the comparator, so it cancels the front end's offset and leaves the comparator's. That offset, about 3 mV sigma from an integrating pair of 1.9 mV and latch devices that add as much, reached the input through the mid-band transimpedance of 12 to 15 kohm. The offset bench ran on the extracted core with a 47 nA step and gave 0.492 uA worst (slow_cold sample 12), within a step of the limit. On schematic transistors, as the specification asks, and bisected to 4.7 nA, the row missed at 0.731 uA (fast_hot sample 9, where the comparator needs 10.7 mV), 0.680 uA at slow_cold and 0.605 uA at tt (offset bench, 20 samples a corner, commit e07b35e). A larger pair cannot mend this, because the pair's gate capacitance loads the post-amplifier's output and the area for 1 mV sigma would cost several hundred MHz of bandwidth.

Fix: a resistively loaded preamplifier ahead of the StrongARM, AC-coupled to its pair through 1.2 pF MIM capacitors whose corner (41 to 117 kHz) lies below the loop's. The preamplifier's own offset and any DC left at op/on never reach the pair, and its gain of 3.4 to 4.3 divides the StrongARM's offset, so the pair could shrink to a quarter of its area. The first cut's tail lay 119 mV short of saturation at ff, 1.08 V and 105 C, which the headroom bench did not see because it read no comparator device. The tail is now wider and shorter and the bench reads the comparator's devices. The row is met at 0.305 uA worst (slow_cold sample 9) and the comparator's offset in place at 3.98 mV (offset bench, 20 samples a corner, commit cbcedce). The preamplifier also isolates the pins from the StrongARM's kick (7.5 mV at tt, from 44.5) and raises the StrongARM's overdrive (352 ps at tt, from 475), and the comparator draws 1.47 mW at tt, about 1.1 mW more than before.

## 33. A planted fault's drawing broken by another drawing started at once
The sign-off plants each fault in a copy of the project and builds them side by side, so two copies of the core's drawing start together. The kit's PCell library writes each module it preprocesses to the temporary folder under a fixed name (via_stack_pre.py and the like) and deletes it after import, so one drawing could import a file that the other was writing or had just deleted. On the project's CI the build of fault core_injector_beside_op then stopped with make's error at the drawing, and the faults check failed. Sixteen patched drawings started at once here gave the same AttributeError (module via_stack_code has no attribute via_stack) in 6 of 16. Fix: the drawing gives the temporary folder of each run a name of its own before it imports the library; 16 at once then all finished, and the GDS is equal in every layer to the one drawn before (KLayout's LayoutDiff).
