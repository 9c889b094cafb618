# ------------------------------------------------------------------------------
# test_tsc_array.py   floor plan and pins of the drawn array
# ------------------------------------------------------------------------------
import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tools"))

import check_rules  # noqa: E402
import tsc_array  # noqa: E402
from gen_tsc_array import BANKS, UNIT_GROUPS, ports  # noqa: E402

CENTRE = tsc_array.COLUMNS // 2
H_GROUPS = [name for name, count, top, _, _ in UNIT_GROUPS if top == "TOP" and count > 1]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("array") / "tsc_array.gds"
    tsc_array.build(path)
    return path


# ==============================================================================
# Floor plan
# ==============================================================================

def test_every_group_has_its_units():
    spots = tsc_array.placement()
    for name, count, _, _, _ in UNIT_GROUPS:
        assert sum(1 for found in spots.values() if found == name) == count


def test_groups_are_centred():
    # every group of two or more units is centred across the row; the H groups share one centroid
    places = tsc_array.centroids()
    for name, count, _, _, _ in UNIT_GROUPS:
        if count > 1:
            assert places[name][1] == pytest.approx(CENTRE), name
    assert {places[name] for name in H_GROUPS} == {places["H5"]}


def test_halves_interleave_without_overlap():
    rows = set(tsc_array.half_rows())
    turned = {tsc_array.UNIT_ROWS - 1 - row for row in rows}
    assert rows.isdisjoint(turned)
    assert rows | turned == set(range(tsc_array.UNIT_ROWS))
    # pairs start on even rows, so two halves only ever meet back to back
    assert all(pair * 2 in rows and pair * 2 + 1 in rows for pair in tsc_array.PAIR_NODES)
    assert len({row // 4 for row in rows}) > 2


def test_a_bridge_in_the_wrong_pair_fails(monkeypatch):
    monkeypatch.setattr(tsc_array, "PAIR_NODES", {0: "TOP", 4: "X1", 5: "X2", 6: "TOP"})
    with pytest.raises(ValueError):
        tsc_array.floor_plan()


@pytest.mark.parametrize("size", [1.575, 2.52])
def test_bank_clusters_hold_every_cell_compactly(size):
    for bit, columns, rows, width, height in tsc_array.bank_clusters(size):
        assert columns * rows == 1 << bit
        assert columns in (rows, 2 * rows)
        assert width == pytest.approx(columns * size + (columns + 1) * tsc_array.MIM_M5)
        assert height == pytest.approx(rows * size + (rows + 1) * tsc_array.MIM_M5)


# ==============================================================================
# Drawn layout
# ==============================================================================

def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append(shape.dtext.trans.disp)
    return found, top.dbbox()


def test_every_port_is_labelled_on_the_edge(gds):
    found, box = labels(gds)
    assert set(found) == set(ports())
    for name, places in found.items():
        for place in places:
            edge = min(place.x - box.left, box.right - place.x, place.y - box.bottom, box.top - place.y)
            assert edge <= 1.01, f"{name} is {edge:.2f} um inside the edge"


def test_every_bank_bit_is_one_cluster_on_its_pin(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal5 = db.Region(top.begin_shapes_rec(layout.find_layer(67, 0)))
    metal5.merge()
    mim = db.Region(top.begin_shapes_rec(layout.find_layer(36, 0)))
    found, _ = labels(gds)
    for _, _, bottom, size, _ in BANKS:
        for half in "PN":
            for bit in range(5):
                name = bottom.format(h=f"_{half}") + str(bit)
                (place,) = found[name]
                probe = db.Region(db.DBox(place.x - 0.01, place.y - 0.01, place.x + 0.01, place.y + 0.01)
                                  .to_itype(layout.dbu))
                plate = metal5.interacting(probe)
                assert plate.count() == 1, name
                assert mim.inside(plate).count() == 1 << bit, name


def test_drawn_array_passes_its_own_rules(gds):
    assert check_rules.check(gds) == {}
