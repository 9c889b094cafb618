# ------------------------------------------------------------------------------
# test_cmpnoise.py   comparator noise estimate on known answers
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import cmpnoise  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

RC_DECK = """* resistor and capacitor noise
.option sparse
v1 in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.control
set filetype=ascii
noise v(out) v1 dec 20 1e4 1e12 1
setplot noise1
write rc_noise.raw
.endc
.end
"""


def grid(stop=1e13, per_decade=40):
    return np.logspace(4, math.log10(stop), int(per_decade * (math.log10(stop) - 4)) + 1)


def spectra(frequency, devices):
    total = sum(devices.values())
    flicker = {path: np.zeros_like(frequency) for path in devices}
    return cmpnoise.Spectra(frequency, total, dict(devices), flicker)


def preamp_devices(frequency, input_pair, loads):
    devices = {"xdut.xminp": input_pair, "xdut.xminn": input_pair,
               "xdut.xrloadp": loads, "xdut.xrloadn": loads}
    return spectra(frequency, {path: np.full_like(frequency, value) for path, value in devices.items()})


def latch_devices(frequency, density):
    return spectra(frequency, {f"xdut.{name}": np.full_like(frequency, density if name in ("xmsap", "xmsan") else 0.0)
                               for name in cmpnoise.LATCH})


# ==============================================================================
# Integration on known answers
# ==============================================================================

def test_resistor_and_capacitor_give_kt_over_c(tmp_path):
    cmpnoise.run(tmp_path, "rc", RC_DECK)
    found = cmpnoise.device_spectra(cmpnoise.read_raw(tmp_path / "rc_noise.raw"))
    assert list(found.devices) == ["r1"]
    variance = cmpnoise.integrate(found.frequency, found.devices["r1"])
    assert variance == pytest.approx(BOLTZMANN * KELVIN / 1e-12, rel=0.02)
    assert cmpnoise.integrate(found.frequency, found.flicker["r1"]) == 0


def test_average_over_window_of_white_noise():
    frequency = grid()
    variance = cmpnoise.integrate(frequency, 1e-17 * cmpnoise.window(frequency, 50e-12))
    assert variance == pytest.approx(1e-17 / (2 * 50e-12), rel=0.02)


def test_integration_starts_at_low_limit():
    frequency = np.logspace(3, 6, 301)
    density = np.ones_like(frequency)
    assert cmpnoise.integrate(frequency, density, f_low=1e4) == pytest.approx(1e6 - 1e4, rel=0.001)
    assert cmpnoise.integrate(frequency, density, f_low=1e5) == pytest.approx(1e6 - 1e5, rel=0.001)


@pytest.mark.parametrize("frequency, density", [
    (np.array([1e6, 1e5]), np.ones(2)),
    (np.array([1e5, 1e6]), np.array([1.0, -1.0])),
    (np.array([1e5]), np.ones(1)),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        cmpnoise.integrate(frequency, density, f_low=1e4)


def test_corner_frequency_of_one_pole():
    frequency = grid(1e10, 20)
    response = 4.0 / (1 + 1j * frequency / 3e6)
    assert cmpnoise.corner_frequency(frequency, response) == pytest.approx(3e6, rel=0.02)


def test_response_without_corner_fails():
    frequency = grid(1e10, 20)
    with pytest.raises(ValueError):
        cmpnoise.corner_frequency(frequency, np.full(frequency.shape, 4.0 + 0j))


# ==============================================================================
# Combining the two runs
# ==============================================================================

def estimate(gain=4.0, latch_gain=30.0, window_s=100e-12, input_pair=2e-16, loads=1e-16, latch=1e-17):
    frequency = grid()
    preamp_gain = gain / (1 + 1j * frequency / 1e9)
    return cmpnoise.combine(preamp_devices(frequency, input_pair, loads), preamp_gain,
                            latch_devices(frequency, latch), np.full(frequency.shape, latch_gain + 0j), window_s)


def test_combined_noise_on_known_answer():
    result = estimate()
    preamp = (2 * 2e-16 + 2 * 1e-16) / (2 * 100e-12) / 4.0 ** 2
    latch = 2 * 1e-17 / 30.0 ** 2 / (2 * 100e-12) / 4.0 ** 2
    assert result.preamp == pytest.approx(math.sqrt(preamp), rel=0.02)
    assert result.latch == pytest.approx(math.sqrt(latch), rel=0.02)
    assert result.total == pytest.approx(math.sqrt(preamp + latch), rel=0.02)
    assert result.parts["input_pair"] == pytest.approx(math.sqrt(4e-16 / 200e-12) / 4.0, rel=0.02)
    assert result.gain == pytest.approx(4.0)
    assert result.bandwidth_hz == pytest.approx(1e9, rel=0.02)


def test_double_gain_halves_the_noise():
    assert estimate(gain=8.0).total == pytest.approx(estimate().total / 2, rel=1e-6)


def test_longer_window_lowers_the_noise():
    assert estimate(window_s=400e-12).total == pytest.approx(estimate().total / 2, rel=0.02)


def test_inverted_preamp_fails():
    with pytest.raises(ValueError, match="rise with INP"):
        estimate(gain=-4.0)


def test_silent_load_resistor_fails():
    with pytest.raises(ValueError, match="no noise"):
        estimate(loads=0.0)


def test_missing_latch_device_fails():
    frequency = grid()
    latch = latch_devices(frequency, 1e-17)
    del latch.devices["xdut.xmsap"]
    with pytest.raises(ValueError, match="latch devices missing"):
        cmpnoise.combine(preamp_devices(frequency, 2e-16, 1e-16), 4.0 / (1 + 1j * frequency / 1e9),
                         latch, np.full(frequency.shape, 30.0 + 0j), 100e-12)


def test_latch_window():
    assert cmpnoise.latch_window(-1e10, 0.5) == pytest.approx(50e-12)
    with pytest.raises(ValueError):
        cmpnoise.latch_window(1e10, 0.5)
    with pytest.raises(ValueError):
        cmpnoise.latch_window(-1e10, 0.0)


@pytest.mark.parametrize("path, group", [
    ("xdut.xmtail", "tail_and_bias"), ("xdut.xmtp4", "offset_trim"), ("xdut.xmtref", "offset_trim"),
    ("xdut.xmgn3", "offset_trim"), ("xdut.xmi0n", "offset_trim"), ("xdut.xmcalxn", "latch_calibration"),
    ("xdut.xminn", "input_pair"), ("xdut.xrloadp", "load_resistors"), ("xbias.xmdiode", "tail_and_bias"),
    ("xdut.xmsap", "latch_devices"), ("xdut.xccalpm.r1", "preamp_calibration"), ("xck1n", "other"),
])
def test_groups(path, group):
    assert cmpnoise.group_of(path) == group


# ==============================================================================
# Raw files and echoed values
# ==============================================================================

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_m1\tvoltage-density
\t3\tonoise_m1_flicker\tvoltage-density
\t4\tonoise_m1_flicker\tvoltage-density
Values:
 0\t1.0e4
\t5.0e-9
\t5.0e-9
\t0.0
\t3.0e-9
 1\t1.0e5
\t2.0e-9
\t2.0e-9
\t0.0
\t1.0e-9
"""


def test_raw_file_with_repeated_flicker_name(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    found = cmpnoise.device_spectra(cmpnoise.read_raw(path))
    assert found.devices["m1"] == pytest.approx([25e-18, 4e-18])
    assert found.flicker["m1"] == pytest.approx([9e-18, 1e-18])


def test_devices_that_miss_the_total_fail(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5.0e-9\n\t5.0e-9", "\t5.0e-9\n\t2.5e-9"))
    with pytest.raises(ValueError, match="add up"):
        cmpnoise.device_spectra(cmpnoise.read_raw(path))


@pytest.mark.parametrize("text", [
    RAW[: RAW.index(" 1\t1.0e5")],
    RAW.replace("3.0e-9", "3.0e-9x"),
    RAW.replace("No. Points: 2", "No. Points: two"),
    "",
])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        cmpnoise.device_spectra(cmpnoise.read_raw(path))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cmpnoise.read_raw(tmp_path / "absent.raw")


def test_scalars():
    log = "noise\ncmpnoise: vth = 0.45\ncmpnoise: slope = -3e10\n"
    assert cmpnoise.scalars(log, ["vth", "slope"]) == {"vth": 0.45, "slope": -3e10}
    for broken in ("cmpnoise: vth = 0.45\n", log + "cmpnoise: vth = 0.5\n", log.replace("0.45", "nan"),
                   log.replace("0.45", "$&vth")):
        with pytest.raises(ValueError):
            cmpnoise.scalars(broken, ["vth", "slope"])


def test_failed_run_raises(tmp_path):
    with pytest.raises(RuntimeError):
        cmpnoise.run(tmp_path, "broken", "* broken\nr1 a 0 1k\n.control\nnoise v(a) vnone dec 10 1 1e6\n.endc\n.end\n")


# ==============================================================================
# Decks
# ==============================================================================

def test_ports_and_instance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator INP INN CLK CALM OS5 OS4 OS3 OS2 OS1 OS0 IBIAS OUTP OUTN\n"
                       "+ VDDA VSSA\n.ends comparator\n")
    ports = cmpnoise.subckt_ports(netlist)
    assert ports[-2:] == ["VDDA", "VSSA"]
    assert cmpnoise.dut_line(ports).startswith("xdut inp inn clk calm os5 os4")
    deck = cmpnoise.preamp_deck("header.spice", netlist, ports, 1.2, 0.6, calibrate=True)
    assert ".option sparse" in deck and "klu" not in deck.lower()
    assert "vcalm calm 0 1.2" in deck


def test_unknown_port_and_missing_subckt_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator INP INN TEST VDDA VSSA\n.ends comparator\n")
    with pytest.raises(ValueError):
        cmpnoise.dut_line(cmpnoise.subckt_ports(netlist))
    with pytest.raises(ValueError):
        cmpnoise.subckt_ports(netlist, "bias")


def test_calibration_needs_calm(tmp_path):
    ports = ["INP", "INN", "CLK", "OS5", "OS4", "OS3", "OS2", "OS1", "OS0", "IBIAS", "OUTP", "OUTN", "VDDA", "VSSA"]
    with pytest.raises(ValueError, match="CALM"):
        cmpnoise.preamp_deck("header.spice", "cells.spice", ports, 1.2, 0.6, calibrate=True)
