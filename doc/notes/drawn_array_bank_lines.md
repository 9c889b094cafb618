# First drawn array fails the converter through its trim-bank lines

## Failure

With the first drawn array's extraction in place of the schematic array, the converter bench at tt ended its calibration at H-M code 12 and M-L code 7 and left boundary steps of 0.72 LSB (H-M) and 0.24 LSB (M-L), against 0.012 and 0.010 LSB with the schematic array. The two H-M searches ended 9 codes apart (16 and 7), and the model agreement read 3.1 LSB (converter bench at tt, extracted array). The array's own configuration had passed, because its bench took an off trim cell as the model's fixed share of a twentieth.

## Cause

The trim-bank bottom-plate lines run side by side across the array to the edge pins. Each carries 40 to 120 fF, mostly to its neighbours (57 fF between the two largest H-M lines, 18 fF from an H-M line to the M1 line), against H-M cells of 4 fF. An off cell's plate floats on its line, so a small-signal run of the core found 0.44 of every off H-M cell still on X1, and the switching M and L lines kick the floating bank lines. The halves also couple across the array (3.2 fF from TOP_P to X1_N), which takes about 8 % off the M and L weights in differential.

## Fix

The second pass of layout/tsc_array.py draws each bank bit as one cluster next to its edge pin, with shields between node pairs and between the halves. Each bank line now carries 0.6 to 5.4 fF, the largest coupling between two lines is 0.17 fF, and across the halves 0.14 fF (its extraction at tt). benches/array.py floats an off line with its extracted wiring and an estimate of its switch. The model reads the extraction's wiring capacitors as part of the array. With it the converter bench at tt met every row: boundary steps of 0.026 and 0.010 LSB after calibration, model agreement 0.046 LSB. Each bank bit is a cluster, not spread about the centre, which the calibration absorbs.
