# ------------------------------------------------------------------------------
# test_sampling.py   sampling bench timeline and readers
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import harness  # noqa: E402
import sampling  # noqa: E402
from colsplit.sampling import SamplingError  # noqa: E402

VDD = 1.2
GAIN = 0.91
DELAY = 0.3e-9


# ==============================================================================
# Synthetic waves
# ==============================================================================

def synthetic(starts, frequency=497.8e3, amplitude=0.89, pedestal=-2e-5):
    """Pins as the bench drives them, SAMPLE falling 0.4 ns late, held = gain * pins a delay earlier."""
    count = len(sampling.DC_LEVELS)
    stop = (starts[-1] + sampling.PERIOD_NS) * 1e-9
    time_axis = np.arange(0.0, stop, 0.05e-9)
    sine_start = (starts[count] - 100.0) * 1e-9
    pin = np.zeros_like(time_axis)
    for index, level in enumerate(sampling.DC_LEVELS):
        lower = (starts[index] - 100.0) * 1e-9 if index else 0.0
        pin[(time_axis >= lower) & (time_axis < (starts[index + 1] - 100.0) * 1e-9)] = level
    late = time_axis >= sine_start
    pin[late] = amplitude * np.sin(2 * np.pi * frequency * (time_axis[late] - sine_start))

    sample = np.zeros_like(time_axis)
    held = np.zeros_like(time_axis)
    for start in starts:
        opening = (start + sampling.TRACK_NS + 0.4) * 1e-9
        inside = (time_axis >= start * 1e-9) & (time_axis < opening)
        sample[inside] = VDD
        after = (time_axis >= opening) & (time_axis < (start + sampling.PERIOD_NS) * 1e-9)
        value = GAIN * np.interp(opening - DELAY, time_axis, pin) + pedestal
        held[after] = value
    return {"time": time_axis, "v(VINP)": 0.6 + pin / 2, "v(VINN)": 0.6 - pin / 2,
            "v(xcore.top_p)": 0.55 + held / 2, "v(xcore.top_n)": 0.55 - held / 2, "v(SAMPLE)": sample,
            "i(VDDA)": np.full_like(time_axis, -30e-6), "i(VREFSRC)": np.full_like(time_axis, -10e-6)}


@pytest.fixture(scope="module")
def starts():
    _, starts, _ = sampling.timeline([600, 300])
    return starts[:len(sampling.DC_LEVELS) + sampling.SINE_SAMPLES]


def test_transfer_from_known_waves(starts):
    transfer, samples = sampling.transfer_from(synthetic(starts), starts, VDD)
    assert transfer.gain == pytest.approx(GAIN, rel=1e-4)
    assert transfer.pedestal == pytest.approx(-2e-5, abs=2e-6)
    # the held value is taken DELAY before the crossing, so it leads the pins by
    # that; the step edge on the 50 ps grid reads as a crossing 25 ps early
    assert transfer.tau0 == pytest.approx(DELAY - 25e-12, abs=5e-12)
    assert abs(transfer.tau2) < 0.05 * DELAY
    assert max(abs(sample["fit_residual_uv"]) for sample in samples) < 20


def test_a_later_opening_shows_as_a_longer_delay(starts):
    early, _ = sampling.transfer_from(synthetic(starts), starts, VDD)
    global DELAY
    saved, DELAY = DELAY, 2 * DELAY
    try:
        late, _ = sampling.transfer_from(synthetic(starts), starts, VDD)
    finally:
        DELAY = saved
    assert late.tau0 == pytest.approx(2 * early.tau0, rel=0.05)


def test_openings_fail_without_a_falling_sample(starts):
    waves = synthetic(starts)
    waves["v(SAMPLE)"] = np.zeros_like(waves["time"])
    with pytest.raises(SamplingError):
        sampling.transfer_from(waves, starts, VDD)


def test_waves_that_end_early_fail(starts):
    waves = synthetic(starts)
    cut = waves["time"] < (starts[-2]) * 1e-9
    with pytest.raises(SamplingError):
        sampling.transfer_from({name: values[cut] for name, values in waves.items()}, starts, VDD)


def test_conversion_current_known_answer(starts):
    vdda, vref = sampling.conversion_current(synthetic(starts), 100.0, 2100.0)
    assert vdda == pytest.approx(30e-6)
    assert vref == pytest.approx(10e-6)
    with pytest.raises(SamplingError):
        sampling.conversion_current(synthetic(starts), 5e6, 6e6)


# ==============================================================================
# Timeline and files
# ==============================================================================

def test_conversion_events_follow_the_controller():
    events = sampling.conversion_events(1000.0, 0b1010011001)
    pulses = [time for time, change in events if change.get("CMP_CLK") == 1]
    assert len(pulses) == 10
    assert pulses[0] == pytest.approx(1000.0 + 5.5 * sampling.CYCLE_NS)
    first = [change for time, change in events if time == pytest.approx(1000.0 + 5 * sampling.CYCLE_NS)][0]
    assert first["DN"] == sampling.PAT_FIRST and first["DP"] == sampling.PAT_SAMPLE
    # the last trial holds the code with bit 0 set, P inverted, the CAL bit low
    last = [change for time, change in events if "DN" in change][-2]
    assert last["DN"] == 0b1010011001 << 1
    assert last["DP"] == (~0b1010011001 & 0x3FF) << 1
    assert events[-1][1]["DP"] == sampling.PAT_SAMPLE


def test_expected_codes_from_scale_and_lsb():
    assert sampling.expected_codes(0.9, 1.8e-3) == [512 + int(np.floor(0.3 * 0.9 / 1.8e-3)),
                                                    512 + int(np.floor(-0.6 * 0.9 / 1.8e-3))]


@pytest.mark.parametrize("case", ["missing", "garbled", "columns", "short"])
def test_bad_wave_file_fails(tmp_path, case):
    path = tmp_path / "sampling_waves.txt"
    if case == "garbled":
        path.write_text("1 2 x\n")
    elif case == "columns":
        np.savetxt(path, np.zeros((200, 4)))
    elif case == "short":
        np.savetxt(path, np.zeros((20, 2 * len(sampling.SAVED))))
    with pytest.raises(RuntimeError):
        harness.read_waves(path, sampling.SAVED, least_rows=100)


# ==============================================================================
# Current by block
# ==============================================================================

CORE_TEXT = """.subckt sar_core VINP VREF VDDA VSSA
XARRAY TOP X1
+ VSSA tsc_array
XCMP TOP X1 CLK VDDA VSSA comparator
XDRV1 D1 B1 VREF VDDA VSSA sw_driver scale=32
XDRV2 D2 B2 VREF VDDA VSSA sw_driver_rel scale=4
.ends sar_core
"""


def test_supplies_split_by_block():
    text, probes = sampling.split_supplies(CORE_TEXT)
    assert probes == {("VDDA", "comparator"): "i(v.xcore.vivdda_comparator)",
                      ("VDDA", "drivers"): "i(v.xcore.vivdda_drivers)",
                      ("VREF", "drivers"): "i(v.xcore.vivref_drivers)"}
    lines = text.splitlines()
    assert "XCMP TOP X1 CLK VDDA_comparator VSSA comparator" in lines
    assert "XDRV2 D2 B2 VREF_drivers VDDA_drivers VSSA sw_driver_rel scale=4" in lines
    assert "XARRAY TOP X1 VSSA tsc_array" in lines
    assert "VIVREF_drivers VREF VREF_drivers 0" in lines
    assert lines.index("VIVDDA_comparator VDDA VDDA_comparator 0") < lines.index(".ends sar_core")


def test_a_block_of_no_known_cell_fails():
    with pytest.raises(SamplingError):
        sampling.split_supplies(CORE_TEXT.replace("comparator\n", "mystery_amp\n"))
    with pytest.raises(SamplingError):
        sampling.split_supplies(".subckt sar_core A B\nXARRAY A B tsc_array\n.ends\n")


def test_block_currents_add_up_to_the_supplies():
    time_axis = np.linspace(0, 2e-6, 401)
    waves = {"time": time_axis, "a": np.full_like(time_axis, 30e-6), "b": np.full_like(time_axis, 12e-6),
             "c": np.full_like(time_axis, 8e-6)}
    probes = {("VDDA", "comparator"): "a", ("VDDA", "drivers"): "b", ("VREF", "drivers"): "c"}
    found = sampling.block_currents(waves, probes, (42e-6, 8e-6), 0.0, 2000.0)
    assert found[("VDDA", "comparator")] == pytest.approx(30e-6)
    assert found[("VREF", "drivers")] == pytest.approx(8e-6)
    with pytest.raises(SamplingError):
        sampling.block_currents(waves, probes, (52e-6, 8e-6), 0.0, 2000.0)
    with pytest.raises(SamplingError):
        sampling.block_currents(waves, probes, (42e-6, 4e-6), 0.0, 2000.0)


def test_a_failing_bench_stops_its_sampling_run(tmp_path):
    log = open(tmp_path / "ngspice.log", "w")
    job = {"process": subprocess.Popen(["sleep", "30"]), "log": log}
    with pytest.raises(RuntimeError):
        with sampling.beside(job):
            raise RuntimeError("main transient failed")
    assert job["process"].poll() is not None and log.closed
    with sampling.beside(None):
        pass
