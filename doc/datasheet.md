# YERDO 1 Gb/s differential optical receiver front end — datasheet

## 1. Description

YERDO receives 1 Gb/s NRZ data from a split photodetector and gives one retimed bit a clock cycle. It is built on IHP SG13G2 from sg13_lv MOS devices, rppd resistors and MIM capacitors, and runs from 1.08 to 1.32 V over -40 to 105 C. The two halves of the detector drive two matched inverter TIAs with rppd feedback, so the photocurrent arrives as a true differential signal and a supply tone reaches both TIAs alike. A two-stage resistively loaded post-amplifier follows, with a continuous-time offset loop that senses its outputs, integrates on a MIM capacitor and sinks a correcting current from the TIA inputs. Its high-pass corner lies near 200 kHz. A double-tail StrongARM comparator with an SR latch decides on the rising edge of a 1 GHz clock. A constant-gm bias with start-up feeds the post-amplifier and the loop.

```
   PD half P --> inp --[TIA P]--+                              clk
                                +--[PA1]--[PA2]-- op/on --[comparator + SR latch]--> dout
   PD half N --> inn --[TIA N]--+                 |
                  ^                               |
                  +---- offset loop (sense, integrate, inject) <--+
                        constant-gm bias with start-up --> PA tails, loop
```

The core (both TIAs, the post-amplifier and the offset loop) is drawn and extracted. The comparator and the bias are schematics. A real-number SystemVerilog model of the whole receiver carries its gain, bandwidth, noise, offset and supply coupling, and gives Q and bathtub figures from long PRBS records.

## 2. Pins

The receiver's pins are listed in the following table. The DC levels come from the ac bench's operating point in the run that section 3 names.

<!-- generated: pins -->
<!-- end generated -->

## 3. Electrical characteristics

Every figure below comes from one sign-off run over the three corners: tt (tt MOS, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs passives). Min and Max are taken over the corners and, where the row has mismatch samples, over 20 fixed-seed samples at each. Typ is the tt value, or the worst tt sample. The view is the netlist that the figure comes from. Receiver benches include the extracted core (capacitance only) with the comparator and bias as schematics, and the comparator and start-up benches use schematics alone. The supply tone and offset rows are held to the worst of 20 mismatch samples at each corner. Noise comes from `.noise` with the comparator in precharge, because ngspice has no periodic noise analysis.

<!-- generated: characteristics -->
<!-- end generated -->

## 4. Typical curves

The curves below are drawn by `make datasheet` from the same run.

Transimpedance from the differential photocurrent to the comparator input (`doc/ds_zt.png`). The offset loop sets the low corner and shows about 2 dB of peaking near 500 kHz.

![Transimpedance](ds_zt.png)

Eye at the comparator input at tt with 10 uApp PRBS7 and the 50 mVpp supply tone (`doc/ds_eye.png`). The eye is read over the shaded aperture, 20 to 120 ps after the clock's mid-swing crossing. The dip near 80 ps is the comparator's kickback.

![Eye](ds_eye.png)

Bathtub of the real-number model at 10 and 5 uApp (`doc/ds_bathtub.png`). Each edge is a Gaussian fitted to the tail of the crossing times of the 2^15-1 record, from tail probabilities of 20/n to 0.02. At these amplitudes the crossing spread is mostly intersymbol interference, which the fit treats as random, so the opening at 1e-12 is a conservative figure.

![Bathtub](ds_bathtub.png)

A 50 mVpp supply tone referred to the input, against frequency, for the split detector and for the usual single-ended TIA with a dummy (`doc/ds_supply.png`). The dummy arrangement is the same bench with the N half's detector capacitance and current removed, everything else equal. The bench is small-signal with the clock held low and has no mismatch, so the split detector's curve is the systematic part alone. The transient supply row of section 3 holds the mismatch samples.

![Supply tone](ds_supply.png)

## 5. Drawn core

The core is drawn by `layout/core.py`, a klayout.db script with the kit's PCells: the TIA pair mirrored about the axis, the post-amplifier and loop pairs common-centroid, the loads interdigitated and the MIM capacitors placed symmetrically. The `core` configuration checks DRC, LVS and extraction.

<!-- generated: core -->
<!-- end generated -->

![Core layout](core_layout.png)

## 6. Real-number model

`model/yerdo_rx.sv` runs under Icarus Verilog (`-g2012`) with a fixed time step. The TIA is the second-order response of (A.1) in the appendix to chapter 3 of the thesis "Enhancing Performance of Analog Mixed Signal Circuits using Integrated Silicon-Photonics", followed by the two post-amplifier poles and the offset loop, which is an integrator with one filter pole. The input-referred noise has the density of (A.6), A + B f^2 + C f^4, shaped from one seeded white source. The supply tone, the residual offset and the comparator's threshold, aperture, kickback and clock-to-output delay complete it. The comparator's input noise (3.3 nV/rtHz averaged over the aperture) is an estimate from the thermal noise of its input pair, because ngspice gives no noise for a clocked circuit.

The model bench fits these parameters at each corner to its own runs of the ac, noise, supply sweep, offset and comparator benches on the extracted core, with no mismatch. The supply coupling is the split detector's tone at 100 MHz from the small-signal sweep, which agrees with the transient supply bench within about 1 %. At tt it also runs the transistor PRBS7 bench and compares the two noiseless eyes read over the same aperture. It then runs 2^15-1 PRBS records with noise at 10 and 5 uApp, whose Q at the best phase, bathtub opening at BER 1e-12 and the amplitude that gives BER 1e-12 are below.

<!-- generated: model -->
<!-- end generated -->

## 7. Sign-off status

`signoff run signoff/yerdo.toml` holds every row of section 3. Only SIGNOFF PASS is signed off. The items that are not met yet stand in `signoff/pending` with their reasons, as follows.

<!-- generated: pending -->
<!-- end generated -->
