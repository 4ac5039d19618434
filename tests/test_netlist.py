# ==============================================================================
# test_netlist.py   plain SPICE writer of the quads
# ==============================================================================

import re

import pytest

from conftest import ROOT, POINT
from lanbiquad import design, netlist
from lanbiquad.design import DesignError

TARGET = ROOT / "design" / "biquad.toml"


@pytest.fixture(scope="module")
def point():
    return design.read_point(POINT)


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_committed_netlists_are_current(point, cell):
    committed = (ROOT / "cells" / f"{cell}.spice").read_text()
    assert committed == netlist.quad_netlist(point, cell)


@pytest.mark.parametrize("cell", design.QUAD_CELLS)
def test_no_multiplier_and_one_unit(point, cell):
    text = netlist.quad_netlist(point, cell)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert not any(re.search(r"\bm\s*=", line) for line in devices)
    sizes = {line.split(" ", 5)[5] for line in devices}
    unit = point["unit"]
    assert sizes == {f"sg13_hv_nmos w={unit['w_um']:g}u l={unit['l_um']:g}u ng={unit['ng']}"}


def test_unit_counts(point):
    f0 = netlist.quad_devices(point, "czarnul_quad_f0")
    q = netlist.quad_devices(point, "czarnul_quad_q")
    for cell, devices in (("czarnul_quad_f0", f0), ("czarnul_quad_q", q)):
        quad = point["quads"][cell]
        assert len(devices) == 4 * quad["parallel"] * quad["series"]


def test_series_strings_run_from_input_to_output(point):
    devices = netlist.quad_devices(point, "czarnul_quad_q")
    first = [d for d in devices if d[0].startswith("XA1_")]
    assert first == [
        ("XA1_1", "nA1_1", "VC1", "INP"),
        ("XA1_2", "OUTP", "VC1", "nA1_1"),
    ]


def test_cross_coupling(point):
    gates = {}
    for name, drain, gate, source in netlist.quad_devices(point, "czarnul_quad_f0"):
        gates.setdefault((source, drain), set()).add(gate)
    assert gates == {
        ("INP", "OUTP"): {"VC1"},
        ("INN", "OUTP"): {"VC2"},
        ("INP", "OUTN"): {"VC2"},
        ("INN", "OUTN"): {"VC1"},
    }


def test_unknown_quad_fails(point):
    with pytest.raises(design.DesignError, match="no quad"):
        netlist.quad_devices(point, "czarnul_quad_x")


def test_ratio_bench_runs_at_the_design_bias(point):
    lines = (ROOT / "benches" / "quad_ratio.sp").read_text().splitlines()
    assert [line for line in lines if line.startswith(netlist.BENCH_BIAS)] == [netlist.bias_line(point)]


@pytest.mark.parametrize("text, count", [("* no bias\n.end\n", 0), (".param vcm = 1\n.param vcm = 2\n", 2)])
def test_bench_bias_needs_one_line(tmp_path, point, text, count):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(DesignError, match=f"found {count}"):
        netlist.write_bench_bias(point, deck)
    assert deck.read_text() == text
