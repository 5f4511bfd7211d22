"""Supply bench: the role list, the rendered deck, its post script and one run at tt."""

import importlib.util
import os
import subprocess
import sys

import pytest

from hubris import netlist, ota
from test_noise_bench import CELLS, FIGURE, ROOT, RUNNER, prepare

POST = ROOT / "benches" / "supply_post.py"

sys.path.insert(0, str(POST.parent))
spec = importlib.util.spec_from_file_location("supply_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)
roles = post.roles


# role list against the cells

def test_every_ota_transistor_has_a_role(netlists):
    saturated, switches, triode = roles.read()
    listed = {instance.lower() for instances in [*saturated.values(), *triode.values()]
              for instance in instances}
    listed |= {instance.lower() for _, instances in switches.values() for instance in instances}
    unlisted = []
    for line in (netlists / "ota_core.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            # the output chopper's CHB switches are off in the bench's state
            if f"xota.{fields[0][1:].lower()}" not in listed and fields[2] != "CHB":
                unlisted.append(fields[0])
    assert not unlisted, f"transistors of ota_core with no role: {unlisted}"


def test_bench_has_a_vector_for_every_listed_transistor(netlists):
    deck = (netlists / "supply.sp").read_text()
    saturated, switches, _ = roles.read()
    for instances in saturated.values():
        for instance in instances:
            assert f"let {roles.column(instance, 'vdsat')} = @m.xdut." in deck
    for _, instances in switches.values():
        for instance in instances:
            assert f"let {roles.column(instance, 'gds')} = @m.xdut." in deck


def test_rendering_fails_on_a_listed_transistor_that_no_cell_has(netlists, tmp_path):
    path = tmp_path / "roles.txt"
    path.write_text(roles.ROLES.read_text() + "saturated ghost xota.Mghost\n")
    texts = {cell: (netlists / f"{cell}.spice").read_text() for cell in CELLS}
    with pytest.raises(netlist.BenchError, match="Mghost"):
        netlist.render_supply_bench(texts, path)


@pytest.mark.parametrize("line", ["saturated pair", "switch sw1 xnet.Mrzp_0", "saturated pair xota.Mpa xota.mpa",
                                  "linear pair xota.Mpa", "saturated Pair xota.Mpa", "saturated pair Mpa"])
def test_role_list_garbled(tmp_path, line):
    path = tmp_path / "roles.txt"
    path.write_text("saturated tail xota.Mtail\nswitch sw vin_cm xnet.Mrzp_0\n" + line + "\n")
    with pytest.raises(roles.RoleError):
        roles.read(path)


def test_role_list_missing(tmp_path):
    with pytest.raises(roles.RoleError):
        roles.read(tmp_path / "roles.txt")


# post script on written operating points

ROLES = ("saturated first xota.Ma\nsaturated second xota.Mb xota.Mc\ntriode drop xota.Mr\n"
         "switch sw vin_cm xnet.Ms_0 xnet.Ms_1\n")
CONFIG = """
[[spec]]
name = "extra_headroom"
figure = "supply.headroom_mv"
min = 50

[[spec]]
name = "extra_switch_ron"
figure = "supply.switch_ron_ratio"
max = 1.5
"""
OPPOINT = {"idd": 470e-6, "out_cm": 0.88, "out_diff": 0.0, "v(vcmo)": 0.9, "pair_a": -165e-6,
           "pair_b": -165e-6, "v(pair_design)": 170e-6}


def write_point(path, values):
    path.write_text(" ".join(values) + "\n" + " ".join(f"{value!r}" for value in values.values()) + "\n")


def device(stem, margin_v, vdsat=0.1):
    return {f"{stem}_vds": vdsat + margin_v, f"{stem}_vdsat": vdsat, f"{stem}_vgs": 0.7,
            f"{stem}_vth": 0.6, f"{stem}_id": 1e-5}


def operating_point(folder, margins=(0.2, 0.3, 0.4), conductances=(0.01, 0.01), probe=0.01):
    folder.mkdir(exist_ok=True)
    write_point(folder / "triode_drop", {"xota_mr_vds": 0.24, "xota_mr_id": 5e-6})
    (folder / "roles.txt").write_text(ROLES)
    (folder / "config.toml").write_text(CONFIG)
    write_point(folder / "oppoint", OPPOINT)
    write_point(folder / "saturated_first", device("xota_ma", margins[0]))
    write_point(folder / "saturated_second", device("xota_mb", margins[1]) | device("xota_mc", margins[2]))
    write_point(folder / "switch_sw", {"probe_sw_gds": probe, "probe_sw_fingers": 2.0,
                                       "xnet_ms_0_gds": conductances[0], "xnet_ms_1_gds": conductances[1]})
    return folder


def figures(folder, problems=None):
    return post.figures(folder, folder / "roles.txt", folder / "config.toml", problems)


def test_post_reads_a_balanced_point(tmp_path):
    result = figures(operating_point(tmp_path))
    assert result["idd_ua"] == pytest.approx(470)
    assert result["headroom_mv"] == pytest.approx(200)
    assert result["margin_mv_xota_mc"] == pytest.approx(400)
    assert result["headroom_short"] == 0
    assert result["switch_ron_ratio"] == pytest.approx(1)
    assert result["ron_ohm_sw"] == pytest.approx(50)
    assert result["op_off"] == 0
    assert result["triode_ohm_xota_mr"] == pytest.approx(48e3)


def test_triode_transistor_missing(tmp_path):
    folder = operating_point(tmp_path)
    write_point(folder / "triode_drop", {"xota_mr_vds": 0.24})
    with pytest.raises(post.PostError, match="xota.Mr"):
        figures(folder)


@pytest.mark.parametrize("margin_mv, short", [(49, 1), (51, 0)])
def test_headroom_just_past_the_limit(tmp_path, margin_mv, short):
    result = figures(operating_point(tmp_path, margins=(0.3, margin_mv / 1e3, 0.4)))
    assert result["headroom_mv"] == pytest.approx(margin_mv)
    assert result["headroom_short"] == short


@pytest.mark.parametrize("margins", [(0.3, 0.12, 0.08), (0.3, 0.08, 0.12)])
def test_least_headroom_in_either_order(tmp_path, margins):
    problems = []
    result = figures(operating_point(tmp_path, margins=margins), problems)
    assert result["headroom_mv"] == pytest.approx(80)
    least = "xota.Mc" if margins[2] < margins[1] else "xota.Mb"
    assert any(least in note for note in problems)


def test_negative_margin_is_the_worst(tmp_path):
    result = figures(operating_point(tmp_path, margins=(0.3, -0.09, 0.01)))
    assert result["headroom_mv"] == pytest.approx(-90)
    assert result["headroom_short"] == 2


def test_listed_transistor_missing_from_the_operating_point(tmp_path):
    folder = operating_point(tmp_path)
    write_point(folder / "saturated_second", device("xota_mb", 0.3))
    with pytest.raises(post.PostError, match="xota.Mc"):
        figures(folder)


def test_missing_file(tmp_path):
    folder = operating_point(tmp_path)
    (folder / "saturated_first").unlink()
    with pytest.raises(post.PostError):
        figures(folder)


def test_garbled_line(tmp_path):
    folder = operating_point(tmp_path)
    text = (folder / "saturated_first").read_text().replace("0.7", "0.7e", 1)
    (folder / "saturated_first").write_text(text)
    with pytest.raises(post.PostError):
        figures(folder)


def test_missing_row_of_the_configuration(tmp_path):
    folder = operating_point(tmp_path)
    (folder / "config.toml").write_text(CONFIG.replace("extra_headroom", "extra_other"))
    with pytest.raises(post.PostError, match="extra_headroom"):
        figures(folder)


# two fingers at 0.01 S against a 0.01 S probe finger: design 50 ohm
@pytest.mark.parametrize("conductances, over", [((0.0066, 0.0066), 1), ((0.0067, 0.0067), 0)])
def test_on_resistance_just_past_the_limit(tmp_path, conductances, over):
    result = figures(operating_point(tmp_path, conductances=conductances))
    assert result["switch_ron_over"] == over


def test_switch_that_does_not_conduct(tmp_path):
    with pytest.raises(post.PostError, match="sw"):
        figures(operating_point(tmp_path, conductances=(0.0, 0.0)))


def test_greatest_on_resistance_in_either_order(tmp_path):
    base = operating_point(tmp_path / "a")
    text = ROLES + "switch other vin_cm xnet.Mo_0\n"
    for folder, ratios in ((base, (1.2, 1.4)), (operating_point(tmp_path / "b"), (1.4, 1.2))):
        (folder / "roles.txt").write_text(text)
        write_point(folder / "switch_sw", {"probe_sw_gds": 0.01, "probe_sw_fingers": 2.0,
                                           "xnet_ms_0_gds": 0.01 / ratios[0],
                                           "xnet_ms_1_gds": 0.01 / ratios[0]})
        write_point(folder / "switch_other", {"probe_other_gds": 0.01, "probe_other_fingers": 1.0,
                                              "xnet_mo_0_gds": 0.01 / ratios[1]})
        assert figures(folder)["switch_ron_ratio"] == pytest.approx(1.4)


def test_latched_point_reads_off(tmp_path):
    folder = operating_point(tmp_path)
    write_point(folder / "oppoint", OPPOINT | {"out_cm": 1.75, "pair_a": -1e-9, "pair_b": -1e-9})
    problems = []
    assert figures(folder, problems)["op_off"] == 1
    assert any("latched" in note for note in problems)


# the bench at tt through the runner

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = prepare(tmp_path_factory.mktemp("supply_bench"))
    netlists = folder / "netlist"
    run = folder / "run"
    run.mkdir()
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    environment.update(SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    done = subprocess.run([sys.executable, str(RUNNER), str(netlists / "supply.sp"), "--post", str(POST),
                           "--expect", "idd_ua", "headroom_mv", "switch_ron_ratio", "op_off"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        pytest.fail(f"the supply bench failed:\n{done.stdout[-3000:]}{done.stderr}")
    found = {}
    for line in (run / "post.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return run, found


def test_supply_current_against_the_drawn_branches(tt_run):
    _, found = tt_run
    drawn = ota.supply_ua()
    assert found["idd_ua"] == pytest.approx(drawn, rel=0.05)


def test_top_source_headroom_by_hand(tt_run):
    # Mta sits in strong inversion at L = 4 um, where Vdsat is close to Vgs - Vth
    folder, found = tt_run
    point = post.oppoint.read_point(folder / "saturated_top_sources")
    vds, vgs, vth = (point[f"xota_mta_{name}"] for name in ("vds", "vgs", "vth"))
    assert vgs - vth > 0.15
    assert found["margin_mv_xota_mta"] == pytest.approx((vds - (vgs - vth)) * 1e3, abs=0.1e3 * (vgs - vth))


def test_headroom_is_the_least_margin(tt_run):
    _, found = tt_run
    margins = [value for name, value in found.items() if name.startswith("margin_mv_")]
    assert len(margins) == sum(len(instances) for instances in roles.read()[0].values())
    assert found["headroom_mv"] == pytest.approx(min(margins))
    assert found["op_off"] == 0


def test_triode_drop_against_its_design_resistance(tt_run):
    # design/ct_integrator.yaml gives the pfet's resistance at tt, which sizes Rpc
    _, found = tt_run
    design = ota._load(ota.DESIGN_PATH)["ota"]["drawn"]["top_switch"]["r_on_ohm"]
    assert found["triode_ohm_xota_mrps"] == pytest.approx(design, rel=0.05)
