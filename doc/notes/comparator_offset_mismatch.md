# Comparator: raw offset beyond the trim reach

## Failure

In 30 fixed-seed mismatch samples the decision threshold at trim code 16 has a sigma of 3.79 mV at tt and 3.33 mV at ss_cold, with means of -1.21 and -1.06 mV against nominal thresholds of -0.31 and -0.27 mV (threshold search by bisection to about 15 uV in each sample). Four sigma is 15.1 mV at tt and 13.3 mV at ss_cold. The trim reaches -9.78 and +9.17 mV from code 16 at tt and -8.49 and +8.10 mV at ss_cold (comparator testbench), so four sigma about the nominal threshold lies 5.7 mV beyond the reach at tt and about 5.1 mV beyond it at ss_cold, on either side. The plan allows a sigma of 2.5 mV. All 60 samples could still be trimmed.

## Cause

The preamp's balance point alone (operating points of the same 30 samples at tt) has a sigma of 2.29 mV (2.27 mV at ss_cold), 2.32 mV with MOS mismatch alone and 0.52 mV with resistor mismatch alone, so the input pair's threshold mismatch dominates it. The threshold less the preamp balance, that is the latch's own offset referred through the preamp gain of 4.3, has a sigma of 2.86 mV. The two are about equal, so neither a larger input pair nor a larger latch alone brings four sigma inside the reach, and a larger input pair costs input capacitance against the 40 fF budget.

## Fix

Open, because it changes the controller and the analog core as well. The smallest change that keeps the step at or below 0.65 mV is a sixth trim bit: 63 steps of the same size reach at least ±18.3 mV at tt and ±16.2 mV at ss_cold, which covers four sigma at both. It costs one more comparison of the offset search (3 cycles, still within 100) and 32 more unit sinks on each preamp output, which add to the trim's share of the noise.
