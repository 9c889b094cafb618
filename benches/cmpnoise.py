# ------------------------------------------------------------------------------
# cmpnoise.py   comparator input noise estimate from .noise
# ------------------------------------------------------------------------------
"""Input-referred noise of one comparator decision, an estimate from .noise.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the decision is split into a preamp part (latch in reset) and a
latch part (a fixture at the start of evaluation), each averaged over the
latch's integration window. The comparator document gives the method and its
assumptions.
"""
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

F_LOW          = 1e4       # Hz, noise below this acts as offset
F_HIGH         = 1e11      # Hz
PER_DECADE     = 20
TRIM_CODE      = 32
SOURCE_OHMS    = 500.0     # top-plate source as in the comparator testbench
TOP_PLATE_F    = 3.5e-12
CHOKE_H        = 1.0
STROBE_NS      = 2.0
INPUT_STEP_V   = 1e-3      # differential input of the strobe transient
VCM_CONVERSION = 0.547     # V, top plates during conversions, after the input scaling

LATCH = ("xmclk", "xmsap", "xmsan", "xmcnn", "xmcnp", "xmcpn", "xmcpp",
         "xmrln", "xmrlp", "xmrxn", "xmrxp")
LOAD_RESISTORS = ("xdut.xrloadp", "xdut.xrloadn")

# First match wins, so the tail comes ahead of the trim sinks. Devices added for
# calibration carry "cal" in their names, and those on the preamp outputs end
# in the node they load (pm, pp).
GROUPS = (
    ("input_pair",        r"xdut\.xmin[pn]"),
    ("load_resistors",    r"xdut\.xrload[pn]"),
    ("tail_and_bias",     r"xdut\.xmtail|xbias\..*"),
    ("offset_trim",       r"xdut\.(xmt[pn]\d|xmtref|xrtref|xm[gz][pn]\d|xmi\d[np])"),
    ("latch_devices",     r"xdut\.(" + "|".join(LATCH) + r")"),
    ("preamp_calibration", r"xdut\.x\w*calp[mp](\..*)?"),
    ("latch_calibration", r"xdut\.x\w*cal\w*(\..*)?"),
)
LATCH_SIDE = ("latch_devices", "latch_calibration", "other")

PORT_NODES = {"INP": "inp", "INN": "inn", "CLK": "clk", "CALM": "calm", "IBIAS": "ibias",
              "OUTP": "outp", "OUTN": "outn", "VDDA": "vdda", "VSSA": "0",
              "OS5": "os5", "OS4": "os4", "OS3": "os3", "OS2": "os2", "OS1": "os1", "OS0": "os0"}


@dataclasses.dataclass
class Estimate:
    """Input-referred rms noise of one decision in volts, an estimate from .noise."""
    total: float
    preamp: float
    latch: float
    flicker: float
    bandwidth_hz: float
    parts: dict
    resistors: dict
    gain: float
    window_s: float

    def figures(self, prefix="cmp_noise"):
        rows = [(f"{prefix}_uv", self.total * 1e6),
                (f"{prefix}_preamp_uv", self.preamp * 1e6),
                (f"{prefix}_latch_uv", self.latch * 1e6),
                (f"{prefix}_flicker_uv", self.flicker * 1e6)]
        rows += [(f"{prefix}_{name}_uv", value * 1e6) for name, value in self.parts.items()]
        rows += [(f"{prefix}_res_{name.split('.')[-1]}_uv", value * 1e6) for name, value in self.resistors.items()]
        rows += [(f"{prefix}_preamp_gain", self.gain), (f"{prefix}_preamp_bandwidth_mhz", self.bandwidth_hz * 1e-6),
                 (f"{prefix}_window_ps", self.window_s * 1e12)]
        return rows


# ==============================================================================
# Raw files
# ==============================================================================

def read_raw(path):
    """Vectors of an ASCII ngspice raw file as a list of (name, array), in file order.

    Names may repeat (the kit's MOS model reports two flicker sources under one
    name), so the columns are kept as a list. Complex data comes back complex.
    """
    text = pathlib.Path(path).read_text()
    lines = text.split("\n")
    header = {}
    for line in lines:
        if line.startswith(("Variables:", "Values:")):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        complex_data = "complex" in header["Flags"]
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: not an ASCII raw file ({error})")
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    tokens = " ".join(lines[values:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: expected {points * (count + 1)} values, read {len(tokens)}")
    data = np.empty((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        row = tokens[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for column, token in enumerate(row):
            if complex_data:
                real, imaginary = token.split(",")
                data[point, column] = complex(float(real), float(imaginary))
            else:
                data[point, column] = float(token)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return [(name, data[:, column]) for column, name in enumerate(names)]


def vector(columns, name):
    found = [values for key, values in columns if key == name]
    if len(found) != 1:
        raise KeyError(f"vector {name}: found {len(found)} times")
    return found[0]


# ==============================================================================
# Noise spectra
# ==============================================================================

@dataclasses.dataclass
class Spectra:
    """Output noise power densities (V^2/Hz) of one .noise run, by device."""
    frequency: np.ndarray
    total: np.ndarray
    devices: dict           # instance path -> total power density
    flicker: dict           # instance path -> flicker power density


def device_spectra(columns, tolerance=0.01):
    """Split the noise1 vectors of a .noise run into device totals and their flicker parts.

    A device total is an onoise_ vector that no other onoise_ vector prefixes
    with an underscore. The device totals must add up to onoise_spectrum.
    """
    frequency = vector(columns, "frequency").real
    total = vector(columns, "onoise_spectrum").real ** 2
    names = [name for name, _ in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    unique = set(names)
    totals = sorted(name for name in unique
                    if not any(name != other and name.startswith(other + "_") for other in unique))
    if not totals:
        raise ValueError("no device noise vectors; was .noise run with a summary count?")
    devices, flicker = {}, {}
    for name in totals:
        path = re.sub(r"^[a-z]\.", "", name[len("onoise_"):])
        for tail in (".nsg13_lv_nmos", ".nsg13_lv_pmos", ".nr1"):
            if path.endswith(tail):
                path = path[: -len(tail)]
        devices[path] = devices.get(path, 0.0) + vector(columns, name).real ** 2
        parts = [values.real ** 2 for key, values in columns
                 if key.startswith(name + "_") and re.search(r"flicker|1overf|1/f", key[len(name):])]
        flicker[path] = flicker.get(path, 0.0) + (sum(parts) if parts else np.zeros_like(frequency))
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > tolerance * total):
        worst = float(np.max(np.abs(summed - total) / total))
        raise ValueError(f"device noise does not add up to onoise_spectrum (worst {worst:.3g})")
    return Spectra(frequency, total, devices, flicker)


def window(frequency, window_s):
    """Power gain of an average over window_s seconds."""
    return np.sinc(frequency * window_s) ** 2


def integrate(frequency, density, f_low=F_LOW):
    """Integral of a power density over frequency, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    keep = frequency >= f_low * (1 - 1e-9)
    if keep.sum() < 2:
        raise ValueError(f"fewer than two points above {f_low} Hz")
    if np.any(density < 0):
        raise ValueError("negative noise density")
    return float(np.trapezoid(density[keep] * frequency[keep], np.log(frequency[keep])))


def corner_frequency(frequency, response):
    """First frequency at which a response has fallen 3 dB below its first point."""
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the response has no 3 dB corner inside the sweep")
    index = below[0]
    # log-linear between the two points that straddle the corner
    level = magnitude[0] / math.sqrt(2)
    ratio = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** ratio)


def group_of(path):
    for name, pattern in GROUPS:
        if re.fullmatch(pattern, path):
            return name
    return "other"


# ==============================================================================
# Estimate
# ==============================================================================

def combine(preamp_spectra, preamp_gain, latch_spectra, latch_gain, window_s, f_low=F_LOW):
    """Input-referred noise of one decision from the two .noise runs.

    preamp_gain is the complex PP - PM response to the input on the preamp
    run's frequencies, latch_gain the complex XN - XP response to PP - PM on
    the latch run's. Both parts are averaged over the latch window and referred
    to the input by the preamp's gain at the lowest frequency. Returns volts.
    """
    gain = preamp_gain[0]
    if gain.real <= 0:
        raise ValueError(f"PP - PM must rise with INP, the preamp gain is {gain:.4g}")
    dc_gain = abs(gain)

    parts, resistors = {}, {}
    weight = window(preamp_spectra.frequency, window_s)
    flicker = integrate(preamp_spectra.frequency, sum(preamp_spectra.flicker.values()) * weight, f_low)
    for path, density in preamp_spectra.devices.items():
        variance = integrate(preamp_spectra.frequency, density * weight, f_low) / dc_gain ** 2
        group = group_of(path)
        parts[group] = parts.get(group, 0.0) + variance
        if re.fullmatch(r"(xdut|xbias)\.xr\w+", path):
            resistors[path] = math.sqrt(variance)
    for path in LOAD_RESISTORS:
        if resistors.get(path, 0.0) <= 0:
            raise ValueError(f"load resistor {path} makes no noise in .noise")
    preamp = sum(parts.values())

    missing = [name for name in LATCH if f"xdut.{name}" not in latch_spectra.devices]
    if missing:
        raise ValueError(f"latch devices missing from the .noise run: {', '.join(missing)}")
    transfer = np.abs(latch_gain) ** 2
    if transfer.shape != latch_spectra.frequency.shape or np.any(transfer <= 0):
        raise ValueError("the latch fixture needs a non-zero gain from PP - PM at every frequency")
    own = [path for path in latch_spectra.devices if group_of(path) in LATCH_SIDE]
    weight = window(latch_spectra.frequency, window_s) / transfer
    latch = integrate(latch_spectra.frequency, sum(latch_spectra.devices[path] for path in own) * weight, f_low)
    flicker += integrate(latch_spectra.frequency, sum(latch_spectra.flicker[path] for path in own) * weight, f_low)
    latch /= dc_gain ** 2

    parts = {name: math.sqrt(value) for name, value in sorted(parts.items())}
    return Estimate(total=math.sqrt(preamp + latch), preamp=math.sqrt(preamp), latch=math.sqrt(latch),
                    flicker=math.sqrt(flicker) / dc_gain,
                    bandwidth_hz=corner_frequency(preamp_spectra.frequency, preamp_gain),
                    parts=parts, resistors=resistors,
                    gain=dc_gain, window_s=window_s)


def latch_window(slope, threshold):
    """Time for the X nodes to fall by one NMOS threshold at their peak slope."""
    if not (slope < 0 and threshold > 0):
        raise ValueError(f"latch window needs a falling X node and a positive threshold, "
                         f"read slope {slope} V/s, threshold {threshold} V")
    return threshold / -slope


# ==============================================================================
# Decks
# ==============================================================================

def subckt_ports(netlist, name="comparator"):
    """Port names of a subcircuit, from the first .subckt line that defines it."""
    text = pathlib.Path(netlist).read_text()
    logical = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)$", logical, re.M | re.I)
    if match is None:
        raise ValueError(f"{netlist}: no .subckt {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def dut_line(ports, name="comparator"):
    nodes = []
    for port in ports:
        if port.upper() not in PORT_NODES:
            raise ValueError(f"comparator port {port} has no bench node")
        nodes.append(PORT_NODES[port.upper()])
    return "xdut " + " ".join(nodes) + f" {name}"


def frame(header, netlist, ports, vdd, vcm, clock, calibrate, title):
    """Supplies, clock buffer, top-plate source, trim code and loads around the comparator."""
    has_calm = any(port.upper() == "CALM" for port in ports)
    if calibrate and not has_calm:
        raise ValueError("calibration noise needs a comparator with a CALM port")
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             ".option sparse",
             f"vdda  vdda 0 {vdd}", f"vddd  vddd 0 {vdd}",
             "xbias ibias vdda 0 bias",
             f"vck   ck0 0 {clock}",
             "xck1n ck1 ck0 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u",
             "xck1p ck1 ck0 vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u",
             "xck2n clk ck1 0    0    sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u",
             "xck2p clk ck1 vddd vddd sg13_lv_pmos w=2u   l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u"]
    if has_calm:
        lines.append(f"vcalm calm 0 {vdd if calibrate else 0}")
    for bit in range(6):
        level = vdd if (TRIM_CODE >> bit) & 1 else 0
        lines.append(f"vos{bit} os{bit}s 0 {level}")
        lines.append(f"ros{bit} os{bit}s os{bit} 1k noisy=0")
    lines += ["xlpn loadp outp 0    0    sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u",
              "xlpp loadp outp vddd vddd sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u",
              "xlnn loadn outn 0    0    sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u",
              "xlnp loadn outn vddd vddd sg13_lv_pmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u",
              dut_line(ports)]
    return lines


def inputs(vcm, differential=0.0, ac=True):
    # The array's own kT/C is budgeted apart, so the source resistors are silent.
    drive = " ac 0.5" if ac else ""
    return [f"vinp sp 0 dc {vcm + differential / 2}{drive}",
            f"vinn sn 0 dc {vcm - differential / 2}{drive}{' 180' if ac else ''}",
            f"rinp sp inp {SOURCE_OHMS} noisy=0", f"rinn sn inn {SOURCE_OHMS} noisy=0",
            f"ctopp inp 0 {TOP_PLATE_F}", f"ctopn inn 0 {TOP_PLATE_F}"]


def sweep():
    return f"dec {PER_DECADE} {F_LOW:g} {F_HIGH:g}"


def preamp_deck(header, netlist, ports, vdd, vcm, calibrate=False):
    lines = frame(header, netlist, ports, vdd, vcm, "dc 0", calibrate, "comparator noise, latch in reset")
    lines += inputs(vcm)
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op",
              f"ac {sweep()}", "write preamp_ac.raw v(xdut.pp) v(xdut.pm)",
              f"noise v(xdut.pp,xdut.pm) vinp {sweep()} 1",
              "setplot noise1", "write preamp_noise.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(header, netlist, ports, vdd, vcm, calibrate=False):
    # The chokes hold XN, XP, LN and LP at VDDA for the operating point and
    # leave them free above a few MHz, as at the start of evaluation.
    lines = frame(header, netlist, ports, vdd, vcm, f"dc {vdd}", calibrate,
                  "comparator noise, latch at the start of evaluation")
    lines += inputs(vcm)
    lines += [f"lxn vdda xdut.xn {CHOKE_H}", f"lxp vdda xdut.xp {CHOKE_H}",
              f"lln vdda xdut.ln {CHOKE_H}", f"llp vdda xdut.lp {CHOKE_H}"]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op",
              "let vth = @n.xdut.xmcnn.nsg13_lv_nmos[vth]",
              'echo "cmpnoise: vth = $&vth"',
              f"ac {sweep()}", "write latch_ac.raw v(xdut.xn) v(xdut.xp) v(xdut.pp) v(xdut.pm)",
              f"noise v(xdut.xn,xdut.xp) vinp {sweep()} 1",
              "setplot noise1", "write latch_noise.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def strobe_deck(header, netlist, ports, vdd, vcm, calibrate=False):
    clock = f"pulse(0 {vdd} {STROBE_NS}n 100p 100p 31.1n 62.5n)"
    lines = frame(header, netlist, ports, vdd, vcm, clock, calibrate, "comparator noise, strobe transient")
    lines += inputs(vcm, INPUT_STEP_V, ac=False)
    lines += [".option method=gear reltol=1e-4",
              ".control", "set num_threads=1",
              f"tran 1p {STROBE_NS + 1.5}n 0 1p",
              "let xcm = (v(xdut.xn) + v(xdut.xp))/2",
              "let slope = deriv(xcm)",
              f"meas tran slope_min min slope from={STROBE_NS - 0.1}n to={STROBE_NS + 1.5}n",
              'echo "cmpnoise: slope = $&slope_min"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Runs
# ==============================================================================

def scalars(log, names):
    """Values echoed as 'cmpnoise: name = value'; each must be there once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^cmpnoise: {name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: echoed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name}: not a number ({found[0]!r})")
        if not math.isfinite(value):
            raise ValueError(f"{name}: {value}")
        values[name] = value
    return values


def run(folder, name, deck, timeout=600):
    """One ngspice batch run in folder; returns its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {timeout} s on {name}")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    broken = ("simulation interrupted", "Unable to open", "no such vector", "Using KLU")
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)", log, re.M) or any(text in log for text in broken):
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / (name + '.log')}")
    if ".noise" in deck or "\nnoise " in deck:
        if "Using SPARSE" not in log:
            raise RuntimeError(f"{name}: the noise run did not use the sparse solver")
    return log


def difference(columns, plus, minus):
    return vector(columns, plus) - vector(columns, minus)


def estimate(work, header, netlist, vdd, vcm, calibrate=False, timeout=600):
    """Input-referred rms noise of one decision (an estimate from .noise) at one corner."""
    work = pathlib.Path(work)
    ports = subckt_ports(netlist)

    run(work, "preamp", preamp_deck(header, netlist, ports, vdd, vcm, calibrate), timeout)
    preamp_ac = read_raw(work / "preamp_ac.raw")
    preamp_gain = difference(preamp_ac, "v(xdut.pp)", "v(xdut.pm)")
    preamp_spectra = device_spectra(read_raw(work / "preamp_noise.raw"))

    log = run(work, "latch", latch_deck(header, netlist, ports, vdd, vcm, calibrate), timeout)
    threshold = scalars(log, ["vth"])["vth"]
    latch_ac = read_raw(work / "latch_ac.raw")
    latch_gain = (difference(latch_ac, "v(xdut.xn)", "v(xdut.xp)")
                  / difference(latch_ac, "v(xdut.pp)", "v(xdut.pm)"))
    latch_spectra = device_spectra(read_raw(work / "latch_noise.raw"))

    log = run(work, "strobe", strobe_deck(header, netlist, ports, vdd, vcm, calibrate), timeout)
    window_s = latch_window(scalars(log, ["slope"])["slope"], threshold)

    return combine(preamp_spectra, preamp_gain, latch_spectra, latch_gain, window_s)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run this through signoff")
    return value


def main():
    work = pathlib.Path(environment("SIGNOFF_DIR")) / "cmpnoise"
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    calibration_vcm = float(environment("SIGNOFF_VCM"))
    has_calm = any(port.upper() == "CALM" for port in subckt_ports(netlist))
    modes = (("cmp_noise", VCM_CONVERSION, False), ("cmp_noise_cal", calibration_vcm, has_calm))
    for prefix, vcm, calibrate in modes:
        result = estimate(work / prefix, header, netlist, vdd, vcm, calibrate)
        for name, value in result.figures(prefix):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"cmpnoise: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
