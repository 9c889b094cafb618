# Comparator: noise estimate above its budget

## Failure

The first .noise estimate of one decision in conversions gives 354 uV rms at tt, 257 uV at ss_cold and 524 uV at ff_hot (cmpnoise bench, schematic, 0.547 V common mode). The noise budget allows the comparator 250 uV.

## Cause

The latch averages PP - PM over only 12 to 32 ps, the time in which XN and XP fall by one NMOS threshold, so it takes in the preamp's whole noise bandwidth (66 to 82 MHz for the thermal part, and more). At tt the preamp gives 324 uV, of which the input pair gives 244 uV, the trim sinks 174 uV and the load resistors 118 uV, and the latch's own noise over its short window adds 143 uV. At ff_hot the trim sinks give 332 uV, mostly above 1 GHz. There the kit's PSP model gives the sinks' 4 um long channels induced gate noise, in the sinks that are off as well, and it reaches PP and PM through their gate-drain capacitance.

## Fix

Open. The netlist is unchanged, because the fix changes the comparator and needs a review first. A copy with 300 fF of cap_cmim on each of XN and XP stretches the latch's window to 0.52 to 1.65 ns, which filters the preamp's noise above a few hundred MHz and lowers the latch's own part to 17 to 44 uV. The estimate is then 207 uV at tt, 156 uV at ss_cold and 269 uV at ff_hot (cmpnoise bench on the copy, CALM low), so ff_hot stays 8 % above the budget. The copy decides on 1 mV in 3.02 ns at ss_cold, and the two capacitors draw about 7 uA more at 1 MS/s (comparator testbench on the copy). The trim sinks' part (119 uV at ff_hot in the copy) is the next to address.
