# ==============================================================================
# test_design.py   target file and design point
# ==============================================================================

import json
import subprocess
import sys

import pytest

from conftest import ROOT
from lanbiquad import design, netlist

TARGET = ROOT / "design" / "biquad.toml"


def _write(tmp_path, text):
    path = tmp_path / "target.toml"
    path.write_text(text)
    return path


def test_default_target_gives_a_point():
    point = design.design_point(design.load_target(TARGET))
    assert point["kit"] == "ihp-sg13g2"
    assert design.quad_ratio(point, "czarnul_quad_f0") / design.quad_ratio(point, "czarnul_quad_q") == 10


def test_wrong_kit_fails(tmp_path):
    text = TARGET.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    with pytest.raises(design.DesignError, match="unknown kit 'nokit'"):
        design.load_target(_write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load_target(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load_target(_write(tmp_path, "kit = \n[target"))


@pytest.mark.parametrize("key", ["f0_hz", "q", "swing_vpp"])
@pytest.mark.parametrize("value", ["0.0", "-1.0"])
def test_bad_target_values_fail(tmp_path, key, value):
    text = TARGET.read_text()
    lines = [f"{key} = {value}" if line.split("=")[0].strip() == key else line
             for line in text.splitlines()]
    with pytest.raises(design.DesignError, match=key):
        design.load_target(_write(tmp_path, "\n".join(lines)))


def test_missing_quad_fails():
    data = design.load_target(TARGET)
    del data["provisional"]["quad"]["czarnul_quad_q"]
    with pytest.raises(design.DesignError, match="czarnul_quad_q"):
        design.design_point(data)


def test_unit_just_below_minimum_length_fails():
    data = design.load_target(TARGET)
    data["provisional"]["unit_l_um"] = 0.44
    with pytest.raises(design.DesignError, match="minimum"):
        design.design_point(data)
    data["provisional"]["unit_l_um"] = 0.45
    design.design_point(data)


def test_vc2_not_above_vcm_fails():
    data = design.load_target(TARGET)
    data["provisional"]["vc2_v"] = data["provisional"]["vcm_v"]
    with pytest.raises(design.DesignError, match="not above VCM"):
        design.design_point(data)


def test_garbled_point_fails(tmp_path):
    path = tmp_path / "point.json"
    path.write_text("{ not json")
    with pytest.raises(design.DesignError, match="not valid JSON"):
        design.read_point(path)
    path.write_text(json.dumps({"kit": "ihp-sg13g2"}))
    with pytest.raises(design.DesignError, match="has no"):
        design.read_point(path)


def test_command_line_error_writes_nothing(tmp_path):
    text = TARGET.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    output = tmp_path / "point.json"
    result = subprocess.run(
        [sys.executable, "-m", "lanbiquad", "point", str(_write(tmp_path, text)), "-o", str(output)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "nokit" in result.stderr
    assert not output.exists()
