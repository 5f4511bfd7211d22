import importlib.util
import math
import sys
from pathlib import Path

import pytest
from spice_runner import run_ngspice

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cmstep_post.py"
# the bench scripts import their neighbours, as when signoff runs them
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("cmstep_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

# tran 0.5n 5u 0 2n with ctl falling from 5 to 6 ns, as in the bench
END = 5e-6
TIMES = [0.0, 5e-9, 6e-9] + [step * 2e-9 for step in range(4, 2501)]
RELEASE = 5.5e-9
REST = {"rzhigh": 0.88, "rzlow": 0.87}
STEP = 0.05
TAU = 100e-9
LN50 = math.log(50)


def control(t):
    return 1.0 if t <= 5e-9 else 0.0 if t >= 6e-9 else (6e-9 - t) / 1e-9


def step_record(rest, step, tau=TAU, final=0.0):
    """Common mode held at rest + step, then decaying with tau towards rest + final."""
    cm = [rest + step if t <= RELEASE else
          rest + final + (step - final) * math.exp(-(t - RELEASE) / tau) for t in TIMES]
    return {"time": TIMES, "cm": cm, "v(ctl)": [control(t) for t in TIMES],
            "v(hold)": [rest + step] * len(TIMES)}


def write_record(path, record):
    names = list(record)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in range(len(record[names[0]])):
        lines.append(" " + " ".join(f"{record[name][row]: .8e}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


POINT = {"out_cm": REST["rzhigh"], "v(vcmo)": 0.9, "pair_a": 161e-6, "pair_b": 161e-6,
         "v(pair_design)": 170e-6}


def write_point(path, point):
    Path(path).write_text(" ".join(["vdd", *point]) + "\n"
                          + " ".join(repr(value) for value in [1.8, *point.values()]) + "\n")


def write_design(folder, taus=None, finals=None):
    """Every file of the bench, each run decaying with TAU unless taus names it."""
    write_point(folder / "oppoint", POINT)
    rest_times = [step * 2e-9 for step in range(501)]
    write_record(folder / "rest_rzlow", {"time": rest_times,
                                         "cm": [REST["rzlow"]] * len(rest_times)})
    for label in post.RZ:
        for sign, direction in post.DIRECTIONS.items():
            name = f"{label}_{direction}"
            record = step_record(REST[label], int(sign) * STEP, (taus or {}).get(name, TAU),
                                 (finals or {}).get(name, 0.0))
            write_record(folder / f"step_{label}_{sign}", record)


def printed(capsys, monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main() == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def tau_for(recovery_s):
    return recovery_s / LN50


# recovery

def test_exponential_recovery(tmp_path, monkeypatch, capsys):
    write_design(tmp_path)
    result = printed(capsys, monkeypatch, tmp_path)
    for label in post.RZ:
        assert result[f"rest_v_{label}"] == pytest.approx(REST[label], abs=1e-9)
        for direction, sign in (("up", 1), ("down", -1)):
            assert result[f"recovery_ns_{label}_{direction}"] == pytest.approx(TAU * LN50 * 1e9,
                                                                                rel=2e-3)
            assert result[f"step_mv_{label}_{direction}"] == pytest.approx(sign * 50, abs=1e-3)
    assert result["op_off"] == 0


@pytest.mark.parametrize("slow, fast", [("up", "down"), ("down", "up")])
def test_greatest_direction(tmp_path, monkeypatch, capsys, slow, fast):
    write_design(tmp_path, taus={f"rzlow_{slow}": 300e-9, f"rzlow_{fast}": 150e-9})
    result = printed(capsys, monkeypatch, tmp_path)
    assert result["recovery_ns_rzlow"] == result[f"recovery_ns_rzlow_{slow}"]
    assert result["recovery_ns_rzlow"] == pytest.approx(300 * LN50, rel=2e-3)
    assert result[f"recovery_ns_rzlow_{fast}"] == pytest.approx(150 * LN50, rel=2e-3)


@pytest.mark.parametrize("slow, fast", [("rzhigh", "rzlow"), ("rzlow", "rzhigh")])
def test_greatest_rz_state(tmp_path, monkeypatch, capsys, slow, fast):
    write_design(tmp_path, taus={f"{slow}_down": 400e-9, f"{fast}_up": 250e-9})
    result = printed(capsys, monkeypatch, tmp_path)
    assert result["recovery_ns"] == result[f"recovery_ns_{slow}"]
    assert result["recovery_ns"] == pytest.approx(400 * LN50, rel=2e-3)
    assert result[f"recovery_ns_{fast}"] == pytest.approx(250 * LN50, rel=2e-3)


# the band at the end of the record

@pytest.mark.parametrize("final_mv, settles", [(0.99, True), (1.01, False), (-0.99, True),
                                               (-1.01, False)])
def test_final_level_next_to_the_band(tmp_path, final_mv, settles):
    write_design(tmp_path, finals={"rzhigh_up": final_mv * 1e-3})
    if settles:
        result = post.figures(tmp_path)
        # (50 - 0.99) mV decays to 0.01 mV
        assert result["recovery_ns_rzhigh_up"] == pytest.approx(
            TAU * math.log((50 - final_mv) / (1 - final_mv)) * 1e9, rel=0.02)
    else:
        with pytest.raises(post.PostError, match="end of the record"):
            post.figures(tmp_path)


@pytest.mark.parametrize("settled_s, passes", [(0.98 * 4e-6, True), (1.02 * 4e-6, False)])
def test_settling_next_to_the_last_fifth(tmp_path, settled_s, passes):
    # the last 20% of the 5 us record starts at 4 us
    write_design(tmp_path, taus={"rzlow_down": tau_for(settled_s - RELEASE)})
    if passes:
        result = post.figures(tmp_path)
        assert result["recovery_ns_rzlow_down"] == pytest.approx((settled_s - RELEASE) * 1e9,
                                                                 rel=1e-3)
    else:
        with pytest.raises(post.PostError, match="last 20% of the record"):
            post.figures(tmp_path)


def test_release_after_a_late_close():
    # ctl low at the start, closed at 10 ns and released at 300 ns, as in the RZ-low runs
    times = [step * 1e-9 for step in range(2001)]
    ctl = [0.0 if t < 10e-9 else 1.0 if t <= 300e-9 else 0.0 for t in times]
    cm = [REST["rzlow"] + (0.0 if t < 10e-9 else STEP if t <= 300e-9 else
                           STEP * math.exp(-(t - 300.5e-9) / TAU)) for t in times]
    record = {"time": times, "cm": cm, "v(ctl)": ctl, "v(hold)": [REST["rzlow"] + STEP] * len(times)}
    recovered, step = post.recovery(record, REST["rzlow"], "late close")
    assert step == pytest.approx(STEP, abs=1e-9)
    # the release falls half way between the points at 300 and 301 ns
    assert recovered == pytest.approx(TAU * LN50, rel=5e-3)


def test_band_follows_the_applied_step():
    # a 20 mV step has a band of 0.4 mV
    record = step_record(REST["rzhigh"], 0.02)
    recovered, step = post.recovery(record, REST["rzhigh"], "small")
    assert step == pytest.approx(0.02, abs=1e-9)
    assert recovered == pytest.approx(TAU * LN50, rel=2e-3)


# refused records

def no_hold(folder):
    record = step_record(REST["rzhigh"], STEP)
    record["cm"] = [REST["rzhigh"]] * len(TIMES)
    write_record(folder / "step_rzhigh_1", record)


def never_released(folder):
    record = step_record(REST["rzlow"], -STEP)
    record["v(ctl)"] = [1.0] * len(TIMES)
    write_record(folder / "step_rzlow_-1", record)


def drop_column(folder):
    record = step_record(REST["rzlow"], STEP)
    del record["v(hold)"]
    write_record(folder / "step_rzlow_1", record)


def edit_line(path, row, change):
    lines = path.read_text().splitlines()
    lines[row] = change(lines[row])
    path.write_text("\n".join(lines) + "\n")


def moving_rest(spread_v):
    """A resting level that ramps by spread_v over the last 20% of its 1 us record."""
    def change(folder):
        times = [step * 2e-9 for step in range(501)]
        cm = [REST["rzlow"] + spread_v * max(0.0, t - 0.8e-6) / 0.2e-6 for t in times]
        write_record(folder / "rest_rzlow", {"time": times, "cm": cm})
    return change


DAMAGE = {
    "missing_step": (lambda folder: (folder / "step_rzlow_-1").unlink(), "step_rzlow_-1"),
    "missing_rest": (lambda folder: (folder / "rest_rzlow").unlink(), "rest_rzlow"),
    "missing_oppoint": (lambda folder: (folder / "oppoint").unlink(), "oppoint"),
    "empty": (lambda folder: (folder / "step_rzhigh_-1").write_text(""), "empty"),
    "garbled_number": (lambda folder: edit_line(folder / "step_rzhigh_1", 300,
                                                lambda line: line.replace("e-", "e-e", 1)),
                       "not a number"),
    "short_line": (lambda folder: edit_line(folder / "step_rzlow_1", 40,
                                            lambda line: " ".join(line.split()[:-1])),
                   "3 fields, not 4"),
    "nan": (lambda folder: edit_line(folder / "step_rzhigh_-1", 800,
                                     lambda line: " ".join(line.split()[:1] + ["nan"]
                                                           + line.split()[2:])),
            "not finite"),
    "time_backwards": (lambda folder: edit_line(folder / "step_rzlow_1", 50,
                                                lambda line: " 0.0 " + " ".join(line.split()[1:])),
                       "time does not rise"),
    "missing_column": (drop_column, "no column v\\(hold\\)"),
    "no_hold": (no_hold, "not at the hold level"),
    "never_released": (never_released, "never released"),
    "moving_rest": (moving_rest(1.1e-4), "resting common mode moves"),
}


@pytest.mark.parametrize("damage", sorted(DAMAGE))
def test_damaged_files_fail(tmp_path, monkeypatch, capsys, damage):
    write_design(tmp_path)
    change, message = DAMAGE[damage]
    change(tmp_path)
    with pytest.raises(post.PostError, match=message):
        post.figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "cmstep_post:" in captured.err


def test_rest_just_steady_enough(tmp_path):
    write_design(tmp_path)
    moving_rest(0.9e-4)(tmp_path)
    result = post.figures(tmp_path)
    assert result["rest_v_rzlow"] == pytest.approx(REST["rzlow"] + 0.9e-4, abs=1e-9)


def test_operating_point_off(tmp_path, monkeypatch, capsys):
    write_design(tmp_path)
    write_point(tmp_path / "oppoint", POINT | {"pair_b": 1e-9})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    captured = capsys.readouterr()
    assert "op_off = 1" in captured.out.splitlines()
    assert "pair_b" in captured.err


def test_signoff_dir_unset(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# hand check in ngspice

def test_rc_release_by_hand(tmp_path):
    _, log = run_ngspice("cmstep_rc.sp", tmp_path)
    rest = post.oppoint.read_point(tmp_path / "oppoint")["out_cm"]
    assert rest == pytest.approx(0.9, abs=1e-6), log
    for sign in ("1", "-1"):
        record = post.read_record(tmp_path / f"step_rc_{sign}")
        recovered, step = post.recovery(record, rest, sign)
        assert step == pytest.approx(int(sign) * 0.05, abs=1e-5)
        assert recovered == pytest.approx(100e-9 * LN50, rel=0.02)
