=========================
YERDO design review table
=========================

The plan was reviewed before any circuit existed, by reviewers who had no part in it and were given only the specification, its locked limits and the plan (R1 to R8). A second reading of the plan added cases S1 and S2, which concern the drawn core. The first transistor cut was then read and simulated (R9 to R14), one reviewer read the revision that followed (R15 to R19), and one more reviewer, given only the specification and this round's plan, worked concrete cases through it (R20 to R23). A fourth reading of the landed design found the supply and power-up cases R24 to R36, and one reviewer's reading of the revised plan added R37 to R41. Each finding came with a failing case worked by hand or against the kit's models, and each is covered by a bench or run of this project. Where this round's circuits depart from the plan, section 2 lists the departures and the findings of the reviewer who read them.

Status figures come from ``signoff run signoff/yerdo.toml`` in ``.ci/run`` on a clean clone of commit 30eb610 with an empty HOME, with the core extracted (the offset and headroom benches on the core's schematic leaves) and the comparator and bias from their schematics, unless another run is named.

1. Findings
===========

The table gives each finding's failing case, its severity, the fix, the test or run that covers it, and its status now.

.. list-table::
   :header-rows: 1
   :widths: 5 24 9 24 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A threshold rule for the TIA's L forces long channels (Vtn + abs(Vtp) is still 0.86 V at 0.3 um at slow_cold), where fT and gate capacitance make (A.4) fail.
     - Blocks bandwidth at every corner.
     - L chosen by (A.4) at slow_cold with the sized devices' own Cgg and Cgd: 0.2 um.
     - Bench ``devices`` (threshold, gm/Id, fT against L); bench ``tia`` (A*fa, Rf_max, f3dB); row ``bw`` at slow_cold.
     - Closed: at slow_cold the tia bench gives f3dB 0.92 GHz and Rf_max 4.5 kohm against Rf 2.9 kohm (schematic, 3da0084); row bw 699.9 MHz at slow_cold on the redrawn extracted core.
   * - R2
     - The TIA budget left out the inverter's Cgg and the Cgd across Rf; a 1.2 mA inverter at 0.13 um gives 0.45 to 0.77 GHz.
     - Blocks bandwidth.
     - CTeff = Cpd + Cgg + Cwire + (A+1)*Cgd in the sizing, the inverter sized to the A*fa that slow_cold needs and no more.
     - Bench ``tia``; row ``bw``.
     - Closed: CTeff 192 to 230 fF over the corners (tia bench, schematic, 3da0084); the inverter draws 0.26 mA at tt; row bw met at every corner on the extracted core.
   * - R3
     - A well-matched loop sense pair (70 to 150 fF a side) and the comparator on PA2's 1.5 kohm load pull its pole to 0.5 to 0.9 GHz.
     - Blocks bandwidth.
     - The sense pair sees op and on through about 50 kohm of series rppd per side, with no resistor to vss, since the OTA's gates draw no current; PA2's load is the comparator, the sense resistors and wiring.
     - Rows ``bw`` and ``oc_stability``.
     - Closed: row bw met on the extracted core; the series sense resistors feed the OTA's gates with no resistor to vss, and the offset loop's margin is 78.8 deg worst (fast_hot).
   * - R4
     - PA1's tail is crushed at slow_cold (trip point 0.55 V against 0.61 to 0.67 V needed) and at fast_hot, where constant-gm raises the tail current.
     - Blocks transimpedance, bandwidth and the supply row.
     - The TIA output is lifted about 0.15 V by a bleed resistor at each TIA input; PA1's pair uses L = 0.5 um; tails are wide for low Vdsat.
     - Bench ``headroom`` (Vds - Vdsat of every tail, pair and mirror output) at 1.08 V and 1.32 V at each corner, project row ``headroom``.
     - Closed: the headroom row is met at every corner and both supply ends, 9.9 mV worst (fast_hot at 1.08 V), at 20 uA with split ratios 0.3, 0.5 and 0.7 too; 12.1 mV at ss, 1.08 V, 105 C (row headroom_hot).
   * - R5
     - Fourier gives the tone's peak amplitude, so a true 1.8 uApp would print 0.9 and pass.
     - Blocks the supply row.
     - iin_pp = 2*abs(V(op - on) at 100 MHz)/abs(Zt(100 MHz)).
     - Known-answer test of the tone measurement (1 uApp reads 1.0); bench ``supply``.
     - Closed: the known-answer test reads 1.0 for 1 uApp; row supply_tone uses the peak-to-peak form.
   * - R6
     - Supply bench only in the dark, where the injector halves are balanced; at the 5 uA mean the tone on their Vsg becomes differential current.
     - Hides a supply row failure.
     - The supply bench runs dark and at the mean and prints the worse. The injectors are one NMOS pair on a common long-L tail, whose gates the two integrator outputs drive, so a tone on the tail current splits by the pair's current ratio; the tail's gate is filtered and the bias outputs are cascoded to keep that tone small.
     - Row ``supply_tone``, both states.
     - Closed: worst of both states, both clock states and 20 samples is 0.194 uApp (slow_cold sample 3). The bench is now an AC analysis at 100 MHz with the clock held low and held high (D9), which agreed with the transient within 4 % over eight samples.
   * - R7
     - The offset row ignores the comparator: 8 mV over 20 kohm adds 0.4 uA that the bench would not print.
     - Under-reports offset.
     - The offset bench adds the offset of a second comparator, ramped slowly at its pins in the same sample, and prints both parts.
     - Row ``offset``; project row ``comparator_offset``.
     - Closed: on schematic transistors, bisected to 4.7 nA, the row is met at 0.305 uA worst of 60 (slow_cold sample 9), and the comparator's own row at 3.98 mV, since its preamplifier is AC-coupled to the StrongARM (D10, failure note 32).
   * - R8
     - "Below half the design current" lies within the corners' own spread, so a start-up that never releases passes at fast_hot.
     - Verification hole.
     - Settling to within 2 % of the same corner's operating point, solved from the started state, with the start-up device below 1 % of the core current, timed from the ramp's end.
     - Row ``bias_startup``; planted fault ``bias_startup_stuck`` (start-up sense gate on the wrong node).
     - Closed: settling 1.37 us worst (slow_cold, 10 ns ramp); the planted fault turns the row into a failure (faults check passed).
   * - R9
     - A flat extracted core cannot be broken inside, so a stability bench that writes the core out again from its leaves keeps simulating the schematic once the core is drawn.
     - Blocks the TIA and offset loop stability rows on the drawn core.
     - The core brings out ``fbp``, ``fbn`` (far ends of the feedback resistors) and ``ocp``, ``ocn`` (injector outputs), which ``yerdo_rx`` joins to ``inp`` and ``inn``; each joined pair lies side by side in the layout.
     - Bench ``stability``, which breaks both loops at these ports on the one core every bench includes; rows ``tia_stability``, ``oc_stability``.
     - Closed on the extracted core: both TIA margins 69.6 deg worst (slow_cold) and the offset loop 78.8 deg worst (fast_hot); the joined ports lie side by side on Metal2 at the core's edges.
   * - R10
     - At fast_hot and 1.08 V the first loop's OTA left saturation (sense pair gm/gds 1.6 and 3.1, tail 2.1), its DC gain fell from 42.6 to 2.5 and 16.6 mV stayed at op/on, while the phase margin row still passed.
     - Blocks the offset row inside the supply range.
     - The OTA gets its own weak-inversion reference, and project rows hold the loop gain at both supply ends and the offset at fast_hot and 1.08 V.
     - Project rows ``oc_loop_gain`` (bench ``stability``, at 1.08 V and 1.32 V) and ``offset_low_supply`` (bench ``offset``, 20 samples).
     - Closed: loop gain 20244 worst (slow_cold, 1.08 V); offset 0.253 uA (sample 9) worst of 20 at fast_hot and 1.08 V.
   * - R11
     - The sense dividers halve a 1 V common mode, so a 1 % ratio mismatch leaves 5 mV at the sense pair and 10 mV at op/on.
     - Blocks the offset row.
     - No resistive divider in the sense path; an OTA that takes the outputs' own common mode; DC loop gain of at least 200.
     - Row ``offset``; project row ``oc_loop_gain``.
     - Closed: the row offset is met at 0.305 uA (slow_cold sample 9), worst of 60 samples on schematic transistors.
   * - R12
     - The comparator's offset was ramped at vdd - 0.2 V, away from the real op/on common mode, and in one direction only, which carries up to 1.9 mV of hysteresis.
     - Misleads the offset row.
     - The offset is taken on the receiver's own comparator, in place at its own common mode, as the midpoint of thresholds approached from a 0 and from a 1.
     - Bench ``offset``; row ``offset``; project row ``comparator_offset``.
     - Closed: the comparator row is met at 3.98 mV (slow_cold sample 9) worst of 60 against 5 mV.
   * - R13
     - The tail node starts each evaluation at 0 V, so the op/on common mode drops 110 mV during integration and the differential falls by a third; the eye was read at the clock edge.
     - Eye about 30 % optimistic.
     - The eye is read over the comparator's aperture and the clock is placed by it; the common-mode kick is cut in the comparator.
     - Bench ``prbs`` (``eye_mv`` over the aperture); bench ``comparator`` (``kick_mv``), project row ``comparator_kick``.
     - Closed: the eye is read over 20 to 120 ps after the clock edge (142.1 mV at tt); the preamplifier keeps the kick at the pins to 7.5 mV worst (tt). The model's eye is compared with this transistor eye over the same aperture (row ``model_eye``), and the model carries the differential kickback that the comparator bench records (failure note 20).
   * - R14
     - At slow_cold 26 to 32 mV of the previous decision is left on dp and dn at the next edge, and the latch output is still at 0.37 V 800 ps after it.
     - Risk of bit errors from a memory of the previous bit.
     - Complete reset of the integrator and latch before the next edge.
     - Bench ``comparator`` with a repeated and an alternating 2 mV pattern (``carry_mv``), project row ``comparator_carry``.
     - Closed: carried-over differential 0.166 mV worst (slow_cold).
   * - R15
     - Without the divider a PMOS-loaded five-transistor OTA has 39 mV of pair Vds and a gain of 3.9 at slow_cold and 1.08 V.
     - Blocks the loop gain and offset rows.
     - A folded-cascode OTA whose fold node is biased from a replica of the pair's source, with PMOS cascodes.
     - Project rows ``oc_loop_gain`` and ``headroom`` (fold and cascode devices included).
     - Closed: the least Vds - Vdsat of the receiver is 9.9 mV (fast_hot at 1.08 V), fold, cascode, injector, trim and comparator preamplifier devices included.
   * - R16
     - Dropping the divider doubles the sense gain and the high-pass corner (675 kHz would become 1350 kHz at fast_hot).
     - Blocks the high-pass corner row.
     - Integrating capacitors scaled with the sense gain.
     - Row ``oc_corner``.
     - Closed: high-pass corner 378 kHz worst (fast_hot), and 374 kHz with the 20 uA mean, with two 3.9 pF integrating capacitors.
   * - R17
     - A loop gain read at 1 kHz cannot show 200, because the integrator's pole lies at 1 to 3 kHz.
     - A loop-gain row that can never pass, or reads the wrong thing.
     - The offset loop's sweep starts at 0.1 Hz and its gain is read at 1 Hz.
     - Bench ``stability`` (``oc_t0``); project row ``oc_loop_gain``.
     - Closed: the gain at 1 Hz reads 20244 to 52599 over the corners and supply ends.
   * - R18
     - Device probes such as @n.xdut.xcore.xpa.xt1 fail on the extracted core and void the run; sizing benches instantiate leaves that are no longer listed.
     - Fails CI once the core is drawn.
     - The headroom bench builds its receiver from the core's schematic leaves, which a capacitance-only extraction leaves at the same operating point; the sizing bench includes its own leaves.
     - Benches ``headroom`` and ``tia`` on the drawn core in CI.
     - Closed: CI runs on the drawn core; the headroom and tia benches build their circuits from the schematic leaves.
   * - R19
     - Ramps in both directions would cost about 2 minutes a sample over 60 samples, pushing CI to about 36 minutes.
     - CI over its time aim.
     - Thresholds by bisection with alterparam and reset, each trial after strong bits of the opposite sign; the comparator bench has no offset ramp.
     - Bench ``offset``; CPU time of each bench in the CI run.
     - Closed: nine transient runs of 7 ns a sample, each trying the step from both directions, on the schematic receiver. The bench took 59 CPU-minutes for 80 runs of up to 67 s each, second to prbs (121 CPU-minutes).
   * - R20
     - The folded-cascode OTA's gain is set by its NMOS mirror, whose gm/gds is 72 at most (ss, -40 C), so the loop gain falls to 10 to 15 at ff, 105 C and 1.08 V, where the OTA output sits within 0.13 V of vss.
     - Blocks the loop-gain row and nearly the offset row at that corner.
     - A cascoded NMOS mirror whose cascode gate comes from a replica of the mirror branch.
     - Project rows ``oc_loop_gain`` and ``headroom``.
     - Closed: loop gain 20244 worst (slow_cold, 1.08 V); headroom 9.9 mV worst.
   * - R21
     - With the clock held low the comparator's input pair is off and loads the post-amplifier with about 15 fF instead of 55 to 90 fF, so the ac bench reads about 50 MHz high at slow_cold.
     - Would pass a missed bandwidth row.
     - The ac bench runs with the clock held low and held high and keeps the worse figure.
     - Rows ``bw``, ``zt_10mhz``.
     - Closed: 699.9 MHz with the clock low and with it high at slow_cold, since the preamplifier's input no longer changes with the clock; the worse is the row's figure.
   * - R22
     - A loop break with one source pair breaks only one injector, so the other closes the loop around it; a bench current in place of the bias block ignores its spread over corners; only one TIA was measured.
     - Misreads the loop rows.
     - Antiphase sources at both ocp and ocn, the bias block and the comparator in the bench, and both TIAs broken in turn.
     - Bench ``stability``.
     - Closed in the bench. The suggested known-answer case (one injector left out, half the gain) was not built.
   * - R23
     - Faults aimed at the long benches, and transients with 1 ps steps, would take CI past its 30 minutes.
     - CI time.
     - Faults aimed at short checks (bias start-up, LVS of the core); transient steps of 10 ps.
     - CPU time of each bench in the CI run.
     - Open: ``.ci/run`` on a clean clone of commit 30eb610 with an empty HOME took 42 minutes on 8 cores (about 300 CPU-minutes of receiver benches, prbs 121, offset 59, supply 46), against the 30 minutes planned. Each receiver transient evaluates the extracted core's finger devices at every time point, and the tried remedies are in failure note 29.
   * - S1
     - Once the core is drawn, ``ac``, ``noise`` and ``prbs`` could still run on the schematic, whose wire loads are gone, and pass a bandwidth that the extracted core misses (630 MHz becoming about 595 MHz with 40 fF more at PA1's output).
     - Would pass a missed row.
     - When the core is drawn, ``ac``, ``noise`` and ``prbs`` take ``core`` from its extracted netlist at every corner and fail without it.
     - The drawn core and its configuration.
     - Closed: ``core`` is the drawn leaf with its layout in the receiver's configuration, so every bench that includes it simulates the extracted core, which signoff's notes show; without the GDS the run fails.
   * - S2
     - Once the core is drawn, ``supply`` and ``offset`` would lose their wire loads, such as 30 fF on the injector's gate line, which turns the tone into differential current.
     - Would hide a supply row failure.
     - The core schematic that ``supply`` and ``offset`` simulate keeps its estimated wire loads; only the netlist for LVS omits them.
     - The drawn core and its configuration.
     - Closed another way: ``supply`` simulates the extracted core, whose wiring capacitance replaces the estimates; the schematic keeps no wire loads, so it is also the LVS netlist. ``offset`` builds the receiver from the schematic leaves, without wire loads, because the specification holds the offset on schematic transistors.
   * - R24
     - The offset loop was single-sided: a fixed injector on a filtered copy of the bias gate carried the bias's supply tone into one TIA input, so from 10 kHz to 3 MHz a 50 mVpp tone referred to 0.65 to 0.93 uApp, no better than a single-ended TIA with a dummy.
     - Defeats the receiver's purpose below a few MHz.
     - A fully differential integrator steers one tail between two injectors, one on each TIA input, so a supply-borne tail current splits equally; the bias outputs are cascoded.
     - Bench ``supply_sweep`` from 10 kHz to 1 GHz on vdd and on vss, project rows ``supply_band_vdd``, ``supply_band_vss`` and ``supply_wide`` (20 samples a corner), ``split_rejection`` at 40 dB.
     - Closed: over 60 samples the worst tone from 10 kHz to 10 MHz is 0.199 uApp on vdd and on vss (slow_cold sample 3), and from 10 kHz to 1 GHz 0.944 uApp (slow_cold sample 18); split rejection 40.4 dB at slow_cold, 46.8 dB at tt and 49.7 dB at fast_hot. On the schematic the wide row missed (1.61 uApp, failure note 28); the extracted core draws each finger's mismatch apart, which averages the length mismatch that one multi-finger device draws once.
   * - R25
     - The first drawing mirrored its devices but not its routing (``op`` to ``ocp`` 2.63 fF against ``on`` to ``ocn`` 1.00 fF), so split rejection fell from 42.5 dB on the schematic to 33.8 dB extracted and the 1 GHz tone rose from 0.039 to 0.58 uApp; the bandwidth leaned on the ``op`` to ``ocp`` coupling.
     - Blocks the wide-band supply rows, thins the bandwidth margin.
     - The core redrawn as one half placed mirrored, with one crossover on the axis for each crossed track pair, shields between input and output tracks and dummies at row ends.
     - Rows ``split_rejection``, ``supply_wide``, ``bw``; planted layout fault ``core_injector_beside_op`` (the P injector track moved beside ``op``), which ``split_rejection`` catches.
     - Closed: split rejection 40.4 dB worst on the redrawn core against 33.8 dB on the first drawing; row supply_wide met at 0.944 uApp; the planted fault takes split rejection to 33.4 dB at slow_cold (36.4 dB at most elsewhere) and the faults check catches it.
   * - R26
     - One vdd and one vss pin at one corner and 0.3 um straps dropped 42 to 45 mV on vdd and 24 to 26 mV on vss at the TIAs at fast_hot, against a 32 mV headroom margin.
     - Eats the headroom margin.
     - Pins on both sides, straps and via arrays sized for 5 mV in all, the figure beside each strap.
     - RC extraction of the core outside CI (``make drop``); row ``headroom``.
     - Closed: make drop at fast_hot (RC extraction, 3.0 mA in all) gives 0.51 mV on vdd at the TIAs, 2.52 mV at the post-amplifier and 0.57 mV at the loops, and 1.39 to 1.40, 0.60 and 1.97 mV on vss; row headroom 9.9 mV worst.
   * - R27
     - After power-up the OTA reference was pulled down by a 45 nA tap alone, so the loop stayed open 10 to 35 us with op - on at +0.3 to +0.6 V and ``dout`` reading light in the dark.
     - A gate-driver link reads it as a command.
     - The OTA reference has its own start-up, which adds taps beside the reference tap until the NMOS reference conducts and then lets go (D1); the common-mode capacitors return to a replica level and the split-ratio loop's integrator to the trim reference, so both integrators start near their working level.
     - Bench ``powerup``, project row ``powerup`` (10 us at every corner).
     - Closed: op - on settles within 5 mV 3.34 us after the ramp at tt, 6.54 us at slow_cold and 2.28 us at fast_hot, the later of the dark and 5 uA states.
   * - R28
     - At ss, 1.08 V and 105 C, with its inputs at the receiver's own common mode, the comparator makes 12 wrong decisions of 12 at +/-2 mV.
     - Blocks the comparator rows at the slow-hot point.
     - A comparator whose input devices release when it decides (R29).
     - Comparator rows at the slow-hot point.
     - Closed: with the preamplifier setting the StrongARM's common mode, the comparator makes no wrong decision at ss, 1.08 V, 105 C (make crossings on commit cbcedce, 552 ps).
   * - R29
     - The comparator's charge-limited tail keeps its latch inputs on, so its integrator gain is 5 to 6, clock to output 475 ps at tt and offset about 2.6 mV sigma; its schematic has no wire loads.
     - Blocks four comparator rows.
     - A StrongARM whose input devices release, or a preamplifier ahead, drawn with its own configuration.
     - Comparator rows; a ``comparator`` configuration of kind analog.
     - Partly: the preamplifier ahead (D10) meets the offset and kick rows (3.98 and 7.5 mV); the delay rows stay pending (352 ps at tt, 515 ps at slow_cold), and the comparator is not drawn yet.
   * - R30
     - The model's Q is the same for every shift of the samples, so it cannot see offset.
     - The model's Q row passes an offset that closes the eye.
     - Q against the comparator's threshold, with the residual offset at its row's limit in both signs.
     - Known-answer test that shifts a record.
     - Open: the next round, with the comparator.
   * - R31
     - The noise fit's tests pass a zero or doubled density through pytest's default absolute tolerance.
     - A test that cannot fail.
     - Tolerances with abs=0; the model bench compares its two noise figures.
     - Unit tests of ``yerdo/fit.py``.
     - Open: the next round, with the model.
   * - R32
     - The model injects noise to 20 GHz but is fitted to 1 GHz, so 27 % of its noise power has no ``.noise`` behind it.
     - Model noise figure optimistic or pessimistic by band.
     - ``.noise`` run to half the model's step rate and fitted over that band.
     - Model bench.
     - Open: the next round, with the model.
   * - R33
     - The transimpedance fit returns numbers when it cannot follow the data.
     - A model fault can pass.
     - Physical bounds and an error above a residual limit.
     - Model bench on the planted fault.
     - Open: the next round, with the model.
   * - R34
     - Mutations of the model bench and the model's offset, tone, comparator and seed survive the tests.
     - Untested model terms.
     - Known answers for each term and a test of the bench on a prepared run folder.
     - Unit tests.
     - Open: the next round, with the model.
   * - R35
     - The review record called R3 and R6 closed by circuits not in the netlist; the README's two commands were three; CI installed Python packages into the system interpreter, which a fresh Debian machine refuses.
     - Records untrue to the design; CI fails on a fresh machine.
     - R3 and R6 rewritten to the netlist; the README mended; Python packages in a virtual environment under ``build/``, made by ``make``.
     - This table; ``.ci/run`` on a clean clone with an empty HOME.
     - Closed: R3 and R6 rewritten to the netlist; the README lists three commands; make builds the virtual environment; the closing CI ran on a clean clone with an empty HOME.
   * - R36
     - At split ratio 0.7 and a 50 uA mean the common-mode photocurrent drops both TIA outputs by 30 mV, the whole headroom margin.
     - Blocks the split-ratio mode.
     - A split-ratio loop senses the TIA outputs' common mode through dividers against a quarter-size dark replica, integrates, and sets the bleed current of both TIA inputs through a trim device at their common return (D5 to D8).
     - Bench ``split`` (rows ``split_cm``, ``split_cm_50ua``), rows ``split_prbs`` and ``split_prbs_hot``, ``split_stability``, ``split_loop_gain``, ``headroom`` at both ratios.
     - Closed: the common mode moves 0.30 mV worst at 20 uA (fast_hot) and 0.92 mV at 50 uA; PRBS7 at 24 uApp with the tone gives 0 errors at both ratios at every corner and at ss, 1.08 V, 105 C (eyes of 246 mV or more); phase margin 90.8 deg worst and gain at 1 Hz 36.8 worst (fast_hot); headroom at both ratios within the row's 9.9 mV worst.
   * - R37
     - A degenerated pair on a cascoded NMOS tail needs about 0.55 V under a TIA input that sits at 0.455 V at the low supply.
     - Blocks the loop in the dark.
     - One long-L NMOS tail (120/2 um) with an undegenerated NMOS injector pair (16/0.5 um), its tail node held at the tail's own Vgs by the OTA's common-mode loop (D3).
     - Rows ``headroom`` at both supply ends and ``headroom_hot``.
     - Closed: headroom 9.9 mV worst at both supply ends (fast_hot at 1.08 V) and 12.1 mV at ss, 1.08 V, 105 C, the tail and the injectors included.
   * - R38
     - If the split-ratio loop moved the steered tail, it would take the offset loop's range.
     - Zeros read as ones at a large mean and an off-centre spot.
     - A separate common-mode actuator at the bleed return; the tail sized so that it exceeds the largest differential mean by 15 % at every corner.
     - Rows ``oc_mean_range``, ``oc_mean_range_hot``, ``split_prbs``.
     - Partly: the split-ratio loop acts through the bleed return and leaves the tail alone; the mean range is 40 uA at slow_cold at both supply ends and 80 uA at ss, 1.08 V, 105 C, and PRBS7 at a 40 uA mean gives 0 errors at slow_cold at -40 C and 105 C. The tail carries about 42 uA at slow_cold (schematic operating point), so against the datasheet's 40 uA summed over both pins its spare is about 5 %, not 15 %; against the rows' 20 uA it is about 110 %.
   * - R39
     - A replica reference fed with the controlled current gives the split-ratio loop no gain.
     - Loop runs to a rail.
     - The replica carries fixed copies from the bias and its own bleed, never the loop's current.
     - Row ``split_loop_gain`` (gain at 1 Hz).
     - Closed: gain at 1 Hz 36.8 worst (fast_hot) against 20; the replica is fed from bias copies and its own bleed resistor (D5).
   * - R40
     - Each fF on a TIA input costs about 1.2 MHz at slow_cold, and shielded tracks to a central injector row would add 8 to 10 fF an input.
     - Thins the bandwidth margin.
     - Each injector half beside its own TIA input, input wiring counted.
     - Rows ``bw`` and ``core_bw`` at slow_cold.
     - Closed: row bw 699.9 MHz at slow_cold on the redrawn core (the 660 MHz target met, 17 % over the row) with each injector half beside its own TIA input and Rf not lowered. About 95 MHz of the drop from the schematic comes from the kit model's gate capacitance of separate fingers (failure note 29), not from wiring.
   * - R41
     - A 10 us power-up run with the clock running costs over an hour a corner.
     - CI time.
     - Clock held while the loops settle, coarse steps, the clock running only for the last cycles, the final value from an operating point solved from the started state.
     - CPU time of ``powerup`` in the closing CI run.
     - Open: the clock is held for 11 us with 1 ns steps and then runs 64 cycles. In the closing run the bench took 396 s at slow_cold and 19 CPU-minutes over the three corners, against the 2 CPU-minutes a corner planned.

2. Departures from the plan
===========================

The circuits of this round depart from the plan in the eight places D1 to D8 listed below. One reviewer, given only the specification and the plan, read each of them and worked concrete cases through it on the schematic (scratch decks outside the project) before it landed. One bench departs from the plan too (D9). It was read by a second reviewer, given the specification, the plan and the bench, after it had been committed and while the closing run was under way, by hand analysis without simulation. The comparator's AC-coupled preamplifier (D10) was read by a third reviewer, given the specification, the plan and the circuit, who simulated its cases on a copy of the first cut. The table gives each departure, the reviewer's cases and what came of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 44 22

   * - No.
     - Departure
     - Cases worked
     - Outcome
   * - D1
     - The offset loop's OTA reference has a start-up of its own (``kick`` in ``ocloop``), which adds taps beside the reference tap until the NMOS reference conducts. The bias's start-up does not reach it.
     - Release checked at tt, slow_cold, fast_hot and both supply ends; a 10 ns ramp settled in 1.97 to 4.54 us over mismatch seeds; a 100 us ramp kept op - on within 11 mV with nothing latched.
     - Sound.
   * - D2
     - The two integrating capacitors sit between the OTA's outputs, one each way round, instead of one from each output to ground.
     - Phase margin 87.8 deg at slow_cold and 81.1 deg at fast_hot, gain 19.5k to 54k, high-pass corner 98.5 to 402 kHz. The cost is in large-signal recovery only.
     - Sound; overload recovery is finding F1 below.
   * - D3
     - The OTA's common-mode feedback senses the injectors' tail node ``tx`` against the tail's gate ``tg``, with the sense pair in a well of its own, rather than the outputs' common mode.
     - Margin by Tian's method 81 to 84 deg with crossover at 21 to 64 kHz and gain margin over 40 dB at eight points; ``tx`` sits 20 to 28 mV below ``tg``; at the slow-hot point the injectors keep 15 mV and the tail 93 mV beyond saturation.
     - Sound.
   * - D4
     - Common-mode capacitors of 1 pF from each OTA output to a replica level ``mid``, an RC filter of about 1 MHz on the tail's gate, and a cascode on the bias core's M2.
     - ``mid`` within 21 mV of the outputs' common mode; grounding ``tg``, ``mid`` or ``ioc`` in turn moved the fast_hot supply tone by 10 % at most (5.5 % at 10 kHz); noise 0.186 uA at tt and 0.171 uA at slow_cold.
     - Sound.
   * - D5
     - The split-ratio loop's dark reference is a quarter-size replica TIA whose bleed is a resistor to vss, with a fixed bias copy of the injector current, rather than fixed bias copies alone.
     - TIA outputs 1.2 to 4.0 mV below the replica at eight points; over five seeds the common mode stays within 9 mV at slow_cold and at the slow-hot point; the post-amplifier's first tail keeps 40.6 to 51.6 mV at the slow-hot point.
     - Sound.
   * - D6
     - Both TIA bleeds return to one node ``rb`` (the core's ``cm`` port) at 5.5 kohm, whose current the loop sets, rather than 10 kohm to vss.
     - 0.39 dB of transimpedance and 8.5 MHz of bandwidth at slow_cold against 10 kohm to vss (81.38 against 81.77 dBohm, 690 against 699 MHz), 0.27 dB and 15 MHz at tt. The lower bleed raises the supply tone's floor by 19 % (0.2415 uApp at fast_hot sample 5 at 10 kHz, against 0.1987 with 10 kohm to vss).
     - Sound; the floor was F3 below.
   * - D7
     - The loop senses the TIA outputs and the replica through dividers to 0.45 of their level, so that the PMOS pair keeps its tail's room at slow_cold.
     - The OTA tail keeps at least 0.39 V below vdd at slow_cold; sense offset 0.5 to 1.8 mV; loop gain 38 to 95 at 1 Hz, phase margin near 91 deg.
     - Sound.
   * - D8
     - The integrating capacitor returns to the trim reference ``gt`` rather than vss, and the trim device's range covers the means of the rows.
     - Common-mode shifts of 1.05 mV at most at ratios 0.3 and 0.7 with 20 and 50 uA at tt, slow_cold, the slow-hot point and fast_hot at 1.08 V; at fast_hot, 1.08 V, 105 C and ratio 0.7 the trim device is 21 mV below saturation at 50 uA but the common mode holds within 1.3 mV up to 110 uA; the trim runs out near 80 uA at slow_cold; at power-up the slow_cold trim loop (3.5 kHz) leaves the common mode 13 to 18 mV low for 20 to 30 us, with 112 mV of margin left at the post-amplifier's first tail.
     - Sound.
   * - D9
     - The supply bench is an AC analysis at 100 MHz with the clock held low and held high, dark and at the 5 uA mean, the worst of the four printed, in place of a transient with the clock running. The transient cost about 100 s a sample on the drawn core.
     - Over eight mismatch samples at the three corners the transient and the clock-low AC figures agreed within 4 % (0.0603 against 0.0580 uApp at slow_cold sample 18, the largest difference; 0.1611 against 0.1607 at slow_cold sample 3). The reviewer estimated by hand, against the 1 uApp limit: the kick charge's vdd dependence and the comparator load's clock dependence under 0.01 uApp, since the kick charge returns each cycle and the nodes settle within each phase (90 ps against 500 ps); the 50 mVpp tone's nonlinearity under 0.05 uApp; and one case that AC cannot see, a sample whose offset at the comparator is below the tone's peak there, so that its decisions and their kick toggle at 100 MHz, 0.1 to 0.2 uApp. The eight samples compared do not cover that case.
     - Sound with conditions: the worst figure (0.194 uApp in the closing run) plus the toggling case stays under 1 uApp. Of the reviewer's conditions, the transient form is kept as bench ``supply_tran`` (``make supply-tran``) but was not run in full in this round; the clock-low figure against ``supply_sweep``'s 100 MHz value is the same within 0.01 % over all 60 samples, and the clock-high figure is at most 1.8 % above the clock-low one; a failed ``op`` or ``ac`` inside the bench is not yet made to void its figure beyond signoff's own note on transient fallbacks; and the plan's bench table still names a transient.

   * - D10
     - Preamplifier AC-coupled to the StrongARM's pair, fed by a fourth bias output.
     - Tail 119 mV out of saturation at ff, 1.08 V, 105 C, unread by the headroom bench; 1.41 mW against the 0.3 mW budget.
     - Tail resized and read (20.6 mV); power kept, within the 10 mW row.

The reviewer's findings against the whole of the revised circuits, and those of later runs, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 32 24

   * - No.
     - Finding
     - Fix
     - Status
   * - F1
     - Recovery after a mean beyond the offset loop's range is slow: once the mean is removed the residual stays above 5 uA for 145 us at tt (100 uA mean), 225 us at slow_cold (60 uA) and 70.5 us at fast_hot (150 uA), because one integrator output sits at vss and the OTA slews 8.8 pF a node with tens of nA. Within the range, removing 20 uA at slow_cold takes 16.2 us to 0.5 uA.
     - A floor on the OTA's outputs, or a slew boost.
     - Open. Not built in this round; the datasheet states the recovery times.
   * - F2
     - The power-up row could not see a loop that never starts, because a balanced receiver keeps op - on at zero in the dark.
     - The power-up bench also runs with the 5 uA mean on from the start and keeps the later settling.
     - Closed in the bench.
   * - F3
     - The 5.5 kohm bleed used most of the band row's margin at fast_hot (0.2415 uApp at 10 kHz against 0.25).
     - The TIA changes of failure note 28, which lower the floor.
     - Closed: the band row is 0.199 uApp worst on the extracted core.
   * - F4
     - The split bench's figure of 0.19 mV was read as an unscaled value.
     - The bench's figures are named as printed.
     - Closed in the configuration.
   * - F5
     - The least mean range lies at slow_cold (40 uA), not at the slow-hot point (80 uA), and the split bench printed 0.91 mV for a state beyond the offset loop's range at slow_cold without saying so.
     - The rows' reasons name slow_cold; PRBS at the datasheet's mean range runs cold and at 105 C; the split bench names states beyond the range.
     - Closed in the rows and benches.
   * - F6
     - The wide supply row misses on the schematic at every corner (1.05, 1.17 and 1.42 uApp at fast_hot, tt and slow_cold over 5 samples, at 0.5 to 1 GHz), and none of the departures moves it by more than 4 %.
     - The TIA changes of failure note 28.
     - Closed on the extracted core, where the row is met at 0.944 uApp worst of 60 (slow_cold sample 18); the schematic still misses it (failure note 28).

   * - F7
     - A dummy of the drawn core's sink reference row, beyond the vss bar's end, floated, and the receiver had no operating point at ff, 1.32 V, -40 C.
     - The bar runs on under the dummy.
     - Closed: row zt_ff_cold, 83.1 dBohm.

3. References
=============

The TIA equations (A.1) to (A.7) cited in the benches and the sizing are those of the appendix to chapter 3, "High-Sensitivity Differential Optical Receiver", of the thesis "Enhancing Performance of Analog Mixed Signal Circuits using Integrated Silicon-Photonics" (UC Berkeley, 2019).
