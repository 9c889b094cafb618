# ------------------------------------------------------------------------------
# test_errors.py   sampling network, noise and spectrum of the error model
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from conftest import ideal_weights

from colsplit import Dac
from colsplit.errors import (ErrorModel, coherent_sine, convert_batch, enob, ideal_sndr_db,
                             spectrum, spectrum_figures, walden_fj)
from colsplit.sampling import SamplingError, SamplingNetwork, fit_tracking, sampled_noise

LSB = 2 / 1024
PINS = np.linspace(-1.0, 1.0, 17)


def ideal_dac():
    w = ideal_weights()
    return Dac(w, w, 1.0)


def straight(gain=1.0, pedestal=0.0, tau0=0.0, tau2=0.0):
    return SamplingNetwork(PINS, gain * PINS + pedestal, tau0, tau2)


def model_sndr(model, level_dbfs=-1.0, seed=3, draws=4):
    dac = ideal_dac()
    pins, slopes = coherent_sine(level_dbfs=level_dbfs)
    levels = np.repeat(dac.trial_levels[None], draws, axis=0)
    codes = model.convert(levels, pins, slopes, 0.0, np.random.default_rng(seed))
    return float(np.median([spectrum_figures(record)["sndr_db"] for record in codes]))


def predicted_sndr(amplitude, noise):
    return 10 * np.log10((amplitude ** 2 / 2) / (LSB ** 2 / 12 + noise ** 2))


# ==============================================================================
# Quantizer and noise
# ==============================================================================

def test_ideal_quantizer_at_full_scale():
    # the sine spans the 1022 transitions plus half a step at each end
    pins, _ = coherent_sine(full_scale=1023 / 2 * LSB, level_dbfs=0.0)
    codes = convert_batch(ideal_dac().trial_levels, pins[None])[0]
    assert codes.min() == 0 and codes.max() == 1022
    figures = spectrum_figures(codes)
    assert figures["sndr_db"] == pytest.approx(61.96, abs=0.1)
    assert ideal_sndr_db(10) == pytest.approx(61.96)
    assert figures["enob_bits"] == pytest.approx(10.0, abs=0.02)


def test_sampled_noise_adds_as_power():
    noise = 2 * LSB
    amplitude = 10 ** (-1 / 20)
    once = model_sndr(ErrorModel(straight(), noise, 0.0))
    twice = model_sndr(ErrorModel(straight(), 2 * noise, 0.0))
    assert once == pytest.approx(predicted_sndr(amplitude, noise), abs=0.2)
    assert once - twice == pytest.approx(predicted_sndr(amplitude, noise) - predicted_sndr(amplitude, 2 * noise),
                                         abs=0.2)


def test_comparator_noise_moves_the_figure_as_input_noise():
    # Below an LSB the decisions near the final code are the ones that noise
    # can flip, so the comparator noise acts as input noise of the same rms.
    # Above it the search without redundancy departs from that by 2 dB.
    noise = LSB / 4
    amplitude = 10 ** (-1 / 20)
    once = model_sndr(ErrorModel(straight(), 0.0, noise))
    twice = model_sndr(ErrorModel(straight(), 0.0, 2 * noise))
    assert once == pytest.approx(predicted_sndr(amplitude, noise), abs=0.5)
    assert once - twice == pytest.approx(predicted_sndr(amplitude, noise) - predicted_sndr(amplitude, 2 * noise),
                                         abs=0.5)


def test_gain_of_the_sampling_network_scales_the_signal():
    full = model_sndr(ErrorModel(straight(1.0), 0.0, 0.0))
    half = model_sndr(ErrorModel(straight(0.5), 0.0, 0.0))
    assert full - half == pytest.approx(20 * np.log10(2), abs=0.3)


def test_sampled_noise_of_two_plates():
    # 2 kT/C of two 3.5 pF plates at 27 C
    assert sampled_noise(3.5e-12, 27.0) == pytest.approx(48.7e-6, abs=0.1e-6)
    with pytest.raises(SamplingError):
        sampled_noise(0.0, 27.0)


# ==============================================================================
# Boundary errors through the search
# ==============================================================================

def histogram_dnl(dac, code):
    """DNL of one code from a slow ramp through the batch search."""
    ramp = np.linspace(-0.999, 0.999, 400_000)
    codes = convert_batch(dac.trial_levels, ramp[None])[0]
    counts = np.bincount(codes, minlength=1024)[1:1023]
    return counts[code - 1] / counts.mean() - 1


@pytest.mark.parametrize("sign", [1, -1])
def test_sign_of_a_boundary_error_shows(sign):
    # M0 heavier or lighter by half an LSB in both halves: code 515 (...0011)
    # ends on the M-L boundary, so its width moves with the error's sign
    weights = ideal_weights()
    weights[7] += sign * 0.5 / 1024
    dac = Dac(weights, weights, 1.0)
    measured = histogram_dnl(dac, 515)
    assert np.sign(measured) == sign
    assert abs(measured) == pytest.approx(0.5, abs=0.05)
    assert abs(histogram_dnl(dac, 600)) < 0.05


# ==============================================================================
# Sampling network
# ==============================================================================

def test_network_interpolates_and_extends():
    held = 0.9 * PINS + 0.001 * PINS ** 3
    network = SamplingNetwork(PINS, held, 0.0, 0.0)
    assert network.static(PINS[3]) == pytest.approx(held[3])
    assert network.static(0.5 * (PINS[3] + PINS[4])) == pytest.approx(0.5 * (held[3] + held[4]))
    end_slope = (held[-1] - held[-2]) / (PINS[-1] - PINS[-2])
    assert network.static(1.1) == pytest.approx(held[-1] + 0.1 * end_slope)
    assert network.gain == pytest.approx(0.9 + 0.001 * np.polyfit(PINS, PINS ** 3, 1)[0], rel=1e-6)


def test_tracking_delay_lowers_a_rising_sample():
    network = straight(0.9, tau0=100e-12)
    assert network.held(0.2, 1e6) == pytest.approx(0.18 - 0.9 * 1e6 * 100e-12)
    assert network.held(0.2, -1e6) == pytest.approx(0.18 + 0.9 * 1e6 * 100e-12)


def test_tracking_fit_recovers_both_terms():
    rng = np.random.default_rng(5)
    pins = rng.uniform(-0.9, 0.9, 12)
    slopes = rng.uniform(-3e6, 3e6, 12)
    truth = straight(0.9, 0.0, 150e-12, -40e-12)
    tau0, tau2 = fit_tracking(truth.static, truth.gain, pins, slopes, truth.held(pins, slopes))
    assert tau0 == pytest.approx(150e-12, rel=1e-6)
    assert tau2 == pytest.approx(-40e-12, rel=1e-6)


@pytest.mark.parametrize("case", ["falling", "short", "narrow", "nan", "gain"])
def test_bad_network_fails(case):
    pins, held = PINS.copy(), 0.9 * PINS
    if case == "falling":
        held = -held
    elif case == "short":
        pins, held = pins[:3], held[:3]
    elif case == "narrow":
        pins, held = pins * 0.2, held * 0.2
    elif case == "nan":
        held = held.copy()
        held[4] = np.nan
    else:
        held = 1.5 * PINS
    with pytest.raises(SamplingError):
        SamplingNetwork(pins, held, 0.0, 0.0)


def test_network_file_round_trip_and_missing_key():
    network = straight(0.91, 1e-4, 1e-12, 2e-12)
    again = SamplingNetwork.from_json(network.to_json())
    assert again.held(0.3, 1e6) == pytest.approx(network.held(0.3, 1e6))
    data = network.to_json()
    del data["tau2"]
    with pytest.raises(SamplingError):
        SamplingNetwork.from_json(data)


# ==============================================================================
# Spectrum and figures of merit
# ==============================================================================

def test_spectrum_finds_a_known_spur():
    samples = 4096
    phase = 2 * np.pi * np.arange(samples) / samples
    record = 1000 * np.sin(101 * phase) + 1 * np.sin(3 * 101 * phase)
    figures = spectrum_figures(record, 101)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert spectrum(record)[101] == pytest.approx((1000 * samples / 2) ** 2, rel=1e-9)


@pytest.mark.parametrize("case", ["nan", "flat", "bin", "two_records"])
def test_bad_record_fails(case):
    record = np.sin(2 * np.pi * 101 * np.arange(4096) / 4096)
    if case == "nan":
        record[7] = np.nan
    elif case == "flat":
        record = np.zeros(4096)
    with pytest.raises(ValueError):
        if case == "bin":
            spectrum_figures(record, 3000)
        elif case == "two_records":
            spectrum(np.stack([record, record]))
        else:
            spectrum_figures(record, 101)


def test_coherent_sine_rejects_repeating_phases():
    with pytest.raises(ValueError):
        coherent_sine(samples=4096, cycles=2048)
    with pytest.raises(ValueError):
        coherent_sine(samples=4096, cycles=1024)
    pins, slopes = coherent_sine(samples=4096, cycles=2039, level_dbfs=-6.0206)
    assert np.abs(pins).max() == pytest.approx(0.5, rel=1e-4)
    assert np.abs(slopes).max() == pytest.approx(0.5 * 2 * np.pi * 2039 / 4096 * 1e6, rel=1e-4)


def test_batch_rejects_unmatched_shapes():
    dac = ideal_dac()
    with pytest.raises(ValueError):
        convert_batch(np.repeat(dac.trial_levels[None], 2, axis=0), np.zeros((3, 10)))
    with pytest.raises(ValueError):
        convert_batch(dac.trial_levels[:512], np.zeros((1, 10)))
    with pytest.raises(ValueError):
        convert_batch(dac.trial_levels, np.zeros((1, 10)), noise=1e-3)


def test_walden_and_enob():
    assert enob(61.96) == pytest.approx(10.0)
    # 40 uW at 1 MS/s and 9.5 bits
    assert walden_fj(40e-6, 9.5, 1e6) == pytest.approx(40e-6 / (2 ** 9.5 * 1e6) * 1e15)
    assert walden_fj(40e-6, 9.5, 1e6) == pytest.approx(55.24, abs=0.01)
    with pytest.raises(ValueError):
        walden_fj(-1e-6, 9.5)
