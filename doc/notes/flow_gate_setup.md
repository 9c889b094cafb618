# Setup check of the comparator clock gate

The controller strobes the comparator with cmp_clk = cmp_en_latched & ~clk. cmp_en is a flop on the rising edge of clk, and a latch that is open while clk is high holds it through the low half, in which cmp_clk pulses. In the routed netlist the gate is a sg13g2_nor2b_1 with clk on A and the latch output on B_N. The enable may change only while clk is high at the gate: after clk rises there (hold) and before it falls (setup). Otherwise cmp_clk glitches or is clipped.

## Failure

The flow checked only the hold side of the gate. Nothing checked the setup side, so a slow enable could have clipped the strobe while the flow still passed. The first try, a set_data_check -setup against the falling clk, put the required time half a period before the launch (-32.24 ns of slack at the slow corner). A setup multicycle of 2 then moved the required time a period and a half past the launch (+92.76 ns).

The flow's slow and fast slack rows also read exactly 0.0000, which looked like a path with no margin left.

## Cause

OpenSTA times a data check as a zero-cycle check. With no multicycle, the setup edge is the related clk edge at or before the launching edge. For an enable launched by the rise at 0 ns, that is the fall at -31.25 ns. The report shows the launch at 62.50 ns and the capture at 31.25 ns, so it looked as if the latch output came a period late. A setup multicycle of N puts the capture N periods after that edge. On the routed design of the run before this change, N = -1, 0, 1 and 2 put the capture at -93.75, -31.25, +31.25 and +93.75 ns from the launch, and no multicycle gave the same result as N = 0. The hold side follows the same rule: by default it checks the next launch against the present rise, and the hold multicycle of -1 moves it back onto the launching rise.

OpenSTA infers no clock gating check here, because the gate drives a port and not a register's clock pin. set_clock_gating_check on the cell adds no check either.

## Fix

flow/constraint.sdc sets a setup data check from the falling clk at the gate to the enable pin, with a setup multicycle of 1 from the latch. The full path report now launches at the clk rise (62.50 ns in OpenSTA's frame) and requires the enable by the clk fall at the gate in the same cycle (93.75 ns plus 0.47 ns of clock tree at the slow corner). flow/corner_slack.tcl reads both checks of the gate at each corner, and it stops the flow unless they run from the clk rise to the fall in the same cycle for setup, and to the same rise for hold. flow/run_flow.py prints the four gate figures and folds them into slack_slow_ns and slack_fast_ns.

Flow bench run of 2026-12-24 (`signoff sim signoff/colsplit.toml flow`, its 6_corner_slack.rpt, with a 5 % derate):

| Figure                              | Slow             | Fast             |
|-------------------------------------|------------------|------------------|
| slack row                           | 0.0000 ns        | 0.0000 ns        |
| gate setup slack                    | 30.26 ns         | 30.84 ns         |
| gate hold slack                     | 0.371 ns         | 0.155 ns         |
| time borrowed at the enable latch   | 0.55 of 31.12 ns | 0.23 of 31.19 ns |
| worst setup slack outside the latch | 12.13 ns         | 12.35 ns         |
| worst hold slack                    | 0.259 ns         | 0.107 ns         |

## The zero slack rows

The rows keep OpenSTA's worst slack. The 0.0000 comes from the latch check at the enable latch's D pin. The enable, which is cmp_en gated by the reset synchronizer, reaches D 0.55 ns after the latch opens at the slow corner. OpenSTA reports that check as met with zero slack and passes the 0.55 ns on to the path from Q. That path now ends at the gate's setup check: the enable reaches the gate 1.45 ns after the rise, and it is required by 31.72 ns. A zero row therefore means that the latch borrows and the check is met. The margin of the borrowing path is the gate setup figure. If the borrow grew, the gate setup slack would reach zero at a borrow of about 30.8 ns, before the latch's 31.12 ns limit, so the rows would fail first at the gate. Before this change the borrowed time went to a path with no check at all.

In the gate's setup report, the D to Q step of the latch shows 62.86 ns. That is OpenSTA moving from the data cycle to the enable cycle; the arc itself takes 0.36 ns.

The worst setup slack outside the latch is the recovery of the reset synchronizer, under the 12.5 ns bound on rst_n.
