import math
from pathlib import Path

import pytest
import yaml
from spice_runner import run_ngspice

from hubris import gmid, seed, solver
from hubris.gmid import Tables
from hubris.loop import Loop, crossing
from hubris.seed import (BOLTZMANN, KELVIN, SeedError, degenerated_noise, headroom_misses,
                         misses, network_noise, noise_gain, worst)
from hubris.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SEED = ROOT / "design" / "ota_seed.yaml"
DESIGN = ROOT / "design" / "ct_integrator.yaml"
BUILT = ROOT / "build" / "gmid"
R_REF = 3920.0


# noise

def test_noise_gain_at_code_16():
    # R_A = R_REF/2 and R_B = R_REF: the network's 3/R_REF and the DAC's 0.88/R_REF
    gain = noise_gain(2 / R_REF, 1 / R_REF, 1 / (1.13 * R_REF))
    assert gain == pytest.approx(3 + 1 / 1.13, rel=1e-9)
    assert gain == pytest.approx(3.88, abs=0.01)


def test_noise_gain_refuses_an_inverted_code():
    with pytest.raises(SeedError, match="not above"):
        noise_gain(1 / R_REF, 1 / R_REF, 0.0)


@pytest.mark.parametrize("temp_c", [27, 125])
def test_network_noise_is_24kT_R_REF(temp_c):
    hand = math.sqrt(24 * BOLTZMANN * (temp_c + KELVIN) * R_REF)
    assert network_noise(2 / R_REF, 1 / R_REF, temp_c) == pytest.approx(hand, rel=1e-9)


def test_network_noise_at_tt_in_nv():
    # 24 kT R_REF at 300 K and 3.92 kohm is 19.7 nV/rtHz
    assert network_noise(2 / R_REF, 1 / R_REF, 27) * 1e9 == pytest.approx(19.7, abs=0.05)


def test_degenerated_noise_limits():
    gm, noise_v = 2e-3, 10e-9
    assert degenerated_noise(gm, noise_v, 1e-9, 27) == pytest.approx(gm * noise_v, rel=1e-3)
    resistor = math.sqrt(4 * BOLTZMANN * (27 + KELVIN) / 1e6)
    assert degenerated_noise(gm, 0.0, 1e6, 27) == pytest.approx(resistor, rel=1e-3)
    # gm R = 1 halves the device's share
    assert degenerated_noise(gm, noise_v, 500, 27) >= gm * noise_v / 2


# OTA

def test_output_resistance_against_hand_value():
    # every ro 100 kohm, every gm 1 mS, no degeneration or switch:
    # down = ro + (1 + gm ro)(ro || ro) = 5.15 Mohm, up = ro + (1 + gm ro) ro = 10.2 Mohm
    hand = 1 / (1 / 5.15e6 + 1 / 10.2e6)
    ohm = seed.output_resistance(1e-5, 1e-3, 1e-5, 0.0, 0.0, 1e-3, 1e-5, 1e-3, 1e-5, 1e-5)
    assert ohm == pytest.approx(hand, rel=1e-9)
    # 1 kohm of degeneration lifts the sink to (1 + gm R) ro + R = 201 kohm
    sink = 201e3
    down = 1e5 + 101 * (1 / (1 / sink + 1e-5) + 50)
    hand = 1 / (1 / down + 1 / 10.2e6)
    ohm = seed.output_resistance(1e-5, 1e-3, 1e-5, 1e3, 50.0, 1e-3, 1e-5, 1e-3, 1e-5, 1e-5)
    assert ohm == pytest.approx(hand, rel=1e-9)


def test_fold_pole_against_hand_value():
    # 1/gm = 1 kohm with 100 ohm of switch: 1.1 kohm x 1 pF + 1 kohm x 0.1 pF = 1.2 ns
    assert seed.fold_pole_hz(1e-3, 100.0, 1e-12, 0.1e-12) == pytest.approx(
        1 / (2 * math.pi * 1.2e-9), rel=1e-9)


def test_degeneration_length():
    # sheet 2000 ohm, w 5.73 um: about 353 ohm per um of body plus two 26 ohm heads
    l_um = seed.degeneration_length(5.73, 909.0)
    assert l_um == pytest.approx(0.059 + (909 - 52) / 353, abs=0.05)
    assert solver.device_ohm(5.73, l_um) == pytest.approx(909, abs=2)
    with pytest.raises(SeedError, match="below the shortest"):
        seed.degeneration_length(5.73, 100.0)


# rows and corners

LIMITS = {"noise_10k": ("max", 35.0), "ugbw": ("min", 25.0)}


def test_noise_just_past_the_limit_is_a_miss():
    found = misses({"noise_10k": {"tt": 35.01}, "ugbw": {"tt": 30.0}}, LIMITS)
    assert found == [("noise_10k", "tt", 35.01, 35.0)]
    assert misses({"noise_10k": {"tt": 34.99}, "ugbw": {"tt": 30.0}}, LIMITS) == []


def test_bandwidth_just_below_the_limit_is_a_miss():
    found = misses({"noise_10k": {"tt": 30.0}, "ugbw": {"tt": 24.99}}, LIMITS)
    assert found == [("ugbw", "tt", 24.99, 25.0)]


def test_missing_figure_or_nan_fails():
    with pytest.raises(SeedError, match="no predicted figure"):
        misses({"noise_10k": {"tt": 30.0}}, LIMITS)
    found = misses({"noise_10k": {"tt": math.nan}, "ugbw": {"tt": 30.0}}, LIMITS)
    assert [miss[0] for miss in found] == ["noise_10k"]


@pytest.mark.parametrize("values", [{"tt": 30.1, "ss_hot": 34.2}, {"ss_hot": 34.2, "tt": 30.1}])
def test_worst_corner_in_both_orders(values):
    assert worst(values, "max") == ("ss_hot", 34.2)
    assert worst(values, "min") == ("tt", 30.1)


def test_worst_needs_a_sense_and_values():
    with pytest.raises(SeedError):
        worst({}, "max")
    with pytest.raises(SeedError, match="neither"):
        worst({"tt": 1.0}, "most")


def test_headroom_of_49_mv_is_flagged():
    devices = {"sink": (0.349, 0.30), "tail": (0.351, 0.30)}
    assert headroom_misses(devices, 0.05) == [("sink", 0.349, 0.30)]


def test_rank_puts_bandwidth_before_noise():
    def candidate(missed, noise):
        c = seed.Candidate(5, 1.0, 2000, 160e-6, 60e-6)
        c.missed = missed
        c.figures = {"noise_10k": {"tt": noise}, "supply_current": {"tt": 480}}
        c.corners = {"tt": {"headroom_misses": []}}
        return c

    noisy = candidate([("noise_10k", "tt", 36.0, 35.0)], 36.0)
    slow = candidate([("ugbw", "tt", 24.0, 25.0)], 30.0)
    assert seed.choose([noisy, slow]) is noisy
    assert seed.choose([slow, noisy]) is noisy


# second simulation of the loop at the seed's code 31 point

def test_code_31_crossing_against_macromodel(tmp_path):
    data = yaml.safe_load(SEED.read_text())
    point = data["corners"]["ss_hot"]["loop"]["code_31"]
    values = {"gm": point["gm_s"], "g_par": point["g_par_s"], "c_s": point["c_s_f"],
              "c_int": point["c_int_f"], "c_load": point["c_load_f"],
              "fold_hz": point["fold_hz"]}
    figures, log = run_ngspice("loop_macromodel.sp", tmp_path,
                               **{name: repr(value) for name, value in values.items()})
    assert "ugbw_hz" in figures, log
    assert figures["ugbw_hz"] / 1e6 == pytest.approx(point["ugbw_mhz"], rel=0.03)
    assert crossing(Loop(**values)).f_hz / 1e6 == pytest.approx(point["ugbw_mhz"], rel=1e-3)


# files

def test_missing_design_fails(tmp_path):
    with pytest.raises(SeedError, match="cannot read"):
        seed.load_design(tmp_path / "nothing.yaml")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "design.yaml"
    path.write_text("ota: [unclosed\n")
    with pytest.raises(SeedError, match="garbled YAML"):
        seed.load_design(path)


def test_design_missing_a_key_fails(tmp_path):
    tree = yaml.safe_load(DESIGN.read_text())
    del tree["dac"]["r_d_per_r_ref"]
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(tree))
    with pytest.raises(SeedError, match="missing key dac.r_d_per_r_ref"):
        seed.load_design(path)


def test_design_with_text_for_a_number_fails(tmp_path):
    tree = yaml.safe_load(DESIGN.read_text())
    tree["ota"]["folding_node_v"] = "0.55 V"
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(tree))
    with pytest.raises(SeedError, match="folding_node_v must be a number"):
        seed.load_design(path)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(SeedError, match="no gm/ID tables"):
        seed.run(DESIGN, tmp_path / "none", tmp_path / "seed.yaml", tmp_path / "seed.md",
                 tmp_path / "probes")


def test_tables_without_every_corner_fail(tmp_path):
    with pytest.raises(SeedError, match="no nfet table at tt"):
        seed.run(DESIGN, CASES / "gmid", tmp_path / "seed.yaml", tmp_path / "seed.md",
                 tmp_path / "probes")


def test_garbled_table_fails(tmp_path):
    with pytest.raises(SeedError, match="garbled row"):
        seed.run(DESIGN, CASES / "gmid_bad_row", tmp_path / "seed.yaml",
                 tmp_path / "seed.md", tmp_path / "probes")


def test_garbled_probe_output_fails():
    design = seed.load_design(DESIGN)
    with pytest.raises(SeedError, match="unparsed line"):
        seed.parse_probe("r_tap -2e-05\nr_rz\n", design, "figures.txt")
    with pytest.raises(SeedError, match="no c_on_tap"):
        seed.parse_probe("r_tap -2e-05\n", design, "figures.txt")


# the committed seed

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    if not BUILT.exists():
        pytest.fail(f"{BUILT} is missing: make test builds it with make gmid")
    data = yaml.safe_load(SEED.read_text())
    design = seed.load_design(DESIGN)
    spec = load_spec(ROOT / "spec/ct_integrator.yaml", ROOT / "signoff/ct_integrator.limits.toml")
    probes = seed.probe_switches(design, spec.corners, tmp_path_factory.mktemp("probes"))
    networks = seed.solve_networks(DESIGN, [data["choice"]["p"]])
    candidate = seed.assess(design, Tables(BUILT), networks, probes, spec.corners,
                            seed.row_limits(spec), data["choice"])
    return data, candidate, probes


def test_switch_probe_at_tt_matches_the_design_values(committed):
    # The solver takes r_on from design/ct_integrator.yaml, measured once at tt by
    # tests/cases/solver_switch_ron.sp; the seed's own probe must read the same.
    _, _, probes = committed
    design = yaml.safe_load(DESIGN.read_text())["gain_network"]
    assert probes["tt"]["tap"]["ohm"] == pytest.approx(design["tap_switch"]["r_on_ohm"], rel=0.02)
    assert probes["tt"]["rz"]["ohm"] == pytest.approx(design["rz_switch"]["r_on_ohm"], rel=0.02)


def test_seed_names_the_built_tables():
    data = yaml.safe_load(SEED.read_text())
    assert data["tables_hash"] == gmid.tables_hash(BUILT)


def test_seed_figures_follow_from_its_choice(committed):
    data, candidate, _ = committed
    assert not candidate.refused
    for corner, figures in data["corners"].items():
        rows = candidate.corners[corner]["rows"]
        assert rows["noise_10k"] == pytest.approx(figures["noise_10k_nv"]["total"], rel=1e-3)
        assert rows["ugbw"] == pytest.approx(figures["ugbw_mhz"], rel=1e-3)
        assert rows["phase_margin"] == pytest.approx(figures["pm_deg"], rel=1e-3)
        assert rows["dc_gain"] == pytest.approx(figures["dc_gain_db"], rel=1e-3)
        assert rows["supply_current"] == pytest.approx(figures["supply_ua"], rel=1e-3)
    listed = {(m["row"], m["corner"]) for m in data["misses"]}
    assert listed == {(row, corner) for row, corner, _, _ in candidate.missed}
