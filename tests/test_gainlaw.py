"""hubris.gainlaw: the derived law, hand-computed points, refused arguments."""

import math

import numpy as np
import pytest
import sympy as sp

from hubris import gainlaw
from hubris.gainlaw import R_REF, V_INP, X


def test_node_current_is_the_paper_law():
    current = gainlaw.check_law()
    assert sp.simplify(current - (1 + X) / (1 - X) * V_INP / R_REF) == 0


def test_wrong_law_fails_loudly():
    with pytest.raises(RuntimeError):
        gainlaw.check_law(claim=(1 + X) / (1 - X) * V_INP / (2 * R_REF))


def test_half_point_by_hand():
    # x = 0.5: (1+x)/(1-x) = 3, so 20 log10(3) = 9.54 dB where 20x = 10 dB
    assert round(float(gainlaw.exact_db(0.5)), 2) == 9.54
    assert round(float(gainlaw.approx_db(0.5)), 2) == 10.00
    assert round(float(gainlaw.error_db(0.5)), 2) == -0.46


def test_range_a_largest_error_by_hand():
    # x = 0.75: (1+x)/(1-x) = 7, 20 log10(7) = 16.90 dB against 20x = 15 dB
    s = gainlaw.sweep(-15, 15, "target")
    assert (s.x_lo, s.x_hi) == (-0.75, 0.75)
    assert s.pos_x == pytest.approx(0.75) and s.neg_x == pytest.approx(-0.75)
    hand = 20 * math.log10(7) - 15
    assert round(hand, 2) == 1.90
    assert s.pos_db == pytest.approx(hand, abs=0.005)
    assert s.neg_db == pytest.approx(-hand, abs=0.005)
    assert not s.inside


def test_range_b_largest_error_by_hand():
    # exact gain 15 dB: g = 10^0.75, x = (g-1)/(g+1) = 0.6980, 20x = 13.96 dB
    g = 10 ** 0.75
    x = (g - 1) / (g + 1)
    hand = 15 - 20 * x
    assert round(x, 4) == 0.6980 and round(hand, 2) == 1.04
    s = gainlaw.sweep(-15, 15, "exact")
    assert s.pos_x == pytest.approx(x) and s.pos_db == pytest.approx(hand, abs=0.005)
    assert s.neg_db == pytest.approx(-hand, abs=0.005)
    assert not s.inside


def test_code_span_inside_claim():
    s = gainlaw.sweep(-8, 7.5, "exact")
    # the extremes are where d(exact)/dx = 20, i.e. 1 - x^2 = 40/(20 ln 10)
    x_turn = math.sqrt(1 - 2 / math.log(10))
    assert s.pos_x == pytest.approx(-x_turn, abs=1e-3)
    assert s.neg_x == pytest.approx(x_turn, abs=1e-3)
    assert round(s.worst_db, 2) == 0.65 and s.inside


def test_within_claim_edges():
    lo, hi = gainlaw.within_claim()
    assert lo == pytest.approx(-hi)
    step = 2 * 0.95 / (gainlaw.GRID - 1)
    assert abs(gainlaw.error_db(hi)) <= 1 < abs(gainlaw.error_db(hi + step))


@pytest.mark.parametrize("args", [
    (5, 5, "target"),             # zero width
    (5, -5, "exact"),             # reversed
    (-15, 15, "target", 0),       # non-positive grid count
    (-15, 15, "target", -3),
    (-15, 15, "target", 1),
    (-15, 15, "target", 10.0),    # not an integer
    (-25, 25, "target"),          # |x| >= 1
    (-15, 15, "linear"),          # unknown basis
    (float("nan"), 15, "exact"),
])
def test_bad_arguments_raise(args):
    with pytest.raises(ValueError):
        gainlaw.sweep(*args)


def test_study_written(tmp_path):
    out = tmp_path / "gain_law.md"
    assert gainlaw.main(["--out", str(out)]) == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert "hubris.gainlaw" in first and "make study" in first and "not edit" in first
    assert "+1.90 dB at x = +0.7500" in text and "+1.04 dB" in text
    assert np.isfinite(gainlaw.sweep(-15, 15, "exact").worst_db)
