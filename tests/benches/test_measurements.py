# ------------------------------------------------------------------------------
# test_measurements.py   bench measurements on known answers
# ------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402
import harness  # noqa: E402
import nodecap  # noqa: E402
import seqlog  # noqa: E402

LSB = 1.8e-3


def held(errors=None):
    """Held differential voltage of an ideal DAC, with optional step errors in LSB at codes."""
    volts = {code: 0.92 - code * LSB for code in (0, 515, 516, 527, 528, 1023)}
    for code, error in (errors or {}).items():
        for later in volts:
            if later >= code:
                volts[later] -= error * LSB
    # keep the endpoint span, so the LSB stays exact
    volts[1023] = 0.92 - 1023 * LSB
    return volts


# ==============================================================================
# Boundary steps
# ==============================================================================

def test_ideal_steps_are_zero():
    step_hm, step_ml = converter.boundary_steps(held())
    assert step_hm == pytest.approx(0, abs=1e-9)
    assert step_ml == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("hm, ml", [(0.3, -0.1), (-0.3, 0.1)])
def test_steps_keep_size_and_sign(hm, ml):
    step_hm, step_ml = converter.boundary_steps(held({528: hm, 516: ml}))
    assert step_hm == pytest.approx(hm, rel=0.01)
    assert step_ml == pytest.approx(ml, rel=0.05)


def test_rising_dac_fails():
    volts = {code: -value for code, value in held().items()}
    with pytest.raises(RuntimeError):
        converter.boundary_steps(volts)


def test_missing_code_fails():
    volts = held()
    del volts[527]
    with pytest.raises(KeyError):
        converter.boundary_steps(volts)


# ==============================================================================
# Capacitance matrix and non-linear charge
# ==============================================================================

def test_capacitance_matrix_of_two_coupled_nodes():
    frequency = nodecap.FREQUENCY
    ground, coupling = 2e-12, 0.5e-12
    matrix = np.array([[ground + coupling, -coupling], [-coupling, ground + coupling]])
    impedance = np.linalg.inv(2j * np.pi * frequency * matrix)
    result = nodecap.capacitance_matrix([impedance[:, 0], impedance[:, 1]])
    assert np.allclose(result, matrix, rtol=1e-9)


def constant_levels(matrix, slope=0.0):
    """Matrices over the level grid; slope adds capacitance on TOP_P per volt of level."""
    levels = {}
    for level in nodecap.LEVELS:
        extra = np.zeros((6, 6))
        extra[0, 0] = slope * level
        levels[level] = matrix + extra
    return levels


def test_linear_nodes_hold_no_extra_charge():
    grid, charge = nodecap.island_charge(constant_levels(np.eye(6) * 1e-12))
    assert np.allclose(charge, 0)
    assert list(grid) == sorted(nodecap.LEVELS)


def test_extra_charge_integrates_the_excess():
    slope = 10e-15                                   # F per volt on TOP_P
    grid, charge = nodecap.island_charge(constant_levels(np.eye(6) * 1e-12, slope))
    # TOP_P moves by u/2 and gains slope*u*du/2, so its excess is slope*u^2/4
    expected = slope * grid ** 2 / 4
    assert np.allclose(charge[:, 0], expected, rtol=1e-9, atol=1e-21)
    assert np.allclose(charge[:, 1:], 0)


def test_grid_without_zero_fails():
    levels = constant_levels(np.eye(6))
    del levels[0.0]
    with pytest.raises(ValueError):
        nodecap.island_charge(levels)


def bias_file(path, levels, bias_p, bias_n):
    """wrdata of an operating point: a scale and a value for every vector."""
    values = list(levels) + [bias_p, bias_n]
    path.write_text(" ".join(f"1.0 {value}" for value in values) + "\n")
    return path


def test_nodes_at_their_bias_pass(tmp_path):
    path = bias_file(tmp_path / "bias.txt", [0.103, 0.1, 0.1, 0.997, 1.0, 1.0], 0.1, 1.0)
    nodecap.check_bias(path)


def test_node_pulled_off_its_bias_fails(tmp_path):
    # a leak of 0.4 nA through 1 GOhm held TOP_P near 0.99 V
    path = bias_file(tmp_path / "bias.txt", [0.99, 0.55, 0.55, 0.99, 0.55, 0.55], 0.55, 0.55)
    with pytest.raises(RuntimeError, match="TOP_P"):
        nodecap.check_bias(path)


def test_garbled_column_fails(tmp_path):
    column = tmp_path / "column0.txt"
    column.write_text("1e6 0.1 0.2\n")
    with pytest.raises(ValueError):
        nodecap.read_column(column)


# ==============================================================================
# Controller log and waveforms
# ==============================================================================

LOG = """mode name=converter cal_cycles=91
sample t_ns=5843.75 cycle=91 conv=1 hold=0 os=15 ml=16 hm=16
cal_done t_ns=5843.75 cycle=91 os=15 ml=15 hm=18 ml1=17 ml2=12 hm1=19 hm2=17 error=0
dout t_ns=6781.25 cycle=106 conv=1 code=512
sample t_ns=6843.75 cycle=107 conv=2 hold=1 os=15 ml=15 hm=18
hold t_ns=7156.25 cycle=112 conv=2 code=3
hold t_ns=7343.75 cycle=115 conv=2 code=4
sample t_ns=7531.25 cycle=118 conv=3 hold=0 os=15 ml=15 hm=18
dout t_ns=8468.75 cycle=133 conv=3 code=1000
"""


def test_log_known_answer(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    log = seqlog.read(path)
    assert (log.cal_cycles, log.trim_os, log.trim_ml, log.trim_hm, log.cal_error) == (91, 15, 15, 18, 0)
    assert log.calibrations[0].runs == {"ml1": 17, "ml2": 12, "hm1": 19, "hm2": 17}
    assert log.hold_blocks == [[(3, 7156.25), (4, 7343.75)]]
    assert log.normal == [1, 3] and log.after_holds == [3]
    assert log.douts[3] == (1000, 8468.75)


@pytest.mark.parametrize("text", [LOG.replace("code=1000", "code=ten"),
                                  LOG.replace("cal_done", "calibrated"),
                                  LOG + "hold t_ns=1\n",
                                  "\n".join(line for line in LOG.splitlines() if not line.startswith("cal_done"))])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises((RuntimeError, ValueError, KeyError)):
        seqlog.read(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RuntimeError):
        seqlog.read(tmp_path / "absent.log")


def test_waves_need_every_column(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.zeros((4, 2 * len(harness.SAVED) - 2)))
    with pytest.raises(RuntimeError):
        harness.read_waves(path, harness.SAVED)


def test_average_of_a_ramp(tmp_path):
    waves = {"time": np.linspace(0, 1e-6, 101), "i": np.linspace(0, 2e-6, 101)}
    assert harness.average(waves, "i", 0, 1e-6) == pytest.approx(1e-6, rel=1e-9)
    with pytest.raises(RuntimeError):
        harness.average(waves, "i", 2e-6, 3e-6)


# ==============================================================================
# Node loads for the model
# ==============================================================================

def measured_matrices(array, extra, coupling, f_off):
    """What the small-signal run would give for the array plus known loads."""
    import modelcheck
    networks = array.networks()
    matrices = {}
    for code in (0, 16, 31):
        full = np.zeros((6, 6))
        for half, rows in modelcheck.HALF_INDEX.items():
            full[rows, rows] = networks[half].node_matrix((code, code), np.array(extra), f_off)
        full[0, 0] += coupling
        full[3, 3] += coupling
        full[0, 3] = full[3, 0] = -coupling
        matrices[code] = full
    return matrices


def test_parasitics_recover_known_loads():
    import modelcheck
    from colsplit.netlist import read_array
    array = read_array(ROOT / "spice" / "tsc_array.spice", "typ")
    extra, coupling, f_off = (60e-15, 8e-15, 6e-15), 20e-15, 0.02
    result = modelcheck.parasitics_from(array, measured_matrices(array, extra, coupling, f_off))
    # the top plates' coupling sees opposite swings, so it counts twice beside the ground share
    assert result.p == pytest.approx((extra[0] + 2 * coupling, extra[1], extra[2]), rel=1e-6)
    assert result.n == pytest.approx(result.p, rel=1e-9)
    assert result.f_off == pytest.approx(f_off, rel=1e-6)


def test_load_below_the_array_fails():
    import modelcheck
    from colsplit.netlist import read_array
    array = read_array(ROOT / "spice" / "tsc_array.spice", "typ")
    matrices = measured_matrices(array, (0.0, -20e-15, 0.0), 0.0, 0.02)
    with pytest.raises(RuntimeError):
        modelcheck.parasitics_from(array, matrices)


@pytest.mark.parametrize("returncode, log", [
    (1, "done\n"),
    (0, "Error: unknown subckt: sar_core\n"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n"),
    (0, "simulation interrupted\n"),
])
def test_failed_ngspice_runs_raise(returncode, log):
    with pytest.raises(RuntimeError):
        harness.check_log(returncode, log, "ngspice.log")


def test_a_clean_ngspice_log_passes():
    harness.check_log(0, "Note: no errors\nNo. of Data Rows : 2001\n", "ngspice.log")
