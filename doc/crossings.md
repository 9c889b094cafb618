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
- With them slow against fast MOS (ff_passives_wcs) the largest step is 0.708 mV against 0.65 mV, so the offset left after the trim can reach 0.35 mV. The converter was not run there, so no run shows what this does to the boundary searches. The budget stays listed in `signoff/pending` (comparator_trim_step_crossing).

The two pull in opposite directions: a smaller step would shorten the reach that is already tight at ss_passives_bcs. A step that follows the preamp's gain, or a seventh bit, would serve both; neither is built.

The whole converter was not run at the crossings (`signoff/pending`, converter_crossings).
