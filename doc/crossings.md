# YERDO at the crossings of its ranges

The receiver's rows are signed off at three corners (tt; slow_cold: ss, 1.08 V, -40 C with wcs passives; fast_hot: ff, 1.32 V, 105 C with bcs passives). Each block's shortest bench was also run once at the crossings of the supply, temperature and passive ranges that those corners leave out. The run was `make crossings` (`signoff sim crossings/crossings.toml` with the benches `tia`, `ac`, `stability`, `headroom`, `startup` and `comparator`) on commit cbcedce, with the core extracted and the comparator and bias from their schematics, one nominal sample each. It is outside CI, and its configuration lives in `crossings/`.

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
| Transimpedance at 10 MHz, dBohm | >= 80 | 83.45 | 81.88 | 83.41 | 83.12 | 79.38 | 85.16 |
| Bandwidth, MHz | >= 600 | 839 | 736 | 677 | 921 | 776 | 641 |
| Loop high-pass corner, kHz | <= 1000 | 153 | 294 | 158 | 343 | 143 | 274 |
| TIA phase margin, deg | >= 45 | 68.8 | 86.5 | 74.9 | 73.9 | 71.1 | 87.6 |
| Offset loop phase margin, deg | >= 45 | 85.2 | 80.6 | 84.0 | 80.7 | 85.8 | 81.0 |
| Offset loop gain at 1 Hz | >= 200 | 20244 | 23966 | 18438 | 39954 | 4839 | 28552 |
| Split-ratio loop phase margin, deg | >= 45 | 90.6 | 91.7 | 91.7 | 90.2 | 91.0 | 91.2 |
| Least Vds - Vdsat, mV | >= 0 | 13.9 | 9.9 | 12.1 | 42.1 | -26.4 | 18.8 |
| Bias settling after a 10 ns ramp, us | <= 5 | 0.97 | 0.68 | 0.99 | 0.70 | 1.33 | 0.65 |
| Comparator clock to output, ps | <= 400 | 322 | 417 | 552 | 242 | 511 | 305 |
| Comparator errors at +/-2 mV | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Comparator common-mode kick, mV | <= 30 | 9.2 | 6.3 | 5.5 | 9.7 | 6.6 | 7.5 |

The least margins lie at ss_passives_fast, the slow transistors with fast passives, a pairing that the specification's corners do not make. The transimpedance there falls below 80 dBohm (79.38 dBohm), because the bcs rppd lowers both the feedback and the load resistors while the slow transistors give the least gain. At 1.08 V the offset loop's PMOS cascode xcb there lies 26.4 mV short of the model's saturation voltage. The headroom bench also ran each crossing at 105 C, as row headroom_hot asks, and at ss, 1.08 V and 105 C with bcs passives the bias's cascode xm2c lies 66.5 mV short. Elsewhere the core's rows hold, with 9.9 mV of headroom at ff_hot_low as the least.

## 3. Misses

Two rows of the core miss at ss_passives_fast, the transimpedance (79.38 against 80 dBohm) and the headroom at 1.08 V (-26.4 mV at the offset loop's OTA cascode, and -66.5 mV at the bias's M2 cascode at 105 C). Both stand in the pending list as `crossing_zt_ss_passives_fast` and `crossing_headroom_ss_passives_fast`, and neither is mended in this round. The comparator decides every +/-2 mV input at each crossing. Its clock-to-output delay exceeds its 400 ps row at ff_hot_low, ss_hot_low and ss_passives_fast, as it does at slow_cold, where that row is already open.

## 4. Receiver at the crossings with the least margins

The whole receiver decides at ss_hot_low and at ss_passives_fast. The PRBS bench at both (`signoff sim crossings/crossings.toml prbs --corner ss_hot_low,ss_passives_fast --at ipp_ua=10 --at imean_ua=0`, commit cbcedce) gives 0 errors over 127 bits at 10 uApp with the supply tone. The eye over the aperture is 139.5 mV at ss_hot_low (2.54 mW) and 84.2 mV at ss_passives_fast (1.65 mW). The same bench also ran each of them with the light split 0.3 and 0.7 and at -40 C and 105 C, and every run gave 0 errors.
