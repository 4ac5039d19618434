# ==============================================================================
# test_netlist.py   plain SPICE writer of the quads
# ==============================================================================

import re

import pytest

from conftest import ROOT
from lanbiquad import design, netlist

TARGET = ROOT / "design" / "biquad.toml"


@pytest.fixture(scope="module")
def point():
    return design.design_point(design.load_target(TARGET))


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
    assert sizes == {"sg13_hv_nmos w=1.5u l=4u ng=1"}


def test_unit_counts(point):
    f0 = netlist.quad_devices(point, "czarnul_quad_f0")
    q = netlist.quad_devices(point, "czarnul_quad_q")
    assert len(f0) == 4 * 10
    assert len(q) == 4 * 2 * 2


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
