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
from colsplit.array import F_OFF, TOP_LOAD, Parasitics, nominal_array  # noqa: E402

PORTS = bench.ports()
OMEGA = 2 * math.pi * bench.FREQUENCY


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


FAKE = """* two-port stand-in for tsc_array
.subckt tsc_array {ports}
C1 TOP_P BH_P5 100f
C2 TOP_P X1_P 30f
C3 TOP_P 0 50f
C4 X2_N BTML_N0 7f
.ends tsc_array
"""


def test_ngspice_run_known_answer(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "fake.spice").write_text(FAKE.format(ports=" ".join(PORTS)))
    measured = bench.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "fake.spice", PORTS)
    assert measured["TOP_P"]["BH_P5"] == pytest.approx(100e-15, rel=1e-6)
    assert measured["TOP_P"]["X1_P"] == pytest.approx(30e-15, rel=1e-6)
    assert measured["X1_P"]["TOP_P"] == pytest.approx(30e-15, rel=1e-6)
    assert measured["TOP_P"]["TOP_P"] == pytest.approx(180e-15, rel=1e-6)
    assert measured["X2_N"]["BTML_N0"] == pytest.approx(7e-15, rel=1e-6)
    assert abs(measured["X2_N"]["BTML_N1"]) < 1e-20


def test_ngspice_failure_is_an_error(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "fake.spice").write_text("* nothing here\n")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "fake.spice", PORTS)


# ==============================================================================
# Network and boundaries
# ==============================================================================

def measured_from(array, cross=0.0):
    """What the AC runs would give for an array, with optional coupling between the halves' TOP nodes."""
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
    return measured


def test_networks_rebuild_the_model(designed_parasitics):
    array = nominal_array()
    rebuilt = bench.networks(measured_from(array))
    for half, net in array.networks().items():
        for field in ("couple", "ground", "bits", "banks"):
            assert np.allclose(getattr(rebuilt[half], field), getattr(net, field), rtol=1e-12, atol=0)


def test_cross_half_coupling_counts_as_ground():
    array = nominal_array()
    rebuilt = bench.networks(measured_from(array, cross=5e-15))
    assert rebuilt["P"].ground[0] == pytest.approx(array.networks()["P"].ground[0] + 5e-15, rel=1e-12)


def test_negative_capacitance_fails():
    measured = measured_from(nominal_array())
    measured["X1_P"]["BM_P1"] = -1e-15
    with pytest.raises(bench.BenchError, match="negative"):
        bench.networks(measured)


@pytest.fixture
def designed_parasitics():
    return Parasitics((TOP_LOAD, 0.0, 0.0), (TOP_LOAD, 0.0, 0.0), F_OFF, "test")


def test_boundaries_match_the_model(designed_parasitics):
    array = nominal_array()
    figures = bench.boundaries(bench.networks(measured_from(array)), designed_parasitics)
    model = analyse(array, designed_parasitics)
    assert (figures["trim_hm_code"], figures["trim_ml_code"]) == (model.opt_hm, model.opt_ml)
    assert figures["boundary_hm_lsb"] == pytest.approx(model.step_hm_trimmed, abs=1e-12)
    assert figures["boundary_ml_lsb"] == pytest.approx(model.step_ml_trimmed, abs=1e-12)
    assert figures["boundary_hm_mid_lsb"] == pytest.approx(model.step_hm_mid, abs=1e-12)


def test_extra_x1_load_moves_the_hm_code_down(designed_parasitics):
    # 1 Cu more on X1 of both halves shrinks the M and L weights: the 15 to 16 step grows by about
    # 16/13 LSB, and the bank must take capacitance off X1
    array = nominal_array()
    base = bench.boundaries(bench.networks(measured_from(array)), designed_parasitics)
    measured = measured_from(array)
    for half in "PN":
        measured[f"X1_{half}"][f"X1_{half}"] += array.unit()
    loaded = bench.boundaries(bench.networks(measured), designed_parasitics)
    assert loaded["boundary_hm_mid_lsb"] - base["boundary_hm_mid_lsb"] == pytest.approx(16 / 13, abs=0.2)
    assert loaded["trim_hm_code"] < base["trim_hm_code"] - 4


@pytest.mark.parametrize("hm, ml, expected", [(0.1, -0.2, 0.2), (-0.2, 0.1, 0.2), (0.03, 0.02, 0.03)])
def test_worst_of_both_boundaries(hm, ml, expected):
    assert bench.worst({"boundary_hm_lsb": hm, "boundary_ml_lsb": ml}) == pytest.approx(expected)
