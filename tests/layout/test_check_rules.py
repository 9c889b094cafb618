# ------------------------------------------------------------------------------
# test_check_rules.py   latch-up and wide-metal checks on drawn cases
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import check_rules  # noqa: E402

LAYERS = check_rules.kit_layers()


def write(path, shapes, cells=1):
    """GDS with boxes given as (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for _ in range(cells - 1):
        layout.create_cell(f"other{_}")
    for name, *box in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.3, y - 0.3, x + 1.3, y + 1.3),
            ("cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def failures(tmp_path, shapes):
    return check_rules.check(write(tmp_path / "case.gds", shapes))


# ==============================================================================
# LU.b
# ==============================================================================

@pytest.mark.parametrize("gap, fails", [(18.5, False), (20.5, True)])
def test_nplus_near_and_far(tmp_path, gap, fails):
    found = failures(tmp_path, tie(0, 0) + [("activ", 1 + gap, 0, 1.5 + gap, 1)])
    assert ("LU.b" in found) == fails


def test_every_part_counts(tmp_path):
    # a strip that starts beside the tie and runs to 30 um: only its far end fails
    found = failures(tmp_path, tie(0, 0) + [("activ", 2, 0, 31, 1)])
    assert len(found["LU.b"]) == 1
    box = found["LU.b"][0]
    assert box.left == pytest.approx(21, abs=0.05) and box.right == pytest.approx(31)


def test_diagonal_distance_is_euclidean(tmp_path):
    # 15 um in x and 15 um in y is 21.2 um away
    found = failures(tmp_path, tie(0, 0) + [("activ", 16, 16, 17, 17)])
    assert "LU.b" in found


def test_tie_needs_contact_and_nwell_exempts(tmp_path):
    no_contact = [("activ", 0, 0, 1, 1), ("psd", -0.3, -0.3, 1.3, 1.3), ("activ", 5, 0, 6, 1)]
    assert "LU.b" in failures(tmp_path, no_contact)
    in_well = tie(0, 0) + [("activ", 40, 0, 41, 1), ("nwell", 39, -1, 42, 2)]
    assert "LU.b" not in failures(tmp_path, in_well)


def test_second_tie_rescues(tmp_path):
    far = [("activ", 30, 0, 31, 1)]
    assert "LU.b" in failures(tmp_path, tie(0, 0) + far)
    assert "LU.b" not in failures(tmp_path, tie(0, 0) + tie(45, 0) + far)
    assert "LU.b" not in failures(tmp_path, tie(45, 0) + tie(0, 0) + far)


# ==============================================================================
# Wide-metal spacing
# ==============================================================================

@pytest.mark.parametrize("layer, wide, space, fails", [
    ("metal1", 0.32, 0.21, True), ("metal1", 0.32, 0.23, False), ("metal1", 0.28, 0.19, False),
    ("metal3", 0.42, 0.23, True), ("metal3", 0.42, 0.25, False), ("metal3", 0.38, 0.22, False),
    ("metal5", 0.42, 0.23, True),
])
def test_wide_line_space(tmp_path, layer, wide, space, fails):
    shapes = [(layer, 0, 0, 5, wide), (layer, 0, wide + space, 5, wide + space + 0.2)]
    found = failures(tmp_path, shapes)
    assert any(rule.startswith(layer) for rule in found) == fails


@pytest.mark.parametrize("order", [1, -1])
def test_wide_line_either_side(tmp_path, order):
    shapes = [("metal2", 0, 0, 5, 0.2), ("metal2", 0, 0.43, 5, 0.93)][::order]
    assert "metal2 0.24 um beside lines over 0.39 um" in failures(tmp_path, shapes)


@pytest.mark.parametrize("run, fails", [(0.9, False), (1.5, True)])
def test_parallel_run(tmp_path, run, fails):
    shapes = [("metal4", 0, 0, 5, 0.5), ("metal4", 2, 0.73, 2 + run, 0.93)]
    assert ("metal4 0.24 um beside lines over 0.39 um" in failures(tmp_path, shapes)) == fails


def test_narrow_stub_of_a_wide_line_does_not_count(tmp_path):
    # a 0.2 um stub leaves a 0.5 um line; its neighbour faces only the stub
    shapes = [("metal3", 0, 0, 3, 0.5), ("metal3", 3, 0, 8, 0.2), ("metal3", 4, 0.43, 8, 0.63)]
    assert not failures(tmp_path, shapes)


@pytest.mark.parametrize("width, run, space, fails", [
    (12, 12, 0.5, True), (12, 9, 0.5, False), (9, 12, 0.5, False), (12, 12, 0.62, False)])
def test_very_wide_line(tmp_path, width, run, space, fails):
    shapes = [("metal3", 0, 0, 20, width), ("metal3", 0, width + space, run, width + space + 0.3)]
    assert ("metal3 0.6 um beside lines over 10.0 um" in failures(tmp_path, shapes)) == fails


@pytest.mark.parametrize("width, run, space, fails", [
    (6, 60, 4, True), (6, 40, 4, False), (4.5, 60, 4, False), (6, 60, 5.1, False)])
def test_topmetal2(tmp_path, width, run, space, fails):
    shapes = [("topmetal2", 0, 0, 80, width), ("topmetal2", 0, width + space, run, width + space + 2)]
    assert ("topmetal2 5.0 um beside lines over 5.0 um" in failures(tmp_path, shapes)) == fails


# ==============================================================================
# Inputs that must fail
# ==============================================================================

def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(check_rules.RuleError, match="no such GDS"):
        check_rules.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(check_rules.RuleError):
        check_rules.check(garbled)
    with pytest.raises(check_rules.RuleError, match="one top cell"):
        check_rules.check(write(tmp_path / "two.gds", [("metal1", 0, 0, 1, 1)], cells=2))


def test_missing_kit_fails(tmp_path):
    with pytest.raises(check_rules.RuleError, match="cannot read"):
        check_rules.kit_layers(str(tmp_path))


def test_command_exit_codes(tmp_path):
    good = write(tmp_path / "good.gds", [("metal1", 0, 0, 1, 1)])
    bad = write(tmp_path / "bad.gds", [("metal1", 0, 0, 5, 0.5), ("metal1", 0, 0.6, 5, 0.8)])
    script = ROOT / "layout" / "check_rules.py"
    runs = [subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True)
            for path in (good, bad, tmp_path / "absent.gds")]
    assert [run.returncode for run in runs] == [0, 1, 1]
    assert "FAIL metal1" in runs[1].stdout
