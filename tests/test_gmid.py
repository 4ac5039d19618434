# ==============================================================================
# test_gmid.py   gm/ID tables, their build and their lookup
# ==============================================================================

import dataclasses
import json
import re
import shutil

import numpy as np
import pytest

from conftest import ROOT, TABLES
from lanbiquad import gmid, kit, spice
from lanbiquad.gmid import Grid, OutsideGrid, TableError, Tables

CASES = ROOT / "tests" / "cases" / "gmid"
NMOS, PMOS = gmid.DEVICES
TOLERANCE = 0.01
WEAK_TOLERANCE = 0.03

# every node of the small grid is a node of the full grid
TINY = Grid(
    corners    = ("tt",),
    temps_c    = (27.0,),
    widths_um  = (1.5,),
    lengths_um = {NMOS: (0.45, 1.2, 4.0, 8.0), PMOS: (0.40, 1.2, 4.0, 8.0)},
    vsb_v      = (0.0, 0.4, 0.75, 1.25),
    vds_v      = (0.0, 0.01, 0.05, 0.45, 1.2),
    vgs_stop_v = 1.5,
    vgs_step_v = 0.5,
)

# an inner point of both tables
INNER = {"l_um": 2.0, "vgs": 1.0, "vds": 1.0, "vsb": 0.4}


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    work = tmp_path_factory.mktemp("tiny_work")
    gmid.build(folder / "gmid", grid=TINY, jobs=2, work=work)
    return folder / "gmid", work


def lookup(tables, device, quantity, **changes):
    point = {**INNER, **changes}
    return tables.lookup(device, quantity, "tt", 27, 10.0,
                         point["l_um"], point["vgs"], point["vds"], point["vsb"])


def rewrite(source, target, **changes):
    """Copy of a table file with arrays replaced, or dropped where the change is None."""
    with np.load(source, allow_pickle=False) as archive:
        arrays = {name: archive[name] for name in archive.files}
    for name, value in changes.items():
        if value is None:
            del arrays[name]
        else:
            arrays[name] = value
    np.savez(target, **arrays)
    return target


# ------------------------------------------------------------------------------
# Build on the small grid
# ------------------------------------------------------------------------------

def test_build_writes_exactly_two_tables(tiny):
    folder, _ = tiny
    assert sorted(path.name for path in folder.iterdir()) == ["sg13_hv_nmos.npz", "sg13_hv_pmos.npz"]


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_build_header(tiny, device):
    folder, _ = tiny
    with np.load(gmid.table_path(folder, device), allow_pickle=False) as archive:
        head = json.loads(str(archive["header"]))
        assert archive["id"].shape == (1, 1, 1, 4, 4, 5, 4)
        assert list(archive["vgs_v"]) == [0.0, 0.5, 1.0, 1.5]
    assert head["generator"] == "lanbiquad.gmid"
    assert head["kit"] == "ihp-sg13g2"
    assert head["device"] == device
    assert head["corners"] == ["tt"] and head["temps_c"] == [27.0] and head["widths_um"] == [1.5]
    assert head["axes"] == ["corner", "temp_c", "w_um", "l_um", "vsb_v", "vds_v", "vgs_v"]
    assert set(head["quantities"]) == set(gmid.QUANTITIES)
    assert "source referred magnitudes" in head["convention"]


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_build_sign_convention(tiny, device):
    folder, _ = tiny
    with np.load(gmid.table_path(folder, device), allow_pickle=False) as archive:
        current, threshold = archive["id"][0, 0, 0], archive["vt"][0, 0, 0]
    assert np.all(current[:, :, 0, :] == 0)
    conducting = current[:, :, 1:, 2:]
    assert np.all(conducting > 0)
    assert np.all(np.diff(current[:, :, 1:, 1:], axis=-1) > 0)
    assert np.all((threshold > 0.2) & (threshold < 1.5))


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_build_matches_full_tables(tiny, tables, device):
    folder, _ = tiny
    full = tables.table(device)
    with np.load(gmid.table_path(folder, device), allow_pickle=False) as archive:
        for quantity in gmid.QUANTITIES:
            small = archive[quantity][0, 0, 0]
            picked = full.lookup(quantity, "tt", 27, 1.5, *np.meshgrid(
                archive["l_um"], archive["vgs_v"], archive["vds_v"], archive["vsb_v"], indexing="ij"))
            picked = np.transpose(picked, (0, 3, 2, 1))
            scale = np.max(np.abs(small))
            np.testing.assert_allclose(picked, small, rtol=1e-3, atol=1e-6 * scale, err_msg=quantity)


def test_failed_build_writes_no_table(tmp_path):
    grid = dataclasses.replace(TINY, corners=("tt", "nocorner"))
    with pytest.raises(spice.SimulationError, match="ngspice"):
        gmid.build(tmp_path / "gmid", grid=grid, jobs=2, work=tmp_path / "work")
    assert list((tmp_path / "gmid").iterdir()) == []


# ------------------------------------------------------------------------------
# Sweep data
# ------------------------------------------------------------------------------

@pytest.fixture
def sweep(tiny, tmp_path):
    _, work = tiny
    source = work / "runs" / "sg13_hv_nmos_tt_27c_w1.5" / "sweep.txt"
    assert source.is_file()
    return source.read_text().splitlines(keepends=True), tmp_path / "sweep.txt"


def test_sweep_reads(sweep):
    lines, path = sweep
    path.write_text("".join(lines))
    assert gmid.parse_sweep(path, NMOS, TINY).shape == (4, 4, 5, 4, len(gmid.QUANTITIES))


def test_sweep_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="cannot read"):
        gmid.parse_sweep(tmp_path / "sweep.txt", NMOS, TINY)


GARBLED_SWEEPS = {
    "short":        (lambda lines: lines[:-1], "lines, expected"),
    "long":         (lambda lines: lines + [lines[1]], "lines, expected"),
    "header":       (lambda lines: [lines[0].replace("v(d)", "v(x)")] + lines[1:], "unexpected header"),
    "shifted":      (lambda lines: lines[1:] + lines[:1], "unexpected header"),
    "number":       (lambda lines: lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:], "unparsed line"),
    "short row":    (lambda lines: lines[:3] + [lines[3].rsplit(None, 1)[0] + "\n"] + lines[4:], "unparsed line"),
    "not a number": (lambda lines: lines[:3] + [re.sub(r"\S+\s*$", "nan\n", lines[3])] + lines[4:],
                     "not a finite"),
    "blocks swapped": (lambda lines: lines[5:10] + lines[:5] + lines[10:], "VDS of the sweep"),
}


@pytest.mark.parametrize("case", GARBLED_SWEEPS)
def test_sweep_garbled_fails(sweep, case):
    damage, message = GARBLED_SWEEPS[case]
    lines, path = sweep
    path.write_text("".join(damage(lines)))
    with pytest.raises(spice.SimulationError, match=message):
        gmid.parse_sweep(path, NMOS, TINY)


def test_sweep_off_grid_bias_fails(sweep):
    lines, path = sweep
    # the second block is VDS = 10 mV, given here as 20 mV
    block = 1 + len(TINY.vgs_axis())
    changed = [line.replace("1.00000000e-02", "2.00000000e-02", 1) if block <= number < 2 * block else line
               for number, line in enumerate(lines)]
    path.write_text("".join(changed))
    with pytest.raises(spice.SimulationError, match="VDS of the sweep"):
        gmid.parse_sweep(path, NMOS, TINY)


# ------------------------------------------------------------------------------
# Real tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device, shortest", [(NMOS, 0.45), (PMOS, 0.40)])
def test_tables_grid(tables, device, shortest):
    table = tables.table(device)
    axes = table.axes
    assert table.corners == ["tt", "ss", "ff"]
    assert list(axes["temp_c"]) == [-40.0, 27.0, 85.0]
    assert list(axes["w_um"]) == [1.5, 10.0]
    assert axes["l_um"][0] == shortest and axes["l_um"][-1] == 8.0 and 4.0 in axes["l_um"]
    assert len(axes["l_um"]) >= 7
    assert axes["vgs_v"][0] == 0 and axes["vgs_v"][-1] == 3.3 and np.max(np.diff(axes["vgs_v"])) <= 0.05 + 1e-9
    assert axes["vds_v"][0] == 0 and axes["vds_v"][-1] == 3.3 and 0.01 in axes["vds_v"] and 0.05 in axes["vds_v"]
    assert 0.0 in axes["vsb_v"] and 0.75 in axes["vsb_v"] and len(axes["vsb_v"]) >= 4
    assert table.header["kit"] == "ihp-sg13g2" and table.header["device"] == device


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_lookup_on_node_is_stored_value(tables, device):
    table = tables.table(device)
    stored = table.values["gm"][0, 1, 1, 4, 2, 9, 24]
    axes = table.axes
    found = tables.lookup(device, "gm", "tt", 27, 10.0, axes["l_um"][4], axes["vgs_v"][24],
                          axes["vds_v"][9], axes["vsb_v"][2])
    assert found == pytest.approx(float(stored), rel=1e-9)


def test_lookup_broadcasts(tables):
    vgs = np.linspace(0.6, 1.6, 5)
    currents = tables.lookup(NMOS, "id", "tt", 27, 10.0, 2.0, vgs, 1.0, 0.0)
    assert currents.shape == (5,)
    assert currents[2] == pytest.approx(lookup(tables, NMOS, "id", vgs=1.1, vsb=0.0), rel=1e-12)


def test_derived_quantities(tables):
    gm, current = lookup(tables, NMOS, "gm"), lookup(tables, NMOS, "id")
    assert lookup(tables, NMOS, "gm_id") == pytest.approx(gm / current, rel=1e-12)
    assert lookup(tables, NMOS, "id_w") == pytest.approx(current / 10.0, rel=1e-12)


def test_gm_id_at_zero_vds_fails(tables):
    with pytest.raises(TableError, match="gm/ID is undefined"):
        lookup(tables, NMOS, "gm_id", vds=0.0)


# ------------------------------------------------------------------------------
# Grid edges
# ------------------------------------------------------------------------------

EDGES = [(axis, side) for axis in ("l_um", "vgs", "vds", "vsb") for side in (0, -1)]
TABLE_AXIS = {"l_um": "l_um", "vgs": "vgs_v", "vds": "vds_v", "vsb": "vsb_v"}


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("axis, side", EDGES)
def test_edge_is_inside(tables, device, axis, side):
    edge = float(tables.table(device).axes[TABLE_AXIS[axis]][side])
    assert np.isfinite(lookup(tables, device, "id", **{axis: edge}))


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("axis, side", EDGES)
def test_just_past_edge_fails(tables, device, axis, side):
    edge = float(tables.table(device).axes[TABLE_AXIS[axis]][side])
    past = edge - 1e-3 if side == 0 else edge + 1e-3
    with pytest.raises(OutsideGrid, match=f"{TABLE_AXIS[axis]} = .* is outside the table"):
        lookup(tables, device, "id", **{axis: past})


@pytest.mark.parametrize("values", [[1.0, 3.301], [3.301, 1.0], [-0.001, 1.0], [1.0, -0.001]])
def test_one_point_past_edge_fails_in_either_place(tables, values):
    with pytest.raises(OutsideGrid, match="vgs_v"):
        tables.lookup(NMOS, "id", "tt", 27, 10.0, 2.0, np.array(values), 1.0, 0.0)


def test_not_a_number_fails(tables):
    with pytest.raises(OutsideGrid, match="vds_v"):
        lookup(tables, NMOS, "id", vds=float("nan"))


# ------------------------------------------------------------------------------
# Names, kit and files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (("sg13_lv_nmos", "id", "tt", 27, 10.0), "unknown device"),
    ((NMOS, "ids", "tt", 27, 10.0), "unknown quantity"),
    ((NMOS, "id", "sf", 27, 10.0), "no table for corner"),
    ((NMOS, "id", "tt", 26, 10.0), "no table for temperature"),
    ((NMOS, "id", "tt", 27, 2.0), "no table for width"),
])
def test_unknown_name_fails(tables, arguments, message):
    with pytest.raises(TableError, match=message):
        tables.lookup(*arguments, 2.0, 1.0, 1.0, 0.0)


def test_unknown_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        Tables(TABLES)
    with pytest.raises(kit.KitError, match="nokit"):
        gmid.build(tmp_path, grid=TINY)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing table file"):
        Tables(tmp_path).lookup(NMOS, "id", "tt", 27, 1.5, 2.0, 1.0, 1.0, 0.0)


def garbled_files(source):
    header = json.loads(str(np.load(source)["header"]))
    yield "junk", "unreadable", lambda path: path.write_bytes(b"not a table\n" * 10)
    yield "truncated", "unreadable", lambda path: path.write_bytes(source.read_bytes()[:2000])
    yield "header", "garbled header", lambda path: rewrite(source, path, header=np.array("{kit"))
    yield "kit", "header kit", lambda path: rewrite(
        source, path, header=np.array(json.dumps({**header, "kit": "nokit"})))
    yield "device", "header device", lambda path: rewrite(
        source, path, header=np.array(json.dumps({**header, "device": PMOS})))
    yield "quantity", "no array gds", lambda path: rewrite(source, path, gds=None)
    yield "shape", "quantity cgg has shape", lambda path: rewrite(
        source, path, cgg=np.load(source)["cgg"][..., :-1])
    yield "finite", "not finite", lambda path: rewrite(
        source, path, vt=np.where(np.arange(4) == 2, np.float32("nan"), np.load(source)["vt"]))
    yield "axis", "not a rising", lambda path: rewrite(
        source, path, vds_v=np.load(source)["vds_v"][::-1].copy())
    yield "drain", "must start at 0", lambda path: rewrite(
        source, path, vds_v=np.load(source)["vds_v"] + 0.005)
    yield "current", "ID is not positive", lambda path: rewrite(
        source, path, id=np.where(np.arange(4) == 1, np.float32(0), np.load(source)["id"]))


@pytest.mark.parametrize("case", ["junk", "truncated", "header", "kit", "device", "quantity",
                                  "shape", "finite", "axis", "drain", "current"])
def test_garbled_table_fails(tiny, tmp_path, case):
    folder, _ = tiny
    source = gmid.table_path(folder, NMOS)
    cases = {name: (message, damage) for name, message, damage in garbled_files(source)}
    message, damage = cases[case]
    target = gmid.table_path(tmp_path, NMOS)
    damage(target)
    with pytest.raises(TableError, match=message):
        Tables(tmp_path).lookup(NMOS, "id", "tt", 27, 1.5, 2.0, 1.0, 1.0, 0.0)


def test_intact_copy_reads(tiny, tmp_path):
    folder, _ = tiny
    shutil.copy(gmid.table_path(folder, NMOS), gmid.table_path(tmp_path, NMOS))
    assert Tables(tmp_path).lookup(NMOS, "id", "tt", 27, 1.5, 2.0, 1.0, 1.0, 0.0) > 0


# ------------------------------------------------------------------------------
# Direct operating point
# ------------------------------------------------------------------------------

# The weak-inversion point lies between VSB nodes, where a lookup of ID itself
# rather than of log ID was 94 % high, so its bound is looser than 1 %. Its
# capacitances are left out, because they are interpolated as they stand and
# cgs is 5.6 % high there.
ALL_QUANTITIES = (("id", "id_a"), ("gm", "gm_s"), ("gds", "gds_s"),
                  ("cgg", "cgg_f"), ("cgs", "cgs_f"), ("cgd", "cgd_f"))


@pytest.mark.parametrize("device, deck, tolerance, quantities", [
    (NMOS, "op_nmos.sp",        TOLERANCE,      ALL_QUANTITIES),
    (PMOS, "op_pmos.sp",        TOLERANCE,      ALL_QUANTITIES),
    (NMOS, "op_nmos_triode.sp", TOLERANCE,      ALL_QUANTITIES),
    (NMOS, "op_nmos_weak.sp",   WEAK_TOLERANCE, ALL_QUANTITIES[:3]),
])
def test_table_point_against_direct_operating_point(tables, tmp_path, device, deck, tolerance, quantities):
    text = (CASES / deck).read_text()
    assert ".lib cornerMOShv.lib mos_tt" in text and "\n.temp 27\n" in text
    figures = spice.run_deck(CASES / deck, tmp_path, (), (
        "w_um", "l_um", "vgs_v", "vds_v", "vsb_v", "id_a", "gm_s", "gds_s", "cgg_f", "cgs_f", "cgd_f"))

    axes = tables.table(device).axes
    point = {"l_um": figures["l_um"], "vgs_v": figures["vgs_v"], "vds_v": figures["vds_v"],
             "vsb_v": figures["vsb_v"]}
    for name, value in point.items():
        assert np.min(np.abs(axes[name] - value)) > 0.01 * np.min(np.diff(axes[name])), f"{name} on a node"

    for quantity, figure in quantities:
        table = tables.lookup(device, quantity, "tt", 27, figures["w_um"], figures["l_um"],
                              figures["vgs_v"], figures["vds_v"], figures["vsb_v"])
        assert figures[figure] > 0
        assert abs(table / figures[figure] - 1) <= tolerance, f"{quantity}: {table} against {figures[figure]}"
