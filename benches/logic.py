#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   controller bench around the array model in Icarus
# ------------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from colsplit import (Comparator, Dac, Parasitics, analyse, average, boundary_error,  # noqa: E402
                      boundary_step, calibrate, grid_weights, input_scale, optimum_codes,
                      read_array, search)
from colsplit.array import BANK_BITS, CODES, MID_CODE  # noqa: E402
from colsplit.dac import FULL_CODE, conversion_weights  # noqa: E402

NETLIST    = ROOT / "spice" / "tsc_array.spice"
CAP_CORNER = "typ"
SOURCES    = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "benches" / "logic_core.sv",
              ROOT / "benches" / "logic_tb.sv"]
TOP        = "logic_tb"
PARAMS     = "logic_params.txt"

# ==============================================================================
# Converter and bench constants
# ==============================================================================

VREF          = 1.0
OS_BITS       = 6
OS_MID        = 32
OS_STEP       = 0.604e-3   # V per code, the offset trim's step at tt (comparator bench)
VOTED_BITS    = 2
VOTES         = 3
NOISE_RMS     = 0.25e-3    # V rms at the comparator, its noise budget
NOISE_SEED    = 11
CASE_SEED     = 7
INPUT_SEED    = 5
INPUT_LIMIT   = 1.06       # V differential at the pins, a little beyond the span
SWEEP_POINTS  = 1101
RANDOM_INPUTS = 400
SHORT_INPUTS  = 32
RECOVERY      = 16
LOAD_CODES    = (16, 16, 40)   # hm, ml, os
M0_FACTOR     = 1.30       # M-L boundary beyond the bank's reach
H0_FACTOR     = 0.85       # H-M boundary beyond the bank's reach

# Edges from reset release to cal_done: two in the synchronizer, three slots
# per single comparison and five per voted bit.
CAL_CYCLES = 2 + 3 * OS_BITS + 4 * (3 * (BANK_BITS - VOTED_BITS) + 5 * VOTED_BITS)
CAL_DECISIONS = OS_BITS + 4 * (BANK_BITS - VOTED_BITS + VOTES * VOTED_BITS)
CONVERSION_DECISIONS = 10
EDGE_MARGIN = 4            # watchdog, times the planned edges

RESETS = ("clean", "mid_calibration_high", "mid_calibration_low",
          "mid_conversion_high", "mid_conversion_low")
SUMMARY = ("steps", "calibrations", "conversions", "checks", "failures", "reset_unknown_outputs")
FINISHED = "logic_tb finished"


def log(text):
    print(text, file=sys.stderr)


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Noise
# ==============================================================================

class Noise:
    """Seeded comparator noise in volts, handed out in the order of the decisions."""

    def __init__(self, seed=NOISE_SEED, rms=NOISE_RMS):
        self.rng = np.random.default_rng(seed)
        self.rms = rms
        self.values = []

    def take(self, count):
        base = len(self.values)
        self.values.extend(self.rms * self.rng.standard_normal(count))
        return base, np.array(self.values[base:base + count])


class Draws:
    """Stands in for the generator of the model's searches, one value per decision."""

    def __init__(self, values):
        self.values = list(values)
        self.used = 0

    def standard_normal(self, shape=()):
        if np.prod(shape, dtype=int) != 1:
            raise BenchError("the calibration draws one decision at a time")
        value = self.values[self.used]
        self.used += 1
        return np.full(shape, value)


class Columns:
    """Stands in for the generator of Dac.convert: one column of decisions per trial bit."""

    def __init__(self, matrix):
        self.matrix = np.asarray(matrix)
        self.used = 0

    def standard_normal(self, shape):
        column = self.matrix[:, self.used]
        self.used += 1
        return column.reshape(shape)


# ==============================================================================
# Cores
# ==============================================================================

@dataclass
class Core:
    name: str
    wp: np.ndarray           # (hm, ml, 11)
    wn: np.ndarray
    scale: np.ndarray        # (hm, ml)
    error_ml: np.ndarray     # (hm, ml), V at the comparator
    error_hm: np.ndarray
    opt_hm: int
    opt_ml: int


def nominal():
    array = read_array(str(NETLIST), CAP_CORNER)
    return array, Parasitics.estimate(array.unit())


def make_core(name, array, parasitics, factors=None):
    """Weights over every trim pair, with chosen bit capacitors of both halves scaled."""
    values = array.values()
    for bit, factor in (factors or {}).items():
        chosen = [c.kind == "bit" and c.target == bit for c in array.capacitors]
        values = np.where(chosen, values * factor, values)
    wp, wn = grid_weights(array, parasitics, values)
    lsb = VREF * conversion_weights(wp + wn).sum(-1) / FULL_CODE
    hm, ml = optimum_codes(boundary_step(wp, wn, "ml"), boundary_step(wp, wn, "hm"))
    return Core(name, wp, wn, input_scale(wp, wn),
                boundary_error(wp, wn, "ml") * lsb, boundary_error(wp, wn, "hm") * lsb,
                int(hm), int(ml))


def cores():
    array, parasitics = nominal()
    check = analyse(array, parasitics, VREF)
    built = [make_core("nominal", array, parasitics),
             make_core("ml_beyond_reach", array, parasitics, {"M0": M0_FACTOR}),
             make_core("hm_beyond_reach", array, parasitics, {"H0": H0_FACTOR})]
    if (built[0].opt_hm, built[0].opt_ml) != (check.opt_hm, check.opt_ml):
        raise BenchError("optimum codes differ from analyse()")
    log(f"array {NETLIST.relative_to(ROOT)} at cap_{CAP_CORNER}, parasitics {parasitics.source}, "
        f"LSB {check.lsb * 1e3:.4f} mV at the comparator, input scale {check.scale:.5f}, "
        f"optimum hm {check.opt_hm} ml {check.opt_ml}")
    return built


# ==============================================================================
# Model expectations
# ==============================================================================

def trim_offset(raw, code):
    return raw + OS_STEP * (code - OS_MID)


def offset_search(raw, draws):
    """Six-bit search of the offset trim; a high comparator clears the trial bit."""
    code = 0
    for bit in range(OS_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        sensed = trim_offset(raw, trial) + (float(draws.standard_normal(())) if draws else 0.0)
        if not sensed > 0:
            code = trial
    return code


def emulate(core, raw, values=None):
    """Calibration of one core with the model's searches, and the run codes for cal_error."""
    comparator = Comparator(1.0 if values is not None else 0.0, VOTED_BITS, VOTES)
    draws = Draws(values) if values is not None else None
    os_code = offset_search(raw, draws)
    residual = trim_offset(raw, os_code)

    start = draws.used if draws else 0
    hm, ml = (int(code) for code in calibrate(core.error_ml, core.error_hm, residual, comparator, draws))
    used = draws.used if draws else 0

    # the searches again, run by run, on the same draws
    replay = Draws(values[start:]) if values is not None else None
    row = core.error_ml[MID_CODE, :]
    ml1 = int(search(row, residual, comparator, replay))
    ml2 = int(search(row, residual, comparator, replay, swapped=True))
    row = core.error_hm[:, int(average(ml1, ml2))]
    hm1 = int(search(row, residual, comparator, replay))
    hm2 = int(search(row, residual, comparator, replay, swapped=True))
    if (int(average(hm1, hm2)), int(average(ml1, ml2))) != (hm, ml):
        raise BenchError("run-by-run searches disagree with calibrate()")
    if values is not None and used != len(values):
        raise BenchError(f"calibration used {used} of {len(values)} noise values")

    runs = (ml1, ml2, hm1, hm2)
    error = os_code in (0, (1 << OS_BITS) - 1) or any(code in (0, CODES - 1) for code in runs)
    return {"os": os_code, "ml": ml, "hm": hm, "runs": runs, "error": int(error),
            "residual_v": residual}


def convert(core, codes, raw, inputs, noise=None):
    """Model codes of pin inputs at the given trim codes, with one noise row per conversion."""
    hm, ml, os_code = codes
    dac = Dac(core.wp[hm, ml], core.wn[hm, ml], VREF)
    held = np.asarray(inputs) * core.scale[hm, ml]
    offset = trim_offset(raw, os_code)
    if noise is None:
        return dac.convert(held, offset)
    return dac.convert(held, offset, noise=1.0, rng=Columns(noise))


# ==============================================================================
# Scenario
# ==============================================================================

@dataclass
class Calibrate:
    name: str
    reset: str
    core: int
    raw: float
    noisy: bool
    base: int
    expected: dict
    near: bool
    optimum: tuple


@dataclass
class Convert:
    name: str
    load: tuple              # hm, ml, os, or () for none
    inputs: np.ndarray
    noisy: bool
    bases: np.ndarray
    codes: np.ndarray
    trims: tuple             # hm, ml, os the model converts with


def scenario(built, noise):
    """Steps in the order the testbench runs them."""
    cases = np.random.default_rng(CASE_SEED)
    inputs = np.random.default_rng(INPUT_SEED)
    steps = []
    state = {}

    def calibration(name, core, raw, noisy, reset="clean", near=True):
        base, values = noise.take(CAL_DECISIONS) if noisy else (0, None)
        expected = emulate(built[core], raw, values)
        steps.append(Calibrate(name, reset, core, raw, noisy, base, expected, near,
                               (built[core].opt_hm, built[core].opt_ml)))
        state.update(core=core, raw=raw, codes=(expected["hm"], expected["ml"], expected["os"]))

    def conversions(name, points, noisy, load=()):
        if load:
            state["codes"] = load
        count = len(points)
        if noisy:
            base, values = noise.take(count * CONVERSION_DECISIONS)
            bases = base + CONVERSION_DECISIONS * np.arange(count)
            matrix = values.reshape(count, CONVERSION_DECISIONS)
        else:
            bases, matrix = np.zeros(count, dtype=int), None
        codes = convert(built[state["core"]], state["codes"], state["raw"], points, matrix)
        steps.append(Convert(name, tuple(load), np.asarray(points), noisy, bases, codes, state["codes"]))

    def uniform(count):
        return inputs.uniform(-INPUT_LIMIT, INPUT_LIMIT, count)

    # calibration without noise, then conversions on its codes
    calibration("quiet_a", 0, 2.9e-3, False)
    conversions("sweep", np.linspace(-INPUT_LIMIT, INPUT_LIMIT, SWEEP_POINTS), False)
    conversions("random_noisy", uniform(RANDOM_INPUTS), True)
    conversions("loaded_trims", uniform(SHORT_INPUTS * 2), False, LOAD_CODES)
    calibration("quiet_b", 0, -1.3e-3, False)
    conversions("random_b", uniform(SHORT_INPUTS * 3), True)

    # Noise moves a boundary search by several bank steps, so these are held
    # to the emulation on the same values and not to the optimum.
    for index, raw in enumerate(cases.uniform(-8e-3, 8e-3, 4)):
        calibration(f"noisy_{index}", 0, float(raw), True, near=False)
        conversions(f"noisy_{index}_codes", uniform(SHORT_INPUTS), True)

    # searches that must saturate
    calibration("ml_beyond_reach", 1, 2.9e-3, False, near=False)
    calibration("hm_beyond_reach", 2, 2.9e-3, False, near=False)
    calibration("offset_beyond_high", 0, 21e-3, False, near=False)
    calibration("offset_beyond_low", 0, -21e-3, False, near=False)

    # interrupted calibrations and conversions
    conversions("before_resets", uniform(RECOVERY), False)
    for reset in RESETS[1:]:
        calibration(f"recover_{reset}", 0, 2.9e-3, False, reset)
        conversions(f"after_{reset}", uniform(RECOVERY), False)
    return steps


def planned_edges(steps):
    edges = 0
    for step in steps:
        if isinstance(step, Calibrate):
            edges += 3 * CAL_CYCLES
        else:
            edges += 16 * (len(step.inputs) + 3)
    return EDGE_MARGIN * edges


# ==============================================================================
# Parameter file
# ==============================================================================

def number(value):
    return repr(float(value))


def write_params(path, built, noise, steps):
    lines = [f"# {path.name}   controller bench parameters, written by benches/logic.py",
             f"# array {NETLIST.relative_to(ROOT)} at cap_{CAP_CORNER} with estimated node parasitics",
             f"# noise: {len(noise.values)} Gaussian values in V, {NOISE_RMS * 1e3:g} mV rms "
             f"(the comparator noise budget), seed {NOISE_SEED}",
             f"vref {number(VREF)}",
             f"os_step_v {number(OS_STEP)}",
             f"os_mid {OS_MID}",
             f"edge_limit {planned_edges(steps)}",
             f"noise_rms_v {number(NOISE_RMS)}",
             f"noise {len(noise.values)}"]
    lines += [number(value) for value in noise.values]

    lines.append(f"cores {len(built)}")
    for index, core in enumerate(built):
        lines.append(f"core {index} {core.name}")
        lines.append("# hm ml scale wp[H5..CAL] wn[H5..CAL]")
        for hm in range(CODES):
            for ml in range(CODES):
                row = [core.scale[hm, ml], *core.wp[hm, ml], *core.wn[hm, ml]]
                lines.append(f"{hm} {ml} " + " ".join(number(value) for value in row))

    lines += ["# calibrate name reset core offset_v noise base decisions cycles os ml hm error near opt_hm opt_ml",
              "# convert name count load hm ml os, then one line per input: input_v noise base code",
              f"steps {len(steps)}"]
    for step in steps:
        if isinstance(step, Calibrate):
            e = step.expected
            lines.append(" ".join(str(part) for part in (
                "calibrate", step.name, step.reset, step.core, number(step.raw), int(step.noisy),
                step.base, CAL_DECISIONS, CAL_CYCLES, e["os"], e["ml"], e["hm"], e["error"],
                int(step.near), *step.optimum)))
        else:
            load = step.load or (0, 0, 0)
            lines.append(f"convert {step.name} {len(step.inputs)} {int(bool(step.load))} "
                         + " ".join(str(code) for code in load))
            for vin, base, code in zip(step.inputs, step.bases, step.codes):
                lines.append(f"{number(vin)} {int(step.noisy)} {int(base)} {int(code)}")
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def write_expected(path, built, steps):
    """The model's results in readable form, beside the parameter file."""
    data = {"cores": {core.name: {"opt_hm": core.opt_hm, "opt_ml": core.opt_ml} for core in built},
            "calibrations": {}, "conversions": {}}
    for step in steps:
        if isinstance(step, Calibrate):
            entry = dict(step.expected, reset=step.reset, core=built[step.core].name,
                         offset_v=step.raw, noisy=step.noisy, runs=list(step.expected["runs"]))
            data["calibrations"][step.name] = entry
        else:
            data["conversions"][step.name] = {"count": len(step.inputs), "noisy": step.noisy,
                                              "trims_hm_ml_os": list(map(int, step.trims)),
                                              "codes_min": int(step.codes.min()),
                                              "codes_max": int(step.codes.max())}
    path.write_text(json.dumps(data, indent=2) + "\n")


# ==============================================================================
# Simulation and its output
# ==============================================================================

def simulate(work, params):
    target = work / "logic_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(target)] + [str(s) for s in SOURCES]
    run = subprocess.run(command, capture_output=True, text=True)
    (work / "iverilog.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed with status {run.returncode}:\n{run.stdout}{run.stderr}")

    run = subprocess.run(["vvp", "-n", str(target), f"+params={params}"],
                         capture_output=True, text=True, cwd=work)
    (work / "logic_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed with status {run.returncode}; see {work / 'logic_tb.log'}")
    return run.stdout


def parse(text):
    """Summary counts of the testbench; anything missing, repeated or unreadable is an error."""
    values = {}
    fails = 0
    finished = False
    for line in text.splitlines():
        if line.startswith("FAIL "):
            fails += 1
            continue
        if line.strip() == FINISHED:
            finished = True
            continue
        head = line.split("=", 1)[0].strip()
        if head in SUMMARY:
            match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
            if not match:
                raise BenchError(f"summary line cannot be read: '{line}'")
            if head in values:
                raise BenchError(f"summary line '{head}' appears twice")
            values[head] = int(match.group(2))
    missing = [name for name in SUMMARY if name not in values]
    if missing:
        raise BenchError(f"summary lines missing: {', '.join(missing)}")
    if not finished:
        raise BenchError("the testbench did not finish")
    if fails != values["failures"]:
        raise BenchError(f"{fails} FAIL lines against a failure count of {values['failures']}")
    if values["failures"] > values["checks"]:
        raise BenchError("more failures than checks")
    return values


def judge(values, steps):
    """Counts the testbench ran against the steps it was given."""
    planned = {"steps": len(steps),
               "calibrations": sum(isinstance(step, Calibrate) for step in steps),
               "conversions": sum(len(step.inputs) for step in steps if isinstance(step, Convert))}
    for name, count in planned.items():
        if values[name] != count:
            raise BenchError(f"testbench ran {values[name]} {name}, {count} planned")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    built = cores()
    noise = Noise()
    steps = scenario(built, noise)
    params = work / PARAMS
    write_params(params, built, noise, steps)
    write_expected(work / "logic_expected.json", built, steps)
    for step in steps:
        if isinstance(step, Calibrate):
            e = step.expected
            log(f"{step.name:28s} os {e['os']:2d} ml {e['ml']:2d} hm {e['hm']:2d} "
                f"runs {e['runs']} error {e['error']}")

    values = parse(simulate(work, params))
    judge(values, steps)
    log(f"{values['checks']} checks, {values['failures']} failed")
    print(f"failures = {values['failures']}")
    print(f"reset_unknown_outputs = {values['reset_unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        log(f"logic: {type(error).__name__}: {error}")
        sys.exit(1)
