# ==============================================================================
# test_design.py   target file and design point file
# ==============================================================================

import json
import subprocess
import sys

import pytest

from conftest import ROOT
from lanbiquad import design

TARGET = ROOT / "design" / "biquad.toml"


def _write(tmp_path, text):
    path = tmp_path / "target.toml"
    path.write_text(text)
    return path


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


@pytest.mark.parametrize("key", ["f0_hz", "q", "swing_vpp", "dr_db", "idd_ma"])
@pytest.mark.parametrize("value", ["0.0", "-1.0"])
def test_bad_target_values_fail(tmp_path, key, value):
    text = TARGET.read_text()
    lines = [f"{key} = {value}" if line.split("=")[0].strip() == key else line
             for line in text.splitlines()]
    with pytest.raises(design.DesignError, match=key):
        design.load_target(_write(tmp_path, "\n".join(lines)))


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
        [sys.executable, "-m", "lanbiquad", "size", str(_write(tmp_path, text)), "-o", str(output)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "nokit" in result.stderr
    assert not output.exists()


# The target repeats figures of the locked specification, so a drift between
# the two would size the filter for a row it is not judged by.
def test_target_matches_locked_rows():
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "biquad.limits.toml").read_text())["spec"]}
    target = design.load_target(TARGET)["target"]
    assert target["dr_db"] == rows["dr"]["min"]
    assert target["thd_dbc"] == rows["thd"]["max"]
    assert target["swing_vpp"] == rows["thd"]["at"]["swing"]
    assert target["idd_ma"] == rows["idd"]["max"]
    assert rows["f0"]["min"] < target["f0_hz"] < rows["f0"]["max"]
    assert rows["q"]["min"] < target["q"] < rows["q"]["max"]


@pytest.mark.parametrize("key", ["f0_hz", "q", "thd_dbc"])
def test_missing_target_key_fails(tmp_path, key):
    lines = [line for line in TARGET.read_text().splitlines() if line.split("=")[0].strip() != key]
    with pytest.raises(design.DesignError, match=f"missing key '{key}'"):
        design.load_target(_write(tmp_path, "\n".join(lines)))
