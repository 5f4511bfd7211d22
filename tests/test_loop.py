import dataclasses
import math

import pytest
from spice_runner import run_ngspice

from hubris.loop import Loop, LoopError, crossing

# SW1 closed
POINT = {
    "gm": 2.8e-3,
    "g_par": 1 / 735,
    "c_s": 7.5e-12,
    "c_int": 21e-12,
    "c_load": 2e-12,
    "fold_hz": 80e6,
}


# second simulation

@pytest.mark.parametrize("g_par", [POINT["g_par"], 0.0], ids=["sw1_closed", "sw1_open"])
def test_macromodel_matches_formula(tmp_path, g_par):
    values = {**POINT, "g_par": g_par}
    figures, log = run_ngspice("loop_macromodel.sp", tmp_path,
                               **{name: repr(value) for name, value in values.items()})
    assert "ugbw_hz" in figures and "pm_deg" in figures, log

    expected = crossing(Loop(**values))
    assert figures["ugbw_hz"] == pytest.approx(expected.f_hz, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(expected.pm_deg, abs=2)


# hand values

def hand_plateau(gm, g_par, c_int, c_load, **_):
    r_par = 1 / g_par
    return gm * r_par * c_int / (c_int + c_load)


def hand_gbw_hz(gm, c_s, c_int, c_load, **_):
    return gm / (2 * math.pi * (c_s * (1 + c_load / c_int) + c_load))


def test_plateau_and_gbw_by_hand():
    loop = Loop(**POINT)
    plateau, gbw_hz = hand_plateau(**POINT), hand_gbw_hz(**POINT)
    assert loop.plateau == pytest.approx(plateau, rel=1e-9)
    assert loop.gbw_hz == pytest.approx(gbw_hz, rel=1e-9)

    # The folding pole enters neither figure.
    for name in ("gm", "g_par", "c_s", "c_int", "c_load"):
        wrong = dataclasses.replace(loop, **{name: 2 * POINT[name]})
        assert (wrong.plateau != pytest.approx(plateau, rel=0.01)
                or wrong.gbw_hz != pytest.approx(gbw_hz, rel=0.01)), name


# refused loops

def test_gain_below_one_above_1mhz():
    with pytest.raises(LoopError):
        crossing(Loop(**{**POINT, "gm": 1e-6, "g_par": 0.0}))


def test_plateau_below_0db():
    low = Loop(**{**POINT, "g_par": 1e-2})
    assert low.plateau < 1
    with pytest.raises(LoopError):
        crossing(low)


@pytest.mark.parametrize("name", sorted(POINT))
def test_negative_input(name):
    with pytest.raises(LoopError):
        Loop(**{**POINT, name: -POINT[name]})


@pytest.mark.parametrize("name", ["gm", "c_int", "c_load", "fold_hz"])
def test_zero_input(name):
    with pytest.raises(LoopError):
        Loop(**{**POINT, name: 0.0})


# pure integrator

def test_integrator_crosses_at_gbw():
    loop = Loop(**{**POINT, "g_par": 0.0, "fold_hz": 1e10})
    found = crossing(loop)
    assert found.f_hz == pytest.approx(loop.gbw_hz, rel=0.005)
    assert found.pm_deg == pytest.approx(90, abs=0.5)
