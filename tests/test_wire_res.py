from pathlib import Path

import pytest

from hubris.checks import wire_res
from hubris.checks.wire_res import CheckError, RouteError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HAND = CASES / "wire_res_hand.spice"
LIMITS = CASES / "wire_res_limits.spice"


def by_name(results):
    return {result.name: result for result in results}


# nodal analysis

def test_hand_network():
    results = by_name(wire_res.check(CASES / "wire_res_hand.yaml", HAND))
    assert results["link_sp"].extracted == pytest.approx(3.0, rel=1e-12)
    assert results["link_br"].extracted == pytest.approx(7 / 5, rel=1e-12)
    assert results["tap_1u"].extracted == pytest.approx(12 / 7 + 1 / 4, rel=1e-12)
    assert results["tap_1l"].extracted == pytest.approx(10 / 7 + 1 / 4, rel=1e-12)
    assert results["tap_0"].extracted == pytest.approx(0.75, rel=1e-12)
    assert all(result.passed for result in results.values())


def test_hand_ends():
    extraction = wire_res.parse(HAND)
    assert extraction.ports == ["VINN", "SUMP", "SEL[0]", "SEL[1]", "VSS"]
    assert wire_res.chain_groups(extraction, "sp", "VINN") == ({"sp__u1", "sp__u2"}, {"sp__l1"})
    route = {"net": "tp1", "kind": "tap", "anchor": "VINN", "landing": "lower", "gate": "SEL[0]"}
    assert wire_res.route_ends(extraction, route) == ({"tp1__y"}, {"tp1__d", "tp1__d2"})


def test_t0_has_no_lower_end():
    extraction = wire_res.parse(HAND)
    route = {"net": "tp0", "kind": "tap", "anchor": "VINN", "landing": "lower", "gate": "SEL[1]"}
    with pytest.raises(RouteError, match="no lower end"):
        wire_res.route_ends(extraction, route)


def test_shared_node_is_not_zero():
    with pytest.raises(RouteError, match="both ends"):
        wire_res.resistance([("a", "b", 1.0)], {"a"}, {"a", "b"})


# limits

def test_limits():
    results = by_name(wire_res.check(CASES / "wire_res_limits.yaml", LIMITS))
    assert results["link_n1"].limit == pytest.approx(2.0)
    assert results["link_n3"].limit == pytest.approx(0.5)
    assert not results["link_n1"].passed
    assert results["link_n2"].passed
    assert not results["link_n3"].passed
    assert results["link_n4"].passed


@pytest.mark.parametrize("routes", ["wire_res_worst_first.yaml", "wire_res_worst_last.yaml"])
def test_worst(routes, tmp_path, capsys):
    results = wire_res.check(CASES / routes, LIMITS)
    assert wire_res.worst(results).name == "link_n2"
    out = tmp_path / "wire_res.md"
    assert wire_res.main(["--routes", str(CASES / routes), "--extracted", str(LIMITS),
                          "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "3 routes, 3 pass, 0 fail; worst link_n2" in printed
    assert "worst link_n2" in out.read_text()


# faults

def test_faults_fail(tmp_path, capsys):
    results = by_name(wire_res.check(CASES / "wire_res_faults.yaml", LIMITS))
    assert results["link_n4"].passed
    assert "absent" in results["link_nx"].problem
    assert "no wire path" in results["link_n5"].problem
    assert "no SEL[3] switch end" in results["tap_n3"].problem
    assert [name for name, result in results.items() if not result.passed] == [
        "link_nx", "link_n5", "tap_n3"]
    assert wire_res.main(["--routes", str(CASES / "wire_res_faults.yaml"),
                          "--extracted", str(LIMITS), "--out", str(tmp_path / "w.md")]) == 1
    assert "1 pass, 3 fail" in capsys.readouterr().out


def test_missing_extraction(tmp_path):
    missing = tmp_path / "gain_network.spice"
    with pytest.raises(CheckError, match="no such file"):
        wire_res.check(CASES / "wire_res_limits.yaml", missing)
    assert wire_res.main(["--routes", str(CASES / "wire_res_limits.yaml"),
                          "--extracted", str(missing), "--out", str(tmp_path / "w.md")]) != 0
    assert not (tmp_path / "w.md").exists()


def test_missing_routes(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        wire_res.check(tmp_path / "routes.yaml", LIMITS)


def test_garbled_value(tmp_path):
    with pytest.raises(CheckError, match="bad value '1.5.5'"):
        wire_res.parse(CASES / "wire_res_garbled.spice")
    assert wire_res.main(["--routes", str(CASES / "wire_res_limits.yaml"),
                          "--extracted", str(CASES / "wire_res_garbled.spice"),
                          "--out", str(tmp_path / "w.md")]) != 0


@pytest.mark.parametrize("old, new, message", [
    ("Rw20 tp0__w tp0__e 0.75", "L1 tp0__w tp0__e 1n", "unexpected line"),
    ("Rw20 tp0__w tp0__e 0.75", "Rw20 tp0__w tp0__e", "two nodes and a value"),
    ("Rw20 tp0__w tp0__e 0.75", "Rw20 tp0__w tp0__e 0", "of 0.0 ohm"),
    ("Rw20 tp0__w tp0__e 0.75", "Rw20 tp0__w tp1__e 0.75", "joins nets"),
    ("Cw1 sp__m br__c 1.2e-15", "Cw1 sp__m br__c 1.2f", "bad value"),
    ("X10 tp0__e SEL[1] SUMP VSS sky130_fd_pr__nfet_01v8 w=2.5",
     "X10 tp0__e SEL[1] SUMP VSS sky130_fd_pr__pfet_01v8 w=2.5", "neither"),
    ("l=0.15\nX10", "l=\nX10", "bad value"),
    ("X4 sp__j1 sp__j2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=0.66",
     "X4 sp__j1 sp__j2 VSS sky130_fd_pr__res_xhigh_po_5p73 0.66", "bad parameter"),
    (".ends hand", "", "no complete"),
    ("+ VSS", "+ VSS\n.subckt again", "unexpected .subckt"),
    ("* hand slice", "+ VSS\n* hand slice", "continuation of nothing"),
])
def test_garbled_lines(tmp_path, old, new, message):
    text = HAND.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        wire_res.parse(path)


@pytest.mark.parametrize("text, message", [
    ("routes: []\n", "no routes"),
    ("routes:\n- {name: a, net: n1, kind: link, ohm: 1.0}\n", "lacks anchor"),
    ("routes:\n- {name: a, net: n1, kind: wire, ohm: 1.0, anchor: VINN}\n", "kind"),
    ("routes:\n- {name: a, net: n1, kind: link, ohm: x, anchor: VINN}\n", "ohm"),
    ("routes:\n- {name: a, net: n1, kind: tap, ohm: 1, anchor: VINN, landing: mid, gate: g}\n",
     "landing"),
    ("routes: [\n", "not YAML"),
])
def test_garbled_routes(tmp_path, text, message):
    path = tmp_path / "routes.yaml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        wire_res.load_routes(path)


# real layout

def test_real_layout(tmp_path, capsys):
    routes = ROOT / "build" / "layout" / "gain_network.routes.yaml"
    extracted = ROOT / "build" / "extracted" / "gain_network.spice"
    assert routes.is_file(), f"{routes} is missing: run make layout"
    assert extracted.is_file(), f"{extracted} is missing: run make extract"
    code = wire_res.main(["--routes", str(routes), "--extracted", str(extracted),
                          "--out", str(tmp_path / "wire_res.md")])
    printed = capsys.readouterr().out
    failed = [line for line in printed.splitlines() if "FAIL" in line]
    assert code == 0 and not failed, "\n".join(failed[:10] + printed.splitlines()[-1:])
