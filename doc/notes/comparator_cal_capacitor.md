# Comparator: calibration capacitor and the latch's own noise

## Failure

The calibration needs about 0.1 mV rms of noise per decision. A capacitor on each preamp output, switched in while CALM is high, was to provide it. With the two capacitors joined through one NMOS switch, 600 fF each left the estimate at tt at 292 uV against 352 uV without them (cmpnoise estimate on a copy of the comparator, 0.6 V common mode). With each plate grounded by its own switch, 600 fF gave 185 uV at tt, 123 uV at ss_cold and 270 uV at ff_hot, still above 100 uV.

## Cause

The joined plates have no DC path. In the operating point they sit at 1.10 V at tt, pulled up by the gate leakage of the switch, whose gate is at VDDA, so the switch has almost no overdrive and stays off. With a switch for each plate two parts remain that the capacitor cannot reach. The latch's own noise (166 uV at tt, 243 uV at ff_hot) does not depend on the preamp's load. And the switch's channel resistance sits in series with the capacitor, so above 1/(2 pi Ron C) the output node keeps only its own 60 fF, and the switch's thermal noise fills that band. For a 2 um switch that gave about 88 uV at tt. A PMOS switch in series with extra capacitance on XN and XP fails for the same reason. Behind a 20 um switch, 300 fF left the latch's part at 75 uV at tt and 112 uV at ff_hot, and behind 40 um at 71 and 93 uV, against 31 and 49 uV with the capacitors connected directly, because the switch isolates the capacitor in the first picoseconds of the decision and adds its own noise.

## Fix

Proposed, reviewed and only partly built (colsplit-sar design review, section 7): the 300 fF on XN and XP is in the netlist, and the switched 600 fF plates are not, because the ties' kT/C shared by the votes leaves the calibration short of its row even at the figures below. The proposal as reviewed: Each 600 fF plate has its own 10 um switch to VSSA, whose noise then lies above the band of the slowed latch, and XN and XP carry 300 fF of cap_cmim at all times. The estimate with CALM high is 68 uV at tt, 50 uV at ss_cold and 92 uV at ff_hot. The preamp's bandwidth falls to 8.1, 5.1 and 13.1 MHz, so a step 31 ns before the strobe is only 79 %, 63 % and 92 % settled, and over the settled share the estimate reads 86, 79 and 100 uV. In a calibration-slot transient at ss_cold all 12 decisions on ±0.1 mV steps 31 ns before the strobe were right, including those after ±4.6 mV in the slot before and three-vote runs, the slowest in 3.3 ns, and CALM added 0.06 uA of static current. With ±0.03 mV steps all 12 were still right.
