"""hubris.spec: the real files agree; each kind of disagreement is refused.

Modified inputs are made here, in tmp_path, by text substitution on the
real files, so every case differs from the locked files in one place.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from hubris.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parents[1]
YAML = ROOT / "spec" / "ct_integrator.yaml"
TOML = ROOT / "signoff" / "ct_integrator.limits.toml"


def sub(text, old, new):
    """Replace the first `old`; the case is void unless `old` is there."""
    assert old in text, f"substitution target {old!r} not found"
    return text.replace(old, new, 1)


def load_edited(tmp_path, yaml_edit=(), toml_edit=()):
    """Copy the real files into tmp_path with edits, then load them."""
    y, t = YAML.read_text(), TOML.read_text()
    for old, new in yaml_edit:
        y = sub(y, old, new)
    for old, new in toml_edit:
        t = sub(t, old, new)
    (tmp_path / "spec.yaml").write_text(y)
    (tmp_path / "limits.toml").write_text(t)
    return load_spec(tmp_path / "spec.yaml", tmp_path / "limits.toml")


def refused(tmp_path, *words, **edits):
    with pytest.raises(SpecError) as info:
        load_edited(tmp_path, **edits)
    for word in words:
        assert word in str(info.value), str(info.value)
    return str(info.value)


def test_real_files_load(monkeypatch):
    monkeypatch.chdir(ROOT)  # default paths are relative to the current folder
    spec = load_spec()
    assert (spec.block, spec.process, spec.supply_v) == ("ct_integrator", "sky130A", 1.8)
    assert [c.name for c in spec.corners] == ["tt", "ss_hot", "ff_cold", "fs", "sf"]
    assert spec.corners[1].process == "ss" and spec.corners[1].temp_c == 125
    assert all(c.vdd == 1.8 for c in spec.corners)
    assert len(spec.rows) == 12
    dc = spec.row("dc_gain")
    assert (dc.min, dc.max, dc.unit, dc.cell, dc.corners, dc.stretch) == (
        70, None, "dB", "ota_core", None, False)
    off = spec.row("chopped_offset")
    assert (off.samples, off.statistic, off.stretch) == (20, "3sigma", True)
    assert spec.row("thd_1k").corners == ("tt",)
    assert spec.row("area").cell is None


def test_equal_numbers_agree(tmp_path):
    spec = load_edited(tmp_path, toml_edit=[("min = 70\n", "min = 70.0\n"),
                                            ("max = -90\n", "max = -90.0\n")])
    assert spec.row("dc_gain").min == 70


def test_stretch_false_same_as_absent(tmp_path):
    spec = load_edited(tmp_path, toml_edit=[("min = 70\n", "min = 70\nstretch = false\n")])
    assert spec.row("dc_gain").stretch is False


def test_dc_gain_70_01_in_yaml_refused(tmp_path):
    refused(tmp_path, "dc_gain", "min", "70.01",
            yaml_edit=[("min: 70,", "min: 70.01,")])


def test_dc_gain_70_01_in_toml_refused(tmp_path):
    refused(tmp_path, "dc_gain", "min", "70.01",
            toml_edit=[("min = 70\n", "min = 70.01\n")])


@pytest.mark.parametrize("key, old, new", [
    ("max", "max: 35,", "max: 36,"),
    ("min", "min: -8.5, max: -7.5", "max: -7.5"),  # limit left out of one file
    ("samples", "samples: 40", "samples: 41"),
    ("corners", "unit: dB, corners: [tt]", "unit: dB, corners: [tt, fs]"),
    ("corners", "unit: LSB, samples: 40, corners: [tt, ss_hot, ff_cold, fs, sf]",
     "unit: LSB, samples: 40"),
    ("stretch", "unit: um2, stretch: true", "unit: um2"),
    ("statistic", "statistic: 3sigma", "statistic: 2sigma"),
    ("figure", "figure: loopgain.ugbw_mhz", "figure: loopgain.ugbw_hz"),
    ("cell", "figure: loopgain.pm_deg, cell: ota_core",
     "figure: loopgain.pm_deg, cell: ct_integrator"),
    ("unit", "unit: nV/rtHz", "unit: uV/rtHz"),
])
def test_row_field_differs(tmp_path, key, old, new):
    refused(tmp_path, f": {key} ", yaml_edit=[(old, new)])


def test_missing_yaml(tmp_path):
    msg = refused_missing(tmp_path / "nope.yaml", TOML)
    assert "nope.yaml" in msg


def test_missing_toml(tmp_path):
    msg = refused_missing(YAML, tmp_path / "nope.toml")
    assert "nope.toml" in msg


def refused_missing(y, t):
    with pytest.raises(SpecError) as info:
        load_spec(y, t)
    assert "cannot read" in str(info.value)
    return str(info.value)


def test_garbled_yaml(tmp_path):
    refused(tmp_path, "spec.yaml", "garbled",
            yaml_edit=[("min: 70, unit: dB}", "min: 70, unit: dB")])


def test_garbled_toml(tmp_path):
    refused(tmp_path, "limits.toml", "garbled",
            toml_edit=[('name = "tt"', 'name = "tt')])


@pytest.mark.parametrize("old, new, where", [
    ("supply_v: 1.8", "supply_v: 1.8\nsupply_mv: 1800", "top level"),
    ("min: 70, unit: dB}", "min: 70, unit: dB, typ: 75}", "rows[dc_gain]"),
    ("{name: tt, process: tt, temp_c: 27}",
     "{name: tt, process: tt, temp_c: 27, vdd: 1.8}", "corners[tt]"),
])
def test_unknown_yaml_key(tmp_path, old, new, where):
    refused(tmp_path, "spec.yaml", where, "unknown key", yaml_edit=[(old, new)])


def test_unknown_toml_key(tmp_path):
    refused(tmp_path, "limits.toml", "spec[dc_gain]", "unknown key 'typ'",
            toml_edit=[("min = 70\n", "min = 70\ntyp = 75\n")])


def test_wrong_type(tmp_path):
    refused(tmp_path, "rows[dc_gain].min", "number",
            yaml_edit=[("min: 70,", "min: '70',")])


def test_row_only_in_toml(tmp_path):
    line = "  - {name: area, figure: ct_integrator.area_um2, max: 50000, unit: um2, stretch: true}\n"
    refused(tmp_path, "'area'", "not in", yaml_edit=[(line, "")])


def test_row_only_in_yaml(tmp_path):
    text = TOML.read_text()
    cut = text.index('[[spec]]\nname = "area"')
    refused(tmp_path, "'area'", "not in",
            toml_edit=[(text[cut:], "")])


def test_corner_only_in_yaml(tmp_path):
    refused(tmp_path, "'sf_hot'", "not in",
            yaml_edit=[("  - {name: sf, process: sf, temp_c: 27}\n",
                        "  - {name: sf, process: sf, temp_c: 27}\n"
                        "  - {name: sf_hot, process: sf, temp_c: 125}\n")])


def test_corner_only_in_toml(tmp_path):
    refused(tmp_path, "'sf'", "not in",
            yaml_edit=[("  - {name: sf, process: sf, temp_c: 27}\n", ""),
                       ("fs, sf]", "fs]")])


@pytest.mark.parametrize("yaml_edit, toml_edit, words", [
    ([("{name: fs, process: fs", "{name: fs, process: sf")], [], ("'fs'", "process")),
    ([("temp_c: 125", "temp_c: 120")], [], ("'ss_hot'", "temp")),
    ([], [("temp = -40", "temp = -40.5")], ("'ff_cold'", "temp")),
    ([], [("vdd = 1.8", "vdd = 1.62")], ("'tt'", "vdd", "supply_v")),
])
def test_corner_differs(tmp_path, yaml_edit, toml_edit, words):
    refused(tmp_path, *words, yaml_edit=yaml_edit, toml_edit=toml_edit)


def test_cli(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    ok = subprocess.run([sys.executable, "-m", "hubris.spec"], cwd=ROOT, env=env,
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    lines = ok.stdout.splitlines()
    assert len(lines) == 12
    assert lines[0].split() == ["dc_gain", ">=", "70", "dB"]
    bad = subprocess.run([sys.executable, "-m", "hubris.spec"], cwd=tmp_path,
                         env=env, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "spec/ct_integrator.yaml" in bad.stderr
