# YERDO at the crossings of its ranges

The receiver's rows are signed off at three corners (tt; slow_cold: ss, 1.08 V, -40 C with wcs passives; fast_hot: ff, 1.32 V, 105 C with bcs passives). Each block's shortest bench was also run once at the crossings of the supply, temperature and passive ranges that those corners leave out. The run was `make crossings` (`signoff sim crossings/crossings.toml` with the benches `tia`, `ac`, `stability`, `headroom`, `startup` and `comparator`), on commit 9981aa8, 2026-12-21, with the core extracted and the comparator and bias from their schematics, one nominal sample each. It is outside CI, and its configuration lives in `crossings/`.

## 1. Corners

The crossings are the following.

| Corner | MOS | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_hot_low | ss | 1.08 V | 105 C | wcs |
| ff_cold_high | ff | 1.32 V | -40 C | bcs |
| ss_passives_fast | ss | 1.08 V | -40 C | bcs |
| ff_passives_slow | ff | 1.32 V | 105 C | wcs |

The headroom and loop-gain figures are taken at both 1.08 V and 1.32 V at each crossing, as their rows ask, and the worse is given.

## 2. Results

The table gives each crossing's figure against the row that holds it at the three signed-off corners.

| Figure | Row | ss_cold_high | ff_hot_low | ss_hot_low | ff_cold_high | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|---|
| Transimpedance at 10 MHz, dBohm | >= 80 | 85.96 | 82.03 | 83.28 | 85.13 | 80.54 | 85.84 |
| Bandwidth, MHz | >= 600 | 877 | 814 | 704 | 1013 | 732 | 721 |
| Loop high-pass corner, kHz | <= 1000 | 188 | 174 | 101 | 350 | 155 | 180 |
| TIA phase margin, deg | >= 45 | 62.6 | 76.3 | 68.4 | 66.7 | 67.9 | 78.0 |
| Offset loop phase margin, deg | >= 45 | 62.0 | 62.4 | 68.9 | 54.3 | 66.8 | 61.2 |
| Offset loop gain at 1 Hz | >= 200 | 18947 | 7608 | 9198 | 21527 | 16103 | 9125 |
| Least Vds - Vdsat, mV | >= 0 | 93.5 | 32.0 | 12.7 | 67.2 | 95.4 | 27.9 |
| Bias settling after a 10 ns ramp, us | <= 5 | 0.38 | 0.38 | 0.49 | 0.31 | 0.46 | 0.35 |
| Comparator clock to output, ps | <= 400 | 409 | 573 | none | 345 | 603 | 466 |
| Comparator errors at +/-2 mV | 0 | 0 | 0 | 12 | 0 | 0 | 0 |
| Comparator common-mode kick, mV | <= 30 | 58.1 | 34.7 | none | 72.4 | 45.2 | 55.9 |

The core's analog rows hold at every crossing. The least margins are the transimpedance with fast passives at the slow corner (80.54 dBohm, because the bcs rppd lowers both feedback and load resistors) and the headroom at ss, 1.08 V and 105 C (12.7 mV).

## 3. Misses

The comparator stops deciding at ss_hot_low. In its own bench, whose input common mode follows a fit of the receiver's op/on level (0.75 V there), q stays high and all 12 decisions of the +/-2 mV pattern are wrong, so no clock-to-output time or kick is measured. The comparator's delay and kick rows are already open at the signed-off corners, and at ss_cold_high the delay of 409 ps also exceeds the 400 ps row. The whole receiver's PRBS run at ss_hot_low is given in section 4. The comparator's common-mode range is not widened in this round, and the case is listed in the pending list as `crossing_comparator_ss_hot_low`.

## 4. Receiver at ss_hot_low

The whole receiver decides at ss_hot_low. The PRBS bench there (`signoff sim crossings/crossings.toml prbs --corner ss_hot_low --at ipp_ua=10`, commit 9981aa8) gives 0 errors over 127 bits at 10 uApp with the supply tone, an eye of 111 mV over the aperture and 1.45 mW. The receiver's op/on common mode there is 0.808 V, while the comparator bench's fit puts its inputs at 0.75 V. The comparator therefore keeps its decisions at its real input level but has less than 60 mV of common-mode margin at this crossing, which is the case listed.
