# ==============================================================================
# test_layout.py   quad layouts, placement and fault plant
# ==============================================================================

import shutil
import subprocess
import sys
from collections import defaultdict

import klayout.db as db
import pytest

from conftest import ROOT
from lanbiquad import design
from lanbiquad.layout import kit, quad
from lanbiquad.netlist import QUAD_PORTS

TARGET = ROOT / "design" / "biquad.toml"
NARROW = ROOT / "tests" / "faults" / "narrow_metal_gap.py"


@pytest.fixture(scope="module")
def point():
    return design.design_point(design.load_target(TARGET))


@pytest.fixture(scope="module")
def built(point, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {path.stem: path for path in quad.write_cells(point, folder)}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_rows_have_dummies_at_both_ends(point, cell):
    for row in quad.rows(point, cell):
        assert row[0] is None and row[-1] is None
        assert None not in row[1:-1]


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_rows_hold_every_unit_once(point, cell):
    placed = [device[0] for row in quad.rows(point, cell) for device in row if device]
    quad_size = point["quads"][cell]
    assert len(placed) == len(set(placed)) == 4 * quad_size["parallel"] * quad_size["series"]


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_devices_share_one_centroid(point, cell):
    # row 2 sits half a slot to the right of row 1
    places = defaultdict(list)
    for row, offset in zip(quad.rows(point, cell), (0.0, 0.5)):
        for slot, device in enumerate(row):
            if device:
                places[device[0][1]].append((slot + offset, offset))
    centroids = {branch: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
                 for branch, spots in places.items()}
    assert sorted(centroids) == ["A", "B", "C", "D"]
    first = centroids["A"]
    for branch, centre in centroids.items():
        assert centre == pytest.approx(first, abs=1e-9), branch


def test_odd_string_count_is_refused(point):
    odd = {**point, "quads": {**point["quads"], "czarnul_quad_f0": {"parallel": 3, "series": 1}}}
    with pytest.raises(design.DesignError, match="do not split over two rows"):
        quad.rows(odd, "czarnul_quad_f0")


# ------------------------------------------------------------------------------
# Built GDS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_gds_has_one_static_top_cell(built, cell):
    layout, tops = read(built[cell])
    assert [top.name for top in tops] == [cell]
    assert not any(item.name.startswith("$$$") for item in layout.each_cell())


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_unit_count_in_gds(point, built, cell):
    layout, (top,) = read(built[cell])
    units = [inst for inst in top.each_inst() if inst.cell.name == "quad_unit_nmos"]
    quad_size = point["quads"][cell]
    assert len(units) == 4 * quad_size["parallel"] * quad_size["series"] + 4


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_every_port_labelled_on_metal(built, cell):
    layout, (top,) = read(built[cell])
    found = {}
    for text_pair, metal_pair in ((kit.METAL1_TEXT, kit.METAL1), (kit.METAL2_TEXT, kit.METAL2)):
        text_layer = layout.find_layer(*text_pair)
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(*metal_pair)))
        for shape in top.shapes(text_layer).each():
            text = shape.text
            spot = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            assert not (db.Region(spot) & metal).is_empty(), f"{text.string} off metal"
            found[text.string] = found.get(text.string, 0) + 1
    assert sorted(found) == sorted(QUAD_PORTS)
    assert set(found.values()) == {1}


def test_wrong_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.new_layout()


def test_missing_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(kit.KitError, match="no kit"):
        kit.new_layout()


# ------------------------------------------------------------------------------
# Fault plant of metal_spacing_cut
# ------------------------------------------------------------------------------

def metal2_gaps(path):
    layout, (top,) = read(path)
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.METAL2))).merged()
    return metal.count(), metal.space_check(210)


def test_narrow_gap_cuts_below_rule_without_short(built, tmp_path):
    copy = tmp_path / "czarnul_quad_q.gds"
    shutil.copy(built["czarnul_quad_q"], copy)
    before, clean = metal2_gaps(copy)
    assert clean.is_empty()

    result = subprocess.run([sys.executable, str(NARROW), str(copy)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    after, faults = metal2_gaps(copy)
    assert after == before
    assert faults.count() == 1
    edge_pair = next(faults.each())
    assert edge_pair.distance() == 150


def test_narrow_gap_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, str(NARROW), str(tmp_path / "absent.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "run make layout first" in result.stderr


def test_narrow_gap_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    result = subprocess.run([sys.executable, str(NARROW), str(garbled)], capture_output=True, text=True)
    assert result.returncode != 0
