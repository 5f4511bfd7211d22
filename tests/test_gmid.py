import math
import shutil
from pathlib import Path

import pytest
from spice_runner import run_ngspice

from hubris import gmid
from hubris.gmid import GmidError, Tables
from hubris.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUBSET = CASES / "gmid"
BUILT = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def tables():
    return Tables(SUBSET)


# second simulation

def test_full_size_device_matches_lookup(tmp_path, tables):
    figures, log = run_ngspice("gmid_full_device.sp", tmp_path)
    for name in ("drain_ua", "gm_ms", "cgg_pf", "noise_nv"):
        assert name in figures, log
    assert figures["drain_ua"] == pytest.approx(150, rel=1e-3)

    point = tables.point("pfet", "ss_hot", 1.0, 0.5, density=150e-6 / 2000, width_um=2000)
    assert point.id == pytest.approx(150e-6, rel=1e-9)
    assert point.gm * 1e3 == pytest.approx(figures["gm_ms"], rel=0.02)
    assert point.cgg * 1e12 == pytest.approx(figures["cgg_pf"], rel=0.02)
    assert point.noise_10k * 1e9 == pytest.approx(figures["noise_nv"], rel=0.05)


def test_subset_is_the_built_table():
    built = BUILT / "pfet_ss_hot.csv"
    if not built.exists():
        pytest.fail(f"{built} is missing: make test builds it with make gmid")

    def rows(path, length):
        return [line for line in path.read_text().splitlines()
                if line[:1].isdigit() and float(line.split(",")[0]) == length]

    assert rows(SUBSET / "pfet_ss_hot.csv", 1.0) == rows(built, 1.0)


# lookup

def test_gm_id_and_density_agree(tables):
    by_density = tables.point("pfet", "ss_hot", 1.0, 0.5, density=75e-9, width_um=100)
    by_gm_id = tables.point("pfet", "ss_hot", 1.0, 0.5, gm_id=by_density.gm_id, width_um=100)
    assert by_gm_id.density == pytest.approx(75e-9, rel=0.002)
    assert by_gm_id.gm == pytest.approx(by_density.gm, rel=0.002)


def test_width_and_area_scale(tables):
    small = tables.point("pfet", "ss_hot", 1.0, 0.5, gm_id=12, width_um=100)
    large = tables.point("pfet", "ss_hot", 1.0, 0.5, gm_id=12, area_um2=200)
    assert large.width_um == 200
    assert large.id == pytest.approx(2 * small.id)
    assert large.gm == pytest.approx(2 * small.gm)
    assert large.cgg == pytest.approx(2 * small.cgg)
    assert large.cdd == pytest.approx(2 * small.cdd)
    assert large.noise_10k == pytest.approx(small.noise_10k / math.sqrt(2))
    assert large.density == pytest.approx(small.density)


def test_vds_between_grid_values(tables):
    low = tables.point("pfet", "ss_hot", 1.0, 0.2, gm_id=12, width_um=10)
    mid = tables.point("pfet", "ss_hot", 1.0, 0.35, gm_id=12, width_um=10)
    high = tables.point("pfet", "ss_hot", 1.0, 0.5, gm_id=12, width_um=10)
    assert min(low.density, high.density) < mid.density < max(low.density, high.density)
    assert min(low.gds, high.gds) < mid.gds < max(low.gds, high.gds)


def test_lookup_at_a_grid_point_returns_the_row(tables):
    line = next(l for l in (SUBSET / "pfet_ss_hot.csv").read_text().splitlines()
                if l.startswith("1,0.9,0.5,"))
    row = dict(zip(gmid.COLUMNS, map(float, line.split(","))))
    point = tables.point("pfet", "ss_hot", 1.0, 0.5, density=row["id"] / gmid.WIDTH_UM,
                         width_um=gmid.WIDTH_UM)
    assert point.vgs == pytest.approx(0.9, abs=1e-9)
    assert point.gm == pytest.approx(row["gm"], rel=1e-9)
    assert point.noise_10k == pytest.approx(row["noise_10k"], rel=1e-9)


@pytest.mark.parametrize("where, message", [
    (dict(l_um=0.7, vds=0.5, gm_id=12), "not a table length"),
    (dict(l_um=1.0, vds=0.19, gm_id=12), "outside the table"),
    (dict(l_um=1.0, vds=0.91, gm_id=12), "outside the table"),
    (dict(l_um=1.0, vds=0.5, gm_id=60), "gm/ID"),
    (dict(l_um=1.0, vds=0.5, gm_id=1), "gm/ID"),
    (dict(l_um=1.0, vds=0.5, density=1e-3), "current density"),
    (dict(l_um=1.0, vds=0.5, density=0.0), "must be positive"),
])
def test_outside_the_grid_is_an_error(tables, where, message):
    with pytest.raises(GmidError, match=message):
        tables.point("pfet", "ss_hot", width_um=10, **where)


def test_missing_corner_is_an_error(tables):
    with pytest.raises(GmidError, match="no table"):
        tables.point("pfet", "tt", 1.0, 0.5, gm_id=12, width_um=10)


def test_lookup_wants_one_key_and_one_size(tables):
    with pytest.raises(GmidError, match="exactly one of gm_id"):
        tables.point("pfet", "ss_hot", 1.0, 0.5, gm_id=12, density=1e-7, width_um=10)
    with pytest.raises(GmidError, match="exactly one of width_um"):
        tables.point("pfet", "ss_hot", 1.0, 0.5, gm_id=12)


# table files

@pytest.mark.parametrize("case, message", [
    ("gmid_bad_header", "header"),
    ("gmid_bad_row", "garbled row"),
    ("gmid_bad_name", "DEVICE_CORNER"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(GmidError, match=message):
        Tables(CASES / case)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(GmidError, match="no gm/ID tables"):
        Tables(tmp_path)
    with pytest.raises(GmidError, match="no tables"):
        gmid.tables_hash(tmp_path)


def test_non_monotonic_curve_fails(tmp_path):
    lines = (SUBSET / "pfet_ss_hot.csv").read_text().splitlines()
    flat = [l for l in lines if not l.startswith("1,")]
    (tmp_path / "pfet_ss_hot.csv").write_text("\n".join(flat + [
        "1,1.7,0.5,1e-4,1e-3,1e-6,1e-14,1e-15,0.9,0.1,1e-9,1e-9",
        "1,1.8,0.5,1e-4,1e-3,1e-6,1e-14,1e-15,0.9,0.1,1e-9,1e-9"]) + "\n")
    with pytest.raises(GmidError, match="monotonic"):
        Tables(tmp_path)


# sweep decks and their output

CORNER = Corner("ss_hot", "ss", 125, 1.8)


def test_deck_covers_the_grid(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(ROOT))
    monkeypatch.setattr(gmid, "models_path", lambda: "models.lib")
    text = gmid.deck("pfet", CORNER, 1.0, 1.8)
    assert ".lib models.lib ss" in text
    assert ".temp 125" in text
    assert "set num_threads=1" in text
    assert text.count("\nop\n") == len(gmid.VDS_V) * gmid.VGS_POINTS == 219
    # PMOS: source at VDD, gate and drain below it
    assert "vsource s 0 dc 1.8" in text
    assert "alter vgate dc = 1.8000" in text and "alter vgate dc = 0.0000" in text
    assert "alter vdrain dc = 0.9000" in text


def test_models_path_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GmidError, match="PDK_ROOT is not set"):
        gmid.models_path()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(GmidError, match="not found"):
        gmid.models_path()


def points_text(length=1.0, drop=None, garble=None):
    lines = []
    for vds in gmid.VDS_V:
        for vgs in gmid.vgs_grid():
            lines.append(f"point {length} {vgs:.4f} {vds} 1E-06 1E-05 1E-07 1E-14 1E-15 "
                         "0.9 0.1 1E-08 1E-09")
    if drop is not None:
        del lines[drop]
    if garble is not None:
        lines[garble] = lines[garble].replace("1E-05", "nan-ish")
    return "\n".join(lines) + "\n"


def test_points_parse():
    rows = gmid.parse_points(points_text(), 1.0, "points.txt")
    assert len(rows) == 219
    assert rows[0][:3] == [1.0, 0.0, 0.2]


@pytest.mark.parametrize("text, message", [
    (points_text(drop=100), "do not cover"),
    (points_text(garble=5), "unparsed line"),
    (points_text(length=2.0), "do not cover"),
    ("", "do not cover"),
    (points_text() + "Error: no such vector\n", "unparsed line"),
])
def test_bad_points_fail(text, message):
    with pytest.raises(GmidError, match=message):
        gmid.parse_points(text, 1.0, "points.txt")


def test_subset_of_a_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="no table"):
        gmid.write_subset(tmp_path, "pfet", "tt", 1.0, tmp_path / "out.csv")


def test_subset_round_trip(tmp_path):
    shutil.copy(SUBSET / "pfet_ss_hot.csv", tmp_path)
    gmid.write_subset(tmp_path, "pfet", "ss_hot", 1.0, tmp_path / "copy" / "pfet_ss_hot.csv")
    copy = Tables(tmp_path / "copy")
    point = copy.point("pfet", "ss_hot", 1.0, 0.5, gm_id=12, width_um=10)
    assert point.gm_id == pytest.approx(12, rel=0.002)
