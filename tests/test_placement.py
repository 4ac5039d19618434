# ==============================================================================
# test_placement.py   quad units extracted from drawn and built GDS
# ==============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, POINT
from lanbiquad import design, kit
from lanbiquad.checks import placement
from lanbiquad.checks.placement import TOLERANCE_UM, PlacementError
from lanbiquad.layout import gds, quad

CASES_SCRIPT = ROOT / "tests" / "cases" / "placement" / "placement_cases.py"
TARGET = ROOT / "design" / "biquad.toml"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("placement_cases")
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join(
        filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    subprocess.run([sys.executable, str(CASES_SCRIPT), str(folder)],
                   check=True, capture_output=True, text=True, env=environment)
    return folder


def measure(folder, name):
    devices = placement.read_devices(folder / f"{name}.gds")
    return devices, placement.spread(placement.centroids(devices))


# ------------------------------------------------------------------------------
# Branches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nets, branch", [
    (("VC1", "INP", "OUTP"), "A"),
    (("VC1", "OUTP", "INP"), "A"),
    (("VC2", "INN", "OUTP"), "B"),
    (("VC2", "INP", "OUTN"), "C"),
    (("VC1", "INN", "OUTN"), "D"),
    (("VC1", "INP", ""), "A"),
    (("VC1", "", "OUTN"), "D"),
    (("VC2", "", "OUTP"), "B"),
    (("VSS", "VSS", "VSS"), placement.DUMMY),
    (("VC1", "INN", "OUTP"), None),
    (("VC2", "INP", "OUTP"), None),
    (("VSS", "INP", "OUTP"), None),
    (("VC1", "INP", "INP"), None),
    (("VC1", "", ""), None),
    (("", "VSS", "VSS"), None),
    (("VSS", "VSS", ""), None),
    (("VC1", "INP", "VSS"), None),
    (("VC1", "INP,OUTP", ""), None),
])
def test_classify(nets, branch):
    assert placement.classify(*nets) == branch


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("places", [
    {"A": (1.0, 2.0), "B": (1.011, 2.0), "C": (1.004, 2.0), "D": (1.0, 2.0)},
    {"A": (1.011, 2.0), "B": (1.0, 2.0), "C": (1.004, 2.0), "D": (1.0, 2.0)},
    {"A": (1.0, 2.0), "B": (1.004, 2.0), "C": (1.0, 2.0), "D": (1.011, 2.0)},
])
def test_spread_x_in_any_order(places):
    assert placement.spread(places) == pytest.approx((0.011, 0.0), abs=1e-9)


@pytest.mark.parametrize("places", [
    {"A": (1.0, 2.0), "B": (1.0, 2.011), "C": (1.0, 2.004), "D": (1.0, 2.0)},
    {"A": (1.0, 2.011), "B": (1.0, 2.0), "C": (1.0, 2.004), "D": (1.0, 2.0)},
    {"A": (1.0, 2.0), "B": (1.0, 1.989), "C": (1.0, 1.996), "D": (1.0, 2.0)},
])
def test_spread_y_in_any_order(places):
    assert placement.spread(places) == pytest.approx((0.0, 0.011), abs=1e-9)


def test_spread_of_nothing_is_refused():
    with pytest.raises(PlacementError, match="no branch centroid"):
        placement.spread({})


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------

def test_centred_case(cases):
    devices, spread = measure(cases, "centred")
    assert len(devices) == 12
    assert spread == pytest.approx((0.0, 0.0), abs=1e-9)
    for branch, centre in placement.centroids(devices).items():
        assert centre == pytest.approx((7.5, 3.0)), branch

    # gate centres where the cases script drew them
    places = sorted((device.x, device.y) for device in devices)
    assert places == sorted((slot * 3.0, y) for slot in range(6) for y in (0.0, 6.0))
    assert all((device.width, device.length) == pytest.approx((1.5, 0.5)) for device in devices)


def test_series_case(cases):
    devices, spread = measure(cases, "series")
    assert len(devices) == 20
    assert spread == pytest.approx((0.0, 0.0), abs=1e-9)
    counts = {branch: sum(device.branch == branch for device in devices) for branch in "ABCD"}
    assert counts == {"A": 4, "B": 4, "C": 4, "D": 4}
    assert sum(device.gate and not (device.source and device.drain) for device in devices) == 16


@pytest.mark.parametrize("name, axis, expected", [
    ("shifted_right_past",   0, 0.011),
    ("shifted_left_past",    0, 0.011),
    ("shifted_right_inside", 0, 0.009),
    ("lifted_past",          1, 0.011),
    ("lowered_past",         1, 0.011),
    ("lifted_inside",        1, 0.009),
])
def test_moved_unit_spread(cases, name, axis, expected):
    _, spread = measure(cases, name)
    assert spread[axis] == pytest.approx(expected, abs=1e-6)
    assert spread[1 - axis] == pytest.approx(0.0, abs=1e-9)
    assert (spread[axis] > TOLERANCE_UM) == name.endswith("_past")


def test_pmos_is_not_counted(cases):
    devices, spread = measure(cases, "with_pmos")
    assert len(devices) == 12
    assert spread == pytest.approx((0.0, 0.0), abs=1e-9)


def test_dummies_at_row_ends(cases):
    devices = placement.read_devices(cases / "centred.gds")
    assert [len(row) for row in placement.rows(devices)] == [6, 6]
    assert len(placement.dummies(devices)) == 4
    assert placement.misplaced_dummies(devices) == []


@pytest.mark.parametrize("name, place", [
    ("dummy_inside_left",  "(0.000, 0.000) um"),
    ("dummy_inside_right", "(15.000, 0.000) um"),
])
def test_dummy_off_row_end(cases, name, place):
    devices = placement.read_devices(cases / f"{name}.gds")
    faults = placement.misplaced_dummies(devices)
    assert len(faults) == 2
    assert any(fault.startswith("row 1 ends in a branch") and place in fault for fault in faults)
    assert any(fault.startswith("row 1 holds a dummy inside") for fault in faults)


@pytest.mark.parametrize("name, nets", [
    ("cross_unit",     "gate VC1, source INN, drain OUTP"),
    ("tied_gate",      "gate VSS, source INP, drain OUTP"),
    ("shorted_unit",   "gate VC1, source INP, drain INP"),
    ("open_unit",      "gate VC1, source unlabelled, drain unlabelled"),
    ("floating_dummy", "gate unlabelled, source VSS, drain VSS"),
])
def test_unit_without_branch_is_refused(cases, name, nets):
    with pytest.raises(PlacementError, match="1 of 12 devices fit no branch and are no dummy") as error:
        placement.read_devices(cases / f"{name}.gds")
    assert nets in str(error.value)


@pytest.mark.parametrize("name, joined", [
    ("series_open",    "joins 1 unit of branch A,"),
    ("series_crossed", "joins 2 units of branch A, B,"),
])
def test_broken_series_node_is_refused(cases, name, joined):
    with pytest.raises(PlacementError, match=f"an unlabelled node {joined} want two of one branch") as error:
        placement.read_devices(cases / f"{name}.gds")
    assert "first at (3.000, 0.000) um" in str(error.value)


def test_missing_branch_is_refused(cases):
    devices = placement.read_devices(cases / "no_branch_d.gds")
    with pytest.raises(PlacementError, match="branch D has no unit"):
        placement.centroids(devices)


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(PlacementError, match="absent.gds: no such file"):
        placement.read_devices(tmp_path / "absent.gds")


@pytest.mark.parametrize("content, message", [
    (b"", "not a GDS file"),
    (b"not a layout\n" * 20, "not a GDS file"),
    (b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40, "unreadable GDS"),
])
def test_garbled_file(tmp_path, content, message):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(PlacementError, match=message):
        placement.read_devices(path)


def test_truncated_file(cases, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((cases / "centred.gds").read_bytes()[:1500])
    with pytest.raises(PlacementError, match="unreadable GDS"):
        placement.read_devices(path)


@pytest.mark.parametrize("name, message", [
    ("no_devices", "no MOS device found in no_devices"),
    ("two_tops", "GDS has 2 top cells"),
])
def test_layout_without_measure(cases, name, message):
    with pytest.raises(PlacementError, match=message):
        placement.read_devices(cases / f"{name}.gds")


# ------------------------------------------------------------------------------
# Quads drawn by the layout code
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def point():
    return design.read_point(POINT)


def draw(point, cell, folder):
    layout = quad.draw_cell(point, cell)
    return layout, gds.write_gds(layout, folder / f"{cell}.gds")


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_rows_in_one_order_are_seen(point, tmp_path, monkeypatch, cell):
    def same_order(point, cell):
        groups = quad.strings(point, cell)
        half = point["quads"][cell]["parallel"] // 2
        first, second = [None], [None]
        for row, strings in ((first, range(1, half + 1)), (second, range(half + 1, 2 * half + 1))):
            for string in strings:
                for branch in placement.BRANCHES:
                    row += groups[(branch, string)]
        return first + [None], second + [None]

    monkeypatch.setattr(quad, "rows", same_order)
    _, path = draw(point, cell, tmp_path)
    devices = placement.read_devices(path)
    first = placement.rows(devices)[0]
    pitch = first[1].x - first[0].x

    # both rows run A to D, so A and D stand three strings apart
    series = point["quads"][cell]["series"]
    spread = placement.spread(placement.centroids(devices))
    assert spread == pytest.approx((3 * series * pitch, 0.0), abs=1e-6)
    assert placement.misplaced_dummies(devices) == []


@pytest.mark.parametrize("label, renamed, count", [
    ("VC2", "VC3", 8),
    ("VSS", "GND", 4),
])
def test_relabelled_quad_is_refused(point, tmp_path, label, renamed, count):
    layout, _ = draw(point, "czarnul_quad_q", tmp_path)
    found = 0
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*kit.layer(metal, "text"))
        if index is None:
            continue
        for shape in layout.top_cells()[0].shapes(index).each():
            if shape.is_text() and shape.text.string == label:
                shape.text = db.Text(renamed, shape.text.trans)
                found += 1
    assert found == 1
    path = gds.write_gds(layout, tmp_path / "relabelled.gds")
    with pytest.raises(PlacementError, match=f"{count} of 20 devices fit no branch"):
        placement.read_devices(path)
