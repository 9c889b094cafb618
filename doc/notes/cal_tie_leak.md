# Grounded calibration taps leak in every conversion

## Failure

A draft of the calibration-tie repair moved the divider's enable switch to its top, so that VCM and VCMX sit at ground whenever CAL is low, widened the X ties to 2.6 um and doubled the TOP ties. At ff_hot the converter bench then gave boundary steps of 0.63 LSB (H-M) and 0.66 LSB (M-L) after calibration, a model agreement of 0.75 LSB and DC levels 3 LSB off the model (schematic run of the draft at ff_hot). At tt and ss_cold the same draft met every row.

## Cause

With the taps grounded, every off tie carries the whole voltage of its node in every conversion, up to 1 V on a top plate and 1.45 V on an X node, with its gate at ground. At ff_hot a 1 um lv NMOS leaks about 1.5 nA there, so the widened ties bleed charge from the held plates through the held-DAC measurement and every conversion. The fresh review of the change predicted this independently (colsplit-sar design review, section 5, finding D4).

## Fix

The enable stays at the bottom of the divider, so the disabled taps rise to VREF and the off ties see little voltage across them. The X tap moves to 0.4 VREF, which keeps X1 and X2 above ground in the boundary comparisons, and TOP no longer dips below ground since the first trial is decided on the held sample.

The X ties keep their first size of 1 um, which settles X1 in about 4 ns at ss_cold, so the review's widening was not needed. The TOP ties were sized between two failures. The table gives the converter bench's figures at the two corners for each size tried (`signoff sim signoff/colsplit.toml converter`, extracted array, one run each).

| TOP tie, NMOS / PMOS | ss_cold H-M code error | ff_hot DC levels against the model |
|----------------------|------------------------|------------------------------------|
| 4 um / 8 um          | 2 codes                | 1 LSB                              |
| 8 um / 16 um         | 0                      | 2 LSB                              |
| 4 um / 24 um         | 0                      | 2 LSB                              |
| 4 um / 16 um, built  | 0                      | 1 LSB                              |

With the 24 um PMOS the held difference at code 0 fell by 0.15 mV in 81 ns at ff_hot, where the top plates sit at 0.08 and 1.0 V, so the wider ties bleed the held sample in the first trials of a conversion at ±0.99 V. The built size left the H-M code one off at ff_hot, within its row.
