# SNDR: third harmonic of the floating nodes' charge at ff_hot

## Failure

The error model gives a median SNDR of 58.02 dB at ff_hot against 59.49 dB at tt and 59.23 dB at ss_cold (model bench, extracted array with schematic blocks, `signoff sim signoff/colsplit.toml model --corner X` runs of 2026-12-24). The row holds, with 0.02 dB to spare. In the median draw the largest spur at ff_hot is the third harmonic at -64.9 dBc, where tt has its largest spur, the fifth, at -71.6 dBc.

## Cause

The model adds to every held sample the shift that the non-linear charge of TOP, X1 and X2 gives at the end of a conversion. It is taken from the small-signal node capacitances at nine held levels (nodecap runs of the same model bench). A cubic fitted to that shift over the -1 dBFS sine's range (+-0.81 V at the top plates) has a coefficient of -4.09 mV/V^3 at ff_hot and -0.68 mV/V^3 at tt. That coefficient gives a third harmonic of 0.545 mV, which is -63.5 dBc of the 0.811 V peak and agrees with the spectrum. The sampling network's own departure from a straight line (219 uV at ff_hot) and its signal-dependent tracking delay (-27 ps/V^2) contribute far less. The shift is the one the converter bench already uses to predict its DC codes, and those agree with the transistors within 1 LSB at every corner.

## Fix

Most of the cubic came from the measurement, not the circuit. The nodecap runs biased the floating nodes through 1 GOhm, and off-tie leakage pulled the top plates 65 mV off their bias at the held common mode and up to 190 mV at the outer levels at ff_hot (note "DC levels 8 LSB off the model at ff_hot_lv"). With the nodes biased through 1 MOhm and their operating point checked, the cubic falls to -2.3 mV/V^3 at ff_hot and -0.9 mV/V^3 at tt, and the model bench at ff_hot gives a median SNDR of 58.97 dB with an SFDR of 73.1 dB (model bench at ff_hot after that change, 2026-12-24). The junctions on X1 and X2 still bend the charge more at ff_hot than at tt; no circuit change was made for it.
