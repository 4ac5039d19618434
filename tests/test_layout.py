# ==============================================================================
# test_layout.py   quad layouts, placement and fault plant
# ==============================================================================

import shutil
import subprocess
import sys
from collections import Counter

import klayout.db as db
import pytest

from conftest import ROOT, POINT
from lanbiquad import design, kit
from lanbiquad.checks import placement
from lanbiquad.checks.placement import TOLERANCE_UM
from lanbiquad.layout import gds, quad
from lanbiquad.cells.quad import PORTS as QUAD_PORTS

TARGET = ROOT / "design" / "biquad.toml"
NARROW = ROOT / "tests" / "faults" / "narrow_metal_gap.py"
BUILT  = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def point():
    return design.read_point(POINT)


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
def test_rows_hold_every_unit_once(point, cell):
    placed = [device.name for row in quad.rows(point, cell) for device in row if device]
    quad_size = point["quads"][cell]
    assert len(placed) == len(set(placed)) == 4 * quad_size["parallel"] * quad_size["series"]


def test_odd_string_count_is_refused(point):
    odd = {**point, "quads": {**point["quads"], "czarnul_quad_f0": {"parallel": 3, "series": 1}}}
    with pytest.raises(design.DesignError, match="do not split over two rows"):
        quad.rows(odd, "czarnul_quad_f0")


# ------------------------------------------------------------------------------
# Placement in the built GDS
# ------------------------------------------------------------------------------

def extracted(cell):
    path = BUILT / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make layout first")
    return placement.read_devices(path)


def test_missing_built_gds_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(globals(), "BUILT", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="run make layout first"):
        extracted("czarnul_quad_f0")


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_gds_branches_share_one_centroid(cell):
    centres = placement.centroids(extracted(cell))
    spread_x, spread_y = placement.spread(centres)
    listing = ", ".join(f"{branch} ({x:.3f}, {y:.3f})" for branch, (x, y) in centres.items())
    assert spread_x <= TOLERANCE_UM and spread_y <= TOLERANCE_UM, (
        f"{cell}: branch centroids do not coincide, spread {spread_x:.3f} um in x and "
        f"{spread_y:.3f} um in y against {TOLERANCE_UM} um, centroids {listing}")


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_gds_rows_have_dummies_at_both_ends(cell):
    devices = extracted(cell)
    rows = placement.rows(devices)
    assert len(rows) == 2, f"{cell}: units stand in {len(rows)} rows"
    assert placement.misplaced_dummies(devices) == []
    dummies = placement.dummies(devices)
    assert len(dummies) == 4
    for dummy in dummies:
        assert (dummy.gate, dummy.source, dummy.drain) == ("VSS", "VSS", "VSS"), dummy.describe()


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_gds_branches_hold_every_unit(point, cell):
    devices = extracted(cell)
    quad_size = point["quads"][cell]
    units = quad_size["parallel"] * quad_size["series"]
    counts = Counter(device.branch for device in devices)
    assert counts == {"A": units, "B": units, "C": units, "D": units, placement.DUMMY: 4}
    unit = point["unit"]
    for device in devices:
        assert (device.width, device.length) == pytest.approx((unit["w_um"], unit["l_um"])), device.describe()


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
    for text_pair, metal_pair in ((quad.METAL1_TEXT, quad.METAL1), (quad.METAL2_TEXT, quad.METAL2),
                                  (quad.METAL3_TEXT, quad.METAL3)):
        text_layer = layout.find_layer(*text_pair)
        if text_layer is None:
            continue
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
        gds.new_layout()


def test_missing_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(kit.KitError, match="no kit"):
        gds.new_layout()


# ------------------------------------------------------------------------------
# Fault plant of metal_spacing_cut
# ------------------------------------------------------------------------------

def metal2_gaps(path):
    layout, (top,) = read(path)
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*quad.METAL2))).merged()
    return metal.count(), metal.space_check(kit.rule_nm("M2_b"))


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
    assert edge_pair.distance() == kit.rule_nm("M2_b") - 60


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
