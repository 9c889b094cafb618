# ------------------------------------------------------------------------------
# sampling.py   sampling-network bench of the analog core
# ------------------------------------------------------------------------------
"""Held top-plate difference against the pin voltage, static and at speed.

The core samples with its DAC on the sampling pattern and the comparator idle,
so only the bootstrapped switches, the scaling plates and their release move.
DC levels give the static transfer (gain, pedestal and its signal dependence);
a sine at the model's input frequency then gives the tracking delay, read as
the part of each held sample that the static transfer leaves, against the
pins' slope at the opening instant.
"""
import contextlib
import json
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
from colsplit import errors  # noqa: E402
from colsplit.sampling import SamplingError, SamplingNetwork, fit_tracking  # noqa: E402
from harness import CORE, VCM, check_log, core_ports, inverter, read_waves  # noqa: E402

DC_LEVELS = (-0.99,) + tuple(0.125 * step for step in range(-7, 8)) + (0.99,)
SINE_SAMPLES = 12
CONVERSION_LEVELS = (0.3, -0.6)
CYCLE_NS = 62.5              # controller clock, 16 MHz
TRACK_CYCLES = 4
CONVERSION_CYCLES = 16
START_NS = 100.0
PERIOD_NS = 400.0            # one sample and a short hold
TRACK_NS = TRACK_CYCLES * CYCLE_NS
HELD_AFTER_NS = 30.0         # after SAMPLE falls, scaling plates back on their drivers
SLOPE_NS = 1.0               # half-width of the slope estimate at the opening
EDGE_NS = 0.1
OFFSET_MID_CODE = 32
TIMEOUT_S = 20 * 60
SAVED = ["v(xcore.top_p)", "v(xcore.top_n)", "v(VINP)", "v(VINN)", "v(SAMPLE)", "i(VDDA)", "i(VREFSRC)"]

# blocks of sar_core by cell, for the current of each
BLOCKS = {"boot_switch": "sampling", "cs_release": "sampling", "cal_vcm": "ties", "trim_bias": "trim",
          "trim_switch": "trim", "comparator": "comparator", "bias": "bias", "sw_driver": "drivers",
          "sw_driver_rel": "drivers"}
SUPPLIES = ("VDDA", "VREF")

# bottom-plate patterns, bit 10 (H5) first down to bit 0 (CAL)
PAT_SAMPLE = 0b100_0000_0000
PAT_FIRST  = 0b100_0000_0010


# ==============================================================================
# Timeline
# ==============================================================================
# Two conversions at the controller's timing come first, so that the current
# is taken at 1 MS/s with the DAC and comparator moving. The DAC then rests on
# the sampling pattern for the DC levels and the sine.

def conversion_events(start_ns, code):
    """Control levels at each clock edge of one conversion that ends on code.

    SAMPLE falls at edge 4, the first trial goes out at edge 5 and each
    comparison clocks in the low half of cycles 5 to 14, as in the controller.
    """
    events = [(start_ns, {"SAMPLE": 1, "CMP_CLK": 0, "DP": PAT_SAMPLE, "DN": PAT_SAMPLE}),
              (start_ns + TRACK_NS, {"SAMPLE": 0}),
              (start_ns + TRACK_NS + CYCLE_NS, {"DP": PAT_SAMPLE, "DN": PAT_FIRST})]
    sar = 0
    for bit in range(9, -1, -1):
        edge = start_ns + (TRACK_CYCLES + 10 - bit) * CYCLE_NS
        events.append((edge + CYCLE_NS / 2, {"CMP_CLK": 1}))
        events.append((edge + CYCLE_NS, {"CMP_CLK": 0}))
        sar |= code & (1 << bit)
        if bit:
            trial = sar | (1 << (bit - 1))
            events[-1][1].update({"DP": (~trial & 0x3FF) << 1, "DN": trial << 1})
    events[-1][1].update({"DP": PAT_SAMPLE, "DN": PAT_SAMPLE})
    return events


def sample_events(starts):
    events = []
    for start in starts:
        events.append((start, {"SAMPLE": 1}))
        events.append((start + TRACK_NS, {"SAMPLE": 0}))
    return events


def control_pwl(events, name, vdd, width=None):
    """PWL of one control, inverted, for a source that drives it through one inverter."""
    points = []
    level = None
    for time_ns, changes in sorted(events, key=lambda item: item[0]):
        if name.rstrip("0123456789") in changes or name in changes:
            key = name if name in changes else name.rstrip("0123456789")
            value = changes[key]
            if width is not None:
                value = (value >> int(name[len(key):])) & 1
            volts = 0.0 if value else vdd
            if level is None:
                points.append((0.0, volts))
            elif volts != level:
                points += [(time_ns, level), (time_ns + EDGE_NS, volts)]
            level = volts
    return " ".join(f"{t:.3f}n {v}" for t, v in points)


def timeline(codes):
    conversions = [START_NS + index * CONVERSION_CYCLES * CYCLE_NS for index in range(len(codes))]
    first_sample = conversions[-1] + CONVERSION_CYCLES * CYCLE_NS + 100.0
    count = len(DC_LEVELS) + SINE_SAMPLES
    starts = [first_sample + index * PERIOD_NS for index in range(count + 1)]
    events = [(0.0, {"SAMPLE": 0, "CMP_CLK": 0, "DP": PAT_SAMPLE, "DN": PAT_SAMPLE})]
    for start, code in zip(conversions, codes):
        events += conversion_events(start, code)
    events += sample_events(starts[:count])
    return conversions, starts, events


def input_pwl(conversions, starts):
    """Conversion levels, then each DC level in the hold before its sample, then 0 V under the sine."""
    points = [(0.0, CONVERSION_LEVELS[0])]
    arrivals = [start - CYCLE_NS for start in conversions[1:]] + [start - 100.0 for start in starts[:len(DC_LEVELS) + 1]]
    targets = list(CONVERSION_LEVELS[1:]) + list(DC_LEVELS) + [0.0]
    for arrival, level in zip(arrivals, targets):
        points += [(arrival, points[-1][1]), (arrival + 2.0, level)]
    text_p = " ".join(f"{t:.3f}n {level / 2:.6f}" for t, level in points)
    text_n = " ".join(f"{t:.3f}n {-level / 2:.6f}" for t, level in points)
    return text_p, text_n


# ==============================================================================
# Deck
# ==============================================================================

def split_supplies(text):
    """sar_core with each block's VDDA and VREF through its own 0 V source, and the probes' names.

    The bench includes this copy of the core so that every block's current can
    be read.
    """
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)

    lines, probes = [], {}
    inside = False
    for line in logical:
        words = line.split()
        if words[:2] == [".subckt", "sar_core"]:
            inside = True
        elif words[:1] == [".ends"] and inside:
            for (supply, block), source in sorted(probes.items()):
                lines.append(f"{source} {supply} {supply}_{block} 0")
            inside = False
        elif inside and len(words) > 1 and words[0].upper().startswith("X"):
            nodes = [word for word in words[1:] if "=" not in word]
            cell = nodes[-1]
            used = [supply for supply in SUPPLIES if supply in nodes[:-1]]
            if used and cell not in BLOCKS:
                raise SamplingError(f"sar_core instance {words[0]} of {cell} takes {', '.join(used)} "
                                    f"and belongs to no block")
            for supply in used:
                block = BLOCKS[cell]
                probes[(supply, block)] = f"VI{supply}_{block}"
                words = [f"{word}_{block}" if word == supply else word for word in words]
            line = " ".join(words)
        lines.append(line)
    if not probes:
        raise SamplingError("no block of sar_core takes VDDA or VREF")
    return "\n".join(lines) + "\n", {key: f"i(v.xcore.{source.lower()})" for key, source in probes.items()}


def deck_text(header, netlist, vdd, trims, amplitude, frequency, codes, core=CORE, probes=()):
    """Core with every control from a source through one real inverter."""
    conversions, starts, events = timeline(codes)
    count = len(DC_LEVELS) + SINE_SAMPLES
    stop_ns = starts[count - 1] + TRACK_NS + 2 * HELD_AFTER_NS
    sine_start = starts[len(DC_LEVELS)] - 100.0
    pwl_p, pwl_n = input_pwl(conversions, starts)
    hm, ml, offset = trims

    lines = ["* colsplit-sar sampling network",
             f".include {header}", f".include {netlist}", f".include {core}", "",
             "* supplies",
             f"VDDA VDDA 0 {vdd}", f"VDDD VDDD 0 {vdd}", "VSSA VSSA 0 0",
             "VREFSRC VREFSRC 0 1.0", "RREF VREFSRC VREF 10", "CREF VREF 0 1n", "",
             "* inputs through 50 Ohm: conversion levels, DC levels, then the sine",
             f"VDCP SRCP DCP PWL({pwl_p})", f"VDCN SRCN DCN PWL({pwl_n})",
             f"VSIP DCP 0 SIN({VCM} {amplitude / 2} {frequency} {sine_start}n)",
             f"VSIN DCN 0 SIN({VCM} {-amplitude / 2} {frequency} {sine_start}n)",
             "RINP SRCP VINP 50", "RINN SRCN VINN 50", ""]

    lines.append("* controls, 100 ps edges, each through one inverter")
    moving = ["SAMPLE", "CMP_CLK"] + [f"DP{bit}" for bit in range(11)] + [f"DN{bit}" for bit in range(11)]
    for name in moving:
        width = None if name in ("SAMPLE", "CMP_CLK") else 11
        lines.append(f"V{name}SRC {name}SRC 0 PWL({control_pwl(events, name, vdd, width)})")
        lines += inverter(f"DRV{name}", f"{name}SRC", name)

    static = {"CAL": 0}
    for bank, code, width in (("TRIM_HM", hm, 5), ("TRIM_ML", ml, 5), ("TRIM_OS", offset, 6)):
        for bit in range(width):
            static[f"{bank}{bit}"] = vdd if (code >> bit) & 1 else 0
    lines.append("* static controls")
    for name, value in static.items():
        lines.append(f"V{name} {name} 0 {value}")
    lines += ["* comparator outputs into the controller's input inverter",
              *inverter("LOADCMP", "CMPP", "CMPLOAD"), "",
              "XCORE " + " ".join(core_ports()) + " sar_core", "",
              ".option method=gear reltol=1e-4",
              ".save " + " ".join(SAVED + list(probes)),
              f".tran 0.5n {stop_ns:.1f}n 0 uic",
              ".control", "set num_threads=1", "run",
              "wrdata sampling_waves.txt " + " ".join(SAVED + list(probes)),
              ".endc", ".end"]
    window = (conversions[0], conversions[-1] + CONVERSION_CYCLES * CYCLE_NS)
    return "\n".join(lines) + "\n", starts[:count], window


# ==============================================================================
# Run and read
# ==============================================================================

def expected_codes(scale, lsb):
    """Codes that the conversion levels should give, from the input scale and the LSB at the comparator."""
    return [int(np.clip(np.floor(512 + level * scale / lsb), 0, 1023)) for level in CONVERSION_LEVELS]


def start_at_optimum(folder, header, netlist, vdd, analysis):
    """The bench at the model's optimum trims, with the error model's sine."""
    amplitude = errors.FULL_SCALE * 10 ** (errors.LEVEL_DBFS / 20)
    frequency = errors.CYCLES / errors.RECORD * errors.SAMPLE_RATE
    return start(folder, header, netlist, vdd, (analysis.opt_hm, analysis.opt_ml, OFFSET_MID_CODE),
                 amplitude, frequency, expected_codes(analysis.scale, analysis.lsb))


def start(folder, header, netlist, vdd, trims, amplitude, frequency, codes):
    """Write the deck and start ngspice; finish() waits for it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    core, probes = split_supplies(CORE.read_text())
    (folder / "sar_core_probed.spice").write_text(core)
    deck, starts, window = deck_text(header, netlist, vdd, trims, amplitude, frequency, codes,
                                     folder / "sar_core_probed.spice", probes.values())
    (folder / "sampling.sp").write_text(deck)
    log = open(folder / "ngspice.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "sampling.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return {"folder": folder, "process": process, "log": log, "starts": starts, "window": window, "vdd": vdd,
            "started": time.time(), "codes": list(codes), "probes": probes}


def stop(job):
    """Kill a sampling run whose bench failed elsewhere."""
    if job["process"].poll() is None:
        job["process"].kill()
        job["process"].wait()
    job["log"].close()


@contextlib.contextmanager
def beside(job):
    """The bench's own work, with the sampling run stopped if that work fails; no run where job is None."""
    try:
        yield
    except BaseException:
        if job is not None:
            stop(job)
        raise


def finish(job, timeout_s=TIMEOUT_S):
    """Sampling network, the VDDA and reference currents over the two conversions, and each block's (A)."""
    folder, process = job["folder"], job["process"]
    try:
        process.wait(timeout=max(1.0, timeout_s - (time.time() - job["started"])))
    except subprocess.TimeoutExpired:
        process.kill()
        raise SamplingError(f"sampling bench ran past {timeout_s} s")
    finally:
        job["log"].close()
    check_log(process.returncode, (folder / "ngspice.log").read_text(errors="replace"), folder / "ngspice.log")
    probes = job["probes"]
    waves = read_waves(folder / "sampling_waves.txt", SAVED + list(probes.values()), least_rows=100)
    transfer, samples = transfer_from(waves, job["starts"], job["vdd"])
    current = conversion_current(waves, *job["window"])
    blocks = block_currents(waves, probes, current, *job["window"])
    elapsed = time.time() - job["started"]
    (folder / "sampling.json").write_text(json.dumps(
        {"transfer": transfer.to_json(), "figures": transfer.figures(), "samples": samples,
         "conversion_codes": job["codes"],
         "conversion_current_ua": {"vdda": current[0] * 1e6, "vref": current[1] * 1e6},
         "block_current_ua": {f"{block} {supply}": value * 1e6 for (supply, block), value in blocks.items()},
         "analysis_s": elapsed}, indent=2) + "\n")
    return transfer, current, blocks


def block_currents(waves, probes, totals, start_ns, stop_ns):
    """Mean current of each block from each supply between two times, A.

    The blocks must add up to the supply's own current, or a block was missed.
    """
    time_axis = waves["time"]
    inside = (time_axis >= start_ns * 1e-9) & (time_axis <= stop_ns * 1e-9)
    if inside.sum() < 10:
        raise SamplingError(f"too few points between {start_ns} and {stop_ns} ns for the block currents")
    span = time_axis[inside][-1] - time_axis[inside][0]
    found = {key: float(np.trapezoid(waves[name][inside], time_axis[inside]) / span)
             for key, name in probes.items()}
    for supply, total in zip(SUPPLIES, totals):
        parts = sum(value for (source, _), value in found.items() if source == supply)
        if abs(parts - total) > 0.02 * abs(total) + 0.2e-6:
            raise SamplingError(f"the blocks draw {parts * 1e6:.3f} uA from {supply}, "
                                f"the supply {total * 1e6:.3f} uA")
    return found


def conversion_current(waves, start_ns, stop_ns):
    """Mean currents drawn from VDDA and from the reference source between two times, A."""
    time_axis = waves["time"]
    inside = (time_axis >= start_ns * 1e-9) & (time_axis <= stop_ns * 1e-9)
    if inside.sum() < 10:
        raise SamplingError(f"too few points between {start_ns} and {stop_ns} ns for the current")
    span = time_axis[inside][-1] - time_axis[inside][0]
    currents = []
    for name in ("i(VDDA)", "i(VREFSRC)"):
        drawn = float(-np.trapezoid(waves[name][inside], time_axis[inside]) / span)
        if not -1e-6 < drawn < 1e-3:
            raise SamplingError(f"{name} draws {drawn * 1e6:.4g} uA, outside -1 uA to 1 mA")
        currents.append(drawn)
    if currents[0] + currents[1] <= 0:
        raise SamplingError("the core draws no current in its conversions")
    return tuple(currents)


def openings(waves, starts_ns, vdd):
    """Instant (s) at which SAMPLE falls through half the supply at the core, for each sample.

    The pins are read there in every bench, so the sampling network's delay
    terms hold whatever the path from the controller's edge to the switch.
    """
    time_axis, sample = waves["time"], waves["v(SAMPLE)"]
    times = []
    for start in starts_ns:
        after = time_axis >= (start + TRACK_NS - 5.0) * 1e-9
        above = sample > vdd / 2
        falls = np.nonzero(after[1:] & above[:-1] & ~above[1:])[0]
        if falls.size == 0 or time_axis[falls[0] + 1] > (start + TRACK_NS + 5.0) * 1e-9:
            raise SamplingError(f"SAMPLE does not fall within 5 ns of {start + TRACK_NS:.1f} ns")
        index = falls[0]
        share = (sample[index] - vdd / 2) / (sample[index] - sample[index + 1])
        times.append(time_axis[index] + share * (time_axis[index + 1] - time_axis[index]))
    return np.array(times)


def pins_at(waves, times_s):
    """Pin difference and its slope (V/s) at each instant."""
    time_axis = waves["time"]
    pin = waves["v(VINP)"] - waves["v(VINN)"]
    pins = np.interp(times_s, time_axis, pin)
    slopes = (np.interp(times_s + SLOPE_NS * 1e-9, time_axis, pin)
              - np.interp(times_s - SLOPE_NS * 1e-9, time_axis, pin)) / (2 * SLOPE_NS * 1e-9)
    return pins, slopes


def transfer_from(waves, starts, vdd):
    """Static transfer from the DC samples, tracking delay from the sine samples."""
    time_axis = waves["time"]
    held = waves["v(xcore.top_p)"] - waves["v(xcore.top_n)"]
    if time_axis[-1] < (starts[-1] + TRACK_NS + HELD_AFTER_NS) * 1e-9:
        raise SamplingError("the sampling waveforms end before the last held sample")

    pins, slopes = pins_at(waves, openings(waves, starts, vdd))
    reads = np.array([start + TRACK_NS + HELD_AFTER_NS for start in starts]) * 1e-9
    helds = np.interp(reads, time_axis, held)

    count = len(DC_LEVELS)
    static = SamplingNetwork(pins[:count], helds[:count], 0.0, 0.0)
    tau0, tau2 = fit_tracking(static.static, static.gain, pins[count:], slopes[count:], helds[count:])
    transfer = SamplingNetwork(pins[:count], helds[:count], tau0, tau2, "sampling bench of sar_core")
    samples = [{"pin": float(p), "slope_v_per_us": float(s * 1e-6), "held": float(h),
                "fit_residual_uv": float((h - transfer.held(p, s)) * 1e6)}
               for p, s, h in zip(pins, slopes, helds)]
    return transfer, samples
