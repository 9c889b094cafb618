# DC levels 8 LSB off the model at ff_hot_lv

## Failure

At the crossing corner ff_hot_lv (ff, 1.08 V, 85 C, fast passives) the converter bench coded the eight DC levels from -0.99 V to +0.99 V as 17, 212, 361, 486, 536, 661, 810 and 1004, where the model gave 10, 207, 359, 486, 536, 663, 815 and 1012, so the DC-level comparison read 8 LSB against its row of 1. The model fed the held top plates gave the same codes as the model fed the pins, so the sampling network was not the cause: the model's DAC reached 0.9214 V, about 0.8 % short (converter bench at ff_hot_lv, extracted array, outside CI). The other three crossings and the sign-off corners agreed within 1 LSB.

## Cause

The model's node loads come from small-signal runs of the core (benches/nodecap.py), which biased each floating node through 1 GOhm. With the calibration ties off, their divider taps rise to VREF, so the PMOS of each TOP tie holds its gate at VDDA, only 80 mV above its source at 1.08 V. At ff and 85 C it leaks 3.4 nA into TOP at 0.55 V, 5.0 nA at 0.09 V and 0.6 nA at 0.99 V; at ff_hot, with 1.32 V on its gate, it leaks 7 pA at 0.55 V (operating points of the core with the floating nodes held by sources). Through 1 GOhm that leak held both top plates between 0.98 and 1.0 V in every run at ff_hot_lv, whatever their bias.

At 0.99 V the comparator's input pair loads each top plate with 54 fF instead of the 33 fF it holds at the held common mode of 0.548 V, since with only 1.08 V on their loads the input devices' drains sit 0.10 V above the tail, below their saturation voltage of 0.19 V, and each gate-drain capacitance grows from under 0.1 fF to 14 fF before the preamp's gain multiplies it. At 1.32 V the same devices keep 0.24 V and stay saturated. Without the pair the top-plate capacitance is flat within 0.2 fF between the two levels. The model therefore took 102 fF of top-plate load instead of 81 fF and converted with steps 0.8 % too small, which puts its codes 7 to 8 LSB outside the transistors' at +-0.9 V.

In the conversions themselves the leak is small: from the node voltages of each trial of the ff_hot_lv run, the off ties add 1.9 to 2.8 fC to each top plate over a conversion at +-0.99 V, about 1 mV of common mode, and 0.5 to 1.0 fC to the difference, 0.1 to 0.2 LSB. The X nodes, up to 1.33 V, leak under 0.03 fC.

## Fix

benches/nodecap.py biases the floating nodes through 1 MOhm, which adds only to the real part of the admittance, and stops when an operating point leaves a node more than 20 mV from its bias. At ff_hot_lv the top plates then sit within 10 mV of their bias, the model's reach is 0.9288 V and its codes are 17, 211, 361, 486, 536, 661, 811 and 1005, 1 LSB from the transistors; the model agreement on the boundary steps is 0.109 LSB and the trim codes are unchanged (converter bench at ff_hot_lv). At ff_hot the DC levels stay within 1 LSB (converter bench at ff_hot).

The 1 GOhm bias had also moved the top plates at ff_hot, by 65 mV at the held common mode and by up to 190 mV at the outer levels, and at tt by up to 40 mV at the outer levels. Fitted over +-0.81 V at the model's optimum codes, the cubic of the non-linear charge's shift falls from -4.8 to -2.3 mV/V^3 at ff_hot and from -1.3 to -0.9 mV/V^3 at tt once the nodes sit at their bias, which bears on the note on the third harmonic at ff_hot. With the change the model bench at ff_hot gives a median SNDR of 58.97 dB against the 58.02 dB of that note, and an SFDR of 73.1 dB (model bench at ff_hot).

The ties themselves stay as built. Their leak is set by the 80 mV between VREF and the lowest VDDA, and a longer channel that would cut it also cuts the PMOS's conduction at 0.6 V at ss_cold, which sized it.
