# YERDO — 1 Gb/s fully differential optical receiver front end

YERDO is an optical receiver front end for IHP SG13G2, built from sg13_lv MOS devices, rppd resistors and MIM capacitors, for supplies of 1.08 to 1.32 V and temperatures of -40 to 105 C. It takes the complementary photocurrents of a split photodetector and gives one retimed bit at 1 Gb/s, clocked by a 1 GHz comparator clock. It is meant for a motor-drive controller chip that talks over fiber to isolated gate drivers and sits beside switching logic, so it is differential from the detector on. Two matched TIAs see the same detector capacitance, and supply noise reaches both of them alike, where a single-ended TIA with a dummy turns it into signal.

## 1. Block diagram

```
              clean bias                                         clk (1 GHz)
                 |                                                  |
   PD half P   [150 fF]   inp --+--[TIA P]-- tp --+                 |
                                |                 +--[PA1]--[PA2]-- op/on --[StrongARM + SR latch]-- dout
   PD half N   [150 fF]   inn --+--[TIA N]-- tn --+                 |   |
                 |              ^                                   |   |
              clean bias        +----- [offset loop: sense through rppd, integrate, inject] 
                                       [constant-gm bias + start-up] --> PA tails, loop
```

The core (both TIAs, the post-amplifier and the offset loop) is drawn by `layout/core.py`, and every receiver bench that includes it simulates its extracted netlist (capacitance only). The top level adds the comparator and the bias, which stay schematics. The loops can be broken at the core's ports `fbp`, `fbn`, `ocp` and `ocn`, which lie beside `inp` and `inn` on the same metal at the cell's edges.

| Cell | Ports | Function |
|---|---|---|
| `tia` | `in fb out vdd vss` | CMOS inverter with rppd feedback from `out` to `fb`, and a bleed resistor from `in` to vss that lifts the output above the trip point |
| `postamp` | `inp inn outp outn ibn vdd vss` | Two resistively loaded NMOS stages, tails mirrored from the current into `ibn` |
| `ocloop` | `sp sn ip in ibn vdd vss` | Senses the post-amplifier outputs through series rppd into a folded-cascode OTA with its own reference, integrates on a 3.9 pF MIM capacitor, and sinks a differential current from the TIA inputs through degenerated NMOS injectors |
| `comparator` | `inp inn clk q vdd vss` | Clock buffer, modified StrongARM with a separate integrating input stage (double tail), kick compensation, NAND SR latch |
| `bias` | `ipa ioc vdd vss` | Beta-multiplier constant-gm bias with start-up, 50 uA and 20 uA at tt |
| `core` | `inp inn fbp fbn ocp ocn op on ipa ioc vdd vss` | Two `tia`, `postamp` and `ocloop`, drawn. `fbp`, `fbn` are the far ends of the feedback resistors and `ocp`, `ocn` the loop's injector outputs, which `yerdo_rx` joins to `inp`, `inn` |
| `yerdo_rx` | `inp inn clk dout vdd vss` | `core`, `comparator` and `bias` |

## 2. Results

The figures below come from `signoff run signoff/yerdo.toml` on commit 9981aa8 (2026-12-21), with the core simulated from its extracted layout (capacitance only) and the comparator and bias from their schematics. Each figure is the worst over the three corners (tt; slow_cold: ss, 1.08 V, -40 C; fast_hot: ff, 1.32 V, 105 C) and, where a row has samples, over 20 fixed-seed mismatch samples at each corner. The binding rows of the specification are these.

| Row | Condition | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| Transimpedance | 10 MHz, input current to comparator input, worse clock state | >= 80 | 83.1 | dBohm | slow_cold | met |
| Bandwidth, -3 dB | detector model, worse clock state | >= 600 | 666 | MHz | slow_cold | met |
| Input noise | .noise to 1 GHz over mid-band Zt, comparator in precharge | <= 0.6 | 0.184 | uA rms | fast_hot | met |
| Supply tone | 50 mVpp at 100 MHz, referred to the input, dark and at the 5 uA mean | <= 1 | 0.25 | uApp | slow_cold, sample 13 | met |
| Residual offset | after the loop, comparator included, in place | <= 0.5 | 0.40 | uA | fast_hot, sample 15 | met |
| Bit errors | 127 bits PRBS7 at 10 uApp with the tone, every corner | 0 | 0 | errors | every corner | met |
| Bit errors, typical (function_tt) | as above, tt | 0 | 0 | errors | tt | met |
| Supply power | receiving PRBS7, tt | <= 10 | 2.04 | mW | tt | met |
| TIA loop phase margin | each TIA, Tian's method at its fb port | >= 45 | 65.8 | deg | slow_cold | met |
| Offset loop phase margin | broken at ocp and ocn | >= 45 | 59.3 | deg | fast_hot | met |
| Offset loop high-pass corner | from the ac bench | <= 1000 | 217 | kHz | fast_hot | met |
| Bias settling | after a 10 ns and a 100 us supply ramp | <= 5 | 0.49 | us | slow_cold, 10 ns ramp | met |
| Model eye against the transistor eye | tt | <= 15 | none | % | | not built, pending |
| Stretch: bandwidth | as above | >= 800 | 666 | MHz | slow_cold | missed (stretch) |
| Stretch: bit errors at 5 uApp | as above | 0 | 0 | errors | every corner | met (stretch) |

The project adds rows of its own for the plan's budgets, measured in the same run.

| Project row | Condition | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| Headroom | least Vds - Vdsat of every tail, pair, cascode and mirror output, 1.08 V and 1.32 V | >= 0 | 32 | mV | fast_hot at 1.08 V | met |
| Offset loop gain | read at 1 Hz, 1.08 V and 1.32 V | >= 200 | 7608 | | fast_hot at 1.08 V | met |
| Residual offset at low supply | ff, 105 C, 1.08 V, 20 samples | <= 0.5 | 0.375 | uA | sample 20 | met |
| Comparator offset | in place, midpoint of both directions | <= 5 | 5.80 | mV | fast_hot, sample 15 | missed, pending |
| Comparator clock to output | 2 mV overdrive, 1.5 kohm sources | <= 400 | 603 | ps | slow_cold | missed, pending |
| Comparator clock to output, typical | as above, tt | <= 250 | 475 | ps | tt | missed, pending |
| Comparator decisions | +/-2 mV | 0 | 0 | errors | every corner | met |
| Comparator common-mode kick | from the clock edge until q switches | <= 30 | 55.9 | mV | fast_hot | missed, pending |
| Comparator carry-over | dp - dn at the next edge, repeated and alternating 2 mV | <= 2 | 0.14 | mV | slow_cold | met |

The drawn core has its own configuration, `signoff/core.toml`, which passed in the same round (`signoff run signoff/core.toml` on commit 9981aa8: SIGNOFF PASS, DRC clean, LVS match, 12681 um2). Its row, the core's bandwidth with a comparator load and bench bias currents, gave 647 MHz at slow_cold on the extracted core (901 MHz at tt, 883 MHz at fast_hot).

The eye at the comparator input is 121 mV at 10 uApp at tt (100 mV at slow_cold, 107 mV at fast_hot), in the same run. It is read over the comparator's aperture, the window from 20 to 120 ps after the clock's mid-swing crossing, in which the integrator discharges and the kick lands, as the worst value of each bit within the window. The clock phase that the PRBS bench prints is where that window is placed. A first pass finds the zero crossings of op - on, takes the middle of the bit between them as the eye's centre, and moves the clock edge 70 ps earlier so that the aperture's middle sits on it, as the link's clock recovery would. The window is set from the integrator's discharge time and has not been measured as a sensitivity function. At the crossing of ss MOS, 1.08 V and 105 C the comparator stops deciding in its own bench (`doc/crossings.md`).

## 3. Sign-off

The project needs `signoff`, the sign-off command installed on the build machines, and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/yerdo.toml` runs every bench at the specification's corners and mismatch samples and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which CI prints.

## 4. Use

Two commands do all the set-up on a fresh machine and run the work. They are listed below.

| Command | What it does |
|---|---|
| `make sim` | Runs the receiver's PRBS7 bench at the typical corner and prints its bit errors, eye height and clock phase |
| `make test` | Draws the core, runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/` |

Two more targets run longer sweeps outside CI, and their results are recorded in `doc/`. `make sweep` runs the device and TIA sizing benches at the three corners, and `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (`doc/crossings.md`). `make layout` alone writes `build/layout/core.gds` and is run by `make test`.

Python 3 with numpy and pytest is needed; `make` installs the two packages where they are missing. KLayout's Python module draws the layout; `$PYTHON_EXE` is used where it is set.

## 5. Layout of the repository

The files are arranged as follows.

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block |
| `bench/` | ngspice decks, one a bench, and the shared receiver fixture |
| `layout/` | The klayout.db script that draws the core |
| `yerdo/` | Measurement code: PRBS7 errors, eye height over the comparator's aperture, supply tone |
| `tests/` | Known-answer tests of the measurement code, its inputs, and the planted faults |
| `signoff/` | Configurations of the receiver and the drawn core, the locked limits copies and the pending list |
| `crossings/` | Configuration of the corners at the crossings of the ranges, outside CI |
| `doc/` | Design review table, design failures, crossings and the layout plot |
