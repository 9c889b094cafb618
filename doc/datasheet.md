# colsplit-sar datasheet

10-bit, 1 MS/s fully differential SAR ADC in IHP SG13G2, 1.2 V analog supply, 1.0 V reference.

## 1. Description

colsplit-sar converts a 2 V peak-to-peak differential input at a 0.6 V common mode to a 10-bit code at 1 MS/s, from a 16 MHz clock. Each half of its capacitor DAC is a two-split array: H, M and L segments joined by the attenuation capacitors Ca1 and Ca2. The parasitic capacitance of the two floating nodes (X1 and X2) bends the weights that meet there, so the converter measures and trims both segment boundaries at start-up with a binary bank of sub-unit cap_cmim cells on each node. The same controller also trims the comparator's offset. Calibration takes 96 clock cycles from the release of reset and uses no input signal.

While the array samples, the bottom plates of H2 and H1 (6 Cu) follow their half's input through switches on the bootstrapped gate, so the top plate keeps about 0.91 of the input and the whole 2 V range lies inside the DAC's reach. The comparator is a resistively loaded NMOS preamp with a 6-bit offset trim, ahead of a StrongARM latch with 300 fF on each latch node and a hold latch. The bottom plates switch between VSSA and VREF through inverter drivers.

The block diagram below shows one half in full; half N mirrors it.

```
                        bootstrapped gate
 VINP -50R-[boot switch P]--+--> TOP_P ---- H 32 16 8 4 2 1 Cu --- Ca1 --- X1_P --- M 2 1 Cu --- Ca2 --- X2_P --- L 2 1 Cu, cal unit
                            +--> H2 (4 Cu), H1 (2 Cu) bottom plates     H-M trim bank (5 bits)      M-L trim bank (5 bits)
                                 while sampling (input scaling)     (X1, X2 tied to TOP while sampling)
 VINN -50R-[boot switch N]--+--> TOP_N ---- (mirror of half P)
                            +--> H2, H1 of half N
 calibration ties (CAL): 0.6 VREF on TOP, 0.4 VREF on X1 and X2

 TOP_P, TOP_N --> [NMOS preamp, 6-bit offset trim] --> [StrongARM, 300 fF on each latch node] --> [hold latch] --> cmp
                                                                                                                   |
 VREF --> bottom-plate drivers <-- sar_ctrl (reset synchronizer, latch-gated comparator clock) <-------------------+
                                   dout[9:0], dout_valid, cal_done, cal_error, trim codes
```

## 2. Pins

The IP is the analog core (sar_core, SPICE) and its controller (sar_ctrl, SystemVerilog). The pins that the user connects are listed first.

| Pin | Direction | Domain | Function |
|-----|-----------|--------|----------|
| VINP, VINN | input | analog | differential input, 0.6 V common mode, 2 V peak-to-peak differential full scale |
| VREF | input | analog | 1.0 V reference; the bottom plates switch to it, and the calibration ties and trim bias divide it |
| VDDA | supply | analog | 1.2 V (1.08 V to 1.32 V) |
| VSSA | supply | analog | ground |
| clk | input | digital | 16 MHz conversion clock |
| rst_n | input | digital | asynchronous reset, active low; released through two flip-flops, so it may rise in either clock phase, and calibration starts on release |
| dout[9:0] | output | digital | result, straight binary, 0 at the most negative input |
| dout_valid | output | digital | high for one cycle when dout changes |
| cal_done | output | digital | high from the end of calibration until the next reset |
| cal_error | output | digital | set with cal_done when a search ended at the end of its range |
| trim_hm[4:0], trim_ml[4:0], trim_os[5:0] | output | digital | trim codes in use (H-M boundary, M-L boundary, comparator offset) |
| trim_load, trim_hm_in[4:0], trim_ml_in[4:0], trim_os_in[5:0] | input | digital | test: load these trim codes at the start of the next conversion |
| hold, hold_code[9:0] | input | digital | test: after the next sample, hold the DAC on hold_code instead of converting |

The controller drives the core through the internal signals below, which leave it through one inverter each.

| Signal | From | To | Function |
|--------|------|----|----------|
| SAMPLE | controller | core | sampling switches closed while high |
| CAL | controller | core | calibration ties enabled while high |
| CMP_CLK | controller | core | comparator strobe, high in the low half of clk while a decision is due |
| DP[10:0], DN[10:0] | controller | core | bottom-plate bits of half P and half N, H5 down to L0, then the cal unit |
| TRIM_HM[4:0], TRIM_ML[4:0], TRIM_OS[5:0] | controller | core | trim codes |
| CMPP, CMPN | core | controller | comparator decision, held through the latch's reset |

## 3. Key parameters

The table gives the converter's figures over the three sign-off corners: ss_cold (slow MOS, 1.08 V, -40 C, slow passives), tt (1.2 V, 27 C) and ff_hot (fast MOS, 1.32 V, 85 C, fast passives). Min and Max are the lowest and highest of the three, and Typ is tt. Every figure comes from the clean-clone CI run of 2026-12-24 on commit 4cda63e (`bash .ci/run`, whose `signoff run signoff/colsplit.toml` ran the benches named in the last column). "Extracted" means the drawn capacitor array, extracted, inside a transistor run whose other blocks are schematics; "model" means the Python model fed by block simulations of the same run at that corner.

| Parameter | Min | Typ | Max | Unit | Source |
|-----------|-----|-----|-----|------|--------|
| Resolution | | 10 | | bits | design |
| Sample rate, at a 16 MHz clock | | 1 | | MS/s | design |
| Input span of 1024 codes, fitted to eight DC levels against the pins | 2.058 | 2.070 | 2.080 | V | extracted, converter bench |
| Worst boundary step after calibration | 0.031 | 0.031 | 0.064 | LSB | extracted, converter bench |
| H-M boundary step with both trims at mid-code | 0.380 | 0.459 | 0.591 | LSB | extracted, converter bench |
| Eight DC levels against the model fed the pins | 1 | 1 | 1 | LSB | extracted and model, converter bench |
| Model against transistors on the boundary steps | 0.053 | 0.053 | 0.108 | LSB | extracted and model, converter bench |
| Largest DNL after calibration, 99th percentile of 500 draws | 0.416 | 0.416 | 0.432 | LSB | model, model bench |
| SNDR at -1 dBFS, 497.8 kHz | 58.97 | 59.46 | 59.46 | dB | model, model bench |
| SFDR at -1 dBFS, 497.8 kHz | 69.8 | 73.6 | 73.6 | dB | model, model bench |
| ENOB | 9.50 | 9.58 | 9.58 | bits | model, model bench |
| Comparator noise of one decision (estimate) | 170 | 228 | 303 | uV rms | schematic, model bench (.noise) |
| Sampled kT/C noise, differential | 46 | 55 | 63 | uV rms | model, model bench |
| Share of the input kept on the top plates (sampling gain) | 0.9101 | 0.9105 | 0.9105 | | schematic, model bench (sampling bench) |
| VDDA plus VREF current at 1 MS/s, controller excluded | 30.3 | 41.3 | 59.6 | uA | extracted, converter bench |
| Walden figure of merit | 43 | 63 | 104 | fJ/step | model and schematic, model bench |
| Calibration from the release of reset | 96 | 96 | 96 | cycles | extracted, converter bench |
| Lowest top plate after calibration | 0.004 | 0.004 | 0.040 | V | extracted, converter bench |
| Power-ups more than one trim code off under comparator noise | 0.15 | 0.24 | 0.39 | share | model, model bench (misses its row of 0.01) |

The comparator's noise is an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient. The SNDR, SFDR and ENOB are the medians of 500 mismatch draws, each converting a 4096-sample coherent sine at -1 dBFS and 497.8 kHz after its own emulated calibration.

## 4. Timing

A conversion takes 16 cycles of clk, counted from the rising edge on which SAMPLE rises. The table gives the edges.

| Edge | Event |
|------|-------|
| 0 | SAMPLE rises, both halves sample with H5 high and every other bit low |
| 4 | SAMPLE falls (250 ns of sampling), the scaling plates return to their drivers |
| 5 | first trial, decided on the held sample in the low half of cycle 5 |
| 6 to 14 | one trial a cycle, each decided in the low half of its cycle |
| 15 | dout and dout_valid change, the DAC returns to the sampling pattern |
| 16 | next SAMPLE rises (edge 0 of the next conversion) |

Calibration starts on the second rising edge after rst_n rises and ends when cal_done rises on edge 96, counted from the first edge after the release. The first conversion samples from that edge. Each bit of a search takes a slot of 3 cycles: sample the calibration pattern with TOP, X1 and X2 tied, switch it, and compare. The last two bits of every boundary search are decided by a majority of three comparisons in a slot of 5 cycles.

| Step | Comparisons | Cycles |
|------|-------------|--------|
| reset synchronizer | none | 2 |
| comparator offset, 6 bits | 6 | 18 |
| M-L boundary, first run, 5 bits | 3 + 2 x 3 votes | 19 |
| M-L boundary, second run with the halves swapped | 3 + 2 x 3 votes | 19 |
| H-M boundary, first run | 3 + 2 x 3 votes | 19 |
| H-M boundary, second run | 3 + 2 x 3 votes | 19 |
| total | 42 | 96 |

The two runs of each boundary are averaged with rounding, which cancels what is left of the comparator's offset.

## 5. Capacitor array

Each half holds the capacitors below, every one an integer number of 5.1 um x 5.1 um cap_cmim units (Cu, about 39.8 fF), except the trim cells.

| Segment | Capacitors (Cu) | Node |
|---------|-----------------|------|
| H | 32, 16, 8, 4, 2, 1 | TOP |
| Ca1 | 3 | between TOP and X1 |
| M, fixed part of Cd2 | 2, 1, and 1 | X1 |
| H-M trim bank | 1, 2, 4, 8, 16 cells of Cu/10 | X1 |
| Ca2 | 4 | between X1 and X2 |
| L, cal unit, fixed part of Cd3 | 2, 1, 1, and 4 | X2 |
| M-L trim bank | 1, 2, 4, 8, 16 cells of Cu/4 | X2 |

The table compares the array's size with the smallest conventional split array whose mid-code DNL sigma is no worse, and repeats the comparison for the published 14-bit example (A Novel Two-Split Capacitor Array with Linearity Analysis for High-Resolution SAR ADCs, Section III.A). All figures are from the model.

| Array | Cu per half |
|-------|-------------|
| This array, every cap_cmim of half P including both trim banks | 92.8 |
| Smallest conventional split of equal mid-code DNL sigma, 10 bits (h = 6, m = 4) | 80 |
| Published two-split example, 14 bits (h = 6, m = 5, l = 3) | 185 |
| Conventional split array, 14 bits | 256 |

The figures are printed by the model bench (array_total_cu, conventional_total_cu, example_14_total_cu and example_14_conventional_cu) in the CI run of section 3. The first is read from the extracted netlist at tt.

At 10 bits the two-split array is larger than the smallest conventional split of equal mid-code DNL sigma. It is chosen because its L segment holds the calibration unit and the M-L trim bank, and its boundaries can be trimmed at start-up. The saving in capacitance shows at 14 bits.

## 6. Supply current

The analog supply and the reference current at 1 MS/s are given below by block, from the sampling bench of the model bench, which converts two samples at the controller's timing with every block's VDDA and VREF current read through its own 0 V source (CI run of section 3, schematic blocks with the extracted array). The controller is excluded. The converter bench's own figure (supply_current_ua) is measured over eight conversions after calibration.

| Block | Supply | ss_cold (uA) | tt (uA) | ff_hot (uA) |
|-------|--------|--------------|---------|-------------|
| Comparator, preamp and latch | VDDA | 20.0 | 29.6 | 45.3 |
| Preamp bias | VDDA | 1.3 | 2.3 | 4.0 |
| Bottom-plate drivers | VREF | 7.55 | 7.15 | 6.56 |
| Bottom-plate drivers | VDDA | 0.12 | 0.14 | 0.19 |
| Trim banks and their bias divider | VREF | 1.44 | 2.08 | 3.16 |
| Sampling switches and their release | VDDA | 0.15 | 0.18 | 0.26 |
| Calibration ties, trim switches | VDDA and VREF | 0.02 | 0.03 | 0.08 |
| Total | VDDA and VREF | 30.6 | 41.5 | 59.6 |

The comparator dominates. Its 300 fF latch capacitors, which filter its noise, are charged and discharged at every strobe. The drivers draw almost all of the reference current, and the trim-bank bias divider draws from VREF only while the array samples.

## 7. Plots

The plots below are generated by tools/plots.py from the runs of `make plots` named in each plot's footer (model bench and converter bench at tt, 2026-12-24), and layout/layout_png.py draws the layout from the generated GDS.

![DNL and INL of the median-SNDR mismatch draw after its calibration, model at tt](plots/dnl_inl.png)

![Output spectrum of the median-SNDR draw, -1 dBFS at 497.8 kHz, model at tt](plots/spectrum.png)

![Trim codes against clock cycles during the start-up calibration, converter bench at tt, transistors with the extracted array](plots/trim_codes.png)

![Drawn capacitor array with both halves and both trim banks](layout.png)

## 8. Limitations

The converter is not signed off. The points below stand open in the project's list of unmet figures, each with its reason.

- Calibration under comparator noise. With the comparator's noise estimated from .noise, the emulated calibration leaves 0.15 to 0.39 of power-ups more than one trim code from the optimum on a boundary, against the specification's 1 %, after three recorded attempts. The boundary step left after such a calibration stays below 0.17 to 0.24 LSB in 99 % of power-ups (model), inside the 0.25 LSB of the boundary rows, and the DNL row includes it.
- The comparator's noise is over the plan's 250 uV at ff_hot, and its current with the latch capacitors is over the plan's budget. Its offset trim's largest step is 0.708 mV at the crossing with slow passives against fast MOS, where the whole converter still meets its rows.
- Only the capacitor array is drawn. The other blocks are schematics with estimated wire loads.
- Every noise figure of a clocked block is an estimate from .noise.
- The trims are found once after reset. Background tracking over temperature is not built.
