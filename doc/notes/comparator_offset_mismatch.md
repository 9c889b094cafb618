# Comparator: raw offset beyond the trim reach

## Failure

In 30 fixed-seed mismatch samples the decision threshold at trim code 16 has a sigma of 3.79 mV at tt and 3.33 mV at ss_cold, with means of -1.21 and -1.06 mV against nominal thresholds of -0.31 and -0.27 mV (threshold search by bisection to about 15 uV in each sample). Four sigma is 15.1 mV at tt and 13.3 mV at ss_cold. The trim reaches -9.78 and +9.17 mV from code 16 at tt and -8.49 and +8.10 mV at ss_cold (comparator testbench), so four sigma about the nominal threshold lies 5.7 mV beyond the reach at tt and about 5.1 mV beyond it at ss_cold, on either side. The plan allows a sigma of 2.5 mV. All 60 samples could still be trimmed.

## Cause

The preamp's balance point alone (operating points of the same 30 samples at tt) has a sigma of 2.29 mV (2.27 mV at ss_cold), 2.32 mV with MOS mismatch alone and 0.52 mV with resistor mismatch alone, so the input pair's threshold mismatch dominates it. The threshold less the preamp balance, that is the latch's own offset referred through the preamp gain of 4.3, has a sigma of 2.86 mV. The two are about equal, so neither a larger input pair nor a larger latch alone brings four sigma inside the reach, and a larger input pair costs input capacitance against the 40 fF budget.

## Fix

The trim has a sixth binary bit of the same step, a 32-unit sink on each preamp output (spice/comparator.spice). The controller's offset search is 6 bits wide and starts at code 32, and it flags cal_error at codes 0 and 63 (rtl/sar_ctrl.sv). The boundary searches keep 5 bits. The reach from code 32 is -18.63 / +18.06 mV at tt, -16.27 / +15.88 mV at ss_cold and -19.34 / +18.76 mV at ff_hot, with steps of 0.43 to 0.60 mV (comparator testbench, `signoff sim signoff/colsplit.toml comparator --corner C`, schematic). Four sigma about the nominal threshold now lies 3.2 mV inside the reach at tt and 2.7 mV inside it at ss_cold. The search takes one more comparison, so cal_done rises 96 cycles after reset release, within the 100 allowed. The extra sinks draw about 1.2 uA more at tt. With the 300 fF latch capacitors built beside the sixth bit, the comparator testbench of 2026-12-24 gives a reach of -17.65 / +17.04 mV at tt and -15.44 / +14.94 mV at ss_cold, so four sigma lies 2.2 mV and 1.9 mV inside it.
