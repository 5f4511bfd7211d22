"""Closed loop of ct_integrator with the bench DAC: feedback sign, its planted fault and start-up."""

import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest
from spice_runner import render_netlists, run_ngspice

from hubris.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "dac_sign_flipped.patch"

sys.path.insert(0, str(ROOT / "benches"))
import oppoint  # noqa: E402

CORNERS = {corner.name: corner for corner in load_spec(ROOT / "spec" / "ct_integrator.yaml",
                                                      ROOT / "signoff" / "ct_integrator.limits.toml").corners}

# all that hubris.netlist reads of the tree, the kit aside
SOURCES = ("hubris", "templates", "benches", "design")

START_V = 0.040
SETTLED_V = 1e-3
# twice the 600 points that the deck's 5 ns step ceiling gives over 3 us
MAX_POINTS = 1200


class SignError(ValueError):
    pass


def settled(figures):
    """(start, end) of the differential output; raises SignError unless the release settled."""
    missing = [name for name in ("diff_start", "diff_end", "points")
               if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise SignError(f"no figure for {', '.join(missing)}")
    start, end, points = figures["diff_start"], figures["diff_end"], figures["points"]

    if abs(start - START_V) > SETTLED_V:
        raise SignError(f"start not held: {start * 1e3:.3f} mV instead of {START_V * 1e3:.0f} mV")
    if points > MAX_POINTS:
        raise SignError(f"{points:.0f} time points, more than {MAX_POINTS}")
    if abs(end) >= SETTLED_V:
        raise SignError(f"did not settle: {end * 1e3:.3f} mV at the end")
    return start, end


# netlists


def release(folder, tmp_path):
    start = time.monotonic()
    figures, log = run_ngspice("integrator_sign.sp", tmp_path, netlist=str(folder))
    return figures, log, time.monotonic() - start


# sign

def test_negative_feedback_settles(netlists, tmp_path):
    figures, log, seconds = release(netlists, tmp_path)
    try:
        settled(figures)
    except SignError as error:
        pytest.fail(f"{error} ({seconds:.1f} s of ngspice)\n{log[-2000:]}")


def test_flipped_sign_is_caught(tmp_path):
    patch = shutil.which("patch")
    if patch is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "tree"
    for name in SOURCES:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    clean = render_netlists(tmp_path / "clean", source=copy)

    applied = subprocess.run([patch, "-p1", "--batch", "--forward", "--fuzz=0",
                              "--no-backup-if-mismatch", "-i", str(FAULT)],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    if applied.returncode != 0:
        pytest.fail(f"{FAULT.name} no longer applies:\n{applied.stdout}{applied.stderr}")
    flipped = render_netlists(tmp_path / "flipped", source=copy)

    # the copy's package must be the one that rendered
    clean_dac = (clean / "bench_dac.spice").read_text()
    flipped_dac = (flipped / "bench_dac.spice").read_text()
    assert "EDp DP REF VOUTN VOUTP" in clean_dac
    assert "EDp DP REF VOUTP VOUTN" in flipped_dac

    run_folder = tmp_path / "run"
    run_folder.mkdir()
    figures, log, seconds = release(flipped, run_folder)
    with pytest.raises(SignError, match="did not settle"):
        settled(figures)
    assert abs(figures["diff_end"]) > START_V, (
        f"the flipped DAC ended at {figures['diff_end'] * 1e3:.3f} mV, no runaway "
        f"({seconds:.1f} s of ngspice)\n{log[-2000:]}")


def test_check_passes_a_settled_release():
    figures = {"diff_start": START_V, "diff_end": 0.999e-3, "points": MAX_POINTS}
    assert settled(figures) == (START_V, 0.999e-3)
    figures["diff_end"] = -0.999e-3
    assert settled(figures) == (START_V, -0.999e-3)


@pytest.mark.parametrize("end", [1.001e-3, -1.001e-3])
def test_end_past_1_mv_fails(end):
    with pytest.raises(SignError, match="did not settle"):
        settled({"diff_start": START_V, "diff_end": end, "points": 610})


@pytest.mark.parametrize("start", [0.0, START_V - 1.001e-3, START_V + 1.001e-3, -START_V])
def test_start_not_held_fails(start):
    with pytest.raises(SignError, match="start not held"):
        settled({"diff_start": start, "diff_end": 0.0, "points": 610})


def test_too_many_points_fail():
    with pytest.raises(SignError, match="time points"):
        settled({"diff_start": START_V, "diff_end": 0.0, "points": MAX_POINTS + 1})


@pytest.mark.parametrize("name", ["diff_start", "diff_end", "points"])
def test_missing_figure_fails(name):
    figures = {"diff_start": START_V, "diff_end": 0.0, "points": 610}
    del figures[name]
    with pytest.raises(SignError, match=f"no figure for {name}"):
        settled(figures)
    figures[name] = math.nan
    with pytest.raises(SignError, match=f"no figure for {name}"):
        settled(figures)


# start-up

def startup(folder, tmp_path, ibias_final, corner="tt"):
    start = time.monotonic()
    _, log = run_ngspice("integrator_startup.sp", tmp_path, netlist=str(folder),
                         ibias_final=ibias_final, process=CORNERS[corner].process,
                         temp=f"{CORNERS[corner].temp_c:g}")
    try:
        point = oppoint.read_point(tmp_path / "startup_end")
    except oppoint.OpError as error:
        pytest.fail(f"{error}\n{log[-2000:]}")
    return point, log, time.monotonic() - start


# The loop-gain bench starts its operating point from a nodeset, which can hide a
# latched second state (finding 34); the ramp shows the state reached at every corner.
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_startup_reaches_the_operating_point(netlists, tmp_path, corner):
    point, log, seconds = startup(netlists, tmp_path, "{ibias}", corner)
    try:
        oppoint.check(point, f"ct_integrator start-up at {corner}")
    except oppoint.OpError as error:
        pytest.fail(f"{error} ({seconds:.1f} s of ngspice)\n{log[-2000:]}")


def test_stuck_start_is_caught(netlists, tmp_path):
    point, log, _ = startup(netlists, tmp_path, "0")
    with pytest.raises(oppoint.OpError, match="operating point is off"):
        oppoint.check(point, "ct_integrator without IBIAS")
