# ------------------------------------------------------------------------------
# array.py   capacitor network of the two-split array
# ------------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass

import numpy as np

NODES = ("TOP", "X1", "X2")
HALVES = ("P", "N")
BITS = ("H5", "H4", "H3", "H2", "H1", "H0", "M1", "M0", "L1", "L0", "CAL")
CONVERSION_BITS = BITS[:10]
BANKS = ("HM", "ML")
BANK_NODES = {"HM": "X1", "ML": "X2"}
BANK_BITS = 5
BANK_CELLS = (1, 2, 4, 8, 16)
CODES = 32
MID_CODE = 16

# ==============================================================================
# Kit and layout constants
# ==============================================================================

CAREA_TYP  = 1.5e-15      # F/um^2, cap_cmim at cap_typ
CPERIMETER = 40e-18       # F/um
MISMATCH   = 0.01         # relative sigma of 1 um^2 of cap_cmim
UNIT_SIDE    = 5.1        # um
HM_CELL_SIDE = 1.575      # um, Cu/10
ML_CELL_SIDE = 2.52       # um, Cu/4
F_OFF      = 1 / 20
TOP_LOAD   = 100e-15      # F, comparator, switches and wiring on TOP
X1_LOAD_CU = 0.4
X2_LOAD_CU = 0.3

# name, units, kind, nodes, bit
UNIT_GROUPS = (
    ("H5",  32, "bit",    ("TOP",),      "H5"),
    ("H4",  16, "bit",    ("TOP",),      "H4"),
    ("H3",   8, "bit",    ("TOP",),      "H3"),
    ("H2",   4, "bit",    ("TOP",),      "H2"),
    ("H1",   2, "bit",    ("TOP",),      "H1"),
    ("H0",   1, "bit",    ("TOP",),      "H0"),
    ("CA1",  3, "couple", ("TOP", "X1"), ""),
    ("M1",   2, "bit",    ("X1",),       "M1"),
    ("M0",   1, "bit",    ("X1",),       "M0"),
    ("CD2",  1, "ground", ("X1",),       ""),
    ("CA2",  4, "couple", ("X1", "X2"),  ""),
    ("L1",   2, "bit",    ("X2",),       "L1"),
    ("L0",   1, "bit",    ("X2",),       "L0"),
    ("CAL",  1, "bit",    ("X2",),       "CAL"),
    ("CD3",  4, "ground", ("X2",),       ""),
)


def cmim_capacitance(w, l, carea=CAREA_TYP, cperimeter=CPERIMETER):
    """Capacitance of one cap_cmim, w and l in um."""
    return carea * w * l + cperimeter * 2 * (w + l)


# ==============================================================================
# Instances
# ==============================================================================

@dataclass(frozen=True)
class Capacitor:
    name: str
    half: str
    kind: str            # couple, ground, bit or bank
    nodes: tuple         # indices into NODES
    target: str = ""     # bit or bank name
    index: int = 0       # bank bit
    w: float = UNIT_SIDE
    l: float = UNIT_SIDE
    value: float = 0.0   # F, a wiring capacitor of an extraction; cap_cmim devices leave it 0

    @property
    def area(self):
        return self.w * self.l

    @property
    def wiring(self):
        return self.value > 0


@dataclass(frozen=True)
class Array:
    capacitors: tuple
    carea: float = CAREA_TYP
    cperimeter: float = CPERIMETER

    def values(self):
        return np.array([c.value if c.wiring else cmim_capacitance(c.w, c.l, self.carea, self.cperimeter)
                         for c in self.capacitors])

    def sigmas(self):
        """Relative mismatch sigma of each capacitor; wiring draws none."""
        return np.array([0.0 if c.wiring else MISMATCH / math.sqrt(c.area) for c in self.capacitors])

    def unit(self):
        """Cu, taken as the H0 device capacitance of half P."""
        values = self.values()
        return sum(v for c, v in zip(self.capacitors, values)
                   if c.half == "P" and c.kind == "bit" and c.target == "H0" and not c.wiring)

    def draw(self, count, seed):
        """Mismatch draws, one independent factor for every instance."""
        rng = np.random.default_rng(seed)
        factors = 1 + self.sigmas() * rng.standard_normal((count, len(self.capacitors)))
        return self.values() * factors

    def networks(self, values=None):
        """Network of each half, batched over leading axes of values."""
        values = self.values() if values is None else np.asarray(values, dtype=float)
        return {half: self._network(half, values) for half in HALVES}

    def _network(self, half, values):
        n, nb = len(NODES), len(BITS)
        size = n * n + n + nb * n + len(BANKS) * BANK_BITS * n
        incidence = np.zeros((len(self.capacitors), size))
        for row, cap in enumerate(self.capacitors):
            if cap.half != half:
                continue
            if cap.kind == "couple":
                a, b = cap.nodes
                incidence[row, a * n + b] = 1
                incidence[row, b * n + a] = 1
            elif cap.kind == "ground":
                incidence[row, n * n + cap.nodes[0]] = 1
            elif cap.kind == "bit":
                slot = n * n + n + BITS.index(cap.target) * n
                incidence[row, slot + cap.nodes[0]] = 1
            elif cap.kind == "bank":
                slot = n * n + n + nb * n + (BANKS.index(cap.target) * BANK_BITS + cap.index) * n
                incidence[row, slot + cap.nodes[0]] = 1
            else:
                raise ValueError(f"capacitor {cap.name} has unknown kind {cap.kind}")
        flat = values @ incidence
        batch = flat.shape[:-1]
        couple, rest = np.split(flat, [n * n], axis=-1)
        ground, rest = np.split(rest, [n], axis=-1)
        bits, banks = np.split(rest, [nb * n], axis=-1)
        return Network(couple.reshape(batch + (n, n)), ground,
                       bits.reshape(batch + (nb, n)),
                       banks.reshape(batch + (len(BANKS), BANK_BITS, n)))


def nominal_array(unit_side=UNIT_SIDE, carea=CAREA_TYP, cperimeter=CPERIMETER):
    """The array as designed, with the trim cells scaled with the unit."""
    scale = unit_side / UNIT_SIDE
    caps = []
    for half in HALVES:
        for name, units, kind, nodes, bit in UNIT_GROUPS:
            index = tuple(NODES.index(node) for node in nodes)
            for unit in range(units):
                caps.append(Capacitor(f"C{name}_{half}_{unit:02d}", half, kind, index, bit,
                                      0, unit_side, unit_side))
        for bank, side in (("HM", HM_CELL_SIDE), ("ML", ML_CELL_SIDE)):
            node = NODES.index(BANK_NODES[bank])
            for bit, cells in enumerate(BANK_CELLS):
                for cell in range(cells):
                    caps.append(Capacitor(f"CT{bank}{bit}_{half}_{cell:02d}", half, "bank", (node,),
                                          bank, bit, side * scale, side * scale))
    return Array(tuple(caps), carea, cperimeter)


# ==============================================================================
# Nodal solution
# ==============================================================================

@dataclass(frozen=True)
class Network:
    couple: np.ndarray   # (..., n, n) between floating nodes
    ground: np.ndarray   # (..., n) fixed capacitance to ground
    bits: np.ndarray     # (..., bits, n) switched bottom plates
    banks: np.ndarray    # (..., banks, 5, n) trim cells

    @property
    def batch(self):
        return self.ground.shape[:-1]

    def expand(self, axes):
        """Add trailing batch axes of length one, for grids of codes."""
        def grow(array, core):
            shape = array.shape[:array.ndim - core] + (1,) * axes + array.shape[array.ndim - core:]
            return array.reshape(shape)
        return Network(grow(self.couple, 2), grow(self.ground, 1),
                       grow(self.bits, 2), grow(self.banks, 3))

    def node_matrix(self, codes=(), parasitic=0.0, f_off=F_OFF):
        """Capacitance matrix of the floating nodes with the banks at codes."""
        if len(codes) != self.banks.shape[-3]:
            raise ValueError(f"{self.banks.shape[-3]} bank codes needed, {len(codes)} given")
        diagonal = self.ground + self.bits.sum(-2) + self.couple.sum(-1) + parasitic
        for bank, code in enumerate(codes):
            code = np.asarray(code)
            if np.any((code < 0) | (code >= 1 << BANK_BITS)):
                raise ValueError(f"trim code outside 0..{(1 << BANK_BITS) - 1}")
            on = (code[..., None] >> np.arange(BANK_BITS)) & 1
            share = on + (1 - on) * f_off
            diagonal = diagonal + (self.banks[..., bank, :, :] * share[..., None]).sum(-2)
        n = diagonal.shape[-1]
        return diagonal[..., None] * np.eye(n) - self.couple

    def top_response(self, codes=(), parasitic=0.0, f_off=F_OFF):
        """Volts on each node per coulomb put on TOP; by reciprocity also TOP per charge on a node."""
        matrix = self.node_matrix(codes, parasitic, f_off)
        n = matrix.shape[-1]
        drive = np.broadcast_to(np.eye(n)[:, :1], matrix.shape[:-1] + (1,))
        return np.linalg.solve(matrix, drive)[..., 0]

    def weights(self, codes=(), parasitic=0.0, f_off=F_OFF):
        """Volts on TOP per volt on each bottom plate."""
        response = self.top_response(codes, parasitic, f_off)
        return (self.bits * response[..., None, :]).sum(-1)


# ==============================================================================
# Node parasitics
# ==============================================================================

@dataclass(frozen=True)
class Parasitics:
    p: tuple             # TOP, X1, X2 to ground, F
    n: tuple
    f_off: float = F_OFF
    source: str = "estimate"

    def of(self, half):
        return np.array(self.p if half == "P" else self.n, dtype=float)

    @classmethod
    def estimate(cls, unit):
        node = (TOP_LOAD, X1_LOAD_CU * unit, X2_LOAD_CU * unit)
        return cls(node, node, F_OFF, "estimate")

    @classmethod
    def from_json(cls, path):
        """Read {"P": {"TOP", "X1", "X2"}, "N": {...}, "f_off"} or one flat set for both halves."""
        try:
            with open(path) as handle:
                data = json.load(handle)
        except (OSError, ValueError) as error:
            raise ValueError(f"cannot read parasitics from {path}: {error}") from None
        if not isinstance(data, dict) or "f_off" not in data:
            raise ValueError(f"{path}: expected an object with f_off and node capacitances")

        def nodes(entry, where):
            if not isinstance(entry, dict):
                raise ValueError(f"{path}: {where} is not an object")
            try:
                values = tuple(float(entry[node]) for node in NODES)
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: {where} needs numbers for {', '.join(NODES)}") from None
            if any(not math.isfinite(v) or v < 0 or v > 1e-11 for v in values):
                raise ValueError(f"{path}: {where} capacitances must be in farads, 0 to 10 pF")
            return values

        if "P" in data or "N" in data:
            p, n = nodes(data.get("P"), "P"), nodes(data.get("N"), "N")
        else:
            p = n = nodes(data, "the file")
        f_off = float(data["f_off"])
        if not 0 <= f_off <= 1:
            raise ValueError(f"{path}: f_off must lie in 0..1")
        return cls(p, n, f_off, f"file {path}")
