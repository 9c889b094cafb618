# Off trim-cell plates leak in the H-M comparison

## Failure

At the typical corner the calibration found H-M code 16, while the array model, fed with the node loads of the same run, puts the optimum at 18. The held DAC then showed an H-M step error of 0.27 LSB after calibration, against the 0.25 LSB row. The M-L comparisons of the same run matched the model within 0.01 mV, but every H-M comparison carried an extra 0.2 to 0.6 mV that changed sign with the swapped pattern, grew as the trim code fell and drifted across the three votes of a slot (converter bench at tt, read from the saved top-plate waveforms).

In the H-M comparison the half whose lower chain switches down takes X1 from its 0.3 VREF tie to about 0 V. The floating plates of its off H-M cells, left at 0 V when their switches opened, follow X1 to about -0.3 V. There the minimum trim switch conducts through its channel. A 4 fF plate pulled to -0.30 V recovers to -0.22 V within 50 ns at tt and to -0.09 V at ff_hot (a one-device ngspice run). Longer channels leak more in this kit, not less, so no size of the lv switch cures it. The error follows the falling half, so the swap of the two runs does not cancel it.

## Fix

A scheme that switches one half at a time, always raising the lower chain, removes the leak, but it halves the sensed signal. A review showed the M-L bank would then no longer cover four sigma of comparator offset, and noise would push the H-M step past 0.25 LSB in about 8 % of power-ups, so it was rejected (colsplit-sar design review, section 3).

The fix acts at the plate instead. While the array samples, each off trim plate is tied to VB = 0.4 VREF (spice/trim_bias.spice, a second NMOS in spice/trim_switch.spice), and set bits stay on ground. The falling half of an H-M comparison now brings its off plates down to about 0.05 V, where the switches stay off: at ff_hot a plate fell from 0.40 V to 0.048 V and still held 0.045 V 100 ns later (one-bit ngspice run). The change was reviewed before it was built (colsplit-sar design review, section 4). The divider draws about 10 uA from VREF.
