# ------------------------------------------------------------------------------
# test_array_bench.py   array bench measurements on known answers
# ------------------------------------------------------------------------------
import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

# loaded under its own name, since benches/array.py would hide the standard module array
spec = importlib.util.spec_from_file_location("array_bench", ROOT / "benches" / "array.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from colsplit.analysis import analyse  # noqa: E402
from colsplit.array import F_OFF, MID_CODE, TOP_LOAD, Parasitics, nominal_array  # noqa: E402

PORTS = bench.ports()
OMEGA = 2 * math.pi * bench.FREQUENCY
HEADER = "* no models\n"


def write_column(path, capacitances):
    """wrdata form: frequency, real and imaginary current for each port."""
    rows = [f"{bench.FREQUENCY:.6e} 0 {OMEGA * value:.12e}" for value in capacitances]
    path.write_text("\n".join(rows) + "\n")


# ==============================================================================
# Reading the AC runs
# ==============================================================================

def test_column_known_answer(tmp_path):
    values = [40e-15 * (k + 1) for k in range(len(PORTS))]
    write_column(tmp_path / "c.txt", values)
    read = bench.read_column(tmp_path / "c.txt", len(PORTS))
    assert read == pytest.approx(values, rel=1e-9)


@pytest.mark.parametrize("content", ["", "1e6 0 1e-9\n", "1e6 0 abc " * 49, "1e6 0 nan " * 49,
                                     "2e6 0 1e-9 " * 49])
def test_column_garbled(tmp_path, content):
    (tmp_path / "c.txt").write_text(content)
    with pytest.raises(bench.BenchError):
        bench.read_column(tmp_path / "c.txt", len(PORTS))


def test_column_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_column(tmp_path / "absent.txt", len(PORTS))


FAKE = """* stand-in for tsc_array
.subckt tsc_array {ports}
C1 TOP_P BH_P5 100f
C2 TOP_P X1_P 30f
C3 TOP_P 0 50f
C4 X2_N BTML_N0 7f
C5 BTML_N0 BL_N1 2f
C6 BTHM_P3 0 3f
.ends tsc_array
"""


def test_ngspice_run_known_answer(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "fake.spice").write_text(FAKE.format(ports=" ".join(PORTS)))
    measured = bench.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "fake.spice", PORTS)
    assert measured["TOP_P"]["BH_P5"] == pytest.approx(100e-15, rel=1e-6)
    assert measured["TOP_P"]["X1_P"] == pytest.approx(30e-15, rel=1e-6)
    assert measured["X1_P"]["TOP_P"] == pytest.approx(30e-15, rel=1e-6)
    assert measured["TOP_P"]["TOP_P"] == pytest.approx(180e-15, rel=1e-6)
    assert measured["X2_N"]["BTML_N0"] == pytest.approx(7e-15, rel=1e-6)
    assert abs(measured["X2_N"]["BTML_N1"]) < 1e-20
    # bank lines are driven too: their whole capacitance and their coupling to a bit line
    assert measured["BTML_N0"]["BTML_N0"] == pytest.approx(9e-15, rel=1e-6)
    assert measured["BTML_N0"]["BL_N1"] == pytest.approx(2e-15, rel=1e-6)
    assert measured["BTHM_P3"]["BTHM_P3"] == pytest.approx(3e-15, rel=1e-6)


def test_ngspice_failure_is_an_error(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "fake.spice").write_text("* nothing here\n")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "fake.spice", PORTS)


SWITCH = """* stand-in for the trim switch: {value} to ground on BOT
.subckt trim_switch BOT CODE VB TIEB VDDA VSSA
C1 BOT VSSA {value}
R1 CODE VSSA 1meg
.ends trim_switch
"""


def test_switch_known_answer(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER + ".param vdd=1.2\n.param vref=1.0\n")
    (tmp_path / "switch.spice").write_text(SWITCH.format(value="0.3f"))
    value = bench.switch_capacitance(tmp_path / "run", tmp_path / "header.spice", tmp_path / "switch.spice")
    assert value == pytest.approx(0.3e-15, rel=1e-6)


@pytest.mark.parametrize("value", ["0", "20f"])
def test_switch_out_of_range_fails(tmp_path, value):
    (tmp_path / "header.spice").write_text(HEADER + ".param vdd=1.2\n.param vref=1.0\n")
    (tmp_path / "switch.spice").write_text(SWITCH.format(value=value))
    with pytest.raises(bench.BenchError):
        bench.switch_capacitance(tmp_path / "run", tmp_path / "header.spice", tmp_path / "switch.spice")


def test_switch_missing_fails(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    with pytest.raises(bench.BenchError, match="no trim switch"):
        bench.switch_capacitance(tmp_path / "run", tmp_path / "header.spice", tmp_path / "absent.spice")


# ==============================================================================
# Capacitance matrices and boundaries
# ==============================================================================

def measured_from(array, line_wiring=None, cross=0.0):
    """What the AC runs would give for an array.

    Each bank cell sits between its node and its line; line_wiring(cell) gives
    the line's wiring to ground for a cell of that capacitance. cross adds
    coupling between the halves' TOP nodes.
    """
    line_wiring = line_wiring or (lambda cell: 0.0)
    nets = array.networks()
    measured = {}
    for half, net in nets.items():
        other = "N" if half == "P" else "P"
        for a, node in enumerate(bench.NODES):
            name = f"{node}_{half}"
            row = {port: 0.0 for port in PORTS}
            for b, peer in enumerate(bench.NODES):
                if a != b:
                    row[f"{peer}_{half}"] = net.couple[a, b]
            for k, bit in enumerate(bench.BITS):
                row[bench.BIT_PORTS[bit].format(h=half)] = net.bits[k, a]
            for k, bank in enumerate(bench.BANKS):
                for bit in range(bench.BANK_BITS):
                    row[bench.BANK_PORTS[bank].format(h=half, bit=bit)] = net.banks[k, bit, a]
            extra = cross if node == "TOP" else 0.0
            row[f"TOP_{other}"] = extra
            row[name] = net.ground[a] + net.couple[a].sum() + net.bits[:, a].sum() + net.banks[:, :, a].sum() + extra
            measured[name] = row
        for k, bank in enumerate(bench.BANKS):
            node = bench.NODES.index(bench.BANK_NODES[bank])
            for bit in range(bench.BANK_BITS):
                line = bench.BANK_PORTS[bank].format(h=half, bit=bit)
                cell = net.banks[k, bit, node]
                row = {port: 0.0 for port in PORTS}
                row[f"{bench.BANK_NODES[bank]}_{half}"] = cell
                row[line] = cell + line_wiring(cell)
                measured[line] = row
    return measured


def share_wiring(cell):
    """Wiring to ground that leaves exactly F_OFF of the cell on its node."""
    return cell * F_OFF / (1 - F_OFF)


@pytest.fixture
def designed_parasitics():
    return Parasitics((TOP_LOAD, 0.0, 0.0), (TOP_LOAD, 0.0, 0.0), F_OFF, "test")


def test_matrices_rebuild_the_model():
    array = nominal_array()
    mats = bench.matrices(measured_from(array, share_wiring))
    for half, net in array.networks().items():
        reduced = bench.node_capacitance(mats[half], MID_CODE, MID_CODE, top_load=0.0)
        assert np.allclose(reduced, net.node_matrix((MID_CODE, MID_CODE), 0.0, F_OFF), rtol=1e-12, atol=0)


def test_boundaries_match_the_model(designed_parasitics):
    array = nominal_array()
    figures = bench.boundaries(bench.matrices(measured_from(array, share_wiring)))
    model = analyse(array, designed_parasitics)
    assert (figures["trim_hm_code"], figures["trim_ml_code"]) == (model.opt_hm, model.opt_ml)
    assert figures["boundary_hm_lsb"] == pytest.approx(model.step_hm_trimmed, abs=1e-9)
    assert figures["boundary_ml_lsb"] == pytest.approx(model.step_ml_trimmed, abs=1e-9)
    assert figures["boundary_hm_mid_lsb"] == pytest.approx(model.step_hm_mid, abs=1e-9)


def test_off_line_wiring_leaves_more_on_the_node():
    # the 16-cell H-M bit (about 64 fF) on a line with 10 fF of wiring leaves 64 * 10 / 74 fF on X1
    # when off; without wiring an off plate leaves nothing
    array = nominal_array()
    cell = array.networks()["P"].banks[0, 4, 1]
    assert cell == pytest.approx(16 * 3.97e-15, rel=0.01)
    bare = bench.matrices(measured_from(array))["P"]
    wired = bench.matrices(measured_from(array, lambda c: 10e-15 if c > 50e-15 else 0.0))["P"]
    off = [bench.node_capacitance(m, 0, MID_CODE)[1, 1] for m in (bare, wired)]
    assert off[1] - off[0] == pytest.approx(cell * 10e-15 / (cell + 10e-15), rel=1e-9)
    # with the bit on, the line is held at ground and its wiring drops out
    on = [bench.node_capacitance(m, 16, MID_CODE)[1, 1] for m in (bare, wired)]
    assert on[1] == pytest.approx(on[0], rel=1e-12)
    assert on[0] - off[0] == pytest.approx(cell, rel=1e-9)


def test_switch_capacitance_adds_like_wiring():
    array = nominal_array()
    bare = bench.matrices(measured_from(array))["P"]
    cells = array.networks()["P"].banks[0, :, 1]
    plain = bench.node_capacitance(bare, 0, MID_CODE)[1, 1]
    loaded = bench.node_capacitance(bare, 0, MID_CODE, switch=1e-15)[1, 1]
    assert loaded - plain == pytest.approx(sum(c * 1e-15 / (c + 1e-15) for c in cells), rel=1e-9)


def test_floating_line_passes_a_bit_line_kick():
    # 10 fF from the H-M bit 4 line to M1: with the bit off, M1 reaches X1 through the floating line
    array = nominal_array()
    measured = measured_from(array, share_wiring)
    measured["BTHM_P4"]["BM_P1"] = 10e-15
    measured["BTHM_P4"]["BTHM_P4"] += 10e-15
    mats = bench.matrices(measured)
    index = bench.BITS.index("M1")
    off = bench.weights(mats["P"], 0, MID_CODE)[index]
    on = bench.weights(mats["P"], 16, MID_CODE)[index]
    base = bench.weights(bench.matrices(measured_from(array, share_wiring))["P"], 0, MID_CODE)[index]
    assert off > base
    assert on < off


def test_off_share_known_answer():
    array = nominal_array()
    mats = bench.matrices(measured_from(array, share_wiring))
    shares = bench.off_shares(mats["P"], 0.0)
    assert shares[("HM", 2)] == pytest.approx(F_OFF, rel=1e-9)
    assert bench.off_shares(mats["P"], 1e-15)[("HM", 0)] > shares[("HM", 0)]


def test_cross_half_coupling_counts_as_ground():
    array = nominal_array()
    plain = bench.matrices(measured_from(array, share_wiring))["P"]
    crossed = bench.matrices(measured_from(array, share_wiring, cross=5e-15))["P"]
    assert crossed.matrix[0, 0] == pytest.approx(plain.matrix[0, 0] + 5e-15, rel=1e-12)


def test_negative_capacitance_fails():
    measured = measured_from(nominal_array())
    measured["X1_P"]["BM_P1"] = -1e-15
    with pytest.raises(bench.BenchError, match="negative"):
        bench.matrices(measured)


def test_ports_beyond_the_whole_fail():
    measured = measured_from(nominal_array())
    measured["X2_N"]["BL_N1"] += 1e-12
    with pytest.raises(bench.BenchError, match="whole capacitance"):
        bench.matrices(measured)


def test_code_out_of_range_fails():
    mats = bench.matrices(measured_from(nominal_array()))
    with pytest.raises(bench.BenchError, match="trim code"):
        bench.weights(mats["P"], 32, MID_CODE)


def test_extra_x1_load_moves_the_hm_code_down():
    # 1 Cu more on X1 of both halves shrinks the M and L weights: the 15 to 16 step grows by about
    # 16/13 LSB, and the bank must take capacitance off X1
    array = nominal_array()
    base = bench.boundaries(bench.matrices(measured_from(array, share_wiring)))
    measured = measured_from(array, share_wiring)
    for half in "PN":
        measured[f"X1_{half}"][f"X1_{half}"] += array.unit()
    loaded = bench.boundaries(bench.matrices(measured))
    assert loaded["boundary_hm_mid_lsb"] - base["boundary_hm_mid_lsb"] == pytest.approx(16 / 13, abs=0.2)
    assert loaded["trim_hm_code"] < base["trim_hm_code"] - 4


@pytest.mark.parametrize("hm, ml, expected", [(0.1, -0.2, 0.2), (-0.2, 0.1, 0.2), (0.03, 0.02, 0.03)])
def test_worst_of_both_boundaries(hm, ml, expected):
    assert bench.worst({"boundary_hm_lsb": hm, "boundary_ml_lsb": ml}) == pytest.approx(expected)


# ==============================================================================
# Wiring groups
# ==============================================================================

WIRING = {("TOP_P", "VSSA"): 4e-15, ("TOP_P", "X1_P"): 2e-15, ("BH_P5", "TOP_P"): 3e-15,
          ("BTHM_P1", "TOP_P"): 0.5e-15, ("TOP_N", "TOP_P"): 0.1e-15, ("TOP_P", "UNTIED_SUBSTRATE"): 1e-15,
          ("BTHM_P1", "X1_P"): 0.2e-15, ("BTHM_P1", "BTHM_P2"): 0.15e-15, ("BTHM_P1", "VSSA"): 0.3e-15}


def test_wiring_split_known_answer():
    split = bench.wiring_split(WIRING, "TOP_P", PORTS)
    assert split == pytest.approx({"ground": 5e-15, "nodes": 2e-15, "bits": 3e-15, "banks": 0.5e-15,
                                   "other_half": 0.1e-15})


def test_line_wiring_known_answer():
    own, rest, (far, largest) = bench.line_wiring(WIRING, "BTHM_P1", "X1_P")
    assert own == pytest.approx(0.2e-15)
    assert rest == pytest.approx(0.95e-15)
    assert (far, largest) == ("TOP_P", pytest.approx(0.5e-15))
