#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sine.py   short sine near Nyquist against the model
# ------------------------------------------------------------------------------
"""Calibration, then 16 conversions of a -1 dBFS sine at 7/16 of the sample rate."""
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import harness  # noqa: E402
import seqlog  # noqa: E402
import modelcheck  # noqa: E402
import sampling  # noqa: E402

CONVERSIONS = 16
AMPLITUDE = 10 ** (-1 / 20)          # differential peak, -1 dBFS of the 2 V peak-to-peak full scale
FREQUENCY = 7 / 16 * 1e6             # coherent with 16 samples, near Nyquist
TIMEOUT_S = 40 * 60


def main():
    run = harness.Run()
    model = modelcheck.measured(run.work / "nodecap", run.header, run.netlist, run.vdd, harness.env_cap())
    sampling_job = sampling.start_at_optimum(run.work / "sampling", run.header, run.netlist, run.vdd,
                                             model.analysis)

    # the sampling network runs beside the main transient and dies with it
    with sampling.beside(sampling_job):
        figures = convert(run, sampling_job, model)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def convert(run, sampling_job, model):
    work, header, netlist, vdd, started = run.work, run.header, run.netlist, run.vdd, run.started
    vvp = harness.compile_controller(work)
    plan = seqlog.dry_run(work, "sine", 40000)
    numbers = plan.normal[:CONVERSIONS]
    if len(numbers) < CONVERSIONS:
        raise RuntimeError("the controller's plan has too few conversions")
    # the sine starts a quarter period before the first conversion samples
    delay_ns = plan.start_ns(numbers[0]) - 0.25e9 / FREQUENCY
    stop_ns = plan.douts[numbers[-1]][1] + harness.PERIOD_NS

    deck = harness.deck_text(header, netlist, vvp, "sine", vdd, stop_ns, [(0.0, 0.0)],
                             sine=(AMPLITUDE, FREQUENCY, delay_ns), extra_save=["v(SAMPLE)"])
    elapsed = harness.run_ngspice(work, deck, TIMEOUT_S)
    log = seqlog.read(work / "converter_seq.log")
    seqlog.check_against(log, plan)

    waves = harness.read_waves(work / "waves.txt", harness.SAVED + ["v(SAMPLE)"])
    waves["diff"] = waves["v(xcore.top_p)"] - waves["v(xcore.top_n)"]
    sampled = [harness.value_at(waves, "diff", (log.start_ns(number) + harness.HELD_NS) * 1e-9)
               for number in numbers]
    codes = [log.douts[number][0] for number in numbers]

    # the model from the pins, through the sampling network at this corner
    network, _, _ = sampling.finish(sampling_job)
    opening = sampling.openings(waves, [log.start_ns(number) for number in numbers], vdd)
    pins, slopes = sampling.pins_at(waves, opening)
    from_pins = model.predict(log.trim_hm, log.trim_ml, network.held(pins, slopes))
    held = model.predict(log.trim_hm, log.trim_ml, sampled)

    with open(work / "sine_detail.txt", "w") as detail:
        detail.write(f"trims os {log.trim_os} hm {log.trim_hm} ml {log.trim_ml} error {log.cal_error}\n")
        for pin, slope, volts, code, expected, held_expected in zip(pins, slopes, sampled, codes,
                                                                    from_pins.codes, held.codes):
            detail.write(f"pins {pin:+.6f} slope {slope * 1e-6:+.4f} V/us sampled {volts:+.6f} code {code} "
                         f"pins model {expected} held model {held_expected}\n")

    # the model fed the pins is judged; the held top plates stay as a diagnostic
    return {"code_error_lsb": max(abs(a - b) for a, b in zip(codes, from_pins.codes)),
            "code_error_held_lsb": max(abs(a - b) for a, b in zip(codes, held.codes)),
            "code_min": min(codes), "code_max": max(codes), "cal_cycles": log.cal_cycles,
            "analysis_s": elapsed, "bench_s": time.time() - started}


if __name__ == "__main__":
    main()
