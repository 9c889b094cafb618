# Comparator

## 1 Circuit

The comparator (spice/comparator.spice) is a resistively loaded NMOS preamp ahead of a StrongARM latch. The latch outputs drive two inverters and a NOR pair, which holds the decision through the reset phase. The preamp tail mirrors IBIAS from the bias cell (spice/bias.spice), an rhigh resistor into a diode-connected NMOS. The preamp loads are rhigh as well, so the load drop is set by a resistor ratio. The 5-bit offset trim turns on binary-weighted current sinks on PM (bit set) or PP (bit clear), with both sinks always connected so that the kickback stays common-mode. The sinks mirror a reference leg that uses rppd, whose ratio to rhigh falls with temperature and partly cancels the rise of the preamp's I/gm.

## 2 Figures

The table gives the figures of `signoff sim signoff/colsplit.toml comparator` from schematic runs at each corner. The offset search covers only codes 0, 1, 15, 16, 17, 30 and 31. Each threshold is bisected to about 19 uV, so a step can be off by about 40 uV. Currents exclude the clock buffer. The i_preamp_ua figure is the static reset-phase current of the comparator, which includes the trim sinks and the trim reference leg. The input capacitance is read twice. cin_ff is the charge drawn by a 5 mV step 12 ns into the evaluation phase, and cin_reset_ff that of a step with the falling clock, when the DAC moves while the latch resets, less the charge that the reset kickback draws in the same window of a phase without a step.

| Figure          | tt     | ss_cold | ff_hot | Budget        |
|-----------------|--------|---------|--------|---------------|
| t_dec_ns        | 0.355  | 0.767   | 0.244  | 10            |
| cin_ff          | 32.5   | 30.4    | 34.4   | 40            |
| cin_reset_ff    | 32.7   | 31.0    | 34.6   | 40            |
| tail_vds_v      | 0.270  | 0.227   | 0.295  | printed       |
| os_range_lo_mv  | -9.78  | -8.49   | -10.32 | -10           |
| os_range_hi_mv  | 9.17   | 8.10    | 9.62   | 10            |
| os_step_mv      | 0.632  | 0.569   | 0.646  | 0.65          |
| i_preamp_ua     | 20.6   | 11.4    | 35.8   | 40            |
| i_total_ua      | 23.7   | 13.4    | 40.9   | about 33      |

Note that +10 mV at code 31 cannot be met together with a step of at most 0.65 mV, because code 31 is only 15 steps above code 16.

## 3 Noise

### 3.1 Method

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of one decision is an estimate from .noise (benches/cmpnoise.py). The decision is split into a preamp part and a latch part. Both parts are averaged over the latch's integration window T, which weights a noise density by sinc²(πfT), and both are referred to the input by the preamp's gain at 10 kHz.

The preamp part comes from .noise of the comparator and its bias with CLK low. The latch is then in reset, the state in which it holds PP and PM until the strobe. The inputs are driven as in the testbench, through 500 ohm with 3.5 pF on each top plate, and the trim code is 16. The source resistors are made silent, because the array's own kT/C has its own line in the noise budget. The output is PP - PM, integrated from 10 kHz to 100 GHz.

The latch part comes from a fixture at the start of evaluation. CLK is high, and XN, XP, LN and LP are held at VDDA by 1 H chokes, so the operating point is that of the first picoseconds of a decision and the nodes are free above a few MHz. The noise of the latch devices (and of anything else hung on the latch) at XN - XP, divided by the transfer from PP - PM to XN - XP, is the latch's own input-referred density at each frequency.

The window T is the time in which XN and XP fall by one threshold of the NMOS cross pair at the peak slope of their common mode, from a transient of one strobe with 1 mV at the input. The threshold comes from the fixture's operating point. The NMOS pair starts the regeneration, so noise after that point is amplified less. The input pair still integrates while LN and LP fall, which the estimate leaves out, so the latch part is an upper estimate, by up to about the square root of 2.

Noise below 10 kHz hardly changes within one calibration (about 6 us), so it acts as offset and is left out. The flicker part above 10 kHz is printed beside the total. The common mode is 0.547 V in conversions (cmp_noise) and 0.6 V in calibration (cmp_noise_cal). The kit's poly resistors make noise in .noise, and the bench fails if the preamp's load resistors do not. The estimate uses the sparse solver, because KLU breaks .noise.

### 3.2 Estimate

The table gives the estimate of one decision in conversions, with its parts, from benches/cmpnoise.py run through signoff at each corner (schematic). Parts add in power.

| Figure (uV rms at the input)   | tt    | ss_cold | ff_hot | Budget |
|--------------------------------|-------|---------|--------|--------|
| cmp_noise_uv                   | 354   | 257     | 524    | 250    |
| cmp_noise_preamp_uv            | 324   | 242     | 476    |        |
| cmp_noise_latch_uv             | 143   | 87      | 219    |        |
| cmp_noise_input_pair_uv        | 244   | 191     | 301    |        |
| cmp_noise_offset_trim_uv       | 174   | 117     | 332    |        |
| cmp_noise_load_resistors_uv    | 118   | 90      | 155    |        |
| cmp_noise_latch_devices_uv     | 32    | 22      | 44     |        |
| cmp_noise_flicker_uv           | 29    | 23      | 35     |        |
| cmp_noise_preamp_gain          | 4.33  | 5.00    | 3.67   |        |
| cmp_noise_preamp_bandwidth_mhz | 75.6  | 66.4    | 82.1   |        |
| cmp_noise_window_ps            | 18.1  | 31.6    | 11.8   |        |

The estimate exceeds the comparator's 0.25 mV line of the noise budget at every corner. At 0.6 V (cmp_noise_cal_uv) it reads 352, 255 and 521 uV. The offset trim's part at ff_hot lies mostly above 1 GHz, where the kit's model gives the long sink channels induced gate noise that reaches PP and PM through the sinks' gate-drain capacitance.

## 4 Offset

The raw offset is the decision threshold at code 16 in 30 fixed-seed mismatch samples at each corner, of the comparator with its bias, each searched by bisection to about 15 uV. The nominal threshold at code 16 is -0.31 mV at tt and -0.27 mV at ss_cold. The table gives the spread and the trim reach of the testbench in section 2.

| Figure                                   | tt               | ss_cold          |
|------------------------------------------|------------------|------------------|
| Threshold at code 16, mean of 30         | -1.21 mV         | -1.06 mV         |
| Threshold at code 16, sigma              | 3.79 mV          | 3.33 mV          |
| Preamp balance at code 16, sigma         | 2.29 mV          | 2.27 mV          |
| Threshold less preamp balance, sigma     | 2.86 mV          |                  |
| Four sigma                               | 15.1 mV          | 13.3 mV          |
| Trim reach from code 16                  | -9.78 / +9.17 mV | -8.49 / +8.10 mV |

The sigma is above the plan's 2.5 mV, and four sigma about the nominal threshold lies about 5.7 mV beyond the trim reach at tt and 5.1 mV beyond it at ss_cold, on either side. All 60 samples could still be trimmed to within a step. The preamp's balance, mostly the input pair (2.32 mV with MOS mismatch alone, 0.52 mV with resistor mismatch alone), and the latch's own offset referred through the preamp gain contribute about equally. A sixth trim bit of the same step doubles the reach to at least ±18.3 mV at tt and ±16.2 mV at ss_cold, which covers four sigma, at the cost of one more comparison in the calibration and twice the trim sinks.

## 5 Calibration noise limit

The calibration needs about 0.1 mV rms of noise per decision. A change is proposed, and it is not in spice/comparator.spice until it has been reviewed. A new input CALM (high while calibrating) grounds a 600 fF cap_cmim on each of PM and PP through a 10 um NMOS switch per plate, which narrows the preamp's noise bandwidth. A capacitor alone cannot reach 0.1 mV, because the latch's own noise does not depend on the preamp's load. XN and XP therefore carry 300 fF of cap_cmim each, at all times, which stretches the latch's integration window to between 0.46 and 1.65 ns. The table gives the estimate of the section 3 method at 0.6 V common mode.

| Estimate (uV rms)                            | tt   | ss_cold | ff_hot |
|----------------------------------------------|------|---------|--------|
| Present comparator                           | 352  | 255     | 521    |
| Output capacitors only, CALM low             | 290  | 209     | 418    |
| Output capacitors only, CALM high            | 185  | 123     | 270    |
| Proposal, CALM low                           | 205  | 154     | 267    |
| Proposal, CALM high                          | 68   | 50      | 92     |
| Preamp bandwidth with CALM high (MHz)        | 8.1  | 5.1     | 13.1   |
| Share of a step settled 31 ns later          | 0.79 | 0.63    | 0.92   |
| Proposal, CALM high, over the settled share  | 86   | 79      | 100    |

The settled share assumes a single pole at the preamp's bandwidth. The calibration sees a step that has not settled, so its noise in input terms is the estimate over that share, which reaches the 0.1 mV target at ff_hot.

In a transient of calibration slots at ss_cold, with CALM high, the input stepped by ±0.1 mV about the threshold 31 ns before the strobe, in single comparisons, after ±4.6 mV in the slot before, and in three-vote runs. All 12 decisions were right, and the slowest took 3.3 ns from the clock to the output. With the whole pattern scaled to 0.3 (±0.03 mV steps) all 12 were still right, so the threshold, bisected to about 12 uV, held within 30 uV through the slots. The static supply current rose by 0.06 uA with CALM high. In conversions the proposal decides on 1 mV in 1.75 ns at tt and 3.02 ns at ss_cold, and the input capacitance stays at 28 to 35 fF. The XN and XP capacitors are recharged at every strobe, which adds 11.5 uA at a 16 MHz strobe in the testbench (about 7 uA at 1 MS/s), and the trim reach falls by about 10 % (-8.83 / +8.26 mV at tt, -7.75 / +7.26 mV at ss_cold).
