.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of colsplit-sar and their cover
.. ----------------------------------------------------------------------------

=============================
colsplit-sar design review
=============================

1. Findings of the plan review
==============================

The plan was reviewed before design work by working concrete cases through it
(headroom, range, the controller's sequences, the budgets and the run time of
the longest transient). Each finding below gives the failing case, its
severity, the fix now in the design and the test or run that covers it. A run
named as a bench is started with ``signoff sim signoff/colsplit.toml BENCH``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS preamp pair has no tail headroom at 0.6 V common mode at
       ss_cold, and other sampling patterns move the common mode out of range
       or take TOP below ground.
     - blocks
     - NMOS input pair at 0.6 V, sampling pattern fixed to H5 high and all
       other bits low.
     - ``benches/comparator.sp`` (tail VDS and decision time on 1 mV at
       ss_cold)
   * - R2
     - A pair with 0.8 mV offset sigma loads TOP with about 200 fF, and four
       sigma of its offset is beyond the M-L bank's reach.
     - blocks
     - Small NMOS pair with a 5-bit offset trim searched first at start-up.
     - ``benches/model_bench.py`` (bank reach, calibration emulation over
       the residual offset), ``benches/converter.py`` with its three mismatch
       samples (row boundary_mismatch_lsb)
   * - R3
     - A bank of Cu/2 cells at X2 has steps up to 0.47 LSB and a biased
       average of the two searches.
     - blocks
     - M-L bank of Cu/4 cells, H-M bank of Cu/10 cells, largest step printed.
     - ``tests/model/test_array.py``, ``benches/model_bench.py``
       (trim_step_hm_max_lsb, trim_step_ml_max_lsb), averaging vectors in
       ``tests/rtl/tb_sar_ctrl.sv``
   * - R4
     - Dummies reduced only by the banks' on-capacitance put the H-M optimum
       near code 4 and saturate the search under small offsets.
     - blocks
     - An off cell leaves at most a twentieth of its capacitance, and each
       fixed dummy part is its Cd less the bank's mid-code value and the
       node's estimated parasitic.
     - ``benches/nodecap.py`` inside ``benches/converter.py`` (node
       capacitances at codes 0, 16 and 31 and the off share), optimum codes
       printed by ``benches/converter.py`` and ``benches/model_bench.py``
   * - R5
     - Calibration on the live input ends its searches at 0 and 30 with
       cal_done asserted.
     - blocks
     - The sampling switches stay open during calibration, the top plates are
       tied to 0.6 VREF from a divider enabled only then, and cal_error is
       asserted when a search ends at 0 or 31.
     - ``benches/converter.py`` (calibrates with +0.5 V at the input),
       saturated-search vectors in ``tests/rtl/tb_sar_ctrl.sv``
   * - R6
     - An off trim cell's floating plate keeps the charge of earlier inputs
       and leaks at ff_hot.
     - costs margin
     - Every trim cell is reset while the array samples: set bits to ground,
       and off bits to 0.4 VREF (section 4), then the off plates float.
     - ``benches/converter.py`` (converts -0.9 V as its first DC level)
   * - R7
     - The DAC reach falls to 0.920 of VREF with Cd1 and 220 fF on TOP, and a
       -1 dBFS sine clips.
     - costs margin
     - Cd1 = 0 and at most 100 fF on TOP beside the array.
     - ``benches/model_bench.py`` (reach, clip_margin_db),
       ``benches/sine.py`` (code_min, code_max). See also section 2.
   * - R8
     - At full scale X1 rises above VDDA, and a mirrored sampling pattern
       takes it below ground.
     - minor
     - Fixed sampling pattern, NMOS only on X1 and X2, largest voltage across
       an X switch printed.
     - ``benches/converter.py`` (x_switch_max_v, x_node_max_v) at ss_cold and
       ff_hot
   * - R9
     - A sine run of 32 conversions takes up to 32 minutes.
     - costs margin
     - 16 conversions, and every run logs its analysis time.
     - ``benches/sine.py`` (analysis_s)
   * - R10
     - Calibration with 4-cycle samples takes 100 to 120 cycles.
     - blocks
     - Calibration comparisons sample for one cycle, in slots of 3 cycles.
     - ``benches/converter.py`` (cal_cycles), cycle count in
       ``tests/rtl/tb_sar_ctrl.sv``
   * - R11
     - The claimed saving of the two-split array at 10 bits does not hold: a
       conventional split of 80 Cu has the same DNL sigma as 88 Cu.
     - minor
     - The model prints the smallest conventional split at equal DNL sigma,
       and a saving is quoted only for the 14-bit example.
     - ``tests/model/test_splits.py``
   * - R12
     - With the sampling switches open in calibration, X1 and X2 keep the
       charge of the last conversion through every calibration comparison.
     - blocks
     - Calibration switches tie TOP, X1 and X2 of both halves while the array
       samples during calibration.
     - ``benches/recal.py`` (row recal_code_change of
       ``signoff/colsplit.toml``: calibrates, converts +0.9 V, resets and
       calibrates again, and every trim code must repeat)

2. Findings of the second review
================================

A second reading of the plan, without simulation, raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every search decision is one comparison. With 0.25 mV rms of
       comparator noise (0.136 LSB) against M-L steps of 0.04 to 0.11 LSB,
       the search spreads over about two codes.
     - costs margin
     - The last two bits of each boundary search take the majority of three
       comparisons on the held pattern, within the 100 cycles. The model's
       emulation with the budgeted noise still leaves 22 % of power-ups more
       than one code from the optimum (30 % without the votes), while the
       residual boundary step stays under 0.25 LSB at the 99th percentile.
       The row stays open until the comparator noise is estimated from
       ``.noise``.
     - ``benches/model_bench.py`` (cal_code_error_p_gt1),
       ``tests/model/test_calibration.py``, vote vectors in
       ``tests/rtl/tb_sar_ctrl.sv``; listed in ``signoff/pending``
   * - S2
     - The converter codes only the DAC's reach (0.942 to 0.949 of VREF
       over the corners, model bench), while the full scale is 2 V
       peak-to-peak differential, so inputs between the reach and 1 V clip.
     - blocks
     - None yet. The proposed fix samples the input on part of the H
       segment's bottom plates to scale the signal to the reach, which
       changes the sampling scheme and needs its own review before it is
       built.
     - ``benches/model_bench.py`` (reach); listed in ``signoff/pending``

3. Review of a proposed calibration change
==========================================

The converter bench at tt showed that the falling half of every H-M
comparison pulls the floating plates of its off trim cells to about -0.3 V,
where the minimum lv switches conduct, which biases the H-M code by about two
codes (note "Off trim-cell plates leak in the H-M comparison"). A change was proposed that switches
one half at a time and only ever raises the lower chain, with the two runs
trading the switching half. It was reviewed before any of it was built, by
working cases through the array model with the node loads measured at tt and
through one-device ngspice runs. The change was rejected on findings C1 and
C2, and nothing of it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With one half switching the comparator sees e instead of 2e, so the
       offset counts twice in code terms. The M-L bank's upward reach
       (+0.78 LSB) then covers only 0.70 mV of offset, 3.5 sigma of the
       0.2 mV residual. At 4 sigma run 1 ends at code 31 and cal_error is
       asserted.
     - blocks
     - Change rejected: the comparison keeps both halves switching at full
       signal.
     - model emulation with the sensed signal the controller produces,
       ``benches/model_bench.py`` (bank reach)
   * - C2
     - Halving the signal doubles the noise in code terms. With 0.25 mV rms
       per decision, 63 % of power-ups end more than one code off and 7.7 %
       have an H-M step above 0.25 LSB after calibration (500 draws, 20
       power-ups each). Voting on all five bits needs 115 cycles and still
       fails.
     - blocks
     - Change rejected.
     - ``benches/model_bench.py`` (cal_code_error_p_gt1)
   * - C3
     - In ``rtl/sar_ctrl.sv`` the first pattern of each run is written in
       the end-of-search branch as well as in the pattern table, so a change
       to the table alone would leave the first trial of each run without
       any switching, and the controller test decides only from the switched
       pattern, so it would not see that.
     - blocks if missed
     - Any later change of the patterns takes them from one table for both
       paths, and the controller test decides from the difference of the
       sampled and switched weights.
     - not built with the rejected change; to be added with the next change
       of the calibration patterns
   * - C4
     - The model's search senses the error of both halves, so it would keep
       reporting the old figures under a one-half scheme.
     - costs margin
     - Any change of the sensed signal changes ``model/colsplit/calibration.py``
       with it.
     - to be added with the next change of the calibration patterns
   * - C5
     - In normal conversions X1 falls up to about 0.12 V below its sampled
       value, and at ff_hot an off plate at -0.11 V recovers to -0.02 V in
       600 ns, an estimated 0.2 LSB late in a conversion, which no
       calibration sees.
     - costs margin
     - Closed by the plate bias of section 4, which starts every off plate
       at 0.4 VREF.
     - ``benches/converter.py`` at ff_hot (the -0.9 V DC level)

4. Review of the trim-plate bias
================================

The fix that was built instead ties every off trim plate to a bias while the
array samples, so the falling half of a boundary comparison takes its off
plates down to about 0 V, not -0.3 V. As proposed, VB was 0.25 VDDA from an
rhigh divider with a 2 pF decoupling capacitor, a NOR in each trim switch
enabled the tie, and the controller's trim outputs became the bare codes. A
fresh review worked cases through it with one-device ngspice runs at the three
corners and at ff 85 C with 1.08 V, the array model, and the controller's
Icarus test on a copy of the changed RTL. Nothing blocked except F1, and the
change was built with each fix below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the trim outputs as bare codes, the controller test still
       expected 31 on both trim outputs in the first sample cycle after a
       trim load and failed.
     - blocks
     - The test expects the loaded codes, and a new check holds the trim
       outputs equal to the code registers in every cycle.
     - ``tests/rtl/tb_sar_ctrl.sv`` (trim_load_cycle0, trim_outputs_raw),
       ``tests/rtl/tb_converter_seq.sv`` (bus_cal_done)
   * - F2
     - VB at 0.25 VDDA is 0.27 V at 1.08 V, while the calibration swing
       scales with VREF, so off plates still fell to -0.04 to -0.06 V, and at
       ff 85 C with 1.08 V about a third of an H-M code was left.
     - costs margin
     - VB is 0.4 VREF, taken from VREF. At ff_hot an off plate falls from
       0.40 V to 0.048 V and holds it.
     - ``benches/converter.py`` at every corner; the crossing at ff with
       1.08 V is listed in ``signoff/pending`` with the other crossings
   * - F3
     - The 2 pF capacitor slowed VB's recovery inside the 62.5 ns calibration
       sample instead of helping, and it cost about 1330 um2 of MIM.
     - costs margin
     - No capacitor. The divider's 24 kOhm recharges every off plate of both
       banks within about 25 ns.
     - ``benches/converter.py`` (calibration at every corner)
   * - F4
     - The tie adds a second drain junction on each plate, so the one-cell
       H-M bit would leave about 7 % of its capacitance on X1 when off,
       against a twentieth.
     - minor
     - The tie and the ground switch share one BOT diffusion in
       ``spice/trim_switch.spice``, so each plate carries one junction.
     - ``benches/nodecap.py`` (off share of the H-M bank) inside
       ``benches/converter.py``

5. Review of the full-scale, first-trial and calibration-noise changes
======================================================================

The review of the first whole converter (findings V1 to V10 below) led to four
changes: the bottom plates of H2 and H1 follow the input while the array
samples (input scaling), the first trial of a conversion is decided on the held
sample with only L0 of half N moving, a capacitor switched onto the preamp
outputs while the calibration runs, and smaller repairs of the calibration ties
and the trim bias. A fresh review worked cases through the changed plan with
the specification alone, using fourteen one-block ngspice runs and the array
model. Its findings, and what was done with each, are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The calibration capacitor joined to PM and PP through an NMOS switch
       never connects: the preamp outputs sit at 0.81 V (ss_cold) to 0.92 V
       (ff_hot), where a 1 um NMOS with its gate at VDDA measures 25 GOhm at
       ss_cold and 8.7 MOhm at tt.
     - blocks
     - A PMOS switch on the output side, its gate driven by CAL_DONE (low
       while calibrating). Later replaced by a grounding switch on each
       plate, and then not built on the findings of section 7.
     - not built (section 7)
   * - D2
     - The noise target of about 0.1 mV per decision leaves out the kT/C
       noise that the calibration ties sample on the top plates,
       sqrt(2kT/C_T) with C_T = 2.70 pF, 49 to 60 uV, shared by the votes of
       a slot. With it, 2.6 % of power-ups end more than one code off at
       0.10 mV and 85 C.
     - blocks
     - The calibration emulation adds the tie noise once per comparison at
       each corner's temperature, and the comparator noise in calibration is
       sized for the 1 % row with it.
     - ``benches/model_bench.py`` (cal_code_error_p_gt1 and its row)
   * - D3
     - More votes in the spare cycles have no room: the controller takes 93
       of the 100 cycles once the reset synchronizer is in, and five votes
       on the last three bits need 125.
     - costs margin
     - No extra votes. The noise is lowered in the comparator.
     - ``tests/rtl/tb_sar_ctrl.sv`` (cal_cycle_count)
   * - D4
     - Moving the calibration divider's enable to its top grounds VCM and
       VCMX in every conversion. The off ties then carry the whole swing of
       TOP and X and leak up to 0.6 LSB at ff_hot once widened, and an X tie
       holds 1.45 V across it. A converter run of the drafted change at
       ff_hot missed the boundary rows by 0.63 LSB.
     - costs margin
     - The enable stays at the bottom of the divider, so the disabled taps
       rise to VREF, and the X tap moves to 0.4 VREF. The X ties keep their
       first size, which settles X1 in about 4 ns at ss_cold. Of the TOP
       ties only the PMOS is doubled, for ss_cold, because doubling both
       moved a DC level at ff_hot by one more code. TOP no
       longer falls below ground once the first trial is decided on the
       held sample, so holding VCMX low is not needed.
     - ``benches/converter.py`` at ff_hot (boundary rows, dc_code_error_lsb)
   * - D5
     - The input span sits close to 2.10 V once the transistors' own gain is
       counted, and a drawn top-plate load below the estimate pushes it over.
     - costs margin
     - Cs is chosen from the span that the transistors give with the
       extracted array at every corner.
     - own rows input_span_v and input_span_mismatch_v
   * - D6
     - With 0.911 of the input on the comparator and the LSB there unchanged,
       the SNDR budget restated at the input closes at 58.08 dB, and the
       conversion comparator's .noise estimate (0.31 mV at tt, 0.43 mV at
       ff_hot) would leave 57.2 to 58.0 dB.
     - costs margin
     - Open until the error and noise model gives the SNDR row; the
       conversion comparator needs more preamp gm.
     - ``benches/model_bench.py`` (sndr_db, listed in ``signoff/pending``)
   * - D7
     - The offset trim is found at 0.600 V common mode and used at 0.547 V,
       where its input-referred value is up to 2.3 % larger, which leaves
       0.12 LSB of a 10 mV raw offset in conversions.
     - minor
     - A converter offset only; no row is affected.
     - ``benches/converter.py`` DC levels in the mismatch samples
   * - D8
     - A capacitor that meets the noise target at ff_hot slows the preamp
       at ss_cold to 66 to 87 % settled at the strobe.
     - minor
     - The step starts from a tied, zero input, so only the gain falls; the
       noise estimate is divided by the settled fraction.
     - ``benches/cmpnoise.py``

The review also checked and found right: the span and margin arithmetic of the
input scaling, the end of sampling (the top switch is open 0.8 ns after SAMPLE
falls at ss_cold, well before the plates are taken back), the comparator at
0.547 V common mode, the node voltages of the new first trial over every input
and edge order (TOP between 0.074 V and 1.240 V), the DNL of the new first
trial (99th percentile 0.414 LSB after calibration against 0.524 LSB), the
controller's sequence, the trim-bias enable and the 0.4 VREF tap.

6. Review of the first whole converter
======================================

The first whole converter was reviewed on its netlists, its controller and the
waveforms of one clean-clone CI run. Each finding is listed below with the
repair as built and what covers it. Section 5 is the review of the repairs
themselves. A row named here is one of ``signoff/colsplit.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - V1
     - The DAC reaches 0.946 of VREF while the whole input was sampled on
       TOP, so inputs beyond about +-0.95 V clipped (span of 1.91 V for 1024
       codes from the sine bench).
     - blocks
     - The bottom plates of H2 and H1 (Cs = 6 Cu) follow their half's input
       through two switches on the boosted gate while the array samples, and
       their drivers are released until 6 ns after SAMPLE falls
       (``spice/boot_switch.spice``, ``spice/sw_driver_rel.spice``,
       ``spice/cs_release.spice``). TOP keeps 0.91 of the input. The model
       prints the share, the span and the margin in Cu.
     - rows input_span_v and input_span_mismatch_v (DC levels from -0.99 V to
       +0.99 V against the pin voltages); ``benches/model_bench.py``
       (input_scale, span_v, scaling_margin_cu)
   * - V2
     - With 0.25 mV rms of comparator noise, a fifth of power-ups end more
       than one trim code from the optimum.
     - blocks
     - Open. The votes of attempt 1 are built, and 300 fF on the latch
       nodes lowered the estimate at tt from 354 uV to 228 uV and the share
       of power-ups more than one code off from 0.46 to 0.24 (model bench at
       tt of 2026-12-24, schematic comparator with six trim bits; 0.15 at
       ss_cold, 0.39 at ff_hot). The calibration mode of section 7 was
       reviewed and not built. The row stays in ``signoff/pending`` with its
       three attempts.
     - ``benches/model_bench.py`` (cal_code_error_p_gt1, row cal_noise_share)
   * - V3
     - In the first trial the falling MSB of half P led the rising plates,
       so at -0.9 V TOP_P dipped to -0.34 V and the off switches lost up to
       1.4 mV of the held sample (6.4 LSB with 0.25 ns of skew).
     - blocks
     - The first trial is decided on the held sample: half P stays on the
       sampling pattern and half N raises only L0, the one-unit shift of
       trial 512 (``rtl/sar_ctrl.sv``). The first large move comes in trial
       2, once the sign is known, where the high half's MSB falls and the low
       half only rises. The model takes trial 512's level from W_N(L0).
     - rows top_min_v, top_over_vdda_v and their mismatch rows;
       ``benches/dac_skew.sp`` (row skew_charge_lost_lsb);
       ``tests/rtl/tb_sar_ctrl.sv`` (first_trial_held);
       ``tests/model/test_dac.py``
   * - V4
     - The DC-level and sine rows feed the model the held top plates, so
       gain, pedestal and clipping are outside the comparison.
     - costs margin
     - Open: comes with the error and noise model (``signoff/pending``).
     - not built yet
   * - V5
     - No reset synchronizer: a release near the rising edge could start
       the calibration from a corrupt slot.
     - blocks
     - Two-flip-flop synchronizer with asynchronous assertion; the cycle
       count (96 since the sixth offset-trim bit, section 7) runs from the
       release.
     - ``tests/rtl/tb_sar_ctrl.sv`` (reset_release_low, _high,
       _before_rise, reset_mid_conversion_*, reset_mid_calibration,
       cal_cycle_count); row cal_cycles
   * - V6
     - The comparator clock was gated combinationally.
     - costs margin
     - Latch-based gate, open while clk is high.
     - ``tests/rtl/tb_sar_ctrl.sv`` (cmp_clk_gated); the flow rows when the
       flow is built
   * - V7
     - The trim-plate bias divider drew 10 uA from VREF at all times.
     - minor
     - A PMOS at the top of the divider enables it only while the off plates
       are tied (``spice/trim_bias.spice``).
     - row supply_current_ua
   * - V8
     - In a mismatch sample the printed optimum codes were the nominal
       array's.
     - minor
     - In a mismatch sample the converter bench prints no optimum and no
       model comparison, and says so in its detail file.
     - ``benches/converter.py`` (converter_detail.txt of a sample)
   * - V9
     - The falling half of a boundary comparison took X1 and X2 below
       ground, where the X ties leaked towards their floating tap.
     - costs margin
     - The X tap rises to 0.4 VREF with the 1 um ties kept. Holding the tap
       low while CAL is low was reviewed and rejected (section 5, D4).
     - ``benches/converter.py`` at ff_hot (trim codes, model agreement,
       x_node_min_v)
   * - V10
     - The TOP tie measured 8.3 kOhm at ss_cold, the comparator's input
       capacitance was read in one phase only, and the X-node figures were
       taken at +-0.9 V.
     - minor
     - The PMOS of each TOP tie is doubled to 16 um, since the first size
       left the H-M code two off the optimum at ss_cold. Doubling the NMOS
       as well, or a 24 um PMOS, leaked enough at ff_hot to move a DC level
       by one more code (note "Grounded calibration taps leak in every
       conversion"). The DC levels run to +-0.99 V, so x_node_max_v and
       x_switch_max_v cover them. The comparator bench reads its input
       capacitance in both phases (cin_ff, cin_reset_ff).
     - ``benches/converter.py`` at ss_cold; ``benches/comparator.sp``

7. Review of the comparator's calibration mode and sixth trim bit
=================================================================

Three comparator changes were proposed for findings V2 and the offset reach
(Comparator, sections 4 and 5): 300 fF of cap_cmim on each latch node
XN and XP at all times, a calibration mode in which a new input CALM grounds
600 fF on each preamp output through its own 10 um switch, and a sixth
offset-trim bit of the same step. A fresh review worked cases through them
from the specification and the changed plan alone, with one-block ngspice
runs of the comparator at the three corners, the calibration emulation of the
array model, and the controller's RTL. Where the emulation needed node loads
that no run had yet measured, it used estimates, and the figures below say
so. Its findings, and what was done with each, are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CALM has no source. The controller's CAL is a pulse of one cycle in
       each calibration slot, not a level over the calibration, so CALM
       would need a register of its own (high while the controller is not
       converting).
     - blocks
     - The calibration mode is not built (C2), so the comparator has no
       CALM input.
     - nothing to cover; ``spice/comparator.spice`` has no CALM port
   * - C2
     - The noise budget misses the 1 % row even at the proposal's own
       figures. The ties' kT/C on the top plates is sampled once a slot and
       shared by the votes of that slot. In the emulation, with estimated
       node loads, the ties alone (63 uV) leave 0.27 % of power-ups more
       than one code off, with 50 uV of comparator noise added 0.75 %, and
       with the proposal's 92 uV at ff_hot 2.45 %.
     - blocks
     - Not built. Meeting the row needs about 50 uV of comparator noise at
       ff_hot in calibration, or a fresh tie for every vote, which costs
       about 32 more cycles than the 100 allowed. The row cal_noise_share
       stays in ``signoff/pending`` with this as its third attempt.
     - ``benches/model_bench.py`` (cal_code_error_p_gt1, listed in
       ``signoff/pending``)
   * - C3
     - With a 6-bit offset search the calibration takes one more
       comparison of three cycles: cal_done rises on the 96th rising edge
       after the first one that follows the release of reset, and the
       bench that counts edges from that first one sees 97.
     - minor
     - CAL_CYCLES is 96, counted from edge 0, the first rising edge after
       the release (``rtl/sar_ctrl.sv``), within the 100 allowed.
     - ``tests/rtl/tb_sar_ctrl.sv`` (cal_cycle_count, cal_sequence); row
       cal_cycles
   * - C4
     - With CALM's 600 fF on PM and PP the preamp is only about 63 %
       settled at the strobe at ss_cold, and a step left from the slot
       before gives wrong decisions. Switching the bottom plates on the
       falling edge of slot B would give the preamp more time.
     - blocks
     - The calibration mode is not built (C2).
     - nothing to cover
   * - C5
     - The 32-unit sinks of the sixth bit have about 0.8 pF of gate, which
       they charge from TREF when they turn on. The review estimated a dip
       of TREF from 291 mV to 208 mV at ss_cold and an error of 0.61 trim
       steps at the strobe 156 ns after the code change.
     - costs margin
     - Measured in place of the estimate: in a transient of the comparator
       with its bias at ss_cold, the worst of the 62 code changes the offset
       search can make (32 to 16) dips TREF to 208 mV and is 0.021 steps off
       at the strobe, and every change is within 0.1 step. TREF carries no
       decoupling capacitor.
     - one run outside CI, Comparator section 4.1; the converter
       bench's trim codes at every corner
   * - C6
     - In conversions CALM's capacitors float behind their open switches and
       pump charge into PM and PP at each strobe.
     - costs margin
     - The calibration mode is not built (C2).
     - nothing to cover
   * - C7
     - Checked and found right: with 300 fF on XN and XP the comparator
       decides on 1 mV in 2.95 ns, 4.3 ns at worst at ss_cold, within the
       10 ns budget, and draws 6.4 to 7.2 uA more at 1 MS/s.
     - none
     - The latch capacitors are built (``spice/comparator.spice``). With
       the sixth trim bit as well, the comparator bench of 2026-12-24 reads
       1.85 ns at tt and 3.22 ns at ss_cold, and the converter bench 41.3 uA
       at tt (schematic blocks, extracted array).
     - ``benches/comparator.sp`` (t_dec_ns); rows supply_current_ua and
       the converter rows at every corner
   * - C8
     - The offset code shared the boundary searches' 5-bit datapath, so a
       sixth bit would wrap, and the saturation flags at 0 and 31 would be
       wrong for it.
     - blocks
     - The offset code and its run are 6 bits wide, start at 32, and flag
       cal_error at 0 and 63; the boundary searches keep 5 bits and flag
       at 0 and 31 (``rtl/sar_ctrl.sv``).
     - ``tests/rtl/tb_sar_ctrl.sv`` (os_saturate_high, os_saturate_low,
       os_mid_31, os_mid_32, cal_error_stuck_low)

Of the three changes, the latch capacitors and the sixth trim bit are built,
and the calibration mode is not. The comparator's figures with both built are
in the document Comparator, sections 2 and 3.
