import math
import sys
import types
from pathlib import Path

import pytest
import yaml
from spice_runner import run_ngspice

from hubris import solver
from hubris.solver import (Geometry, Solution, SolverError, Wire, check_solution,
                           device_ohm, evaluate, load_design, solve)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GEOMETRY = Geometry("sky130_fd_pr__res_xhigh_po_5p73", 5.73, 0.66)
ZERO_WIRE = Wire(ra_ohm=(0.0,) * 32, rb_ohm=0.0, common_ohm=0.0)


def zero_wire_model(counts):
    return {"ra_ohm": [0.0] * 32, "rb_ohm": 0.0, "common_ohm": 0.0}


def law_db(rb_units, ra_units):
    return 20 * math.log10((rb_units / ra_units - 1) / (rb_units / 37 - 1))


def from_gains(gains, inverted=()):
    reference = gains[16]
    ratios = tuple((-1 if k in inverted else 1) * 10 ** ((g - reference) / 20)
                   for k, g in enumerate(gains))
    return Solution(geometry=GEOMETRY, p=5, rb_units=74, fixed_units=22,
                    r_device_ohm=265.0, r_switch_ohm=0.0, r_rz_ohm=0.0,
                    wire=ZERO_WIRE, ratios=ratios)


def from_dnl(dnl):
    """Solution whose steps carry the given DNL, with code 16 at 0 dB."""
    gains = [0.0]
    for step in dnl:
        gains.append(gains[-1] + 0.5 * (1 + step))
    return from_gains([g - gains[16] for g in gains])


def nominal_gains():
    return [-8 + 0.5 * k for k in range(32)]


# ngspice runs

def test_device_ohm_matches_ngspice(tmp_path):
    figures, log = run_ngspice("solver_res_xhigh.sp", tmp_path)
    assert "r_device" in figures, log
    assert figures["r_device"] == pytest.approx(device_ohm(5.73, 0.66), rel=0.01)


def test_switch_resistance_matches_design(tmp_path):
    design = yaml.safe_load((ROOT / "design" / "ct_integrator.yaml").read_text())
    network = design["gain_network"]
    tap, rz = network["tap_switch"], network["rz_switch"]
    figures, log = run_ngspice(
        "solver_switch_ron.sp", tmp_path,
        tap_w=tap["w_um"], tap_l=tap["l_um"], tap_nf=tap["fingers"],
        rz_w=rz["w_um"], rz_l=rz["l_um"], rz_nf=rz["fingers"])
    assert {"r_tap", "r_rz"} <= figures.keys(), log

    measured = {"tap_switch": figures["r_tap"], "rz_switch": figures["r_rz"]}
    off = {name: (network[name]["r_on_ohm"], round(ohm, 2))
           for name, ohm in measured.items()
           if abs(network[name]["r_on_ohm"] / ohm - 1) > 0.02}
    assert not off, f"r_on_ohm (design, measured) more than 2% apart: {off}"


# device equation

def test_device_ohm_typical():
    assert device_ohm(5.73, 0.66) == pytest.approx(265, abs=1)


def test_length_limit():
    assert device_ohm(5.73, 0.51) > 0
    with pytest.raises(SolverError, match="P\\+poly.1a"):
        device_ohm(5.73, 0.50)
    with pytest.raises(SolverError, match="P\\+poly.1a"):
        Geometry("sky130_fd_pr__res_xhigh_po_5p73", 5.73, 0.50)


def test_model_must_match_width():
    with pytest.raises(SolverError, match="does not have"):
        Geometry("sky130_fd_pr__res_xhigh_po_5p73", 2.85, 0.66)
    with pytest.raises(SolverError, match="not a"):
        Geometry("sky130_fd_pr__res_high_po_5p73", 5.73, 0.66)


# gain law

def test_seed_gains_follow_law():
    seed = evaluate(GEOMETRY, 5, 74, 22, 0.0, 0.0, zero_wire_model)
    gains = seed.gains_db
    assert gains[0] == pytest.approx(law_db(74, 53), abs=0.01)
    assert gains[31] == pytest.approx(law_db(74, 22), abs=0.01)
    assert gains[0] == pytest.approx(-8.04, abs=0.01)
    assert gains[31] == pytest.approx(7.47, abs=0.01)
    assert gains[16] == 0.0
    assert seed.code_units[0] == 53 and seed.code_units[31] == 22
    check_solution(seed)


def test_wire_counts_split_units():
    seen = []

    def recording_model(counts):
        seen.append(counts)
        return zero_wire_model(counts)

    evaluate(GEOMETRY, 5, 74, 22, 0.0, 0.0, recording_model)
    assert seen == [{"p": 5, "rb_devices": 14, "rb_units": 4, "fixed_devices": 4,
                     "fixed_units": 2, "string_units": 31}]


def test_switch_and_wire_enter_law():
    def wire_model(counts):
        return {"ra_ohm": [float(k) for k in range(32)], "rb_ohm": 40.0,
                "common_ohm": 5.0}

    wired = evaluate(GEOMETRY, 5, 74, 22, 30.0, 15.0, wire_model)
    r_unit = device_ohm(5.73, 0.66) / 5
    r_b = 74 * r_unit + 40.0

    def current(k):
        r_a = (53 - k) * r_unit + 30.0 + k
        return (1 / r_a - 1 / r_b) / (1 + 20.0 * (1 / r_a + 1 / r_b))

    assert wired.ratios[0] == pytest.approx(current(0) / current(16), rel=1e-12)
    assert wired.ratios[31] == pytest.approx(current(31) / current(16), rel=1e-12)


def test_counts_past_limits_refused():
    with pytest.raises(SolverError, match="N_31 is 0, below 1"):
        evaluate(GEOMETRY, 5, 74, 0, 0.0, 0.0, zero_wire_model)
    with pytest.raises(SolverError, match="code 16 carries no signal"):
        evaluate(GEOMETRY, 5, 37, 22, 0.0, 0.0, zero_wire_model)
    assert evaluate(GEOMETRY, 5, 74, 1, 0.0, 0.0, zero_wire_model).ratios[16] == 1


@pytest.mark.parametrize("result", [
    {"ra_ohm": [0.0] * 31, "rb_ohm": 0.0, "common_ohm": 0.0},
    {"ra_ohm": [0.0] * 32, "rb_ohm": "x", "common_ohm": 0.0},
    {"ra_ohm": [0.0] * 32, "rb_ohm": 0.0},
    {"ra_ohm": [-1.0] * 32, "rb_ohm": 0.0, "common_ohm": 0.0},
    [0.0] * 32,
])
def test_garbled_wire_model_fails(result):
    with pytest.raises(SolverError, match="wire model"):
        evaluate(GEOMETRY, 5, 74, 22, 0.0, 0.0, lambda counts: result)


# refusals

@pytest.mark.parametrize("code", [0, 31])
@pytest.mark.parametrize("offset", [-0.51, 0.51])
def test_end_point_past_limit_refused(code, offset):
    gains = nominal_gains()
    end = gains[code] + offset
    scale = end / gains[code]
    gains = [g * scale if (k < 16) == (code < 16) else g for k, g in enumerate(gains)]
    with pytest.raises(SolverError, match=f"code {code} gain"):
        check_solution(from_gains(gains))


@pytest.mark.parametrize("code", [0, 31])
@pytest.mark.parametrize("offset", [-0.49, 0.49])
def test_end_point_inside_limit_passes(code, offset):
    gains = nominal_gains()
    end = gains[code] + offset
    scale = end / gains[code]
    gains = [g * scale if (k < 16) == (code < 16) else g for k, g in enumerate(gains)]
    solution = check_solution(from_gains(gains))
    assert solution.gains_db[code] == pytest.approx(end, abs=1e-9)


@pytest.mark.parametrize("step", [0.51, -0.51])
def test_dnl_past_limit_refused(step):
    dnl = [0.0] * 31
    dnl[7] = step
    with pytest.raises(SolverError, match="DNL"):
        check_solution(from_dnl(dnl))


@pytest.mark.parametrize("step", [0.49, -0.49])
def test_dnl_inside_limit_passes(step):
    dnl = [0.0] * 31
    dnl[7] = step
    assert check_solution(from_dnl(dnl)).max_dnl_lsb == pytest.approx(0.49, abs=1e-9)


@pytest.mark.parametrize("first, second", [
    (0.45, 0.3), (0.3, 0.45), (-0.45, 0.3), (0.3, -0.45)])
def test_largest_dnl_picked(first, second):
    dnl = [0.0] * 31
    dnl[4], dnl[25] = first, second
    solution = from_dnl(dnl)
    assert solution.max_dnl_lsb == pytest.approx(0.45, abs=1e-9)
    assert solution.dnl_lsb[4] == pytest.approx(first, abs=1e-9)


def test_inverted_code_refused():
    solution = from_gains(nominal_gains(), inverted={3})
    assert solution.max_dnl_lsb < 1e-9
    with pytest.raises(SolverError, match="code 3 is inverted"):
        check_solution(solution)


# search

def test_solve_seed_design():
    solution = solve(3920, GEOMETRY, [5], 30.0, 15.0, zero_wire_model, 0.05)
    assert abs(solution.r_ref_ohm - 3920) <= 0.05 * 3920
    check_solution(solution)
    seed = evaluate(GEOMETRY, 5, 74, 22, 30.0, 15.0, zero_wire_model)
    assert solution.worst_error_db <= seed.worst_error_db


def test_solve_keeps_r_ref_window():
    r_unit = device_ohm(5.73, 0.66) / 5
    target = 74.5 * r_unit
    edge = 0.5 * r_unit / target
    inside = solve(target, GEOMETRY, [5], 0.0, 0.0, zero_wire_model, edge * 1.000001)
    assert inside.rb_units in (74, 75)
    with pytest.raises(SolverError, match="within"):
        solve(target, GEOMETRY, [5], 0.0, 0.0, zero_wire_model, edge * 0.999999)


def test_solve_refuses_unreachable_law():
    with pytest.raises(SolverError, match="end-point and DNL"):
        solve(3920, GEOMETRY, [5], 3000.0, 15.0, zero_wire_model, 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_best_prefers_smaller_error(order):
    dnl = [0.0] * 31
    dnl[3], dnl[4] = 0.3, -0.3
    close = from_dnl(dnl)
    far = from_gains([g * 1.03 for g in nominal_gains()])
    assert close.worst_error_db < far.worst_error_db
    assert close.max_dnl_lsb > far.max_dnl_lsb
    assert solver.best([close, far][::order]) is close


@pytest.mark.parametrize("order", [1, -1])
def test_best_ties_go_to_smaller_dnl(order):
    calm = [0.0] * 31
    calm[2:6] = [0.1, 0.1, -0.1, -0.1]
    rough = [0.0] * 31
    rough[3:5] = [0.2, -0.2]
    flat, bumpy = from_dnl(calm), from_dnl(rough)
    assert flat.worst_error_db == pytest.approx(bumpy.worst_error_db, abs=1e-12)
    assert solver.best([flat, bumpy][::order]) is flat


def test_solve_rejects_bad_p():
    with pytest.raises(SolverError, match="below 1"):
        solve(3920, GEOMETRY, [5, 0], 30.0, 15.0, zero_wire_model, 0.05)


# design input

def test_load_design_copy():
    design = load_design(CASES / "solver_design.yaml")
    assert design.r_ref_ohm == 3920
    assert design.p_choices == (5,)
    assert design.geometry == GEOMETRY
    assert (design.tap_ohm, design.rz_ohm) == (30.0, 15.0)


@pytest.mark.parametrize("case, message", [
    ("solver_absent.yaml", "cannot read"),
    ("solver_garbled.yaml", "garbled YAML"),
    ("solver_no_tolerance.yaml", "missing key gain_network.r_ref_tolerance"),
    ("solver_text_ref.yaml", "r_ref_ohm must be a number"),
    ("solver_short_l.yaml", "below 0.51 um"),
    ("solver_zero_p.yaml", "devices_per_unit entry is 0, below 1"),
])
def test_bad_design_fails(case, message):
    with pytest.raises(SolverError, match=message):
        load_design(CASES / case)


# command line

def test_command_line_writes_network(tmp_path, monkeypatch):
    placer = types.ModuleType("hubris.layout.gain_network")
    placer.wire_model = zero_wire_model
    monkeypatch.setitem(sys.modules, "hubris.layout.gain_network", placer)
    output = tmp_path / "gain_network.yaml"

    assert solver.main(["--design", str(CASES / "solver_design.yaml"),
                        "--output", str(output)]) == 0
    text = output.read_text()
    assert text.splitlines()[0].startswith("# Generated by hubris.solver from ")
    assert "Do not edit" in text.splitlines()[0]

    network = yaml.safe_load(text)
    assert network["resistor"]["r_device_ohm"] == round(device_ohm(5.73, 0.66), 3)
    rb = network["rb"]
    assert rb["units"] == network["devices_per_unit"] * rb["devices"] + rb["step_units"]
    assert network["string_units"] == 31
    assert len(network["codes"]) == 32 and len(network["wire"]["ra_ohm"]) == 32
    assert network["codes"][16]["gain_db"] == 0.0
    assert network["codes"][31]["dnl_lsb"] is None
    assert network["codes"][0]["units"] == network["fixed"]["units"] + 31
    assert network["low_end_db"] == network["codes"][0]["gain_db"]
    assert network["max_dnl_lsb"] == max(abs(c["dnl_lsb"]) for c in network["codes"][:31])


def test_command_line_without_wire_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "hubris.layout.gain_network", None)
    output = tmp_path / "gain_network.yaml"
    assert solver.main(["--design", str(CASES / "solver_design.yaml"),
                        "--output", str(output)]) == 1
    assert "hubris.layout.gain_network.wire_model" in capsys.readouterr().err
    assert not output.exists()



def test_device_length_round_trip_and_limits():
    length = solver.device_length(0.35, 90e3)
    assert solver.device_ohm(0.35, length) == pytest.approx(90e3, rel=1e-3)
    assert solver.device_length(5.73, solver.device_ohm(5.73, 2.49)) == pytest.approx(2.49, abs=0.01)
    with pytest.raises(solver.SolverError, match="past the longest"):
        solver.device_length(5.73, solver.device_ohm(5.73, 2000.0) + 1)
    with pytest.raises(solver.SolverError, match="below the shortest"):
        solver.device_length(5.73, solver.device_ohm(5.73, solver.MIN_LENGTH_UM) - 1)
