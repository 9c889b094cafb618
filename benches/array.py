#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# array.py   boundary steps of the extracted capacitor array
# ------------------------------------------------------------------------------
"""Capacitance of every floating node to every port of tsc_array from small-signal
ngspice runs, then the model's boundary steps over all 32 codes of each bank and
its optimum-code search.

The trim switches and the comparator are not in the array: an off trim cell
leaves the model's F_OFF of its capacitance, and TOP carries the model's
TOP_LOAD beside the array. Both are estimates and are printed as such. The
switches on X1 and X2 are left out. A node's wiring figure is every extracted
capacitor on it, to ground and to other nets.
"""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

# run as a script, benches/ leads sys.path, so nothing imported below may import the standard module array
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

from colsplit.analysis import boundary_step, half_weights, optimum_codes  # noqa: E402
from colsplit.array import (BANK_BITS, BANKS, BITS, CODES, F_OFF, HALVES, MID_CODE, NODES,  # noqa: E402
                            TOP_LOAD, Network, Parasitics)
from colsplit.netlist import read_wiring  # noqa: E402
from gen_tsc_array import ports  # noqa: E402

FREQUENCY = 1e6
BIT_PORTS = {"H5": "BH_{h}5", "H4": "BH_{h}4", "H3": "BH_{h}3", "H2": "BH_{h}2", "H1": "BH_{h}1",
             "H0": "BH_{h}0", "M1": "BM_{h}1", "M0": "BM_{h}0", "L1": "BL_{h}1", "L0": "BL_{h}0",
             "CAL": "BCAL_{h}"}
BANK_PORTS = {"HM": "BTHM_{h}{bit}", "ML": "BTML_{h}{bit}"}


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Small-signal runs
# ==============================================================================

def floating_nodes():
    return [f"{node}_{half}" for half in HALVES for node in NODES]


def deck_text(header, netlist, port_list):
    """One AC run for each floating node driven at 1 V, every other port held at 0 V."""
    lines = ["* capacitances of tsc_array", f".include {header}", f".include {netlist}",
             "XARRAY " + " ".join(port_list) + " tsc_array"]
    lines += [f"V{port} {port} 0 DC 0 AC 0" for port in port_list]
    currents = " ".join(f"i(V{port})" for port in port_list)
    lines += [".control", "set num_threads=1"]
    for index, driven in enumerate(floating_nodes()):
        lines += [f"alter V{port} ac = {1 if port == driven else 0}" for port in floating_nodes()]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata column{index}.txt {currents}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_column(path, count):
    """Capacitance from the driven node into each port, from one wrdata file.

    wrdata writes frequency, real and imaginary part for each current. A port
    held at 0 V takes i = j w C from the driven node; the driven source itself
    carries minus j w times the node's whole capacitance.
    """
    try:
        text = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    try:
        values = [float(item) for item in text]
    except ValueError:
        raise BenchError(f"{path}: not a table of numbers") from None
    if len(values) != 3 * count:
        raise BenchError(f"{path}: expected {3 * count} numbers, read {len(values)}")
    table = np.array(values).reshape(count, 3)
    if not np.all(np.isfinite(table)) or not np.allclose(table[:, 0], FREQUENCY, rtol=1e-6):
        raise BenchError(f"{path}: frequency or currents not finite or not at {FREQUENCY:g} Hz")
    return table[:, 2] / (2 * np.pi * FREQUENCY)


def measure(work, header, netlist, port_list, timeout=600):
    """{driven node: {port: F}}; the driven node's own entry is its whole capacitance."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "array.sp").write_text(deck_text(header, netlist, port_list))
    try:
        run = subprocess.run(["ngspice", "-b", "array.sp"], cwd=work, capture_output=True, text=True,
                             timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice did not run: {error}") from None
    log = run.stdout + run.stderr
    (work / "array.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error|no such vector|not found", log, re.M | re.I):
        raise BenchError(f"ngspice failed, see {work / 'array.log'}")
    result = {}
    for index, driven in enumerate(floating_nodes()):
        column = read_column(work / f"column{index}.txt", len(port_list))
        entry = dict(zip(port_list, column))
        entry[driven] = -entry[driven]
        result[driven] = entry
    return result


# ==============================================================================
# Model network from the measured capacitances
# ==============================================================================

def networks(measured):
    """One Network a half; what a node sees beyond its own half's ports counts as ground."""
    found = {}
    for half in HALVES:
        names = [f"{node}_{half}" for node in NODES]
        n = len(NODES)
        couple = np.zeros((n, n))
        bits = np.zeros((len(BITS), n))
        banks = np.zeros((len(BANKS), BANK_BITS, n))
        ground = np.zeros(n)
        for a, name in enumerate(names):
            row = measured[name]
            for b, other in enumerate(names):
                if a != b:
                    couple[a, b] = 0.5 * (row[other] + measured[other][name])
            for k, bit in enumerate(BITS):
                bits[k, a] = row[BIT_PORTS[bit].format(h=half)]
            for k, bank in enumerate(BANKS):
                for bit in range(BANK_BITS):
                    banks[k, bit, a] = row[BANK_PORTS[bank].format(h=half, bit=bit)]
            ground[a] = row[name] - couple[a].sum() - bits[:, a].sum() - banks[:, :, a].sum()
            if ground[a] < -1e-9 * row[name]:
                raise BenchError(f"{name}: its ports take more than its whole capacitance")
        if np.any(couple < 0) or np.any(bits < 0) or np.any(banks < 0):
            raise BenchError(f"half {half}: a measured capacitance is negative")
        ground = np.maximum(ground, 0.0)
        found[half] = Network(couple, ground, bits, banks)
    return found


def boundaries(nets, parasitics):
    """Step errors over every code pair, the model's optimum codes, and the errors there and at mid-code."""
    grown = {half: net.expand(2) for half, net in nets.items()}
    codes = np.arange(CODES)
    wp, wn = half_weights(grown, parasitics, codes[:, None], codes[None, :])
    step = {"hm": boundary_step(wp, wn, "hm"), "ml": boundary_step(wp, wn, "ml")}
    hm, ml = (int(code) for code in optimum_codes(step["ml"], step["hm"]))
    return {
        "trim_hm_code": hm, "trim_ml_code": ml,
        "boundary_hm_lsb": float(step["hm"][hm, ml]), "boundary_ml_lsb": float(step["ml"][hm, ml]),
        "boundary_hm_mid_lsb": float(step["hm"][MID_CODE, MID_CODE]),
        "boundary_ml_mid_lsb": float(step["ml"][MID_CODE, MID_CODE]),
    }


def worst(figures):
    return max(abs(figures["boundary_hm_lsb"]), abs(figures["boundary_ml_lsb"]))


# ==============================================================================
# Bench
# ==============================================================================

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def main():
    work = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    measured = measure(work, header, netlist, ports())
    parasitics = Parasitics((TOP_LOAD, 0.0, 0.0), (TOP_LOAD, 0.0, 0.0), F_OFF,
                            "model estimates: comparator and switches on TOP, trim switches off")
    figures = boundaries(networks(measured), parasitics)
    wiring = read_wiring(netlist)

    print("source: extracted array, small-signal ngspice at 1 MHz; from the model's estimates, not drawn:"
          " the TOP load beside the array and the share an off trim cell leaves; X1 and X2 carry"
          " nothing beyond the array")
    print(f"estimate_top_load_ff = {TOP_LOAD * 1e15:.1f}")
    print(f"estimate_f_off = {F_OFF:.3f}")
    for node in floating_nodes():
        total = measured[node][node]
        added = sum(value for pair, value in wiring.items() if node in pair and pair[0] != pair[1])
        print(f"{node.lower()}_total_ff = {total * 1e15:.2f}")
        print(f"{node.lower()}_wiring_ff = {added * 1e15:.2f}")
    for name in ("trim_hm_code", "trim_ml_code"):
        print(f"{name} = {figures[name]}")
    for name in ("boundary_hm_lsb", "boundary_ml_lsb", "boundary_hm_mid_lsb", "boundary_ml_mid_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"boundary_max_lsb = {worst(figures):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"array bench: {error}")
