# ==============================================================================
# test_guard_ring.py   guard-ring check on drawn cases and quads
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, POINT
from lanbiquad import design, kit
from lanbiquad.checks import guard_ring

CASES_SCRIPT = ROOT / "tests" / "cases" / "ring_cases.py"
TARGET = ROOT / "design" / "biquad.toml"

OPEN = "outside a closed ptap1 ring"
UNSTRAPPED = "in a ptap1 ring without closed Metal1"
WELL_OPEN = "nwell without a closed ntap1 ring"
OFF_GROUND = "in a ptap1 ring not on VSS"
OFF_SUPPLY = "in an ntap1 ring not on VDD"
NO_LABEL = "(ring has no label)"
AT_ORIGIN = "first at (2.340, 0.750) um"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_cases")
    subprocess.run([sys.executable, str(CASES_SCRIPT), str(folder)],
                   check=True, capture_output=True, text=True)
    return folder


def run(capsys, *paths):
    code = guard_ring.main([str(path) for path in paths])
    output = capsys.readouterr()
    return code, output.out.strip(), output.err.strip()


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------

EXPECTED = {
    "nmos_ringed":         (0, "rings pass nmos_ringed: 1 nmos, 0 nwell"),
    "nmos_ring_gap":       (1, f"rings FAIL nmos_ring_gap: 1 of 1 nmos {OPEN}, {AT_ORIGIN}"),
    "nmos_bare":           (1, f"rings FAIL nmos_bare: 1 of 1 nmos {OPEN}, {AT_ORIGIN}"),
    "nmos_nplus_ring":     (1, f"rings FAIL nmos_nplus_ring: 1 of 1 nmos {OPEN}, {AT_ORIGIN}"),
    "groups_ringed_first": (1, f"rings FAIL groups_ringed_first: 1 of 2 nmos {OPEN}, "
                               "first at (22.340, 0.750) um"),
    "groups_bare_first":   (1, f"rings FAIL groups_bare_first: 1 of 2 nmos {OPEN}, "
                               "first at (22.340, 0.750) um"),
    "pick_forward":        (1, f"rings FAIL pick_forward: 2 of 3 nmos {OPEN}, "
                               "first at (22.340, 5.750) um"),
    "pick_reverse":        (1, f"rings FAIL pick_reverse: 2 of 3 nmos {OPEN}, "
                               "first at (22.340, 5.750) um"),
    "metal_gap_open":      (1, f"rings FAIL metal_gap_open: 1 of 1 nmos {UNSTRAPPED}, {AT_ORIGIN}"),
    "pmos_ringed":         (0, "rings pass pmos_ringed: 0 nmos, 1 nwell"),
    "pmos_ring_gap":       (1, f"rings FAIL pmos_ring_gap: 1 of 1 {WELL_OPEN}, {AT_ORIGIN}"),
    "pmos_well_apart":     (1, f"rings FAIL pmos_well_apart: 1 of 2 {WELL_OPEN}, {AT_ORIGIN}"),

    # ring nets
    "ptap_unlabelled":     (1, f"rings FAIL ptap_unlabelled: 1 of 1 nmos {OFF_GROUND} {NO_LABEL}, "
                               f"{AT_ORIGIN}"),
    "ptap_labelled_outp":  (1, f"rings FAIL ptap_labelled_outp: 1 of 1 nmos {OFF_GROUND} "
                               f"(ring labelled OUTP), {AT_ORIGIN}"),
    "ptap_label_apart":    (1, f"rings FAIL ptap_label_apart: 1 of 1 nmos {OFF_GROUND} {NO_LABEL}, "
                               f"{AT_ORIGIN}"),
    "ptap_label_in_subcell": (1, f"rings FAIL ptap_label_in_subcell: 1 of 1 nmos {OFF_GROUND} "
                                 f"{NO_LABEL}, {AT_ORIGIN}"),
    "ptap_label_pin":      (0, "rings pass ptap_label_pin: 1 nmos, 0 nwell"),
    "nets_forward":        (1, f"rings FAIL nets_forward: 2 of 3 nmos {OFF_GROUND} "
                               "(ring labelled OUTP), first at (22.340, 5.750) um"),
    "nets_reverse":        (1, f"rings FAIL nets_reverse: 2 of 3 nmos {OFF_GROUND} "
                               "(ring labelled OUTP), first at (22.340, 5.750) um"),
    "nested_inner_unlabelled": (1, f"rings FAIL nested_inner_unlabelled: 1 of 1 nmos {OFF_GROUND} "
                                   f"{NO_LABEL}, {AT_ORIGIN}"),
    "nested_outer_unlabelled": (1, f"rings FAIL nested_outer_unlabelled: 1 of 1 nmos {OFF_GROUND} "
                                   f"{NO_LABEL}, {AT_ORIGIN}"),
    "ntap_unlabelled":     (1, f"rings FAIL ntap_unlabelled: 1 of 1 nwell {OFF_SUPPLY} {NO_LABEL}, "
                               f"{AT_ORIGIN}"),
    "ntap_labelled_vss":   (1, f"rings FAIL ntap_labelled_vss: 1 of 1 nwell {OFF_SUPPLY} "
                               f"(ring labelled VSS), {AT_ORIGIN}"),
    "well_apart_unlabelled": (1, f"rings FAIL well_apart_unlabelled: 1 of 2 {WELL_OPEN}, {AT_ORIGIN}; "
                                 f"1 of 2 nwell {OFF_SUPPLY} {NO_LABEL}, {AT_ORIGIN}"),
}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_drawn_case(cases, capsys, name):
    code, out, err = run(capsys, cases / f"{name}.gds")
    assert (code, out) == EXPECTED[name]
    assert err == ""


def test_activ_gap_just_past_closing(cases, capsys):
    code, out, _ = run(capsys, cases / "activ_gap_0p01.gds")
    assert code == 1 and OPEN in out
    code, out, _ = run(capsys, cases / "activ_gap_closed.gds")
    assert code == 0 and out == "rings pass activ_gap_closed: 1 nmos, 0 nwell"


def test_metal_gap_just_past_closing(cases, capsys):
    code, out, _ = run(capsys, cases / "metal_gap_0p01.gds")
    assert code == 1 and UNSTRAPPED in out
    code, out, _ = run(capsys, cases / "metal_gap_closed.gds")
    assert code == 0 and out == "rings pass metal_gap_closed: 1 nmos, 0 nwell"


def test_label_via_just_past_joining(cases, capsys):
    code, out, _ = run(capsys, cases / "ptap_label_metal2_no_via.gds")
    assert code == 1 and f"{OFF_GROUND} {NO_LABEL}" in out
    code, out, _ = run(capsys, cases / "ptap_label_metal2.gds")
    assert code == 0 and out == "rings pass ptap_label_metal2: 1 nmos, 0 nwell"


@pytest.mark.parametrize("ground, supply, name, expected", [
    ("AVSS", "VDD", "nmos_ringed", (1, f"rings FAIL nmos_ringed: 1 of 1 nmos in a ptap1 ring "
                                       f"not on AVSS (ring labelled VSS), {AT_ORIGIN}")),
    ("OUTP", "VDD", "ptap_labelled_outp", (0, "rings pass ptap_labelled_outp: 1 nmos, 0 nwell")),
    ("VSS", "VSS", "ntap_labelled_vss", (0, "rings pass ntap_labelled_vss: 0 nmos, 1 nwell")),
    ("VSS", "AVDD", "pmos_ringed", (1, f"rings FAIL pmos_ringed: 1 of 1 nwell in an ntap1 ring "
                                       f"not on AVDD (ring labelled VDD), {AT_ORIGIN}")),
])
def test_net_names_are_parameters(cases, capsys, ground, supply, name, expected):
    code = guard_ring.main([str(cases / f"{name}.gds")], ground=ground, supply=supply)
    assert (code, capsys.readouterr().out.strip()) == expected


def test_failure_outranks_pass_in_one_run(cases, capsys):
    code, out, _ = run(capsys, cases / "nmos_ringed.gds", cases / "nmos_bare.gds")
    assert code == 1
    assert out.splitlines() == [EXPECTED["nmos_ringed"][1], EXPECTED["nmos_bare"][1]]


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "absent.gds")
    assert code == 2 and out == ""
    assert "absent.gds: no such file" in err


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40])
def test_garbled_file(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, out, err = run(capsys, path)
    assert code == 2 and out == ""
    assert "garbled.gds: " in err and ("not a GDS" in err or "unreadable GDS" in err)


def test_truncated_gds(cases, tmp_path, capsys):
    path = tmp_path / "truncated.gds"
    path.write_bytes((cases / "nmos_ringed.gds").read_bytes()[:1500])
    code, out, err = run(capsys, path)
    assert code == 2 and out == "" and "unreadable GDS" in err


@pytest.mark.parametrize("name, message", [
    ("no_top", "no top cell"),
    ("two_tops", "2 top cells"),
    ("ring_only", "nothing to judge"),
])
def test_layout_without_verdict(cases, capsys, name, message):
    code, out, err = run(capsys, cases / f"{name}.gds")
    assert code == 2 and out == "" and message in err


@pytest.mark.parametrize("variable, value, message", [
    ("PDK_ROOT", None, "PDK_ROOT is not set"),
    ("PDK", "nokit", "PDK is 'nokit'"),
    ("PDK_ROOT", "absent", "no kit at"),
])
def test_missing_kit(cases, tmp_path, capsys, monkeypatch, variable, value, message):
    if value is None:
        monkeypatch.delenv(variable)
    else:
        monkeypatch.setenv(variable, str(tmp_path / value) if variable == "PDK_ROOT" else value)
    code, out, err = run(capsys, cases / "nmos_ringed.gds")
    assert code == 2 and out == ""
    assert "cannot read the kit layers" in err and message in err


def test_unjudged_input_outranks_failure(cases, tmp_path, capsys):
    code, out, _ = run(capsys, cases / "nmos_bare.gds", tmp_path / "absent.gds")
    assert code == 2 and out == EXPECTED["nmos_bare"][1]


def test_command_line(cases):
    result = subprocess.run(
        [sys.executable, "-m", "lanbiquad", "check-rings",
         str(cases / "pmos_ringed.gds"), str(cases / "nmos_ring_gap.gds")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [EXPECTED["pmos_ringed"][1], EXPECTED["nmos_ring_gap"][1]]


def test_module_command_takes_net_names(cases):
    result = subprocess.run(
        [sys.executable, "-m", "lanbiquad.checks.guard_ring", "--ground", "OUTP",
         str(cases / "ptap_labelled_outp.gds"), str(cases / "nmos_ringed.gds")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "rings pass ptap_labelled_outp: 1 nmos, 0 nwell",
        f"rings FAIL nmos_ringed: 1 of 1 nmos in a ptap1 ring not on OUTP (ring labelled VSS), {AT_ORIGIN}",
    ]


def _with_root(environment):
    paths = [str(ROOT), environment.get("PYTHONPATH", "")]
    return {**environment, "PYTHONPATH": os.pathsep.join(filter(None, paths))}


LIBRARY_LOADED = """
import sys
import klayout.db as db
from lanbiquad import kit
source, stripped = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
layout.clear_layer(layout.find_layer(*kit.layer("pSD")))
layout.write(stripped)
kit.load_library()
from lanbiquad.checks import guard_ring
sys.exit(guard_ring.main([stripped]))
"""


def test_file_judged_with_library_loaded(cases, tmp_path):
    stripped = tmp_path / "nmos_ringed.gds"
    result = subprocess.run(
        [sys.executable, "-c", LIBRARY_LOADED, str(cases / "nmos_ringed.gds"), str(stripped)],
        cwd=ROOT, capture_output=True, text=True, env=_with_root(os.environ))
    assert result.returncode == 1, result.stderr
    assert OPEN in result.stdout


# ------------------------------------------------------------------------------
# Quads
# ------------------------------------------------------------------------------

def test_quads_pass(tmp_path, capsys):
    from lanbiquad.layout import quad

    point = design.read_point(POINT)
    paths = [Path(path) for path in quad.write_cells(point, tmp_path)]
    assert sorted(path.stem for path in paths) == sorted(design.QUAD_CELLS)
    for path in paths:
        code, out, err = run(capsys, path)
        assert code == 0, out + err
        assert out.startswith(f"rings pass {path.stem}: ")
        assert not out.startswith(f"rings pass {path.stem}: 0 nmos")

        # same cell with pSD taken away
        stripped = tmp_path / f"{path.stem}_nplus.gds"
        layout = db.Layout()
        layout.read(str(path))
        layout.top_cells()[0].flatten(-1, True)
        psd = layout.find_layer(*kit.layer("pSD"))
        assert psd is not None
        layout.clear_layer(psd)
        layout.write(str(stripped))
        code, out, _ = run(capsys, stripped)
        assert code == 1 and OPEN in out

        # same cell without its Metal1 labels
        unlabelled = tmp_path / f"{path.stem}_unlabelled.gds"
        layout = db.Layout()
        layout.read(str(path))
        text = layout.find_layer(*kit.layer("Metal1", "text"))
        assert text is not None and not layout.top_cells()[0].shapes(text).is_empty()
        layout.clear_layer(text)
        layout.write(str(unlabelled))
        code, out, _ = run(capsys, unlabelled)
        assert code == 1 and f"{OFF_GROUND} {NO_LABEL}" in out

