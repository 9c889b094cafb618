#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# converter.py   whole-converter transient bench
# ------------------------------------------------------------------------------
"""One transient of the whole converter at a corner, then the model at that corner.

Reset with +0.5 V at the input, start-up calibration, the DAC held at the
boundary codes with the calibrated and the mid-code trims, then eight DC levels
converted with the calibrated trims. Prints the converter figures.
"""
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import harness  # noqa: E402
import seqlog  # noqa: E402
import modelcheck  # noqa: E402
import sampling  # noqa: E402

DC_LEVELS = [-0.99, -0.6, -0.3, -0.05, 0.05, 0.3, 0.6, 0.99]
RESET_LEVEL = 0.5
# Boundaries near mid-scale, where both top plates sit near the common mode. At
# codes 3/4 and 15/16 one top plate holds 0.07 V for over a microsecond, and at
# ff_hot its off switches leak it 0.15 LSB between two reads.
HOLD_CODES = [0, 515, 516, 527, 528, 1023]
STEP_ML = (515, 516)
STEP_HM = (527, 528)
TIMEOUT_S = 25 * 60


def boundary_steps(hold_volts):
    """Step errors at the M-L (515 to 516) and H-M (527 to 528) codes, in endpoint LSB."""
    lsb = (hold_volts[0] - hold_volts[1023]) / 1023
    if lsb <= 0:
        raise RuntimeError(f"held DAC does not fall with code: V(0) {hold_volts[0]}, V(1023) {hold_volts[1023]}")
    step_ml = (hold_volts[STEP_ML[0]] - hold_volts[STEP_ML[1]]) / lsb - 1
    step_hm = (hold_volts[STEP_HM[0]] - hold_volts[STEP_HM[1]]) / lsb - 1
    return step_hm, step_ml


def input_span(pins, codes):
    """Differential input span of 1024 codes, V, from a straight-line fit of code against pin voltage."""
    pins = np.asarray(pins, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if pins.shape != codes.shape or pins.size < 3:
        raise RuntimeError(f"span fit needs matching levels and codes, got {pins.size} and {codes.size}")
    if np.ptp(pins) <= 0:
        raise RuntimeError("span fit needs distinct input levels")
    slope = np.polyfit(pins, codes, 1)[0]
    if slope <= 0:
        raise RuntimeError(f"codes do not rise with the input (slope {slope:.4g} codes/V)")
    return 1024 / slope


def top_extremes(waves, start_s, vdd):
    """Lowest TOP voltage and the highest one above VDDA, both halves, from start_s on."""
    after = waves["time"] >= start_s
    if after.sum() < 2:
        raise RuntimeError(f"no waveform after {start_s} s")
    tops = [waves[f"v(xcore.top_{half})"][after] for half in ("p", "n")]
    return float(min(top.min() for top in tops)), float(max(top.max() for top in tops) - vdd)


def main():
    run = harness.Run()

    # The model holds the nominal capacitances. A mismatch sample draws its own,
    # so there the model's optimum, steps and codes would not be that sample's:
    # its node loads are not measured and no model comparison is made or printed.
    model, sampling_job = None, None
    if not os.environ.get("SIGNOFF_SEED", ""):
        model = modelcheck.measured(run.work / "nodecap", run.header, run.netlist, run.vdd, harness.env_cap())
        sampling_job = sampling.start_at_optimum(run.work / "sampling", run.header, run.netlist, run.vdd,
                                                 model.analysis)

    # the sampling network runs beside the main transient and dies with it
    with sampling.beside(sampling_job):
        figures = convert(run, sampling_job, model)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def convert(run, sampling_job, model):
    """The transient and its figures; the model comparison only where a model is given."""
    work, header, netlist, vdd, started = run.work, run.header, run.netlist, run.vdd, run.started
    mismatch_sample = model is None

    # controller build and its timeline
    vvp = harness.compile_controller(work)
    plan = seqlog.dry_run(work, "converter", 40000)
    numbers = plan.after_holds[:len(DC_LEVELS)]
    if len(numbers) < len(DC_LEVELS) or len(plan.hold_blocks) != 2:
        raise RuntimeError("the controller's plan has too few conversions or holds")
    # the held DAC reads codes 0 and 1023 too, so its sample must be at 0 V
    first_hold = min(plan.holds)
    points = [(0.0, RESET_LEVEL), (plan.start_ns(first_hold) - 11 * harness.PERIOD_NS, 0.0)]
    for number, level in zip(numbers, DC_LEVELS):
        # each level arrives while the conversion before it is converting
        points.append((plan.start_ns(number) - 11 * harness.PERIOD_NS, level))
    stop_ns = plan.douts[numbers[-1]][1] + harness.PERIOD_NS

    deck = harness.deck_text(header, netlist, vvp, "converter", vdd, stop_ns, points, extra_save=["v(SAMPLE)"])
    elapsed = harness.run_ngspice(work, deck, TIMEOUT_S)
    log = seqlog.read(work / "converter_seq.log")
    seqlog.check_against(log, plan)

    waves = harness.read_waves(work / "waves.txt", harness.SAVED + ["v(SAMPLE)"])
    diff = waves["v(xcore.top_p)"] - waves["v(xcore.top_n)"]
    waves["diff"] = diff

    # held DAC
    figures = {}
    steps = {}
    for label, block in zip(("trimmed", "untrimmed"), log.hold_blocks):
        volts = {code: harness.value_at(waves, "diff", (time_ns + 2.8 * harness.PERIOD_NS) * 1e-9)
                 for code, time_ns in block}
        steps[label] = boundary_steps(volts)
    figures["boundary_hm_lsb"] = abs(steps["trimmed"][0])
    figures["boundary_ml_lsb"] = abs(steps["trimmed"][1])
    figures["boundary_hm_untrimmed_lsb"] = abs(steps["untrimmed"][0])
    figures["boundary_ml_untrimmed_lsb"] = abs(steps["untrimmed"][1])
    figures["boundary_max_lsb"] = max(figures["boundary_hm_lsb"], figures["boundary_ml_lsb"])
    figures["cal_cycles"] = log.cal_cycles

    # DC levels, held differential input once the sampling switch is open
    sampled = [harness.value_at(waves, "diff", (log.start_ns(number) + harness.HELD_NS) * 1e-9)
               for number in numbers]
    codes = [log.douts[number][0] for number in numbers]

    # pin voltages just before the sampling switch opens
    opens = [(log.start_ns(number) + harness.OPEN_NS) * 1e-9 for number in numbers]
    pins = [harness.value_at(waves, "v(VINP)", when) - harness.value_at(waves, "v(VINN)", when)
            for when in opens]
    figures["span_v"] = input_span(pins, codes)

    held = None
    if not mismatch_sample:
        # the model from the pins, through the sampling network at this corner
        network, _, _ = sampling.finish(sampling_job)
        opening = sampling.openings(waves, [log.start_ns(number) for number in numbers], vdd)
        pin_levels, pin_slopes = sampling.pins_at(waves, opening)
        from_pins = model.predict(log.trim_hm, log.trim_ml, network.held(pin_levels, pin_slopes))
        held = model.predict(log.trim_hm, log.trim_ml, sampled)
        figures["trim_hm_code_error"] = abs(log.trim_hm - held.optimum_hm)
        figures["trim_ml_code_error"] = abs(log.trim_ml - held.optimum_ml)
        figures["model_agreement_lsb"] = max(
            abs(held.step_hm_trimmed - steps["trimmed"][0]),
            abs(held.step_ml_trimmed - steps["trimmed"][1]),
            abs(held.step_hm_mid - steps["untrimmed"][0]),
            abs(held.step_ml_mid - steps["untrimmed"][1]))
        # the model fed the pins is judged; the held top plates stay as a diagnostic
        figures["dc_code_error_lsb"] = max(abs(a - b) for a, b in zip(codes, from_pins.codes))
        figures["dc_held_code_error_lsb"] = max(abs(a - b) for a, b in zip(codes, held.codes))

    window = (log.start_ns(numbers[0]) * 1e-9, (log.start_ns(numbers[-1]) + 16 * harness.PERIOD_NS) * 1e-9)
    current = -(harness.average(waves, "i(VDDA)", *window) + harness.average(waves, "i(VREFSRC)", *window))
    figures["supply_current_ua"] = current * 1e6

    after_cal = waves["time"] >= log.cal_done_ns * 1e-9
    across = []
    for half in ("p", "n"):
        for node in ("x1", "x2"):
            across.append(np.max(np.abs(waves[f"v(xcore.{node}_{half})"][after_cal]
                                        - waves[f"v(xcore.top_{half})"][after_cal])))
    figures["x_switch_max_v"] = float(max(across))
    figures["x_node_max_v"] = float(max(np.max(waves[f"v(xcore.{node}_{half})"][after_cal])
                                        for half in ("p", "n") for node in ("x1", "x2")))
    figures["x_node_min_v"] = float(min(np.min(waves[f"v(xcore.{node}_{half})"][after_cal])
                                        for half in ("p", "n") for node in ("x1", "x2")))
    figures["top_min_v"], figures["top_over_vdda_v"] = top_extremes(waves, log.cal_done_ns * 1e-9, vdd)
    figures["analysis_s"] = elapsed
    figures["bench_s"] = time.time() - started

    with open(work / "converter_detail.txt", "w") as detail:
        detail.write(f"trims os {log.trim_os} hm {log.trim_hm} ml {log.trim_ml} error {log.cal_error}\n")
        if held is None:
            detail.write("optimum none: mismatch sample, the model holds the nominal capacitances, "
                         "so no model comparison is printed\n")
        else:
            detail.write(f"optimum hm {held.optimum_hm} ml {held.optimum_ml}\n")
        detail.write(f"steps trimmed {steps['trimmed']} untrimmed {steps['untrimmed']}\n")
        if held is not None:
            detail.write(f"model trimmed {held.step_hm_trimmed} {held.step_ml_trimmed} "
                         f"mid {held.step_hm_mid} {held.step_ml_mid}\n")
        for index, (level, pin, volts, code) in enumerate(zip(DC_LEVELS, pins, sampled, codes)):
            line = f"level {level:+.3f} pins {pin:+.6f} sampled {volts:+.6f} code {code}"
            if held is not None:
                line += f" pins model {from_pins.codes[index]} held model {held.codes[index]}"
            detail.write(line + "\n")
            print(f"# {line}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    main()
