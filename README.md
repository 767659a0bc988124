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

The core (both TIAs, the post-amplifier and the offset loop) is the block that will be drawn. The top level adds the comparator and the bias.

| Cell | Ports | Function |
|---|---|---|
| `tia` | `in fb out vdd vss` | CMOS inverter with rppd feedback from `out` to `fb`, and a bleed resistor from `in` to vss that lifts the output above the trip point |
| `postamp` | `inp inn outp outn ibn vdd vss` | Two resistively loaded NMOS stages, tails mirrored from the current into `ibn` |
| `ocloop` | `sp sn ip in ibn vdd vss` | Senses the post-amplifier outputs through rppd dividers, integrates on MIM capacitors, sources a differential current into the TIA inputs |
| `comparator` | `inp inn clk q vdd vss` | Clock buffer, modified StrongARM latch, NAND SR latch |
| `bias` | `ipa ioc vdd vss` | Beta-multiplier constant-gm bias with start-up, 50 uA and 20 uA at tt |
| `core` | `inp inn op on ipa ioc vdd vss` | Two `tia`, `postamp` and `ocloop` |
| `yerdo_rx` | `inp inn clk dout vdd vss` | `core`, `comparator` and `bias` |

## 2. Results

RESULTS_TABLE

## 3. Sign-off

The project needs `signoff`, the sign-off command installed on the build machines, and ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/yerdo.toml` runs every bench at the specification's corners and mismatch samples and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which CI prints.

## 4. Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make sim` | Runs the receiver's PRBS7 bench at the typical corner and prints its bit errors and eye height |
| `make test` | Runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/` |
| `make sweep` | Device and TIA sizing benches at the three corners (outside CI) |
| `make crossings` | The shorter benches at crossings of the specification's ranges (outside CI) |

Python 3 with numpy and pytest is needed; `make` installs the two packages where they are missing.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block |
| `bench/` | ngspice decks, one a bench, and the shared receiver fixture |
| `yerdo/` | Measurement code: PRBS7 errors, eye height, supply tone |
| `tests/` | Known-answer tests of the measurement code, its inputs, and the planted faults |
| `signoff/` | Configuration, the locked limits copy and the pending list |
| `doc/` | Design review table and design failures |
