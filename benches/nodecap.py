# ------------------------------------------------------------------------------
# nodecap.py   floating-node capacitances of the analog core
# ------------------------------------------------------------------------------
"""Capacitance matrix of TOP, X1 and X2 of both halves from small-signal runs.

The core sits in its conversion state (switches open, drivers static), each
floating node is biased through 1 MOhm, and a 1 A AC current is injected into
one node at a time at 1 MHz. The admittance matrix is the inverse of the
impedance columns, and its imaginary part over omega is the capacitance matrix.
The bias resistors add only to the real part.
"""
import json
import os
import pathlib
import subprocess

import numpy as np

from harness import check_log, core_ports

NODES = ["TOP_P", "X1_P", "X2_P", "TOP_N", "X1_N", "X2_N"]
FREQUENCY = 1e6
VCM = 0.6
# Off ties and switches leak up to 10 nA into TOP at ff, 85 C and 1.08 V, which
# held TOP near 0.99 V through a 1 GOhm bias. Through 1 MOhm the nodes stay
# within 10 mV of their bias, and the operating point is checked.
BIAS_OHM = 1e6
BIAS_TOLERANCE_V = 0.02
LEVELS = (-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0)


def deck_text(header, netlist, core, trim_code, vdd, differential=0.0, common=VCM):
    """Deck for one trim code of both banks; the DAC holds the sampling pattern.

    Each half's floating nodes sit at the common level plus or minus half the
    differential level, as they do once the sample is held.
    """
    lines = ["* floating-node capacitance of sar_core",
             f".include {header}", f".include {netlist}", f".include {core}",
             f"VDDA VDDA 0 {vdd}", "VREF VREF 0 1.0", "VSSA VSSA 0 0",
             "VINP VINP 0 0.6", "VINN VINN 0 0.6"]
    levels = {"SAMPLE": 0, "CAL": 0, "CMP_CLK": 0}
    for half in ("DP", "DN"):
        for bit in range(11):
            levels[f"{half}{bit}"] = vdd if bit == 10 else 0
    for bank in ("TRIM_HM", "TRIM_ML"):
        for bit in range(5):
            levels[f"{bank}{bit}"] = vdd if (trim_code >> bit) & 1 else 0
    for bit in range(6):
        levels[f"TRIM_OS{bit}"] = vdd if bit == 5 else 0
    for name, value in levels.items():
        lines.append(f"V{name} {name} 0 {value}")
    lines.append("XCORE " + " ".join(core_ports()) + " sar_core")
    for node in NODES:
        lines.append(f"RB{node} xcore.{node.lower()} BIAS{node[-1]} {BIAS_OHM:g}")
    lines.append(f"VBIASP BIASP 0 {common + differential / 2}")
    lines.append(f"VBIASN BIASN 0 {common - differential / 2}")
    for index, node in enumerate(NODES):
        lines.append(f"IAC{index} 0 xcore.{node.lower()} DC 0 AC 0")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("op")
    lines.append("wrdata bias.txt " + " ".join(f"xcore.{node.lower()}" for node in NODES) + " biasp biasn")
    for index in range(len(NODES)):
        for other in range(len(NODES)):
            lines.append(f"alter IAC{other} ac = {1 if other == index else 0}")
        lines.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
        columns = " ".join(f"xcore.{node.lower()}" for node in NODES)
        lines.append(f"wrdata column{index}.txt {columns}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_column(path):
    """Complex node voltages from one wrdata file of an AC run at one frequency."""
    text = pathlib.Path(path).read_text().split()
    values = [float(item) for item in text]
    if len(values) != 3 * len(NODES):
        raise ValueError(f"{path}: expected {3 * len(NODES)} numbers, read {len(values)}")
    # wrdata writes frequency, real, imaginary for every vector
    return np.array([complex(values[3 * k + 1], values[3 * k + 2]) for k in range(len(NODES))])


def capacitance_matrix(columns):
    impedance = np.column_stack(columns)
    admittance = np.linalg.inv(impedance)
    return admittance.imag / (2 * np.pi * FREQUENCY)


def check_bias(path):
    """Every floating node at its bias level; a leak that moves one would load it elsewhere."""
    values = [float(item) for item in pathlib.Path(path).read_text().split()][1::2]
    if len(values) != len(NODES) + 2:
        raise ValueError(f"{path}: expected {len(NODES) + 2} levels, read {len(values)}")
    bias = {"P": values[-2], "N": values[-1]}
    for node, level in zip(NODES, values):
        if abs(level - bias[node[-1]]) > BIAS_TOLERANCE_V:
            raise RuntimeError(f"{path}: {node} sits at {level:.4f} V against its bias {bias[node[-1]]:.4f} V")


def run_matrix(folder, deck, timeout):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nodecap.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "nodecap.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=timeout)
    (folder / "nodecap.log").write_text(run.stdout + run.stderr)
    check_log(run.returncode, run.stdout + run.stderr, folder / "nodecap.log")
    check_bias(folder / "bias.txt")
    return capacitance_matrix([read_column(folder / f"column{index}.txt") for index in range(len(NODES))])


def measure(work, header, netlist, core, vdd, codes=(0, 16, 31), timeout=600):
    """Capacitance matrices (F) at each trim code, keyed by code, floating nodes at VCM."""
    work = pathlib.Path(work)
    return {code: run_matrix(work / f"nodecap_{code}", deck_text(header, netlist, core, code, vdd), timeout)
            for code in codes}


def measure_levels(work, header, netlist, core, vdd, levels=LEVELS, timeout=600, common=VCM):
    """Capacitance matrices at mid-code with the floating nodes at each held level."""
    work = pathlib.Path(work)
    return {level: run_matrix(work / f"nodecap_level_{index}",
                              deck_text(header, netlist, core, 16, vdd, level, common), timeout)
            for index, level in enumerate(levels)}


def island_charge(levels):
    """Charge each floating node holds beyond its linear value at VCM, per sampled level.

    Along the sampling path every node of half P moves by +u/2 and every node of
    half N by -u/2, so node i gains (sum of its P columns - sum of its N columns)/2
    per volt of u. The linear model takes that slope at u = 0.
    """
    grid = np.array(sorted(levels))
    if 0.0 not in grid:
        raise ValueError("the level grid needs 0 V")
    direction = np.array([0.5, 0.5, 0.5, -0.5, -0.5, -0.5])
    slope = np.array([levels[level] @ direction for level in grid])
    excess = slope - slope[grid == 0.0][0]
    charge = np.zeros_like(excess)
    for index in range(1, len(grid)):
        charge[index] = charge[index - 1] + 0.5 * (excess[index] + excess[index - 1]) * (grid[index] - grid[index - 1])
    charge -= charge[grid == 0.0][0]
    return grid, charge


def as_json(matrices):
    return {"nodes": NODES, "frequency_hz": FREQUENCY,
            "matrices_f": {str(code): matrix.tolist() for code, matrix in matrices.items()}}


if __name__ == "__main__":
    import sys
    out = measure(sys.argv[1], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  str(pathlib.Path(__file__).resolve().parent.parent / "spice" / "sar_core.spice"),
                  float(os.environ["SIGNOFF_VDD"]))
    print(json.dumps(as_json(out), indent=1), file=sys.stderr)
