# Model's top-plate charge taken about the wrong common mode

## Failure

Once the input was scaled onto H2 and H1, the converter bench at tt converted -0.99 V to code 27 while the array model predicted 29, so the DC-level row read 2 LSB against its limit of 1 (schematic run of the converter bench at tt). The held sample was -0.9004 V, and the model's correction for the non-linear charge of the top-plate load added 9.0 mV to it.

## Cause

The correction comes from capacitance matrices of the core taken with every floating node at 0.600 V plus or minus half the held level. After input scaling the held sample sits about 0.547 V, because the scaling plates fall from the input to ground once the top switch opens. Most of the non-linear charge is the comparator's input pair, whose gate capacitance falls steeply as one side leaves the common mode, so a 53 mV shift of the bias point changes the correction by about a code at full scale.

## Fix

The bench takes the matrices about VCM times the share of the input that TOP keeps, which the model computes from the measured node loads (benches/harness.py). Re-run on the same waveforms, the model then predicts 28, 218, 364, 486, 535, 658, 804 and 994 against the transistors' 27, 218, 364, 486, 535, 657, 803 and 994.
