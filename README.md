# colsplit-sar

colsplit-sar is a 10-bit, 1 MS/s fully differential SAR ADC IP in IHP SG13G2. It runs from a 1.2 V analog supply and a 1.0 V reference, and converts 2 V peak-to-peak differential at a 0.6 V input common mode. Each half of its capacitor DAC is a two-split (T-SC) array, H, M and L segments joined by two attenuation capacitors, whose two segment boundaries are trimmed by binary banks of sub-unit cap_cmim cells. While the array samples, the bottom plates of two H capacitors (H2 and H1, 6 Cu) follow their half's input, which scales the sampled signal into the DAC's reach. A synchronous controller trims the comparator offset and both boundaries at start-up, with the inputs disconnected, in 96 clock cycles, and then converts continuously at 16 cycles of 16 MHz a sample. The capacitor array with both trim banks is drawn as one common-centroid unit array and simulated extracted in every converter bench.

## 1. Block diagram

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
 VREF --> bottom-plate drivers <-- sar_ctrl (SystemVerilog: reset synchronizer, latch-gated comparator clock) <----+
                                   dout[9:0], dout_valid, cal_done, cal_error, trim codes
```

## 2. Results

The table lists every row of the specification and the project's own rows with their limits. Every figure comes from one clean-clone CI run of 2026-12-24 on commit 4cda63e (`bash .ci/run`, whose `signoff run signoff/colsplit.toml` and `signoff run signoff/colsplit_array.toml` made them; per-corner values from its `spec/values.csv` and the benches' printed figures). "Extracted" means the drawn capacitor array with both trim banks, extracted, inside a transistor run whose other blocks are schematics; "model" means the Python model fed by block simulations of the same run. Rows that are not met or not built stand in `signoff/pending` with their reasons. The datasheet (colsplit-sar datasheet) gives the same run's figures as Min, Typ and Max, the current by block and the plots.

| Row | Limit | tt | ss_cold | ff_hot | 3 mismatch samples at tt | Source |
|-----|-------|----|---------|--------|--------------------------|--------|
| H-M boundary step after calibration (LSB) | at most 0.25 | 0.031 | 0.055 | 0.042 | | extracted, converter |
| M-L boundary step after calibration (LSB) | at most 0.25 | 0.002 | 0.064 | 0.012 | | extracted, converter |
| Worst boundary step after calibration (LSB) | at most 0.25 | | | | 0.034, 0.032, 0.011 | extracted, converter |
| H-M step with both trims at mid-code (LSB, printed) | none | 0.459 | 0.380 | 0.591 | | extracted, converter |
| M-L step with both trims at mid-code (LSB, printed) | none | 0.057 | 0.054 | 0.083 | | extracted, converter |
| Calibration cycles from reset | at most 100 | 96 | 96 | 96 | | extracted, converter |
| H-M trim code against the model's optimum (codes) | within 1 | 0 | 1 | 1 | | extracted and model, converter |
| M-L trim code against the model's optimum (codes) | within 1 | 0 | 1 | 0 | | extracted and model, converter |
| Model against transistors on the boundary steps (LSB) | at most 0.15 | 0.053 | 0.056 | 0.108 | | extracted and model, converter |
| Eight DC levels, -0.99 V to +0.99 V, against the model fed the pin voltages (LSB) | within 1 | 1 | 1 | 1 | | extracted and model, converter |
| Input span of 1024 codes against the pin voltages (V, own row) | 2.00 to 2.10 | 2.070 | 2.080 | 2.058 | 2.070, 2.070, 2.070 | extracted, converter |
| Lowest top plate after calibration (V, own row) | at least -0.1 | 0.004 | 0.040 | 0.020 | 0.003, -0.005, 0.005 | extracted, converter |
| Highest top plate above VDDA after calibration (V, own row) | at most 0.1 | -0.105 | 0.015 | -0.225 | -0.105, -0.105, -0.105 | extracted, converter |
| Charge lost with the MSB 0.25 ns early or late (LSB, own row) | at most 0.1 | 0.0015 | 0.0008 | 0.0022 | | extracted, dac_skew |
| 16 conversions of a -1 dBFS sine at 437.5 kHz against the model fed the pin voltages (LSB) | within 1 | 1 | | | | extracted and model, sine |
| Trim codes after a +0.9 V conversion and a second calibration (codes, own row) | no change | 0 | | | | extracted, recal |
| VDDA plus VREF current at 1 MS/s (uA) | at most 100 (stretch 50) | 41.3 | | | | extracted, converter |
| Largest DNL after calibration, 99th percentile of 500 draws (LSB) | at most 0.7 | 0.416 | 0.416 | 0.432 | | model, model bench |
| Power-ups more than one trim code off under comparator noise (share, own row) | at most 0.01 | 0.242 | 0.152 | 0.388 | | model, model bench: **missed**, pending |
| Drawn array's boundary step at its own optimum codes (LSB) | at most 0.25 | 0.030 | 0.025 | 0.041 | | extracted, array |
| SNDR at -1 dBFS near Nyquist, median of 500 draws (dB) | at least 58 (stretch 60) | 59.46 | 59.22 | 58.97 | | model, model bench |
| Controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | Icarus, logic |
| Controller flow: route violations, slow and fast slack (ns) | 0, at least 0 | 0, 0.000, 0.000 | | | | OpenROAD, flow |

Beside the rows, the same run printed the comparator's noise estimated from `.noise` (an estimate, since ngspice has no periodic noise analysis: 228, 170 and 303 uV rms at tt, ss_cold and ff_hot, model bench `cmp_noise_uv`), the residual boundary step's 99th percentile after the emulated calibration (0.21, 0.17 and 0.24 LSB), the input scaling's margin (1.46, 1.79 and 1.05 Cu) and the largest voltage across an X switch (0.78 V). At +-0.99 V the codes were 21 and 1001 at tt, 23 and 998 at ss_cold, 18 and 1003 at ff_hot, so the whole 2 V range converts without clipping. The trim codes found were H-M 13, M-L 14 at tt (the model's optimum), 15 and 13 at ss_cold (optimum 14, 14) and 12 and 14 at ff_hot (optimum 11, 14).

The same run gave `SIGNOFF OPEN colsplit`, with every failure on the pending list and its three planted faults (the controller's averaging, the bootstrap capacitor and the MSB driver) caught, and `SIGNOFF PASS colsplit_array` (DRC clean, LVS match, array_boundary_lsb at every corner, its planted layout fault caught). Only `SIGNOFF PASS` from `signoff run` is signed off, so the converter is not signed off yet.

## 3. Using it

Two commands do all the set-up and work on a fresh machine with the tools of section 4:

| Command | What it does |
|---------|--------------|
| `make converter` | installs the Python packages, checks the generated netlist, draws the array, and runs the whole converter at the typical corner with the extracted array (calibration, held DAC codes, eight DC levels from -0.99 V to +0.99 V), printing its figures; the codes are in `build/signoff/colsplit.sim.converter/spec/converter/tt/converter_detail.txt` |
| `make test` | the same set-up, then the model's, the bench measurements' and the layout checks' tests, the controller's Icarus tests, `signoff run` of both configurations and the list of pending items; this is what `.ci/run` calls |

`make crossings` runs each block's shortest bench at the four crossing corners outside CI; their figures, and those of the whole converter run there, are in the document colsplit-sar crossing corners. `make flow` takes the controller through the PDK's stock OpenROAD flow, and `make plots` remakes the datasheet's plots from a model run and a converter run at tt. The datasheet is the document colsplit-sar datasheet. On this machine, `make converter`'s run took 11 min 57 s of wall clock on one core (683 s of ngspice analysis), with one other run beside it. In the CI run of section 2, with the benches sharing 8 cores, the converter transient at tt took 1024 s of analysis and the whole of `.ci/run` 67 minutes, of which the planted faults took 32 (the MSB-driver fault reruns the skew bench, about 16 minutes a corner).

## 4. Tools

| Tool | Use |
|------|-----|
| `signoff` (the project's sign-off command) | runs every bench at every corner and mismatch sample, extracts the drawn array, runs DRC and LVS, and holds each figure to the specification's limits; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and the Icarus `d_cosim` bridge | every analog run; the controller runs inside the transient |
| Icarus Verilog 13 | controller tests and the controller inside ngspice |
| KLayout's Python module (`$PYTHON_EXE`) | draws the array (`layout/tsc_array.py`) and measures two kit rules on it (`layout/check_rules.py`) |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv MOS, cap_cmim, rppd and rhigh models, DRC and LVS decks |
| OpenROAD and Yosys (with read_slang), OpenROAD-flow-scripts in `$FLOW_HOME` | the controller's flow at 16 MHz with slow and fast corners |
| Python 3.11 with numpy, pytest and matplotlib | the model, bench scripts, tests and plots |

## 5. Contents

| Path | Contents |
|------|----------|
| `spice/` | one subcircuit per block: `tsc_array` (generated by `tools/gen_tsc_array.py`), `boot_switch`, `cs_release`, `cal_vcm`, `comparator`, `bias`, `sw_driver`, `sw_driver_rel`, `trim_switch`, `trim_bias`, and `sar_core`, the level the benches include |
| `layout/` | `tsc_array.py`, which draws both halves and both trim banks as one common-centroid unit array into `build/gds/tsc_array.gds` (never committed), the rule check `check_rules.py`, and `layout_png.py`, which makes `doc/layout.png` |
| `rtl/sar_ctrl.sv` | the controller: reset synchronizer, successive approximation, start-up calibration with a 6-bit offset search and two 5-bit boundary searches, trim load, DAC hold and the latch-gated comparator clock |
| `model/colsplit/` | the model: split conditions, nodal weights, input scaling, trim banks, calibration emulation with comparator and tie noise, mismatch draws, the sampling network from the pins, and the error and noise model with its spectrum |
| `benches/` | `converter.py`, `sine.py`, `recal.py`, `model_bench.py`, `array.py` and `logic.py` (command benches), `comparator.sp` and `dac_skew.sp` (plain decks), `sampling.py` (the sampling network and the current by block), `nodecap.py` (node loads), `cmpnoise.py` (the comparator's `.noise` estimate), the controller's bench sequencer and self-checking testbench, and the shared deck writer |
| `flow/` | `run_flow.py` and its configuration, constraints and report scripts for the OpenROAD flow |
| `tools/` | `gen_tsc_array.py` (the array's netlist) and `plots.py` (the datasheet's plots) |
| `signoff/` | `colsplit.toml` and `colsplit_array.toml`, their locked limits, and `pending`, the list of unmet figures and unbuilt parts |
| `crossings/` | the two configurations of `make crossings`, which add the crossing corners and no limits |
| `tests/` | model, bench-measurement, flow, plot and layout tests (pytest), controller tests (Icarus), the four planted faults in `tests/faults/` (array wiring, averaging in the controller, bootstrap capacitor, MSB driver), and test inputs in `tests/cases/` |
| `doc/` | `datasheet.md`, `design_review.rst` (review findings and their cover), `comparator.md`, `crossings.md` (the runs at the crossing corners), `layout.png`, `plots/` (generated by `tools/plots.py`), and `notes/`, one note per design failure met |

## 6. Status

The whole converter runs as transistors in one ngspice transient, with the controller inside it through Icarus and the drawn capacitor array extracted; the other blocks are schematics with estimated wire loads. It converts the whole 2 V range, keeps its top plates inside the switches' off range, and meets every built row of the specification at tt, ss_cold and ff_hot and in three fixed-seed mismatch samples (section 2). The DC levels and the short sine are compared with the model fed the pin voltages through the sampling network measured at the same corner, and the comparison fed the held top plates is printed beside them. The error and noise model meets the SNDR row at every corner. The controller passes its self-checking testbench and reset test and goes through the PDK's stock OpenROAD flow with no violation; the flow's slack reads exactly 0 at both corners because the comparator clock gate's latch borrows 0.55 ns, and the gate's own setup check, which that borrowed time reaches, has 30.3 ns of slack at the slow corner (note "Setup check of the comparator clock gate"). The drawn array passes DRC, LVS and its own row at every corner. The whole converter also meets its rows at the four crossing corners (colsplit-sar crossing corners, section 4). Four planted faults, one in the layout, one in the controller and two in circuits, are caught by the rows they aim at.

Open, each in `signoff/pending` with its reason:

- The calibration under comparator noise (own row cal_noise_share) misses at every corner after three recorded attempts: the comparator's noise, estimated from `.noise`, is six times what the row needs at ff_hot.
- The comparator's noise is 21 % over the plan's 250 uV at ff_hot, its current with the latch capacitors is over the plan's budget, its trim step is 0.708 mV with slow passives against fast MOS (a crossing, outside CI, where the converter still meets its rows), and its deck's measurements have no known-answer tests.

The design differs from the plan in places, each with its note in `doc/notes/` and, where the plan's architecture changed, its review in the colsplit-sar design review: the input scaling on H2 and H1, the first trial decided on the held sample, X1 and X2 tied to 0.4 VREF in calibration, the trim banks' off plates biased while sampling, the bottom-plate drivers scaled with their loads, and the comparator's sixth trim bit and latch capacitors.
