# Comparator

## 1 Circuit

The comparator (spice/comparator.spice) is a resistively loaded NMOS preamp ahead of a StrongARM latch. The latch outputs drive two inverters and a NOR pair, which holds the decision through the reset phase. The preamp tail mirrors IBIAS from the bias cell (spice/bias.spice), an rhigh resistor into a diode-connected NMOS. The preamp loads are rhigh as well, so the load drop is set by a resistor ratio. The 6-bit offset trim turns on binary-weighted current sinks on PM (bit set) or PP (bit clear), with both sinks always connected so that the kickback stays common-mode. Each latch node XN and XP carries 300 fF of cap_cmim, which stretches the latch's integration window and so filters the preamp's noise (sections 3 and 5). The sinks mirror a reference leg that uses rppd, whose ratio to rhigh falls with temperature and partly cancels the rise of the preamp's I/gm.

## 2 Figures

The table gives the figures of `signoff sim signoff/colsplit.toml comparator --corner C` from schematic runs at each corner. The offset search covers only codes 0, 1, 31, 32, 33, 62 and 63, and the range is taken from mid-code 32. Each threshold is bisected to about 19 uV, so a step can be off by about 40 uV. Currents exclude the clock buffer. The i_preamp_ua figure is the static reset-phase current of the comparator, which includes the trim sinks and the trim reference leg. The input capacitance is read twice. cin_ff is the charge drawn by a 5 mV step 12 ns into the evaluation phase, and cin_reset_ff that of a step with the falling clock, when the DAC moves while the latch resets, less the charge that the reset kickback draws in the same window of a phase without a step.

| Figure          | tt     | ss_cold | ff_hot | Budget        |
|-----------------|--------|---------|--------|---------------|
| t_dec_ns        | 1.848  | 3.215   | 1.218  | 10            |
| cin_ff          | 32.2   | 28.6    | 34.4   | 40            |
| cin_reset_ff    | 32.9   | 31.1    | 34.7   | 40            |
| tail_vds_v      | 0.269  | 0.226   | 0.294  | printed       |
| os_range_lo_mv  | -17.65 | -15.44  | -18.38 | -10           |
| os_range_hi_mv  | 17.04  | 14.94   | 17.72  | 10            |
| os_step_mv      | 0.604  | 0.504   | 0.655  | 0.65          |
| os_step_min_mv  | 0.547  | 0.466   | 0.562  | printed       |
| i_preamp_ua     | 21.8   | 12.3    | 37.6   | 40            |
| i_total_ua      | 36.5   | 25.7    | 54.1   | about 33      |

The figures come from runs of 2026-12-24 with the latch capacitors and the sixth trim bit in the netlist (`signoff sim signoff/colsplit.toml comparator --corner C`, schematic). The sixth bit doubled the reach, which now covers four sigma of the raw offset (section 4). Its 32 extra units on each side raised the static current by about 1.2 uA at tt. The latch capacitors (300 fF on each of XN and XP, section 5) slow the decision on 1 mV from 0.35 ns to 1.85 ns at tt and from 0.75 ns to 3.2 ns at ss_cold, still well inside the strobe's 10 ns budget, and shrink the trim's reach by about 5 %. Their reset charge at the testbench's 16 MHz strobe adds about 11.5 uA to i_total_ua, so the total exceeds the plan's budget of about 33 uA at tt and ff_hot; at 1 MS/s the converter's supply current row holds it (converter bench). The largest step, 0.655 mV at ff_hot, is 1 % above the plan's 0.65 mV; the step sets the offset left after the trim, at most half a step, which the boundary searches see as a common offset of both runs and cancel.

## 3 Noise

### 3.1 Method

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of one decision is an estimate from .noise (benches/cmpnoise.py). The decision is split into a preamp part and a latch part. Both parts are averaged over the latch's integration window T, which weights a noise density by sinc²(πfT), and both are referred to the input by the preamp's gain at 10 kHz.

The preamp part comes from .noise of the comparator and its bias with CLK low. The latch is then in reset, the state in which it holds PP and PM until the strobe. The inputs are driven as in the testbench, through 500 ohm with 3.5 pF on each top plate, and the trim code is 32. The source resistors are made silent, because the array's own kT/C has its own line in the noise budget. The output is PP - PM, integrated from 10 kHz to 100 GHz.

The latch part comes from a fixture at the start of evaluation. CLK is high, and XN, XP, LN and LP are held at VDDA by 1 H chokes, so the operating point is that of the first picoseconds of a decision and the nodes are free above a few MHz. The noise of the latch devices (and of anything else hung on the latch) at XN - XP, divided by the transfer from PP - PM to XN - XP, is the latch's own input-referred density at each frequency.

The window T is the time in which XN and XP fall by one threshold of the NMOS cross pair at the peak slope of their common mode, from a transient of one strobe with 1 mV at the input. The threshold comes from the fixture's operating point. The NMOS pair starts the regeneration, so noise after that point is amplified less. The input pair still integrates while LN and LP fall, which the estimate leaves out, so the latch part is an upper estimate, by up to about the square root of 2.

Noise below 10 kHz hardly changes within one calibration (about 6 us), so it acts as offset and is left out. The flicker part above 10 kHz is printed beside the total. The common mode is 0.547 V in conversions (cmp_noise) and 0.6 V in calibration (cmp_noise_cal). The kit's poly resistors make noise in .noise, and the bench fails if the preamp's load resistors do not. The estimate uses the sparse solver, because KLU breaks .noise.

### 3.2 Estimate

The table gives the estimate of one decision in conversions, with its parts, from benches/cmpnoise.py run by the model bench (`signoff sim signoff/colsplit.toml model --corner C`, schematic comparator with its latch capacitors and 6-bit trim at code 32, runs of 2026-12-24). Parts add in power. The last column is the estimate of the comparator before the latch capacitors, at ff_hot.

| Figure (uV rms at the input)   | tt    | ss_cold | ff_hot | Budget | ff_hot without latch capacitors |
|--------------------------------|-------|---------|--------|--------|---------------------------------|
| cmp_noise_uv                   | 228   | 170     | 303    | 250    | 524                             |
| cmp_noise_preamp_uv            | 226   | 169     | 300    |        | 476                             |
| cmp_noise_latch_uv             | 27    | 17      | 43     |        | 219                             |
| cmp_noise_input_pair_uv        | 176   | 135     | 218    |        | 301                             |
| cmp_noise_offset_trim_uv       | 110   | 78      | 169    |        | 332                             |
| cmp_noise_load_resistors_uv    | 89    | 65      | 118    |        | 155                             |
| cmp_noise_latch_devices_uv     | 1.8   | 1.2     | 2.6    |        | 44                              |
| cmp_noise_flicker_uv           | 29    | 23      | 35     |        | 35                              |
| cmp_noise_preamp_gain          | 4.29  | 4.94    | 3.64   |        | 3.67                            |
| cmp_noise_preamp_bandwidth_mhz | 68.3  | 56.9    | 77.1   |        | 82.1                            |
| cmp_noise_window_ps            | 947   | 1815    | 554    |        | 11.8                            |

The latch capacitors stretch the window from 12 to 32 ps to between 0.55 and 1.8 ns, so the latch now filters the preamp's noise above a few hundred MHz, and the latch's own part falls from 87 to 219 uV to 17 to 43 uV. The estimate meets the comparator's 0.25 mV line of the noise budget at tt and ss_cold, and exceeds it by 21 % at ff_hot, where the input pair and the trim sinks dominate. At 0.6 V (cmp_noise_cal_uv) it reads 225, 168 and 300 uV.

## 4 Offset

The raw offset is the decision threshold at mid-code in 30 fixed-seed mismatch samples at each corner, of the comparator with its bias, each searched by bisection to about 15 uV. The samples were taken with the 5-bit trim at code 16, which leaves PM one sink unit above PP, as code 32 of the 6-bit trim does. The nominal threshold at code 16 is -0.31 mV at tt and -0.27 mV at ss_cold. The table gives the spread and the trim reach of the testbench in section 2.

| Figure                               | tt                 | ss_cold            |
|--------------------------------------|--------------------|--------------------|
| Threshold at code 16, mean of 30     | -1.21 mV           | -1.06 mV           |
| Threshold at code 16, sigma          | 3.79 mV            | 3.33 mV            |
| Preamp balance at code 16, sigma     | 2.29 mV            | 2.27 mV            |
| Threshold less preamp balance, sigma | 2.86 mV            |                    |
| Four sigma                           | 15.1 mV            | 13.3 mV            |
| 5-bit trim reach from code 16        | -9.78 / +9.17 mV   | -8.49 / +8.10 mV   |
| 6-bit trim reach from code 32        | -17.65 / +17.04 mV | -15.44 / +14.94 mV |

The sigma is above the plan's 2.5 mV. The preamp's balance, mostly the input pair (2.32 mV with MOS mismatch alone, 0.52 mV with resistor mismatch alone), and the latch's own offset referred through the preamp gain contribute about equally. Four sigma about the nominal threshold lay about 5.7 mV beyond the 5-bit reach at tt and 5.1 mV beyond it at ss_cold, on either side. The trim therefore has a sixth bit of the same step. Its reach covers four sigma about the nominal threshold with 2.2 mV to spare at tt and 1.9 mV at ss_cold, on the tighter side (bench of section 2, with the latch capacitors). The offset search takes one more comparison, and the calibration ends 96 cycles after reset release.

### 4.1 Trim reference settling

A code change switches sink gates between ground and TREF, and the gate that turns on takes its charge from TREF. In the offset search the code changes 2.5 clock periods (156 ns) before the strobe that tests it. The figures below come from a transient of the comparator with its bias at ss_cold, with CLK low, the inputs at 0.6 V through 500 ohm and 3.5 pF, and the code stepped with 100 ps edges. The error is PP - PM at 156 ns against its settled value, in trim steps of PP - PM (2.41 mV). TREF settles at 291 mV.

| Code change | Bits switched            | TREF minimum | Error at 156 ns |
|-------------|--------------------------|--------------|-----------------|
| 32 to 48    | 16 on                    | 265 mV       | -0.005 steps    |
| 32 to 16    | 32 off, 16 on            | 208 mV       | 0.021 steps     |
| 48 to 40    | 16 off, 8 on             | 247 mV       | -0.004 steps    |
| 16 to 8     | 16 off, 8 on             | 247 mV       | 0.011 steps     |
| 0 to 32     | 32 on                    | 243 mV       | -0.001 steps    |
| 32 to 0     | 32 off                   | 243 mV       | 0.023 steps     |

The last two rows are changes outside the search, as a trim load can make them. The 32 to 16 change is the worst of the 62 code changes the search can make. It is 0.40 steps off 100 ns after the change and 0.021 steps off at the strobe. Every change is within 0.1 step at the strobe, so TREF carries no decoupling capacitor.

## 5 Calibration noise limit

The calibration needs about 0.1 mV rms of noise per decision. A change was proposed and then reviewed (colsplit-sar design review, section 7). Of it, only the latch capacitors are built. The calibration mode is not: the ties' own kT/C, shared by the votes of a slot, leaves the calibration short of its row even at the figures below, and the controller has no level to drive CALM. The rest of this section describes the proposal as it was reviewed, on copies of the comparator with the 5-bit trim at code 16. A new input CALM (high while calibrating) grounds a 600 fF cap_cmim on each of PM and PP through a 10 um NMOS switch per plate, which narrows the preamp's noise bandwidth. A capacitor alone cannot reach 0.1 mV, because the latch's own noise does not depend on the preamp's load. XN and XP therefore carry 300 fF of cap_cmim each, at all times, which stretches the latch's integration window to between 0.46 and 1.65 ns. The table gives the estimate of the section 3 method at 0.6 V common mode.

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

In a transient of calibration slots at ss_cold, with CALM high, the input stepped by ±0.1 mV about the threshold 31 ns before the strobe, in single comparisons, after ±4.6 mV in the slot before, and in three-vote runs. All 12 decisions were right, and the slowest took 3.3 ns from the clock to the output. With the whole pattern scaled to 0.3 (±0.03 mV steps) all 12 were still right, so the threshold, bisected to about 12 uV, held within 30 uV through the slots. The static supply current rose by 0.06 uA with CALM high. In conversions the proposal decides on 1 mV in 1.75 ns at tt and 3.02 ns at ss_cold, and the input capacitance stays at 28 to 35 fF. The XN and XP capacitors are recharged at every strobe, which adds 11.5 uA at a 16 MHz strobe in the testbench (about 7 uA at 1 MS/s), and the reach of the 5-bit trim fell by about 10 % (-8.83 / +8.26 mV at tt, -7.75 / +7.26 mV at ss_cold).
