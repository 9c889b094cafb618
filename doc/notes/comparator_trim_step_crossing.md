# Comparator: trim step over its budget at a crossing corner

## Failure

At the crossing with resistors and capacitors slow against fast MOS (ff_passives_wcs: ff MOS, 1.32 V, 85 C, wcs passives) the offset trim's largest step is 0.708 mV against the plan's 0.65 mV (comparator testbench, `signoff sim crossings/colsplit_crossings.toml comparator --corner ff_passives_wcs`, schematic, 2026-12-24). At the opposite crossing (ss_passives_bcs) the step is 0.466 mV and the reach is -13.62 / +13.17 mV, which covers four sigma of the raw offset at ss_cold (-0.27 +- 13.3 mV) with only 0.05 mV to spare on the low side.

## Cause

The sink currents are set by the trim reference leg, whose rppd resistor follows the passives' corner, while the preamp's gain, which turns a sink current into input-referred offset, follows the MOS. With the two corners crossed, the step moves by a factor of 1.52 between the crossings, against 1.30 over the three sign-off corners (0.504 mV at ss_cold to 0.655 mV at ff_hot, where it is already 1 % over the budget).

## Fix

Not built. A smaller unit would move ff_passives_wcs inside the budget but take the reach at ss_passives_bcs below four sigma. A reference whose current follows the preamp's gain (for example the preamp's own tail current, mirrored), or a seventh bit of a smaller step, would serve both. The budget is the plan's, not a row of the specification, and the converter was not run at the crossings; the item stands in signoff/pending (comparator_trim_step_crossing).
