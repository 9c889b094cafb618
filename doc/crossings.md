# colsplit-sar crossing corners

## 1. Corners

The sign-off corners are tt, ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). The specification's ranges also allow the crossings below. Each block's shortest bench was run once at each of them with `make crossings`, outside CI. The configurations are crossings/colsplit_crossings.toml and crossings/colsplit_array_crossings.toml, which add these corners to the sign-off ones and hold no limits of their own.

| Corner | MOS | VDDA | Temperature | Resistors and capacitors |
|--------|-----|------|-------------|--------------------------|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| ff_hot_lv | ff | 1.08 V | 85 C | bcs |
| ss_passives_bcs | ss | 1.08 V | -40 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 85 C | wcs |

## 2. Results

The table below gives the figures of those runs, made on 2026-12-24 with the commands of `make crossings` on the tree of the commit that brought this table, run one at a time per corner and bench (comparator with six offset-trim bits and 300 fF latch capacitors). Every figure is from schematic blocks except the array's, which is the extracted second-pass layout. The comparator's budgets are the plan's, not rows of the specification; the skew and array figures are rows.

| Figure | Budget or row | ss_cold_hv | ff_hot_lv | ss_passives_bcs | ff_passives_wcs |
|--------|---------------|------------|-----------|-----------------|-----------------|
| Comparator decision on 1 mV (ns) | at most 10 | 1.84 | 1.75 | 2.60 | 1.51 |
| Comparator input capacitance, evaluate / reset (fF) | at most 40 | 31.2 / 33.6 | 33.1 / 33.4 | 31.4 / 31.7 | 33.2 / 34.3 |
| Preamp tail VDS (V) | printed | 0.220 | 0.306 | 0.209 | 0.324 |
| Offset trim at codes 0 and 63 (mV) | four sigma of the raw offset | -17.35, +16.76 | -16.42, +15.86 | -13.62, +13.17 | -19.99, +19.28 |
| Largest offset trim step (mV) | at most 0.65 | 0.594 | 0.564 | 0.466 | 0.708 |
| Preamp current (uA) | at most 40 | 16.2 | 29.9 | 18.4 | 25.3 |
| Comparator with bias, clock at 16 MHz (uA) | about 33 | 32.7 | 43.2 | 30.6 | 42.9 |
| Charge lost by the second trial with 0.25 ns of MSB skew (LSB) | at most 0.1 | 0.0020 | 0.0025 | 0.0007 | 0.0023 |
| Lowest TOP in the skew runs (V) | at least -0.1 | 0.080 | 0.083 | 0.082 | 0.081 |
| Highest TOP above VDDA in the skew runs (V) | at most 0.1 | -0.227 | 0.051 | 0.016 | -0.204 |
| Array boundary step at its own optimum codes (LSB) | at most 0.25 | 0.025 | 0.041 | 0.041 | 0.025 |

## 3. What missed

The two rows run here, the skew charge and the array's boundary step, hold at all four crossings, and TOP stays inside its limits in the skew runs. Two of the comparator's budgets are tight or missed, both through the offset trim's reference leg, whose rppd resistor sets the step while the preamp's gain follows the MOS:

- With resistors and capacitors fast against slow MOS (ss_passives_bcs) the trim reaches -13.62 and +13.17 mV. Four sigma of the raw offset, from 30 fixed-seed mismatch draws of the comparator alone, is -0.27 +- 13.3 mV at ss_cold (Comparator, section 4). No draws were made at the crossings, so that is the nearest figure, and the reach covers it with only 0.05 mV to spare on the low side and 0.14 mV on the high side.
- With them slow against fast MOS (ff_passives_wcs) the largest step is 0.708 mV against 0.65 mV, so the offset left after the trim can reach 0.35 mV. The whole converter still meets its rows there (section 4). The budget stays listed in `signoff/pending` (comparator_trim_step_crossing).

The two pull in opposite directions: a smaller step would shorten the reach that is already tight at ss_passives_bcs. A step that follows the preamp's gain, or a seventh bit, would serve both; neither is built.

## 4. Whole converter

The converter bench ran at each crossing, outside CI, with `signoff sim crossings/colsplit_crossings.toml converter --corner C --samples 0` on the tree of commit 060a43a (2026-12-24, four runs side by side, about 20 minutes each). The array is the extracted second-pass layout and the other blocks are schematics. The DC levels are judged against the model fed the pin voltages through the sampling network, and the comparison fed the held top plates is printed beside it; both are given. The table lists the figures of the specification's rows and of the project's own rows on this bench.

| Figure | Row | ss_cold_hv | ff_hot_lv | ss_passives_bcs | ff_passives_wcs |
|--------|-----|------------|-----------|-----------------|-----------------|
| H-M boundary step after calibration (LSB) | at most 0.25 | 0.005 | 0.043 | 0.005 | 0.010 |
| M-L boundary step after calibration (LSB) | at most 0.25 | 0.016 | 0.013 | 0.044 | 0.009 |
| H-M and M-L steps at mid-code (LSB, printed) | none | 0.377, 0.052 | 0.592, 0.084 | 0.550, 0.056 | 0.414, 0.077 |
| Calibration cycles | at most 100 | 96 | 96 | 96 | 96 |
| Trim codes H-M, M-L (model's optimum) | within 1 | 14, 14 (14, 14) | 12, 14 (11, 14) | 13, 13 (12, 14) | 14, 14 (13, 14) |
| Model against transistors on the steps (LSB) | at most 0.15 | 0.047 | 0.109 | 0.057 | 0.091 |
| DC levels against the model, from the pins and held (LSB) | within 1 | 0, 0 | 1, 1 | 0, 0 | 1, 1 |
| Input span of 1024 codes (V) | 2.00 to 2.10 | 2.082 | 2.054 | 2.066 | 2.073 |
| Lowest top plate after calibration (V) | at least -0.1 | -0.077 | 0.062 | 0.047 | 0.016 |
| Highest top plate above VDDA (V) | at most 0.1 | -0.224 | 0.015 | 0.015 | -0.225 |
| VDDA plus VREF current at 1 MS/s (uA) | printed | 36.4 | 49.5 | 36.2 | 46.9 |

Every row holds at all four crossings. The lowest top plate, -0.077 V at ss_cold_hv, is the closest figure to its limit. With the offset trim's step at 0.708 mV at ff_passives_wcs (section 3), the boundary steps there are 0.010 and 0.009 LSB after calibration and the trim codes are within one of the model's optimum.

A first run of the same bench on the tree of commit c9b2bbd missed the DC-level row at ff_hot_lv by 8 LSB. The transistors were right and the model's node loads were wrong: the small-signal runs biased the floating nodes through 1 GOhm, and off-tie leakage at fast MOS, 85 C and 1.08 V held the top plates near 0.99 V, where the comparator's input pair loads them more (note "DC levels 8 LSB off the model at ff_hot_lv"). The runs in the table use the corrected node loads, and the transistor codes of both runs are the same.
