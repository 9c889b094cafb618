# ------------------------------------------------------------------------------
# test_model_bench.py   model bench as signoff runs it
# ------------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys

import pytest

FIGURES = ("dnl_p99_lsb", "reach", "clip_margin_db", "input_scale", "span_v", "scaling_margin_cu",
           "trim_step_hm_max_lsb", "trim_step_ml_max_lsb",
           "bank_reach_hm_lo_lsb", "bank_reach_hm_hi_lsb", "bank_reach_ml_lo_lsb",
           "bank_reach_ml_hi_lsb", "opt_code_hm", "opt_code_ml", "cal_code_error_p_gt1",
           "residual_step_p99_lsb", "cmp_noise_uv", "cmp_noise_cal_uv", "tie_noise_uv",
           "sndr_db", "sfdr_db", "enob_bits", "walden_fj", "current_ua", "sampling_gain", "pedestal_mv",
           "sampling_departure_uv", "tracking_tau2_ps", "sampled_noise_uv",
           "array_total_cu", "conventional_total_cu", "example_14_total_cu", "example_14_conventional_cu")


def run(root, workdir, netlist=None, drop=(), **extra):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith(("SIGNOFF_", "COLSPLIT_"))}
    env.update(SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27",
               SIGNOFF_SEED="", SIGNOFF_CAP="typ", SIGNOFF_RES="typ", SIGNOFF_VREF="1.0",
               SIGNOFF_NETLIST=str(netlist or root / "tests" / "cases" / "tsc_array_small.spice"),
               SIGNOFF_DIR=str(workdir), COLSPLIT_PARASITICS="estimate", COLSPLIT_NOISE_UV="300,250",
               COLSPLIT_SAMPLING=str(root / "tests" / "cases" / "sampling_linear.json"))
    env.update(extra)
    for key in drop:
        env.pop(key)
    return subprocess.run([sys.executable, str(root / "benches" / "model_bench.py")], cwd=root,
                          env=env, capture_output=True, text=True, timeout=300)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stray stdout line: {line}"
        found[match[1]] = float(match[2])
    return found


@pytest.fixture(scope="module")
def typical(root, tmp_path_factory):
    workdir = tmp_path_factory.mktemp("model_tt")
    return run(root, workdir), workdir


def test_figures_at_typical(typical):
    result, workdir = typical
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert tuple(values) == FIGURES
    assert values["reach"] == pytest.approx(0.944, abs=0.002)
    # TOP keeps 1 - 6/67.8 of the input, so a -1 dBFS sine sits 1.3 dB below the reach
    assert values["input_scale"] == pytest.approx(1 - 6 / 67.8, abs=0.002)
    assert values["clip_margin_db"] == pytest.approx(1.30, abs=0.03)
    assert values["span_v"] == pytest.approx(2.07, abs=0.01)
    assert values["scaling_margin_cu"] == pytest.approx(2.18, abs=0.05)
    assert 0.3 < values["dnl_p99_lsb"] < 0.7
    assert values["bank_reach_hm_lo_lsb"] < 0 < values["bank_reach_hm_hi_lsb"]
    assert values["bank_reach_ml_lo_lsb"] < 0 < values["bank_reach_ml_hi_lsb"]
    assert 0 < values["trim_step_ml_max_lsb"] < values["trim_step_hm_max_lsb"] < 0.2
    assert values["opt_code_hm"] == 15 and values["opt_code_ml"] == 14
    assert 0 <= values["cal_code_error_p_gt1"] <= 1
    assert values["cmp_noise_uv"] == 300 and values["cmp_noise_cal_uv"] == 250
    # two 2.7 pF top plates at 27 C
    assert values["tie_noise_uv"] == pytest.approx(55.4, abs=0.5)
    assert 0 < values["residual_step_p99_lsb"] < 0.25
    assert "estimate" in result.stderr
    # 0.3 mV of comparator noise and 55 uV of kT/C beside a 1.845 mV step:
    # 0.8116 V peak at the comparator over 0.614 mV rms is 59.4 dB, and the
    # mismatch draws take a little more
    assert values["sndr_db"] == pytest.approx(59.4, abs=0.4)
    assert values["sndr_db"] < 59.42
    assert values["enob_bits"] == pytest.approx((values["sndr_db"] - 1.76) / 6.02)
    assert values["sampling_gain"] == pytest.approx(0.9106)
    # 82 Cu of units, 31 cells of Cu/10 and 31 of Cu/4 in each half
    assert values["array_total_cu"] == pytest.approx(82 + 3.1 + 7.75, abs=0.2)
    assert values["conventional_total_cu"] == 80
    assert (values["example_14_total_cu"], values["example_14_conventional_cu"]) == (185, 256)
    # 30 uA at 1.2 V and 10 uA at 1.0 V
    assert values["current_ua"] == pytest.approx(40.0)
    assert values["walden_fj"] == pytest.approx(46e-6 / (2 ** values["enob_bits"] * 1e6) * 1e15, rel=1e-4)
    details = json.loads((workdir / "model_bench.json").read_text())
    assert details["voted"]["share_more_than_one_code"] == values["cal_code_error_p_gt1"]


def test_parasitics_file_is_used(root, tmp_path):
    nodes = tmp_path / "nodes.json"
    nodes.write_text(json.dumps({"TOP": 300e-15, "X1": 16e-15, "X2": 12e-15, "f_off": 0.05}))
    result = run(root, tmp_path, COLSPLIT_PARASITICS=str(nodes))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["reach"] < 0.91
    assert str(nodes) in result.stderr


def test_quieter_calibration_fewer_codes_off(root, tmp_path):
    quiet = figures(run(root, tmp_path, COLSPLIT_NOISE_UV="300,60").stdout)
    loud = figures(run(root, tmp_path, COLSPLIT_NOISE_UV="300,250").stdout)
    assert quiet["cal_code_error_p_gt1"] < 0.5 * loud["cal_code_error_p_gt1"]


def test_doubled_comparator_noise_moves_sndr(root, tmp_path):
    # with q = 1.845 mV: 10 log((q^2/12 + 0.6^2 + 0.055^2)/(q^2/12 + 0.3^2 + 0.055^2)) in mV^2
    once = figures(run(root, tmp_path, COLSPLIT_NOISE_UV="300,250").stdout)
    twice = figures(run(root, tmp_path, COLSPLIT_NOISE_UV="600,250").stdout)
    assert once["sndr_db"] - twice["sndr_db"] == pytest.approx(2.35, abs=0.3)
    assert twice["cal_code_error_p_gt1"] == once["cal_code_error_p_gt1"]


@pytest.mark.parametrize("case", ["missing_variable", "garbled_netlist", "absent_netlist",
                                  "garbled_parasitics", "unknown_cap", "no_header_to_simulate",
                                  "garbled_noise", "no_header_for_noise", "garbled_sampling",
                                  "sampling_without_currents", "no_header_for_sampling"])
def test_failures_exit_nonzero(root, tmp_path, case):
    if case == "missing_variable":
        result = run(root, tmp_path, drop=("SIGNOFF_TEMP",))
    elif case == "garbled_netlist":
        broken = tmp_path / "broken.spice"
        broken.write_text((root / "tests" / "cases" / "tsc_array_small.spice").read_text()
                          .replace("m=16", "m=15"))
        result = run(root, tmp_path, netlist=broken)
    elif case == "absent_netlist":
        result = run(root, tmp_path, netlist=tmp_path / "absent.spice")
    elif case == "garbled_parasitics":
        nodes = tmp_path / "nodes.json"
        nodes.write_text('{"TOP": 1e-13')
        result = run(root, tmp_path, COLSPLIT_PARASITICS=str(nodes))
    elif case == "no_header_to_simulate":
        result = run(root, tmp_path, drop=("COLSPLIT_PARASITICS",))
    elif case == "no_header_for_noise":
        result = run(root, tmp_path, drop=("COLSPLIT_NOISE_UV",))
    elif case == "no_header_for_sampling":
        result = run(root, tmp_path, drop=("COLSPLIT_SAMPLING",))
    elif case == "garbled_sampling":
        broken = tmp_path / "sampling.json"
        broken.write_text((root / "tests" / "cases" / "sampling_linear.json").read_text()[:-40])
        result = run(root, tmp_path, COLSPLIT_SAMPLING=str(broken))
    elif case == "sampling_without_currents":
        data = json.loads((root / "tests" / "cases" / "sampling_linear.json").read_text())
        del data["conversion_current_ua"]
        broken = tmp_path / "sampling.json"
        broken.write_text(json.dumps(data))
        result = run(root, tmp_path, COLSPLIT_SAMPLING=str(broken))
    elif case == "garbled_noise":
        result = run(root, tmp_path, COLSPLIT_NOISE_UV="300;x")
    else:
        result = run(root, tmp_path, SIGNOFF_CAP="nokit")
    assert result.returncode != 0
    assert not re.search(r"\w+\s*=\s*\S", result.stdout)
    assert "model_bench:" in result.stderr
