import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "network_post.py"
spec = importlib.util.spec_from_file_location("network_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def log_text(gains_db, phases=None):
    phases = phases or [0.0] * 32
    lines = []
    for code, (gain, phase) in enumerate(zip(gains_db, phases)):
        lines.append(f"mag_db_{code} = {gain - 60:.6f}")
        lines.append(f"phase_deg_{code} = {phase:.6f}")
    return "\n".join(lines) + "\n"


def ideal():
    return [-8 + 0.5 * code for code in range(32)]


def with_step(code, dnl):
    """Gains whose step from code to code + 1 has the given DNL, the later codes shifted along."""
    gains = ideal()
    for later in range(code + 1, 32):
        gains[later] += dnl * 0.5
    return gains


def run_script(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path)})


def test_ideal_gains_give_endpoints_and_no_dnl():
    result = post.figures(post.parse(log_text(ideal())))
    assert result["low_db"] == pytest.approx(-8.0, abs=1e-4)
    assert result["high_db"] == pytest.approx(7.5, abs=1e-4)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("dnl", [0.24, 0.26])
@pytest.mark.parametrize("where", [3, 27])
def test_one_step_near_the_limit(dnl, where):
    result = post.figures(post.parse(log_text(with_step(where, dnl))))
    assert result["dnl_lsb"] == pytest.approx(dnl, abs=1e-4)
    assert (result["dnl_lsb"] > 0.25) == (dnl > 0.25)


@pytest.mark.parametrize("first, second", [(0.26, 0.10), (0.10, 0.26)])
def test_largest_of_two_steps_in_both_orders(first, second):
    gains = with_step(5, first)
    for later in range(21, 32):
        gains[later] += second * 0.5
    result = post.figures(post.parse(log_text(gains)))
    assert result["dnl_lsb"] == pytest.approx(max(first, second), abs=1e-4)


def test_large_negative_step_beats_smaller_positive():
    gains = with_step(4, 0.2)
    for later in range(12, 32):
        gains[later] -= 0.3 * 0.5
    result = post.figures(post.parse(log_text(gains)))
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=1e-4)


def test_inverted_codes_give_a_large_figure():
    # an open unit below code 10 leaves the codes under it on R_B alone: 0 dB at 180 degrees
    gains = ideal()
    phases = [0.0] * 32
    for code in range(10):
        gains[code] = 0.0
        phases[code] = 180.0
    result = post.figures(post.parse(log_text(gains, phases)))
    assert result["dnl_lsb"] > 5
    assert result["low_db"] < -50


def test_script_prints_figures(tmp_path):
    done = run_script(tmp_path, log_text(ideal()))
    assert done.returncode == 0, done.stderr
    names = {line.split(" = ")[0] for line in done.stdout.splitlines()}
    assert names == {"low_db", "high_db", "dnl_lsb"}


def test_missing_code_fails(tmp_path):
    text = "\n".join(line for line in log_text(ideal()).splitlines() if not line.startswith("mag_db_7 "))
    done = run_script(tmp_path, text)
    assert done.returncode != 0
    assert "codes [7]" in done.stderr


@pytest.mark.parametrize("value", ["garbage", "nan", "inf"])
def test_garbled_value_fails(tmp_path, value):
    lines = log_text(ideal()).splitlines()
    lines[6] = f"mag_db_3 = {value}"
    done = run_script(tmp_path, "\n".join(lines) + "\n")
    assert done.returncode != 0
    assert "mag_db_3" in done.stderr


def test_duplicated_value_fails():
    with pytest.raises(post.PostError):
        post.parse(log_text(ideal()) + "mag_db_4 = -60\n")


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
