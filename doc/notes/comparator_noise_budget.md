# Comparator: noise estimate above its budget

## Failure

The first .noise estimate of one decision in conversions gives 354 uV rms at tt, 257 uV at ss_cold and 524 uV at ff_hot (cmpnoise bench, schematic, 0.547 V common mode). The noise budget allows the comparator 250 uV.

## Cause

The latch averages PP - PM over only 12 to 32 ps, the time in which XN and XP fall by one NMOS threshold, so it takes in the preamp's whole noise bandwidth (66 to 82 MHz for the thermal part, and more). At tt the preamp gives 324 uV, of which the input pair gives 244 uV, the trim sinks 174 uV and the load resistors 118 uV, and the latch's own noise over its short window adds 143 uV. At ff_hot the trim sinks give 332 uV, mostly above 1 GHz. There the kit's PSP model gives the sinks' 4 um long channels induced gate noise, in the sinks that are off as well, and it reaches PP and PM through their gate-drain capacitance.

## Fix

Each of XN and XP carries 300 fF of cap_cmim (spice/comparator.spice), which stretches the latch's window to 0.55 to 1.8 ns, filters the preamp's noise above a few hundred MHz and lowers the latch's own part to 17 to 43 uV. The estimate is now 228 uV at tt, 170 uV at ss_cold and 303 uV at ff_hot (model bench, schematic comparator with the sixth trim bit, runs of 2026-12-24). The comparator decides on 1 mV in 3.2 ns at ss_cold and draws about 7 uA more at 1 MS/s. ff_hot stays 21 % above the budget, and the input pair (218 uV) and the trim sinks (169 uV) are what remain; it stays open in the pending list.
