# ------------------------------------------------------------------------------
# test_netlist.py   array read from SPICE and the kit's cap corners
# ------------------------------------------------------------------------------
import json

import numpy as np
import pytest

from colsplit import NetlistError, Parasitics, cap_constants, cap_corner, read_array
from colsplit.netlist import read_wiring, spice_number

CASE = "tests/cases/tsc_array_small.spice"


def same_networks(first, second):
    for half in "PN":
        a, b = first.networks()[half], second.networks()[half]
        for field in ("couple", "ground", "bits", "banks"):
            if not np.allclose(getattr(a, field), getattr(b, field), rtol=1e-12, atol=0):
                return False
    return True


# ==============================================================================
# Values and corners
# ==============================================================================

@pytest.mark.parametrize("text, value", [
    ("5.1u", 5.1e-6), ("1.575U", 1.575e-6), ("2.52e-6", 2.52e-6), ("3meg", 3e6),
    ("40E-18", 40e-18), ("5.1um", 5.1e-6), ("10", 10.0), ("2m", 2e-3)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u5", "5.1.2u", "{w}", "five"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_cap_corners_from_kit():
    typ, perimeter = cap_constants("typ")
    assert typ == pytest.approx(1.5e-15)
    assert perimeter == pytest.approx(40e-18)
    assert cap_constants("bcs")[0] == pytest.approx(0.9 * typ)
    assert cap_constants("wcs")[0] == pytest.approx(1.1 * typ)


def test_cap_corner_names():
    assert cap_corner(None) == "typ"
    assert cap_corner("none") == "typ"
    assert cap_corner("WCS") == "wcs"
    with pytest.raises(NetlistError):
        cap_corner("nokit")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        cap_constants("typ", pdk_root=str(tmp_path))


# ==============================================================================
# Netlists
# ==============================================================================

def test_case_matches_designed(root, designed):
    array = read_array(root / CASE)
    assert len(array.capacitors) == 288
    assert same_networks(array, designed)
    assert array.unit() == pytest.approx(39.83e-15, rel=1e-3)


def test_project_netlist_matches_designed(root, designed):
    array = read_array(root / "spice" / "tsc_array.spice")
    assert same_networks(array, designed)


def test_cap_corner_scales_area(root):
    typ = read_array(root / CASE, "typ").unit()
    wcs = read_array(root / CASE, "wcs").unit()
    area = 1.5e-15 * 5.1 * 5.1
    assert wcs - typ == pytest.approx(0.1 * area, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    (".SUBCKT tsc_array", ".SUBCKT tsc_other", "not found"),
    ("xcd2_p x1_p vssa", "xcd2_p x1_p vss", "unknown node VSS"),
    ("xthm3_p x1_p bthm_p3 cap_cmim w=1.575u l=1.575u m=8", "xthm3_p x1_p bthm_p3 cap_cmim w=1.575u l=1.575u m=7",
     "cells"),
    ("xl0_p x2_p bl_p0 cap_cmim w=5.1u l=5.1u", "xl0_p x2_p bl_p0 cap_cmim w=5.1x l=5.1u", "5.1x"),
    ("xl0_p x2_p bl_p0 cap_cmim w=5.1u l=5.1u", "xl0_p x2_p bl_p0 cap_cmim w=5.1u", "no l="),
    ("xcal_p x2_p bcal_p cap_cmim", "xcal_p x2_p bcal_n cap_cmim", "different halves"),
    ("xcal_p x2_p bcal_p cap_cmim w=5.1u l=5.1u", "", "CAL of half P"),
    ("xca2_p x1_p x2_p", "xca2_p x1_p x2_n", "joins the two halves"),
    ("xm0_p x1_p bm_p0 cunit", "xm0_p x1_p bm_p0 cother", "not defined"),
    ("xcd2_p x1_p vssa cap_cmim w=5.1u l=5.1u", "ccd2_p x1_p vssa 40x", "40x is not a wiring"),
    ("xcd2_p x1_p vssa cap_cmim w=5.1u l=5.1u", "ccd2_p x1_p vssa 4o0f", "4o0f"),
    ("xcd2_p x1_p vssa cap_cmim w=5.1u l=5.1u", "ccd2_p x1_p vssa", "two nodes and a value"),
    ("xcd2_p x1_p vssa cap_cmim w=5.1u l=5.1u", "dcd2_p x1_p vssa dmodel", "unsupported element"),
])
def test_garbled_netlists_fail(root, tmp_path, old, new, message):
    text = (root / CASE).read_text()
    assert old in text
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace(old, new, 1))
    with pytest.raises(NetlistError, match=message):
        read_array(broken)


def extracted_form(schematic):
    """The schematic as an extraction writes it: numbered instances, l before w,
    shorted dummies, wiring capacitors and a substrate tie."""
    lines, count = [], 0
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XC") and "cap_cmim" in words:
            lines.append(f"X{count} {words[1]} {words[2]} cap_cmim l={words[5][2:]} w={words[4][2:]}")
            count += 1
        elif line.startswith(".ends"):
            lines += ["X9000 VSSA VSSA cap_cmim l=5.1u w=5.1u", "X9001 TOP_P TOP_P cap_cmim l=5.1u w=5.1u",
                      "Cw0 TOP_P X1_P 3.5e-16", "Cw1 X1_P untied_substrate 1.2e-14",
                      "Cw2 X1_P TOP_P 0.5f", "Rfloat0 untied_substrate 0 1e15",
                      "Rsubstrate untied_substrate 0 1m", line]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_extracted_form_reads_as_schematic(root, tmp_path, designed):
    path = tmp_path / "tsc_array.spice"
    path.write_text(extracted_form(root / "spice" / "tsc_array.spice"))
    array = read_array(path, wiring=False)
    assert len(array.capacitors) == 288
    assert same_networks(array, designed)
    wiring = read_wiring(path)
    assert wiring[("TOP_P", "X1_P")] == pytest.approx(0.85e-15, rel=1e-9)
    assert wiring[("UNTIED_SUBSTRATE", "X1_P")] == pytest.approx(12e-15, rel=1e-9)
    assert len(wiring) == 2


def test_plain_capacitor_is_wiring_not_a_unit(root, tmp_path):
    text = (root / CASE).read_text()
    old = "xcd2_p x1_p vssa cap_cmim w=5.1u l=5.1u"
    assert old in text
    path = tmp_path / "plain.spice"
    path.write_text(text.replace(old, "ccd2_p x1_p vssa 40f", 1))
    grounds = [cap for cap in read_array(path).capacitors if cap.kind == "ground" and cap.half == "P"]
    assert len([cap for cap in grounds if not cap.wiring]) == 4
    assert [cap.value for cap in grounds if cap.wiring] == [pytest.approx(40e-15)]
    assert read_wiring(path) == {("VSSA", "X1_P"): pytest.approx(40e-15)}


def test_missing_or_binary_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_array(tmp_path / "absent.spice")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(NetlistError):
        read_array(binary)


# ==============================================================================
# Node parasitics
# ==============================================================================

def test_parasitics_json(tmp_path):
    path = tmp_path / "nodes.json"
    path.write_text(json.dumps({"P": {"TOP": 1e-13, "X1": 2e-14, "X2": 1e-14},
                                "N": {"TOP": 1.1e-13, "X1": 2e-14, "X2": 1e-14}, "f_off": 0.04}))
    nodes = Parasitics.from_json(path)
    assert nodes.p[0] == 1e-13 and nodes.n[0] == 1.1e-13 and nodes.f_off == 0.04
    flat = tmp_path / "flat.json"
    flat.write_text(json.dumps({"TOP": 1e-13, "X1": 2e-14, "X2": 1e-14, "f_off": 0.05}))
    assert Parasitics.from_json(flat).n == (1e-13, 2e-14, 1e-14)


@pytest.mark.parametrize("content", [
    "{", "[]", '{"TOP": 1e-13, "X1": 2e-14, "X2": 1e-14}',
    '{"TOP": 1e-13, "X1": 2e-14, "f_off": 0.05}',
    '{"TOP": 100, "X1": 2e-14, "X2": 1e-14, "f_off": 0.05}',
    '{"P": {"TOP": 1e-13, "X1": 2e-14, "X2": 1e-14}, "f_off": 0.05}'])
def test_parasitics_json_garbled(tmp_path, content):
    path = tmp_path / "nodes.json"
    path.write_text(content)
    with pytest.raises(ValueError):
        Parasitics.from_json(path)
    with pytest.raises(ValueError):
        Parasitics.from_json(tmp_path / "absent.json")


def test_wiring_joins_the_networks(root, tmp_path, designed):
    path = tmp_path / "tsc_array.spice"
    path.write_text(extracted_form(root / "spice" / "tsc_array.spice"))
    array = read_array(path)
    extra = [cap for cap in array.capacitors if cap.wiring]
    assert len(extra) == 3
    assert array.unit() == pytest.approx(designed.unit())
    wired, plain = array.networks()["P"], designed.networks()["P"]
    # TOP-X1 gains 0.85 fF of coupling, X1 12 fF to ground; half N is untouched
    assert wired.couple[0, 1] - plain.couple[0, 1] == pytest.approx(0.85e-15, rel=1e-6)
    assert wired.ground[1] - plain.ground[1] == pytest.approx(12e-15, rel=1e-6)
    assert np.allclose(array.networks()["N"].couple, designed.networks()["N"].couple)
    assert np.all(array.sigmas()[[cap.wiring for cap in array.capacitors]] == 0)


def test_wiring_to_a_bit_line_adds_weight(root, tmp_path):
    text = (root / CASE).read_text().replace(".ends", "cwb top_p bh_p5 2f\ncwx x1_p bh_n5 1f\n.ends", 1)
    path = tmp_path / "bitline.spice"
    path.write_text(text)
    plain, wired = read_array(root / CASE), read_array(path)
    h5 = 0
    assert (wired.networks()["P"].bits[h5, 0] - plain.networks()["P"].bits[h5, 0]) == pytest.approx(2e-15)
    # a line of the other half only loads X1_P
    assert (wired.networks()["P"].ground[1] - plain.networks()["P"].ground[1]) == pytest.approx(1e-15)
