# ==============================================================================
# test_spice.py   ngspice runner and figure parser
# ==============================================================================

import pytest

from conftest import ROOT
from lanbiquad import spice
from lanbiquad.spice import SimulationError, parse_figures, run_deck

CASES = ROOT / "tests" / "cases" / "review"
QUAD_F0 = ROOT / "cells" / "czarnul_quad_f0.spice"


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_parser_reads_figures():
    text = "Circuit: * deck\nDoing analysis at TEMP = 27.0\ng_us = 2.5e+02\nq = 10\n"
    assert parse_figures(text, ("g_us", "q")) == {"g_us": 250.0, "q": 10.0}


def test_parser_missing_figure_fails():
    with pytest.raises(SimulationError, match="missing figure.*q_a100"):
        parse_figures("q_a300 = 8.3\n", ("q_a300", "q_a100"))


@pytest.mark.parametrize("line", ["q = 8.3 at= 1e6", "q = 8,3", "q = nan", "q ="])
def test_parser_garbled_value_fails(line):
    with pytest.raises(SimulationError):
        parse_figures(f"{line}\n", ("q",))


def test_parser_repeated_figure_fails():
    with pytest.raises(SimulationError, match="twice"):
        parse_figures("q = 8.3\nq = 8.4\n", ("q",))


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def test_runner_missing_input_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing input"):
        run_deck(CASES / "quad_tt.sp", tmp_path, [CASES / "absent.inc"], ("g_us",))


@pytest.mark.parametrize("variable, value", [("PDK_ROOT", None), ("PDK", "nokit")])
def test_runner_missing_kit_fails(tmp_path, monkeypatch, variable, value):
    if value is None:
        monkeypatch.delenv(variable)
    else:
        monkeypatch.setenv(variable, value)
    with pytest.raises(SimulationError, match="no kit .spiceinit"):
        run_deck(CASES / "quad_tt.sp", tmp_path, [CASES / "quad.inc", QUAD_F0], ("g_us",))


def test_runner_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(
        "* broken deck\nV1 a 0 1\nR1 a 0 1k\n"
        ".control\nop\nlet x = nothere + 1\nprint x\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="error"):
        run_deck(deck, tmp_path / "run", (), ("x",))


def test_runner_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "TIMEOUT", 0.05)
    deck = tmp_path / "slow.sp"
    deck.write_text(
        "* slow deck\nV1 a 0 sin(0 1 1meg)\nR1 a b 1k\nC1 b 0 1n\n"
        ".control\ntran 1n 100m\nlet x = 1\nprint x\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="did not finish"):
        run_deck(deck, tmp_path / "run", (), ("x",))


def test_runner_takes_a_deck_in_its_own_folder(tmp_path):
    deck = tmp_path / "inside.sp"
    deck.write_text("* deck in its run folder\nV1 a 0 1\nR1 a 0 1k\n"
                    ".control\nop\nlet x = v(a)\nprint x\n.endc\n.end\n")
    assert run_deck(deck, tmp_path, (), ("x",)) == {"x": 1.0}
