#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py   array model figures at one corner
# ------------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from colsplit import (Comparator, Dac, MismatchResult, Parasitics, analyse,  # noqa: E402
                      cap_corner, grid_weights, clip_margin_db, code_error_table, mismatch_study,
                      read_array, tie_noise, top_capacitance, unit_size_sweep)
from colsplit import errors, splits  # noqa: E402
from colsplit.sampling import SamplingNetwork, sampled_noise  # noqa: E402
import cmpnoise  # noqa: E402
import modelcheck  # noqa: E402
import sampling  # noqa: E402

REQUIRED = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_SEED", "SIGNOFF_RES", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

DRAWS          = 500
DRAW_SEED      = 1
POWERUPS       = 20
OFFSET_SIGMA   = 0.2e-3     # V, residual after the offset trim
VCM            = 0.6        # V, input common mode and calibration tie
VOTED_BITS     = 2
VOTES          = 3
UNIT_SIDES     = (3.0, 4.0, 5.1, 6.0)
SPLIT          = (6, 2, 2)  # h, m, l of the array in the netlist


def log(text):
    print(text, file=sys.stderr)


def environment():
    missing = [name for name in REQUIRED if name not in os.environ]
    if missing:
        raise RuntimeError(f"missing environment: {', '.join(missing)}")
    # signoff leaves the cap setting out, or at none, at a corner that names no cap corner
    cap = os.environ.get("SIGNOFF_CAP")
    vref = os.environ.get("SIGNOFF_VREF")
    if vref is None:
        raise RuntimeError("SIGNOFF_VREF is not set; the corners must carry vref")
    return cap_corner(cap), float(vref)


def parasitics(array, unit, corner):
    """Node loads from small-signal runs of the core at this corner, or as COLSPLIT_PARASITICS says.

    Returns the loads and the measured comparison, None where nothing is simulated.
    """
    choice = os.environ.get("COLSPLIT_PARASITICS", "")
    comparison = None
    if choice == "estimate":
        chosen = Parasitics.estimate(unit)
    elif choice:
        chosen = Parasitics.from_json(choice)
    else:
        if "SIGNOFF_HEADER" not in os.environ:
            raise RuntimeError("SIGNOFF_HEADER is not set, so the node loads cannot be simulated")
        comparison = modelcheck.measured(Path(os.environ["SIGNOFF_DIR"]) / "nodecap", os.environ["SIGNOFF_HEADER"],
                                         os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), corner)
        chosen = comparison.parasitics
    log(f"node parasitics from {chosen.source}: P {chosen.p} F, N {chosen.n} F, f_off {chosen.f_off}")
    return chosen, comparison


def sampling_network(result):
    """Start the sampling bench of the core; COLSPLIT_SAMPLING names a stored network in its tests."""
    given = os.environ.get("COLSPLIT_SAMPLING", "")
    if given:
        try:
            data = json.loads(Path(given).read_text())
        except (OSError, ValueError) as error:
            raise RuntimeError(f"COLSPLIT_SAMPLING '{given}' cannot be read: {error}") from None
        network = SamplingNetwork.from_json(data.get("transfer", data))
        currents = data.get("conversion_current_ua")
        if not isinstance(currents, dict) or set(currents) != {"vdda", "vref"}:
            raise RuntimeError(f"COLSPLIT_SAMPLING '{given}' holds no conversion currents")
        blocks = {tuple(key.split()[::-1]): value * 1e-6 for key, value in data.get("block_current_ua", {}).items()}
        log(f"sampling network from COLSPLIT_SAMPLING: {given}")
        return lambda: (network, (currents["vdda"] * 1e-6, currents["vref"] * 1e-6), blocks)
    if "SIGNOFF_HEADER" not in os.environ:
        raise RuntimeError("SIGNOFF_HEADER is not set, so the sampling network cannot be simulated")
    job = sampling.start_at_optimum(Path(os.environ["SIGNOFF_DIR"]) / "sampling", os.environ["SIGNOFF_HEADER"],
                                    os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), result)
    return lambda: sampling.finish(job)


def charge_shift(comparison, result):
    """The floating nodes' non-linear charge as a shift of the held difference, or None unmeasured."""
    if comparison is None:
        log("no node matrices, so the model leaves out the floating nodes' non-linear charge")
        return None
    return lambda held: comparison.charge_shift(result.opt_hm, result.opt_ml, held)


def capacitance_totals(array):
    """Half P's cap_cmim total in Cu, the smallest conventional split at the split's mid-code sigma, the 14-bit example."""
    values = array.values()
    half = sum(value for capacitor, value in zip(array.capacitors, values)
               if capacitor.half == "P" and not capacitor.wiring)
    conventional = splits.smallest_conventional(splits.tsc_split(*SPLIT).sigma)
    if conventional is None:
        raise RuntimeError(f"no conventional split matches the mid-code sigma of split {SPLIT}")
    return {"array_total_cu": half / array.unit(), "conventional_total_cu": conventional.total,
            "example_14_total_cu": splits.example_14().total,
            "example_14_conventional_cu": splits.example_14_conventional().total}


def sine_record(study, model, seed):
    """Codes of every mismatch draw for the coherent sine, at its first power-up's trims and offset."""
    pins, slopes = errors.coherent_sine()
    rng = np.random.default_rng([seed, 2])
    offsets = study.offsets[:, 0] * study.lsb
    return model.convert(study.trial_levels, pins, slopes, offsets, rng)


def comparator_noise(scale):
    """Comparator noise of one decision in conversion and in calibration, V, estimates from .noise.

    Conversions see the held common mode, VCM times the share of the input that
    TOP keeps; calibration sees the ties' VCM, with the comparator's calibration
    mode on where it has one. COLSPLIT_NOISE_UV="conversion,calibration" stands
    in for the simulation in the bench's own tests.
    """
    given = os.environ.get("COLSPLIT_NOISE_UV", "")
    if given:
        try:
            conversion, calibrating = (float(part) * 1e-6 for part in given.split(","))
        except ValueError:
            raise RuntimeError(f"COLSPLIT_NOISE_UV must be two numbers in uV, got '{given}'") from None
        if not (0 < conversion < 1e-2 and 0 < calibrating < 1e-2):
            raise RuntimeError(f"COLSPLIT_NOISE_UV out of range: '{given}'")
        log(f"comparator noise from COLSPLIT_NOISE_UV: {given} uV")
        return conversion, calibrating, {}
    if "SIGNOFF_HEADER" not in os.environ:
        raise RuntimeError("SIGNOFF_HEADER is not set, so the comparator noise cannot be simulated")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / "cmpnoise"
    has_mode = any(port.upper() == "CALM" for port in cmpnoise.subckt_ports(netlist))
    conversion = cmpnoise.estimate(folder / "conversion", header, netlist, vdd, VCM * scale)
    calibrating = cmpnoise.estimate(folder / "calibration", header, netlist, vdd, VCM, has_mode)
    log(f"comparator noise, estimates from .noise: conversion {conversion.total * 1e6:.1f} uV, "
        f"calibration {calibrating.total * 1e6:.1f} uV (calibration mode {'on' if has_mode else 'absent'})")
    return conversion.total, calibrating.total, {"conversion": conversion, "calibration": calibrating}


def calibration(array, nodes, vref, seed, lsb, voted_bits, noise, sampled):
    comparator = Comparator(noise / lsb, voted_bits, VOTES, sampled / lsb)
    return mismatch_study(array, nodes, DRAWS, seed, vref, comparator,
                          OFFSET_SIGMA / lsb, "gauss", POWERUPS)


def main():
    corner, vref = environment()
    seed = DRAW_SEED
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)

    # ==========================================================================
    # Array at the corner
    # ==========================================================================

    array = read_array(os.environ["SIGNOFF_NETLIST"], corner)
    unit = array.unit()
    nodes, comparison = parasitics(array, unit, corner)
    log(f"cap corner {corner}, Cu {unit * 1e15:.2f} fF, {len(array.capacitors)} cap_cmim instances")
    result = analyse(array, nodes, vref)
    sampled = sampling_network(result)

    # ==========================================================================
    # Mismatch and calibration
    # ==========================================================================

    noise_conversion, noise_calibration, estimates = comparator_noise(result.scale)
    ties = tie_noise(top_capacitance(array, nodes, result.opt_hm, result.opt_ml),
                     float(os.environ["SIGNOFF_TEMP"]))
    voted = calibration(array, nodes, vref, seed, result.lsb, VOTED_BITS, noise_calibration, ties)
    single = calibration(array, nodes, vref, seed, result.lsb, 0, noise_calibration, ties)
    sweep = unit_size_sweep(UNIT_SIDES, DRAWS, seed, vref)

    # ==========================================================================
    # Errors and noise of a conversion
    # ==========================================================================

    shift = charge_shift(comparison, result)
    network, (current_vdda, current_vref), blocks = sampled()
    kt_c = sampled_noise(top_capacitance(array, nodes, result.opt_hm, result.opt_ml),
                         float(os.environ["SIGNOFF_TEMP"]))
    model = errors.ErrorModel(network, kt_c, noise_conversion, shift)
    codes = sine_record(voted, model, seed)
    spectra = [errors.spectrum_figures(record) for record in codes]
    sndr = float(np.median([figures["sndr_db"] for figures in spectra]))
    sfdr = float(np.median([figures["sfdr_db"] for figures in spectra]))
    enob = float(errors.enob(sndr))
    power = current_vdda * float(os.environ["SIGNOFF_VDD"]) + current_vref * vref
    walden = errors.walden_fj(power, enob)

    # the median draw's record and linearity, for the datasheet's plots
    median = int(np.argsort([figures["sndr_db"] for figures in spectra])[len(spectra) // 2])
    np.save(workdir / "sine_codes_median_draw.npy", codes[median])
    drawn_p, drawn_n = grid_weights(array, nodes, array.draw(DRAWS, seed)[median:median + 1])
    cal_hm, cal_ml = int(voted.cal_hm[median, 0]), int(voted.cal_ml[median, 0])
    drawn = Dac(drawn_p[0, cal_hm, cal_ml], drawn_n[0, cal_hm, cal_ml], vref)
    np.savez(workdir / "linearity_median_draw.npz", dnl=drawn.dnl(), inl=drawn.inl(),
             draw=median, hm=cal_hm, ml=cal_ml)

    details = {
        "corner": os.environ["SIGNOFF_CORNER"], "cap": corner, "parasitics": nodes.source,
        "lsb_mv": result.lsb * 1e3,
        "step_ml_mid_lsb": result.step_ml_mid, "step_hm_mid_lsb": result.step_hm_mid,
        "step_ml_trimmed_lsb": result.step_ml_trimmed, "step_hm_trimmed_lsb": result.step_hm_trimmed,
        "dnl_p99_optimum_lsb": MismatchResult.p99(voted.dnl_optimum),
        "dnl_p99_calibrated_lsb": MismatchResult.p99(voted.dnl_calibrated),
        "dnl_p99_calibrated_single_lsb": MismatchResult.p99(single.dnl_calibrated),
        "comparator_noise_note": "estimates from .noise, not a periodic noise analysis",
        "comparator_noise_conversion_uv": noise_conversion * 1e6,
        "comparator_noise_calibration_uv": noise_calibration * 1e6,
        "tie_noise_uv": ties * 1e6,
        "sampled_noise_uv": kt_c * 1e6,
        "sampling_network": network.figures(),
        "sndr_db_by_draw_percentiles": {str(q): float(np.percentile([f["sndr_db"] for f in spectra], q))
                                        for q in (1, 10, 50, 90, 99)},
        "conversion_current_ua": {"vdda": current_vdda * 1e6, "vref": current_vref * 1e6},
        "block_current_ua": {f"{block} {supply}": value * 1e6 for (supply, block), value in sorted(blocks.items())},
        "comparator_noise_parts_uv": {mode: dict((name, value) for name, value in estimate.figures())
                                      for mode, estimate in estimates.items()},
    }
    for name, study in (("voted", voted), ("single", single)):
        hm, ml = study.code_errors()
        details[name] = {
            "share_more_than_one_code": study.share_off_by_more_than(1),
            "share_hm_more_than_one_code": float(np.mean(np.abs(hm) > 1)),
            "share_ml_more_than_one_code": float(np.mean(np.abs(ml) > 1)),
            "hm_code_errors": code_error_table(hm), "ml_code_errors": code_error_table(ml),
            "residual_hm_p99_lsb": float(np.percentile(np.abs(study.residual_hm), 99)),
            "residual_ml_p99_lsb": float(np.percentile(np.abs(study.residual_ml), 99)),
        }
    details["dnl_p99_by_unit_side_um"] = {str(side): value for side, value in sweep.items()}
    (workdir / "model_bench.json").write_text(json.dumps(details, indent=2) + "\n")
    log(json.dumps(details, indent=2))

    # ==========================================================================
    # Figures
    # ==========================================================================

    figures = (
        ("dnl_p99_lsb",           MismatchResult.p99(voted.dnl_calibrated)),
        ("reach",                 result.reach),
        ("clip_margin_db",        clip_margin_db(result.reach, vref, scale=result.scale)),
        ("input_scale",           result.scale),
        ("span_v",                result.span),
        ("scaling_margin_cu",     result.margin_cu),
        ("trim_step_hm_max_lsb",  result.bank_step_hm_max),
        ("trim_step_ml_max_lsb",  result.bank_step_ml_max),
        ("bank_reach_hm_lo_lsb",  result.bank_reach_hm[0]),
        ("bank_reach_hm_hi_lsb",  result.bank_reach_hm[1]),
        ("bank_reach_ml_lo_lsb",  result.bank_reach_ml[0]),
        ("bank_reach_ml_hi_lsb",  result.bank_reach_ml[1]),
        ("opt_code_hm",           result.opt_hm),
        ("opt_code_ml",           result.opt_ml),
        ("cal_code_error_p_gt1",  voted.share_off_by_more_than(1)),
        ("residual_step_p99_lsb", max(details["voted"]["residual_hm_p99_lsb"],
                                      details["voted"]["residual_ml_p99_lsb"])),
        ("cmp_noise_uv",          noise_conversion * 1e6),
        ("cmp_noise_cal_uv",      noise_calibration * 1e6),
        ("tie_noise_uv",          ties * 1e6),
        ("sndr_db",               sndr),
        ("sfdr_db",               sfdr),
        ("enob_bits",             enob),
        ("walden_fj",             walden),
        ("current_ua",            (current_vdda + current_vref) * 1e6),
        ("sampling_gain",         network.gain),
        ("pedestal_mv",           network.pedestal * 1e3),
        ("sampling_departure_uv", network.figures()["departure_uv"]),
        ("tracking_tau2_ps",      network.tau2 * 1e12),
        ("sampled_noise_uv",      kt_c * 1e6),
        *capacitance_totals(array).items(),
    )
    for name, value in figures:
        if not np.isfinite(value):
            raise RuntimeError(f"{name} came out as {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        log(f"model_bench: {type(error).__name__}: {error}")
        sys.exit(1)
