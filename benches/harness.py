# ------------------------------------------------------------------------------
# harness.py   whole-converter transient decks and their results
# ------------------------------------------------------------------------------
"""Deck writer, runner and readers shared by the converter and sine benches."""
import os
import pathlib
import re
import subprocess
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "sar_core.spice"
PERIOD_NS = 62.5
RESET_NS = 100.0
# held top-plate difference: after the sampling switch opens and the scaling
# plates are back on their drivers, before the DAC moves
HELD_NS = 4 * PERIOD_NS + 30.0
# pin voltage: just before the sampling switch opens
OPEN_NS = 4 * PERIOD_NS - 2.0
VCM = 0.6

# ==============================================================================
# Digital interface
# ==============================================================================
# Output bus of converter_seq, bit 0 first. Each bit leaves the digital domain
# through a dac_bridge and one real inverter, so the bus carries it inverted.

OUTPUT_BITS = (["SAMPLE", "CAL", "CMP_CLK"]
               + [f"DP{i}" for i in range(11)]
               + [f"DN{i}" for i in range(11)]
               + [f"TRIM_HM{i}" for i in range(5)]
               + [f"TRIM_ML{i}" for i in range(5)]
               + [f"TRIM_OS{i}" for i in range(6)]
               + ["DOUT_VALID", "CAL_DONE", "CAL_ERROR"])
CORE_INPUTS = OUTPUT_BITS[:-3]
BROKEN = ("simulation interrupted", "imestep too small", "co-simulator input counts",
          "co-simulator output counts", "Unable to open input file")
SAVED = ["v(xcore.top_p)", "v(xcore.top_n)", "v(xcore.x1_p)", "v(xcore.x1_n)",
         "v(xcore.x2_p)", "v(xcore.x2_n)", "i(VDDA)", "i(VREFSRC)", "v(VINP)", "v(VINN)"]


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SystemExit(f"{name} is not set; run this bench through signoff")
    return value


class Run:
    """What signoff hands a command bench at one corner or sample."""

    def __init__(self):
        self.work = pathlib.Path(env("SIGNOFF_DIR"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.started = time.time()


def env_cap():
    """Cap corner of the kit; the typical corner sets none."""
    cap = os.environ.get("SIGNOFF_CAP", "")
    if cap in ("", "none"):
        if env("SIGNOFF_PROCESS") != "tt":
            raise SystemExit("SIGNOFF_CAP is not set at a non-typical corner")
        return "typ"
    return cap


def core_ports():
    ports = ["VINP", "VINN", "VREF", "VDDA", "VSSA", "SAMPLE", "CAL", "CMP_CLK"]
    ports += [f"DP{i}" for i in range(10, -1, -1)] + [f"DN{i}" for i in range(10, -1, -1)]
    for bank, width in (("TRIM_HM", 5), ("TRIM_ML", 5), ("TRIM_OS", 6)):
        ports += [f"{bank}{i}" for i in range(width - 1, -1, -1)]
    return ports + ["CMPP", "CMPN"]


def compile_controller(work):
    """Icarus build of the controller inside its bench sequencer."""
    work = pathlib.Path(work)
    target = work / "converter_seq.vvp"
    command = ["iverilog", "-g2012", "-s", "converter_seq", "-o", str(target),
               str(ROOT / "rtl" / "sar_ctrl.sv"), str(ROOT / "benches" / "converter_seq.sv")]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + run.stdout + run.stderr)
    return target


def input_pwl(points):
    """PWL text from (time ns, differential volts) steps with 2 ns ramps."""
    pieces_p, pieces_n = [], []
    previous = None
    for time_ns, level in points:
        if previous is not None:
            pieces_p.append(f"{time_ns:.3f}n {VCM + previous / 2:.6f}")
            pieces_n.append(f"{time_ns:.3f}n {VCM - previous / 2:.6f}")
            time_ns += 2.0
        pieces_p.append(f"{time_ns:.3f}n {VCM + level / 2:.6f}")
        pieces_n.append(f"{time_ns:.3f}n {VCM - level / 2:.6f}")
        previous = level
    return " ".join(pieces_p), " ".join(pieces_n)


def deck_text(header, netlist, vvp, mode, vdd, stop_ns, input_points, sine=None, extra_save=(),
              second_reset=None):
    """Transient deck of sar_core with the controller in d_cosim."""
    lines = ["* colsplit-sar whole converter",
             f".include {header}", f".include {netlist}", f".include {CORE}", ""]

    lines += ["* supplies",
              f"VDDA VDDA 0 {vdd}", f"VDDD VDDD 0 {vdd}", "VSSA VSSA 0 0",
              "VREFSRC VREFSRC 0 1.0",
              "* 10 Ohm source, 1 nF package decoupling at the pin",
              "RREF VREFSRC VREF 10", "CREF VREF 0 1n", ""]

    lines.append("* inputs through 50 Ohm")
    if sine is None:
        pwl_p, pwl_n = input_pwl(input_points)
        lines += [f"VSP SRCP 0 PWL({pwl_p})", f"VSN SRCN 0 PWL({pwl_n})"]
    else:
        amplitude, frequency, delay_ns = sine
        lines += [f"VSP SRCP 0 SIN({VCM} {amplitude / 2} {frequency} {delay_ns}n)",
                  f"VSN SRCN 0 SIN({VCM} {-amplitude / 2} {frequency} {delay_ns}n)"]
    lines += ["RINP SRCP VINP 50", "RINN SRCN VINN 50", ""]

    lines += ["* clock and reset, 100 ps edges, through a buffer",
              f"VCLK CLKSRC 0 PULSE(0 {vdd} {PERIOD_NS / 2}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)",
              f"VRST RSTSRC 0 PWL({reset_pwl(vdd, second_reset)})"]
    lines += inverter("BUFCLK1", "CLKSRC", "CLKB") + inverter("BUFCLK2", "CLKB", "CLKA")
    lines += inverter("BUFRST1", "RSTSRC", "RSTB") + inverter("BUFRST2", "RSTB", "RSTA")
    lines += ["* controller input load on the comparator",
              *inverter("LOADCMP", "CMPP", "CMPLOAD"), ""]

    # bus lists are most significant bit first
    outputs = " ".join("d_" + name for name in reversed(OUTPUT_BITS))
    lines += ["* controller",
              "AIN [CLKA RSTA CMPP] [dclk drst dcmp] bridge_in",
              f".model bridge_in adc_bridge (in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=50p fall_delay=50p)",
              f"ACTRL [dcmp drst dclk] [{outputs}] controller",
              f".model controller d_cosim simulation=\"ivlng\" delay=100p",
              # ngspice lowercases sim_args, so the build is named relative to the run folder
              f"+ sim_args=[\"{pathlib.Path(vvp).name}\" \"+log+converter_seq.log\" \"+mode_{mode}\"]"]
    lines.append("* every output leaves through a bridge into one real inverter")
    for name in CORE_INPUTS:
        lines.append(f"ANOT{name} d_{name} d_{name}_b inverter_digital")
        lines.append(f"AOUT{name} [d_{name}_b] [{name}_B] bridge_out")
        lines += inverter(f"DRV{name}", f"{name}_B", name)
    lines += [".model inverter_digital d_inverter (rise_delay=10p fall_delay=10p)",
              f".model bridge_out dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)", ""]

    lines.append("* analog core")
    lines.append("XCORE " + " ".join(core_ports()) + " sar_core")
    lines.append("")

    saved = SAVED + list(extra_save)
    lines += [".option method=gear reltol=1e-4",
              ".save " + " ".join(saved),
              f".tran 1n {stop_ns:.1f}n 0 uic",
              ".control", "set num_threads=1", "run",
              "wrdata waves.txt " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reset_pwl(vdd, second_reset=None):
    """Reset released at RESET_NS, and optionally asserted again between two times."""
    points = [(0, 0), (RESET_NS, 0), (RESET_NS + 0.1, vdd)]
    if second_reset:
        start, stop = second_reset
        points += [(start, vdd), (start + 0.1, 0), (stop, 0), (stop + 0.1, vdd)]
    return " ".join(f"{time:.3f}n {level}" for time, level in points)


def inverter(name, node_in, node_out, supply="VDDD"):
    return [f"XMP{name} {node_out} {node_in} {supply} {supply} sg13_lv_pmos w=1u l=0.13u "
            "as=0.29p ad=0.29p ps=2.58u pd=2.58u",
            f"XMN{name} {node_out} {node_in} VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u "
            "as=0.145p ad=0.145p ps=1.58u pd=1.58u"]


def run_ngspice(work, deck, timeout_s):
    work = pathlib.Path(work)
    (work / "converter.sp").write_text(deck)
    start = time.time()
    try:
        run = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=work, capture_output=True,
                             text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {timeout_s} s")
    elapsed = time.time() - start
    log = run.stdout + run.stderr
    (work / "ngspice.log").write_text(log)
    check_log(run.returncode, log, work / "ngspice.log")
    if not (work / "waves.txt").exists():
        raise RuntimeError("ngspice wrote no waveforms")
    return elapsed


def check_log(returncode, log, where):
    """Raise when an ngspice run failed. A run that stops early can still exit 0."""
    if returncode != 0 or re.search(r"^\s*(Error|ERROR)", log, re.M) or any(text in log for text in BROKEN):
        raise RuntimeError(f"ngspice failed (exit {returncode}), see {where}")


def read_waves(path, names, least_rows=2):
    """Columns of a wrdata file: each vector is written as a time, value pair."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} is missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < least_rows:
        raise RuntimeError(f"{path}: expected {2 * len(names)} columns and {least_rows} rows, read {data.shape}")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def value_at(waves, name, time_s):
    return float(np.interp(time_s, waves["time"], waves[name]))


def average(waves, name, start_s, stop_s):
    time_axis = waves["time"]
    mask = (time_axis >= start_s) & (time_axis <= stop_s)
    if mask.sum() < 2:
        raise RuntimeError(f"no samples of {name} between {start_s} and {stop_s}")
    return float(np.trapezoid(waves[name][mask], time_axis[mask]) / (time_axis[mask][-1] - time_axis[mask][0]))
