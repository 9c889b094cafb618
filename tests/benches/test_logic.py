# ------------------------------------------------------------------------------
# test_logic.py   logic bench output reader and parameter file
# ------------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CLEAN = """unknown output none
steps = 27
calibrations = 14
conversions = 1869
checks = 1994
failures = 0
reset_unknown_outputs = 0
logic_tb finished
"""

FAILING = """FAIL  quiet_a_codes  os 27 ml 14 hm 14, model 27 14 15
FAIL  sweep_code  input 12 vin=-1.036000 dout=9 model=10
steps = 27
calibrations = 14
conversions = 1869
checks = 1994
failures = 2
reset_unknown_outputs = 3
logic_tb finished
"""


@pytest.fixture(scope="module")
def built():
    return logic.cores()


@pytest.fixture(scope="module")
def written(built, tmp_path_factory):
    noise = logic.Noise()
    steps = logic.scenario(built, noise)
    path = tmp_path_factory.mktemp("logic") / logic.PARAMS
    logic.write_params(path, built, noise, steps)
    return path, noise, steps


# ==============================================================================
# Testbench output
# ==============================================================================

def test_clean_output_known_answer():
    values = logic.parse(CLEAN)
    assert values == {"steps": 27, "calibrations": 14, "conversions": 1869, "checks": 1994,
                      "failures": 0, "reset_unknown_outputs": 0}


def test_failure_count_is_read():
    values = logic.parse(FAILING)
    assert values["failures"] == 2
    assert values["reset_unknown_outputs"] == 3


@pytest.mark.parametrize("text", [
    CLEAN.replace("failures = 0\n", ""),
    CLEAN.replace("reset_unknown_outputs = 0\n", ""),
    CLEAN.replace("logic_tb finished\n", ""),
    CLEAN.replace("failures = 0", "failures = none"),
    CLEAN.replace("checks = 1994", "checks = 19x4"),
    CLEAN.replace("failures = 0", "failures = -1"),
    CLEAN + "failures = 0\n",
    "",
    "Segmentation fault\n",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text)


def test_fail_lines_must_match_the_count():
    with pytest.raises(logic.BenchError):
        logic.parse(FAILING.replace("failures = 2", "failures = 1"))
    with pytest.raises(logic.BenchError):
        logic.parse("FAIL  extra  line\n" + CLEAN)


def test_counts_must_match_the_steps(written):
    _, _, steps = written
    values = logic.parse(CLEAN)
    values["conversions"] = sum(len(step.inputs) for step in steps if isinstance(step, logic.Convert))
    values["steps"] = len(steps)
    values["calibrations"] = sum(isinstance(step, logic.Calibrate) for step in steps)
    logic.judge(values, steps)
    values["conversions"] -= 1
    with pytest.raises(logic.BenchError):
        logic.judge(values, steps)


def test_bad_output_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda work, params: CLEAN.replace("failures = 0\n", ""))
    with pytest.raises(logic.BenchError):
        logic.main()
    assert capsys.readouterr().out == ""


def test_script_without_signoff_dir_exits_nonzero():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                         capture_output=True, text=True, env=environment, cwd=ROOT)
    assert run.returncode != 0
    assert run.stdout == ""


# ==============================================================================
# Model expectations
# ==============================================================================

def test_offset_search_known_answers():
    assert logic.offset_search(0.0, None) == 32
    assert logic.offset_search(-5.5 * logic.OS_STEP, None) == 37
    assert logic.offset_search(40e-3, None) == 0
    assert logic.offset_search(-40e-3, None) == 63


def test_calibration_uses_one_value_per_decision(built):
    noise = logic.Noise()
    _, values = noise.take(logic.CAL_DECISIONS)
    result = logic.emulate(built[0], 1e-3, values)
    assert result["error"] == 0
    with pytest.raises(IndexError):
        logic.emulate(built[0], 1e-3, values[:-1])


def test_saturating_cores_and_offsets_raise_cal_error(built):
    assert logic.emulate(built[1], 2.9e-3)["error"] == 1
    assert logic.emulate(built[2], 2.9e-3)["error"] == 1
    assert logic.emulate(built[0], 21e-3)["os"] == 0
    assert logic.emulate(built[0], -21e-3)["os"] == 63
    quiet = logic.emulate(built[0], 2.9e-3)
    assert quiet["error"] == 0
    assert abs(quiet["ml"] - built[0].opt_ml) <= 1 and abs(quiet["hm"] - built[0].opt_hm) <= 1


def test_quiet_conversion_of_exact_levels(built):
    core = built[0]
    hm, ml = core.opt_hm, core.opt_ml
    codes = (hm, ml, 32)
    # inputs just inside each code's edges convert to that code
    dac = logic.Dac(core.wp[hm, ml], core.wn[hm, ml], logic.VREF)
    lower, upper = dac.code_edges()
    chosen = np.array([100, 511, 512, 900])
    inputs = (lower[chosen] + upper[chosen]) / 2 / core.scale[hm, ml]
    assert list(logic.convert(core, codes, 0.0, inputs)) == list(chosen)


# ==============================================================================
# Parameter file
# ==============================================================================

def test_parameter_file_layout(written):
    path, noise, steps = written
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    keys = [line.split()[0] for line in lines[:6]]
    assert keys == ["vref", "os_step_v", "os_mid", "edge_limit", "noise_rms_v", "noise"]
    count = int(lines[5].split()[1])
    values = np.array([float(line) for line in lines[6:6 + count]])
    assert count == len(noise.values)
    assert np.sqrt(np.mean(values ** 2)) == pytest.approx(logic.NOISE_RMS, rel=0.05)

    rest = lines[6 + count:]
    assert rest[0] == "cores 3"
    for index in range(3):
        header = rest[1 + index * 1025]
        assert header.split()[:2] == ["core", str(index)]
        assert all(len(row.split()) == 25 for row in rest[2 + index * 1025:1 + (index + 1) * 1025])
    steps_line = rest[1 + 3 * 1025]
    assert steps_line == f"steps {len(steps)}"
    assert rest[-1] == "end"
    calibrations = [line for line in rest if line.startswith("calibrate ")]
    assert len(calibrations) == sum(isinstance(step, logic.Calibrate) for step in steps)
    assert all(len(line.split()) == 16 for line in calibrations)


def test_weights_are_written_exactly(written, built):
    path, noise, _ = written
    lines = path.read_text().splitlines()
    start = lines.index("core 0 nominal")
    row = next(line for line in lines[start + 1:] if line.startswith("15 14 "))
    numbers = [float(part) for part in row.split()[2:]]
    core = built[0]
    assert numbers[0] == core.scale[15, 14]
    assert numbers[1:12] == list(core.wp[15, 14])
    assert numbers[12:] == list(core.wn[15, 14])
