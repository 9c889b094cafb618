# ------------------------------------------------------------------------------
# netlist.py   array read from the tsc_array subcircuit
# ------------------------------------------------------------------------------
import ast
import operator
import os
import re
from pathlib import Path

from .array import (BANK_BITS, BANK_CELLS, BANKS, BITS, HALVES, NODES, Array,
                    Capacitor)

SUBCIRCUIT = "TSC_ARRAY"
DEVICE = "CAP_CMIM"
CAP_CORNERS = ("typ", "bcs", "wcs")
MODEL_DIR = ("ihp-sg13g2", "libs.tech", "ngspice", "models")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


# ==============================================================================
# Values
# ==============================================================================

def spice_number(text):
    """A SPICE number with its scale letter (5.1u, 1.575U, 2.52e-6, 3meg); trailing units are dropped."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise ValueError(f"unparsable value '{text}'")
    number, suffix = float(match.group(1)), match.group(2).lower()
    for scale in ("meg", "mil"):
        if suffix.startswith(scale):
            return number * SCALES[scale]
    if suffix and suffix[0] in SCALES:
        return number * SCALES[suffix[0]]
    return number


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub,
              ast.Mult: operator.mul, ast.Div: operator.truediv}


def arithmetic(text):
    """Numbers joined by + - * / and parentheses, as the kit writes its corner factors."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        raise ValueError(f"unsupported expression '{text}'")
    return walk(ast.parse(text.strip().strip("'{}"), mode="eval"))


# ==============================================================================
# Kit capacitance
# ==============================================================================

def model_dir(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the cap_cmim corner cannot be read")
    return Path(root).joinpath(*MODEL_DIR)


def cap_constants(corner="typ", pdk_root=None):
    """Area (F/um^2) and perimeter (F/um) capacitance of cap_cmim at a cap corner of the kit."""
    corner = cap_corner(corner)
    folder = model_dir(pdk_root)
    try:
        corners = (folder / "cornerCAP.lib").read_text()
        models = (folder / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's capacitor models: {error}") from None

    section = re.search(rf"^\.lib\s+cap_{corner}\s*$(.*?)^\.endl", corners,
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not section:
        raise NetlistError(f"section cap_{corner} not found in {folder / 'cornerCAP.lib'}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(.+?)\s*$", section.group(1),
                     re.IGNORECASE | re.MULTILINE)
    perimeter = re.search(r"\.model\s+cmim_core\s.*?\bCJSW\s*=\s*([^\s)]+)", models,
                          re.IGNORECASE | re.DOTALL)
    if not area or not perimeter:
        raise NetlistError(f"cap_carea or CJSW of cmim_core not found under {folder}")
    try:
        return arithmetic(area.group(1)), spice_number(perimeter.group(1))
    except ValueError as error:
        raise NetlistError(f"cap_cmim constants at cap_{corner}: {error}") from None


def cap_corner(name):
    """Kit cap corner for a signoff cap setting; no setting means typical."""
    if name is None or str(name).strip().lower() in ("", "none", "typ", "typical", "tt"):
        return "typ"
    name = str(name).strip().lower()
    if name not in CAP_CORNERS:
        raise NetlistError(f"unknown cap corner '{name}', expected one of {', '.join(CAP_CORNERS)}")
    return name


# ==============================================================================
# Parsing
# ==============================================================================

def logical_lines(text):
    """Comment-free lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;|//", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Name -> (ports, body lines), names upper case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            current = words[1].upper()
            ports = [word.upper() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found[current] = (ports, [])
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance_parts(line):
    """Nodes, subcircuit name and parameters of an X line."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not plain:
        raise NetlistError(f"instance without a subcircuit: {line}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return [word.upper() for word in plain[:-1]], plain[-1].upper(), params


def flatten(name, library, mapping, prefix, depth=0, wiring=None):
    """cap_cmim instances of a subcircuit as (name, plus, minus, params), nets mapped to the top.

    Plain capacitors and resistors, as an extraction writes for wiring and the
    substrate, are not devices of the array: their values are checked and the
    capacitors go to wiring as (name, net, net, farads) when a list is given.
    """
    if depth > 20:
        raise NetlistError(f"subcircuits nest too deep below {name}")
    ports, body = library[name]
    found = []
    for line in body:
        first = line[0].lower()
        if first == ".":
            keyword = line.split()[0].lower()
            if keyword in (".param", ".ic", ".nodeset"):
                continue
            raise NetlistError(f"unsupported statement in {name}: {line}")
        instance = prefix + line.split()[0].upper()
        if first in "cr":
            words = line.split()
            if len(words) < 4:
                raise NetlistError(f"{instance}: element needs two nodes and a value: {line}")
            try:
                value = spice_number(words[3])
            except ValueError as error:
                raise NetlistError(f"{instance}: {error}") from None
            nets = [mapping.get(word.upper(), word.upper() if not prefix else f"{prefix}{word.upper()}")
                    for word in words[1:3]]
            if first == "c" and not 0 <= value < 1e-9:
                raise NetlistError(f"{instance}: {words[3]} is not a wiring capacitance (0 to 1 nF)")
            if first == "c" and wiring is not None:
                wiring.append((instance, nets[0], nets[1], value))
            continue
        if first != "x":
            raise NetlistError(f"unsupported element in {name} (only cap_cmim, subcircuits and wiring R and C): "
                               f"{line}")
        nodes, device, params = instance_parts(line)
        nets = [mapping.get(node, node if not prefix else f"{prefix}{node}") for node in nodes]
        if device == DEVICE:
            if len(nets) != 2:
                raise NetlistError(f"{instance}: cap_cmim needs two nodes, found {len(nets)}")
            found.append((instance, nets[0], nets[1], params))
        elif device in library:
            inner_ports = library[device][0]
            if len(inner_ports) != len(nets):
                raise NetlistError(f"{instance}: {device} has {len(inner_ports)} ports, {len(nets)} given")
            found += flatten(device, library, dict(zip(inner_ports, nets)), instance + ".", depth + 1, wiring)
        else:
            raise NetlistError(f"{instance}: subcircuit {device} is not defined in the file")
    return found


# ==============================================================================
# Node names
# ==============================================================================

def classify(net):
    """(kind, half, target, index) of a net of the array."""
    if net == "VSSA":
        return "ground", None, "", 0
    patterns = (
        (r"(TOP|X1|X2)_([PN])", lambda m: ("node", m[2], m[1], 0)),
        (r"BH_([PN])([0-5])", lambda m: ("bit", m[1], f"H{m[2]}", 0)),
        (r"BM_([PN])([01])", lambda m: ("bit", m[1], f"M{m[2]}", 0)),
        (r"BL_([PN])([01])", lambda m: ("bit", m[1], f"L{m[2]}", 0)),
        (r"BCAL_([PN])", lambda m: ("bit", m[1], "CAL", 0)),
        (r"BTHM_([PN])([0-4])", lambda m: ("bank", m[1], "HM", int(m[2]))),
        (r"BTML_([PN])([0-4])", lambda m: ("bank", m[1], "ML", int(m[2]))),
    )
    for pattern, build in patterns:
        match = re.fullmatch(pattern, net)
        if match:
            return build(match)
    return None


def capacitor(instance, plus, minus, params, path):
    """Model capacitors of one cap_cmim; a dummy with both plates on one net gives none."""
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}: {instance} has no {key}=")
    try:
        w, l = (spice_number(params[key]) * 1e6 for key in ("w", "l"))
        count = spice_number(params.get("m", "1"))
    except ValueError as error:
        raise NetlistError(f"{path}: {instance}: {error}") from None
    if not (0 < w < 1000 and 0 < l < 1000):
        raise NetlistError(f"{path}: {instance} has w={params['w']} l={params['l']}, outside 0..1 mm")
    if count != int(count) or count < 1:
        raise NetlistError(f"{path}: {instance} has m={params['m']}, not a whole number")

    if plus == minus:
        return []
    ends = []
    for net in (plus, minus):
        kind = classify(net)
        if kind is None:
            raise NetlistError(f"{path}: {instance} connects unknown node {net}")
        ends.append(kind)
    floating = [end for end in ends if end[0] == "node"]
    other = [end for end in ends if end[0] != "node"]
    if not floating:
        raise NetlistError(f"{path}: {instance} touches none of TOP, X1, X2 ({plus}, {minus})")
    half = floating[0][1]
    if len(floating) == 2:
        if floating[1][1] != half:
            raise NetlistError(f"{path}: {instance} joins the two halves ({plus}, {minus})")
        nodes = tuple(NODES.index(end[2]) for end in floating)
        if nodes[0] == nodes[1]:
            raise NetlistError(f"{path}: {instance} has both plates on {plus}")
        kind, target, index = "couple", "", 0
    else:
        kind, side, target, index = other[0]
        if side is not None and side != half:
            raise NetlistError(f"{path}: {instance} joins {plus} and {minus} of different halves")
        nodes = (NODES.index(floating[0][2]),)
    return [Capacitor(instance if count == 1 else f"{instance}.{copy}", half, kind, nodes,
                      target, index, w, l) for copy in range(int(count))]


def wiring_capacitor(instance, first, second, value):
    """A wiring capacitor of an extraction as a model capacitor, or None where it touches no floating node.

    Between two floating nodes of one half it couples them, to a bit or bank line
    of the same half it adds to that line's weight, and to anything else (ground,
    the substrate, a net of the other half) it loads its node to ground. The
    model's halves are solved apart, so coupling across the halves is taken as
    load on each side.
    """
    ends = [classify(net) for net in (first, second)]
    floating = [end for end in ends if end is not None and end[0] == "node"]
    if not floating:
        return None
    half = floating[0][1]
    own = floating[0]
    other = ends[1] if ends[0] is own else ends[0]
    if other is not None and other[0] == "node" and other[1] == half and other[2] != own[2]:
        return Capacitor(instance, half, "couple", (NODES.index(own[2]), NODES.index(other[2])), value=value)
    if other is not None and other[0] in ("bit", "bank") and other[1] == half:
        return Capacitor(instance, half, other[0], (NODES.index(own[2]),), other[2], other[3], value=value)
    return Capacitor(instance, half, "ground", (NODES.index(own[2]),), value=value)


def check(caps, path):
    caps = [cap for cap in caps if not cap.wiring]
    for half in HALVES:
        present = {cap.target for cap in caps if cap.half == half and cap.kind == "bit"}
        for bit in BITS:
            if bit not in present:
                raise NetlistError(f"{path}: bit {bit} of half {half} has no capacitor")
        for bank in BANKS:
            counts = [sum(1 for cap in caps if cap.half == half and cap.kind == "bank"
                          and cap.target == bank and cap.index == bit) for bit in range(BANK_BITS)]
            if tuple(counts) != BANK_CELLS:
                raise NetlistError(f"{path}: {bank} bank of half {half} has cells {counts} on bits 0..4,"
                                   f" expected {list(BANK_CELLS)}")
        for pair in ((0, 1), (1, 2)):
            if not any(cap.kind == "couple" and set(cap.nodes) == set(pair) and cap.half == half
                       for cap in caps):
                names = "-".join(NODES[node] for node in pair)
                raise NetlistError(f"{path}: half {half} has no capacitor {names}")


def read_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from None
    library = subcircuits(text)
    if SUBCIRCUIT not in library:
        raise NetlistError(f"{path}: subcircuit tsc_array not found")
    return library


def read_array(path, cap="typ", pdk_root=None, constants=None, wiring=True):
    """Array of subcircuit tsc_array in a SPICE file, at a cap corner of the kit.

    The file may be the schematic or an extracted netlist. Shorted dummies are
    left out. An extraction's wiring capacitors on TOP, X1 and X2 join the
    array as fixed capacitors unless wiring is False.
    """
    library = read_library(path)
    carea, cperimeter = constants if constants else cap_constants(cap, pdk_root)
    caps = []
    found = []
    for instance, plus, minus, params in flatten(SUBCIRCUIT, library, {}, "", wiring=found):
        caps += capacitor(instance, plus, minus, params, path)
    check(caps, path)
    if wiring:
        for instance, first, second, value in found:
            extra = wiring_capacitor(instance, first, second, value)
            if extra is not None and value > 0:
                caps.append(extra)
    return Array(tuple(caps), carea, cperimeter)


def read_wiring(path):
    """Plain capacitors of tsc_array summed for each pair of nets, {(net, net): farads}, names sorted."""
    wiring = []
    flatten(SUBCIRCUIT, read_library(path), {}, "", wiring=wiring)
    total = {}
    for _, first, second, value in wiring:
        key = tuple(sorted((first, second)))
        total[key] = total.get(key, 0.0) + value
    return total
