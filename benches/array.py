#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# array.py   boundary steps of the extracted capacitor array
# ------------------------------------------------------------------------------
"""Capacitance of every floating node and every trim-bank line of tsc_array to
every port, from small-signal ngspice runs, then the boundary steps over all 32
codes of each bank and the model's optimum-code search on them.

An off trim cell is what it is in the converter: its plate floats on its bank
line, which keeps its extracted wiring and gains the off trim switch's own
capacitance. That capacitance is an estimate, from a small-signal run of
spice/trim_switch.spice at the corner, and is printed as such. An on line is a
port held at ground. TOP carries the model's TOP_LOAD beside the array, also an
estimate; the switches on X1 and X2 are left out.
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

from colsplit.analysis import boundary_step, optimum_codes  # noqa: E402
from colsplit.array import BANK_BITS, BANKS, BITS, CODES, HALVES, MID_CODE, NODES, TOP_LOAD  # noqa: E402
from colsplit.netlist import read_wiring  # noqa: E402
from gen_tsc_array import ports  # noqa: E402

FREQUENCY = 1e6
TRIM_SWITCH = ROOT / "spice" / "trim_switch.spice"
OFF_PLATE = 0.4        # off plates are tied to 0.4 VREF while the array samples
BIT_PORTS = {"H5": "BH_{h}5", "H4": "BH_{h}4", "H3": "BH_{h}3", "H2": "BH_{h}2", "H1": "BH_{h}1",
             "H0": "BH_{h}0", "M1": "BM_{h}1", "M0": "BM_{h}0", "L1": "BL_{h}1", "L0": "BL_{h}0",
             "CAL": "BCAL_{h}"}
BANK_PORTS = {"HM": "BTHM_{h}{bit}", "ML": "BTML_{h}{bit}"}
BANK_NODES = {"HM": "X1", "ML": "X2"}


class BenchError(RuntimeError):
    pass


def floating_nodes():
    return [f"{node}_{half}" for half in HALVES for node in NODES]


def bank_lines(half):
    return [BANK_PORTS[bank].format(h=half, bit=bit) for bank in BANKS for bit in range(BANK_BITS)]


def half_nets(half):
    """Nets that float in a half while its banks are off: TOP, X1, X2, then the bank lines."""
    return [f"{node}_{half}" for node in NODES] + bank_lines(half)


def driven_nets():
    return [net for half in HALVES for net in half_nets(half)]


# ==============================================================================
# Small-signal runs
# ==============================================================================

def deck_text(header, netlist, port_list, driven):
    """One AC run for each driven net at 1 V, every other port held at 0 V."""
    lines = ["* capacitances of tsc_array", f".include {header}", f".include {netlist}",
             "XARRAY " + " ".join(port_list) + " tsc_array"]
    lines += [f"V{port} {port} 0 DC 0 AC 0" for port in port_list]
    currents = " ".join(f"i(V{port})" for port in port_list)
    lines += [".control", "set num_threads=1"]
    for index, net in enumerate(driven):
        lines += [f"alter V{port} ac = {1 if port == net else 0}" for port in driven]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata column{index}.txt {currents}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_column(path, count):
    """Capacitance from the driven net into each port, from one wrdata file.

    wrdata writes frequency, real and imaginary part for each current. A port
    held at 0 V takes i = j w C from the driven net; the driven source itself
    carries minus j w times the net's whole capacitance.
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


def run_ngspice(work, deck, name, timeout):
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                             timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice did not run: {error}") from None
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error|no such vector|not found", log, re.M | re.I):
        raise BenchError(f"ngspice failed, see {work / f'{name}.log'}")


def measure(work, header, netlist, port_list, timeout=600):
    """{driven net: {port: F}}; the driven net's own entry is its whole capacitance."""
    driven = driven_nets()
    missing = [net for net in driven if net not in port_list]
    if missing:
        raise BenchError(f"the port list lacks {', '.join(missing)}")
    run_ngspice(work, deck_text(header, netlist, port_list, driven), "array", timeout)
    result = {}
    for index, net in enumerate(driven):
        column = read_column(pathlib.Path(work) / f"column{index}.txt", len(port_list))
        entry = dict(zip(port_list, column))
        entry[net] = -entry[net]
        result[net] = entry
    return result


def switch_deck(header, switch):
    """AC run of one off trim switch, its BOT driven at the off plates' bias."""
    return "\n".join([
        "* off trim switch seen from its cell", f".include {header}", f".include {switch}",
        "XSWITCH BOT CODE VB TIEB VDDA 0 trim_switch",
        f"VBOT BOT 0 DC {{{OFF_PLATE}*vref}} AC 1", f"VVB VB 0 DC {{{OFF_PLATE}*vref}}",
        "VCODE CODE 0 DC 0", "VTIEB TIEB 0 DC {vdd}", "VVDDA VDDA 0 DC {vdd}",
        ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "wrdata switch.txt i(VBOT)", ".endc", ".end"]) + "\n"


def switch_capacitance(work, header, switch=TRIM_SWITCH, timeout=120):
    """Capacitance that an off trim switch adds to its line, F."""
    if not pathlib.Path(switch).is_file():
        raise BenchError(f"{switch}: no trim switch netlist")
    run_ngspice(work, switch_deck(header, switch), "switch", timeout)
    value = -read_column(pathlib.Path(work) / "switch.txt", 1)[0]
    if not 0 < value < 10e-15:
        raise BenchError(f"off trim switch reads {value * 1e15:.3f} fF, outside 0 to 10 fF")
    return value


# ==============================================================================
# Capacitance matrices and weights
# ==============================================================================

class HalfMatrix:
    """Maxwell capacitance matrix of one half's floating nets, and their coupling to its bit lines.

    Order: TOP, X1, X2, then the five H-M and five M-L bank lines. What a net
    sees beyond its own half's floating nets and bit lines counts as ground.
    """

    def __init__(self, half, matrix, bits):
        self.half, self.matrix, self.bits = half, matrix, bits


def matrices(measured):
    found = {}
    for half in HALVES:
        nets = half_nets(half)
        n = len(nets)
        matrix = np.zeros((n, n))
        bits = np.zeros((n, len(BITS)))
        for a, name in enumerate(nets):
            row = measured[name]
            matrix[a, a] = row[name]
            for b, other in enumerate(nets):
                if a != b:
                    matrix[a, b] = -0.5 * (row[other] + measured[other][name])
            for k, bit in enumerate(BITS):
                bits[a, k] = row[BIT_PORTS[bit].format(h=half)]
        couple = -(matrix - np.diag(np.diag(matrix)))
        if np.any(couple < 0) or np.any(bits < 0):
            raise BenchError(f"half {half}: a measured capacitance is negative")
        if np.any(np.diag(matrix) + 1e-9 * np.diag(matrix) < couple.sum(1) + bits.sum(1)):
            raise BenchError(f"half {half}: a net's ports take more than its whole capacitance")
        found[half] = HalfMatrix(half, matrix, bits)
    return found


def system(half_matrix, hm, ml, top_load, switch):
    """Matrix and right-hand sides for every code pair; an on bank line is held at 0 V.

    hm and ml broadcast against each other; returns (..., n, n) and (..., n, bits).
    """
    hm, ml = np.broadcast_arrays(np.asarray(hm), np.asarray(ml))
    n = half_matrix.matrix.shape[0]
    extra = np.zeros(n)
    extra[0] = top_load
    extra[len(NODES):] = switch
    matrix = np.broadcast_to(half_matrix.matrix + np.diag(extra), hm.shape + (n, n)).copy()
    rhs = np.broadcast_to(half_matrix.bits, hm.shape + half_matrix.bits.shape).copy()
    for bank, code in zip(BANKS, (hm, ml)):
        if np.any((code < 0) | (code >= CODES)):
            raise BenchError(f"trim code outside 0..{CODES - 1}")
        for bit in range(BANK_BITS):
            index = len(NODES) + BANKS.index(bank) * BANK_BITS + bit
            on = ((code >> bit) & 1).astype(bool)
            matrix[on, index, :] = 0.0
            matrix[on, :, index] = 0.0
            matrix[on, index, index] = 1.0
            rhs[on, index, :] = 0.0
    return matrix, rhs


def weights(half_matrix, hm, ml, top_load=TOP_LOAD, switch=0.0):
    """Volts on TOP per volt on each bottom plate, (..., 11), with off lines floating."""
    matrix, rhs = system(half_matrix, hm, ml, top_load, switch)
    return np.linalg.solve(matrix, rhs)[..., 0, :]


def node_capacitance(half_matrix, hm, ml, top_load=TOP_LOAD, switch=0.0):
    """Capacitance matrix of TOP, X1 and X2 with the off lines folded in, (..., 3, 3)."""
    matrix, _ = system(half_matrix, hm, ml, top_load, switch)
    k = len(NODES)
    own, cross, lines = matrix[..., :k, :k], matrix[..., :k, k:], matrix[..., k:, k:]
    return own - cross @ np.linalg.solve(lines, np.swapaxes(cross, -1, -2))


def off_shares(half_matrix, switch):
    """{(bank, bit): share of the bit's capacitance to its node that stays there when off}."""
    shares = {}
    for bank in BANKS:
        node = NODES.index(BANK_NODES[bank])
        for bit in range(BANK_BITS):
            index = len(NODES) + BANKS.index(bank) * BANK_BITS + bit
            own = -half_matrix.matrix[index, node]
            rest = half_matrix.matrix[index, index] - own + switch
            shares[(bank, bit)] = rest / (own + rest)
    return shares


def boundaries(mats, top_load=TOP_LOAD, switch=0.0):
    """Step errors over every code pair, the model's optimum codes, and the errors there and at mid-code."""
    codes = np.arange(CODES)
    wp, wn = (weights(mats[half], codes[:, None], codes[None, :], top_load, switch) for half in HALVES)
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
# Wiring of the extraction
# ==============================================================================

def wiring_split(wiring, net, port_list):
    """Plain capacitors on one net, summed by what is at their other end, F."""
    half = net.rsplit("_", 1)[1][0]
    other = "N" if half == "P" else "P"
    own_nodes = {f"{node}_{half}" for node in NODES}
    own_banks = set(bank_lines(half))
    own_bits = {BIT_PORTS[bit].format(h=half) for bit in BITS}
    ports_upper = {port.upper() for port in port_list}
    split = {"ground": 0.0, "nodes": 0.0, "bits": 0.0, "banks": 0.0, "other_half": 0.0}
    for (first, second), value in wiring.items():
        if net.upper() not in (first, second) or first == second:
            continue
        far = second if first == net.upper() else first
        if far not in ports_upper or far == "VSSA":
            split["ground"] += value
        elif far in {name.upper() for name in own_nodes}:
            split["nodes"] += value
        elif far in {name.upper() for name in own_bits}:
            split["bits"] += value
        elif far in {name.upper() for name in own_banks}:
            split["banks"] += value
        elif far.endswith(other) or f"_{other}" in far:
            split["other_half"] += value
        else:
            raise BenchError(f"wiring from {net} to {far} fits no group")
    return split


def line_wiring(wiring, line, own):
    """A bank line's wiring to its own node, to everything else, and its largest coupling elsewhere."""
    to_own, rest, largest = 0.0, 0.0, ("", 0.0)
    for (first, second), value in wiring.items():
        if line.upper() not in (first, second) or first == second:
            continue
        far = second if first == line.upper() else first
        if far == own.upper():
            to_own += value
            continue
        rest += value
        if far != "VSSA" and value > largest[1]:
            largest = (far, value)
    return to_own, rest, largest


# ==============================================================================
# Bench
# ==============================================================================

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def report(measured, mats, wiring, switch, port_list):
    print("source: extracted array, small-signal ngspice at 1 MHz; estimates, not drawn: the TOP load"
          " beside the array and the off trim switch on each bank line; X1 and X2 carry nothing beyond"
          " the array")
    print(f"estimate_top_load_ff = {TOP_LOAD * 1e15:.1f}")
    print(f"estimate_trim_switch_ff = {switch * 1e15:.3f}")
    for net in floating_nodes():
        name = net.lower()
        split = wiring_split(wiring, net, port_list)
        print(f"{name}_total_ff = {measured[net][net] * 1e15:.2f}")
        print(f"{name}_wiring_ff = {sum(split.values()) * 1e15:.2f}")
        for group, value in split.items():
            print(f"{name}_wiring_{group}_ff = {value * 1e15:.3f}")
    for half in HALVES:
        shares = off_shares(mats[half], switch)
        for bank in BANKS:
            own = f"{BANK_NODES[bank]}_{half}"
            for bit in range(BANK_BITS):
                line = BANK_PORTS[bank].format(h=half, bit=bit)
                to_own, rest, (far, largest) = line_wiring(wiring, line, own)
                name = line.lower()
                print(f"{name}_wiring_ff = {rest * 1e15:.3f}")
                print(f"{name}_wiring_own_node_ff = {to_own * 1e15:.3f}")
                print(f"{name} couples most, beside its node and VSSA, to {far.lower() or 'nothing'}")
                print(f"{name}_largest_coupling_ff = {largest * 1e15:.3f}")
                print(f"{name}_off_share = {shares[(bank, bit)]:.4f}")


def main():
    work = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    port_list = ports()
    measured = measure(work, header, netlist, port_list)
    switch = switch_capacitance(work, header)
    mats = matrices(measured)
    figures = boundaries(mats, TOP_LOAD, switch)
    try:
        wiring = read_wiring(netlist)
    except ValueError as error:
        raise BenchError(f"cannot read the wiring of {netlist}: {error}") from None
    report(measured, mats, wiring, switch, port_list)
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
