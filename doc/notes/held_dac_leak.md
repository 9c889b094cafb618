# Held-DAC steps at the bottom codes drift at ff_hot

## Failure

With the input scaling and the drawn array in place, the converter bench at ff_hot read an M-L step of 0.30 LSB with both trims at mid-code, where the model gives 0.07 LSB, so the model agreement was 0.23 to 0.28 LSB against its row of 0.15. Runs with the trim-bias string always on, with a 2 MOhm keeper on it, with the X ties at 1 um and with the first version of the calibration ties all stayed between 0.23 and 0.28 LSB (converter bench at ff_hot, extracted array).

## Cause

The bench held the DAC on codes 0, 3, 4, 15, 16 and 1023 for three cycles each. Near code 0 the N half's top plate sits at 0.07 V for over a microsecond, since the input scaling lowered the held common mode from 0.60 V to 0.547 V. The off switches on that plate then leak, and the held difference fell by 0.19 mV every 100 ns at ff_hot (read from the saved top-plate waveforms), which added about 0.2 LSB to each step read three cycles apart. The step itself, a property of the capacitor weights, is the same at every instance of a boundary.

## Fix

The bench holds the boundaries at 515/516 (M-L) and 527/528 (H-M), where both top plates sit near the common mode, and the model takes the same instances. At ff_hot the M-L step at mid-code then reads 0.08 LSB and the model agreement 0.11 LSB (converter bench at ff_hot, extracted array). The leak still acts in conversions of full-scale inputs, where the low plate starts near 0.1 V, and shows in the DC levels at ff_hot (1 LSB from the model, within the row).
