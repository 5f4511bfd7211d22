import cmath
import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest
from spice_runner import run_ngspice

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "loopgain_post.py"
# the bench scripts import their neighbours, as when signoff runs them
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("loopgain_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

# ac dec 10 1 1e9, as in the bench
FREQUENCIES = [10 ** (step / 10) for step in range(91)]
CURRENT_RETURN = 1e9


def pole(f_hz, p_hz):
    return 1 / (1 + 1j * f_hz / p_hz)


def single_pole(t0, p_hz):
    return [t0 * pole(f, p_hz) for f in FREQUENCIES]


def two_pole(t0, p1_hz, p2_hz):
    return [t0 * pole(f, p1_hz) * pole(f, p2_hz) for f in FREQUENCIES]


# 80 dB, crossing near 20 MHz, margin near 90 degrees
NOMINAL = single_pole(1e4, 2e3)


def voltage_return(gain):
    """Tv that gives the loop gain together with the fixed current return."""
    return (1 + gain * (CURRENT_RETURN + 2)) / (CURRENT_RETURN - gain)


def write_returns(path, frequencies, columns):
    names = list(columns)
    lines = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for row, f_hz in enumerate(frequencies):
        fields = [repr(f_hz)]
        for name in names:
            fields += [repr(columns[name][row].real), repr(columns[name][row].imag)]
        lines.append(" ".join(fields))
    Path(path).write_text("\n".join(lines) + "\n")


# the unity loop, the integrator's loop in each state, and its CMFB loop with RZ high and low
CMFB_STATES = tuple(post.INTEGRATOR[case] for case in post.CMFB_CASES)
LOOPS = ("a",) + tuple(post.INTEGRATOR.values()) + tuple(f"cmfb_{name}" for name in CMFB_STATES)


# a balanced operating point of both set-ups, written as the bench writes it
POINT = {"a_cm": 0.89, "b_cm": 0.87, "v(vcmo)": 0.9, "v(pair_design)": 170e-6,
         "a_pair_a": 165e-6, "a_pair_b": 165e-6, "b_pair_a": 160e-6, "b_pair_b": 160e-6}


def write_point(path, point):
    Path(path).write_text(" ".join(["vdd", *point]) + "\n"
                          + " ".join(repr(value) for value in [1.8, *point.values()]) + "\n")


def write_state(folder, flag, loops):
    for case in post.INTEGRATOR:
        write_point(folder / f"op_{flag}_{case}", POINT)
    for case, name in post.INTEGRATOR.items():
        runs = {"loop": {"a": loops["a"], "b": loops[name]}}
        if case in post.CMFB_CASES:
            runs["cmfb"] = {"cmfb": loops[f"cmfb_{name}"]}
        for stem, columns in runs.items():
            voltage = {column: [voltage_return(gain) for gain in gains]
                       for column, gains in columns.items()}
            current = {column: [complex(CURRENT_RETURN)] * len(gains)
                       for column, gains in columns.items()}
            write_returns(folder / f"{stem}_v_{flag}_{case}", FREQUENCIES, voltage)
            write_returns(folder / f"{stem}_i_{flag}_{case}", FREQUENCIES, current)


def write_design(folder, cha=None, chb=None):
    for flag, changes in (("1", cha), ("0", chb)):
        write_state(folder, flag, {name: NOMINAL for name in LOOPS} | (changes or {}))


@pytest.fixture(autouse=True)
def both_states(monkeypatch):
    """The reading of two chopper states, which the extracted cells will run."""
    monkeypatch.setattr(post, "STATES", ("1", "0"))


def printed(capsys, monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main() == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def replace_field(path, row, column, text):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


# combination

def test_loop_gain_by_hand():
    assert post.loop_gain(3, 5) == pytest.approx(1.4, rel=1e-12)
    gain = 250 * cmath.exp(-1j * math.radians(100))
    assert post.loop_gain(voltage_return(gain), CURRENT_RETURN) == pytest.approx(gain, rel=1e-9)
    with pytest.raises(post.PostError):
        post.loop_gain(-3, 1)


# crossings

def test_single_pole_crossing_and_margin(tmp_path):
    write_design(tmp_path)
    result = post.figures(tmp_path)
    f_hz = 2e3 * math.sqrt(1e4 ** 2 - 1)
    assert result["ugbw_mhz"] == pytest.approx(f_hz / 1e6, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(f_hz / 2e3)), abs=0.1)
    assert result["dc_gain_db"] == pytest.approx(80, abs=1e-3)


def test_rising_crossing_below_1mhz_is_passed_over():
    # 0 dB rising at 1.5 kHz, then two poles bring it down through 0 dB at 30 MHz
    gains = [1j * f / 1.5e3 * pole(f, 150e3) * pole(f, 300e3) for f in FREQUENCIES]
    assert abs(gains[0]) < 1
    f_hz, margin = post.integrator_crossing(FREQUENCIES, gains, "a")
    assert f_hz == pytest.approx(30e6, rel=0.01)
    expected = 180 + 90 - math.degrees(math.atan(30e6 / 150e3) + math.atan(30e6 / 300e3))
    assert margin == pytest.approx(expected, abs=0.1)


def test_falling_crossing_below_1mhz_is_passed_over():
    # a doublet at 0.5 and 5 MHz takes the gain back over 0 dB after a first crossing near 250 kHz
    gains = [1e4 * pole(f, 20.0) * (pole(f, 5e6) / pole(f, 500e3)) ** 2 for f in FREQUENCIES]
    low, high = post.falling_crossings(FREQUENCIES, gains)
    assert low[0] < 1e6 < high[0]
    assert post.integrator_crossing(FREQUENCIES, gains, "code0") == high


def test_no_crossing_above_1mhz(tmp_path, monkeypatch, capsys):
    # the loop falls through 0 dB at 0.5 MHz, so it has no unity-gain frequency above 1 MHz
    slow = single_pole(1e4, 50.0)
    assert post.integrator_crossing(FREQUENCIES, slow, "code31") == post.NO_CROSSING

    write_design(tmp_path, chb={"code31": slow})
    result = printed(capsys, monkeypatch, tmp_path)
    assert result["ugbw_mhz"] == 0.0
    assert result["ugbw_mhz_code31_chb"] == 0.0
    assert "pm_deg" not in result and "pm_deg_code31_chb" not in result
    assert result["pm_deg_code31_cha"] > 80


def test_loop_above_0db_at_the_top_of_the_sweep():
    # no falling crossing anywhere, and still 20 dB at 1 GHz
    fast = single_pole(1e7, 1e3)
    assert abs(fast[-1]) > 1
    with pytest.raises(post.PostError, match="0 falling 0 dB crossings above 1 MHz"):
        post.integrator_crossing(FREQUENCIES, fast, "open")
    with pytest.raises(post.PostError, match="above 0 dB"):
        post.last_crossing(FREQUENCIES, fast, "CMFB loop")


def test_no_crossing_anywhere_exits_1_when_above_0db(tmp_path, monkeypatch, capsys):
    write_design(tmp_path, cha={"open": single_pole(1e7, 1e3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "open cha" in capsys.readouterr().err


def test_two_crossings_above_1mhz():
    # a doublet lifts the gain back over 0 dB between 5 and 50 MHz
    gains = [1e4 * pole(f, 200.0) * (pole(f, 50e6) / pole(f, 5e6)) ** 2 for f in FREQUENCIES]
    crossings = post.falling_crossings(FREQUENCIES, gains)
    assert len([f_hz for f_hz, _ in crossings if f_hz > 1e6]) == 2
    with pytest.raises(post.PostError):
        post.integrator_crossing(FREQUENCIES, gains, "code0")


@pytest.mark.parametrize("f_hz", [0.95e6, 1.05e6])
def test_crossing_next_to_the_1mhz_limit(f_hz):
    gains = single_pole(1e4, f_hz / 1e4)
    [(crossing_hz, _)] = post.falling_crossings(FREQUENCIES, gains)
    assert crossing_hz == pytest.approx(f_hz, rel=1e-3)
    if f_hz < 1e6:
        assert post.integrator_crossing(FREQUENCIES, gains, "a") == post.NO_CROSSING
    else:
        assert post.integrator_crossing(FREQUENCIES, gains, "a")[0] == crossing_hz


def test_margin_sense():
    # integrator with a delay worth 30 degrees at its 20 MHz crossing, so the phase there is -120
    delay_s = 1 / (12 * 20e6)
    gains = [20e6 / (1j * f) * cmath.exp(-2j * math.pi * f * delay_s) for f in FREQUENCIES]
    f_hz, margin = post.integrator_crossing(FREQUENCIES, gains, "open")
    assert f_hz == pytest.approx(20e6, rel=1e-3)
    assert margin == pytest.approx(60, abs=0.5)


# worst chopper state

WORSE = {
    "ugbw_mhz": ("code16", single_pole(1e4, 1e3), "ugbw_mhz_code16"),
    "pm_deg": ("code16", two_pole(1e4, 2e3, 20e6), "pm_deg_code16"),
    "dc_gain_db": ("a", single_pole(1e3, 20e3), "dc_gain_db"),
    "cmfb_ugbw_mhz": ("cmfb_code16", single_pole(1e4, 1e3), "cmfb_ugbw_mhz_code16"),
    "cmfb_pm_deg": ("cmfb_code16", two_pole(1e4, 2e3, 20e6), "cmfb_pm_deg_code16"),
}


@pytest.mark.parametrize("worse, better", [("cha", "chb"), ("chb", "cha")])
@pytest.mark.parametrize("figure", sorted(WORSE))
def test_worse_state_is_reported(tmp_path, monkeypatch, capsys, figure, worse, better):
    loop, gains, name = WORSE[figure]
    write_design(tmp_path, **{worse: {loop: gains}})
    result = printed(capsys, monkeypatch, tmp_path)
    assert result[figure] == result[f"{name}_{worse}"]
    assert result[figure] < result[f"{name}_{better}"] - 5


# CMFB loop in each state of the integrator

# about 55 dB, crossing near 0.44 MHz with a second pole at 20 MHz
SLOW_CMFB = two_pole(10 ** (55 / 20), 0.44e6 / 10 ** (55 / 20), 20e6)


@pytest.mark.parametrize("worse, better", [("code16", "open"), ("open", "code16")])
@pytest.mark.parametrize("figure", ["cmfb_ugbw_mhz", "cmfb_pm_deg"])
def test_worse_integrator_state_of_the_cmfb_loop(tmp_path, monkeypatch, capsys, figure,
                                                  worse, better):
    loops = {"cmfb_code16": SLOW_CMFB, "cmfb_open": NOMINAL}
    if worse == "open":
        loops = {"cmfb_code16": NOMINAL, "cmfb_open": SLOW_CMFB}
    if figure == "cmfb_pm_deg":
        # the same crossing, with the margin taken away by a pole near it
        loops = {f"cmfb_{worse}": two_pole(1e4, 2e3, 20e6), f"cmfb_{better}": NOMINAL}
    write_design(tmp_path, cha=loops, chb=loops)
    result = printed(capsys, monkeypatch, tmp_path)
    assert result[figure] == result[f"{figure}_{worse}_cha"]
    assert result[figure] < result[f"{figure}_{better}_cha"] - 5
    assert result[figure] <= min(value for name, value in result.items()
                                 if name.startswith(f"{figure}_"))


def test_cmfb_figures_with_rz_high_and_low(tmp_path, monkeypatch, capsys):
    write_design(tmp_path, cha={"cmfb_code16": SLOW_CMFB})
    result = printed(capsys, monkeypatch, tmp_path)
    for name in post.INTEGRATOR.values():
        for figure in ("cmfb_ugbw_mhz", "cmfb_pm_deg", "cmfb_dc_db"):
            read = f"{figure}_{name}_cha" in result and f"{figure}_{name}_chb" in result
            assert read == (name in CMFB_STATES)
    assert result["cmfb_dc_db_code16_cha"] == pytest.approx(55, abs=1e-3)
    assert result["cmfb_dc_db_code16_chb"] == pytest.approx(80, abs=1e-3)
    assert result["cmfb_ugbw_mhz_code16_cha"] == pytest.approx(0.44, rel=0.01)
    assert result["cmfb_ugbw_mhz"] == result["cmfb_ugbw_mhz_code16_cha"]
    # the second pole is 45 times higher, so it takes about 1.3 degrees
    assert result["cmfb_pm_deg_code16_cha"] == pytest.approx(
        90 - math.degrees(math.atan(0.44e6 / 20e6)), abs=0.2)


def test_cmfb_loop_below_0db_reads_0mhz(tmp_path, monkeypatch, capsys):
    write_design(tmp_path, chb={"cmfb_open": single_pole(0.5, 1e6)})
    result = printed(capsys, monkeypatch, tmp_path)
    assert result["cmfb_ugbw_mhz_open_chb"] == 0.0
    assert result["cmfb_ugbw_mhz"] == 0.0
    assert "cmfb_pm_deg" not in result and "cmfb_pm_deg_open_chb" not in result
    assert result["cmfb_dc_db_open_chb"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_cmfb_loop_above_0db_everywhere_exits_1(tmp_path, monkeypatch, capsys):
    write_design(tmp_path, cha={"cmfb_code16": single_pole(1e7, 1e3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "CMFB loop code16 cha" in capsys.readouterr().err


# refused returns

def drop_column(folder, path, columns):
    write_returns(folder / path, FREQUENCIES,
                  {name: [voltage_return(gain) for gain in gains] for name, gains in columns.items()})


def drop_field(path, row):
    lines = path.read_text().splitlines()
    lines[row] = " ".join(lines[row].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def shift_frequencies(folder):
    columns = {name: [complex(CURRENT_RETURN)] * len(FREQUENCIES) for name in ("a", "b")}
    write_returns(folder / "loop_i_0_0", [1.001 * f for f in FREQUENCIES], columns)


def shift_cmfb_frequencies(folder):
    columns = {"cmfb": [complex(CURRENT_RETURN)] * len(FREQUENCIES)}
    shifted = [1.001 * f for f in FREQUENCIES]
    write_returns(folder / "cmfb_i_1_16", shifted, columns)
    write_returns(folder / "cmfb_v_1_16", shifted,
                  {"cmfb": [voltage_return(gain) for gain in NOMINAL]})


DAMAGE = {
    "missing_file": (lambda folder: (folder / "loop_i_0_32").unlink(), "loop_i_0_32"),
    "missing_cmfb_file": (lambda folder: (folder / "cmfb_v_1_32").unlink(), "cmfb_v_1_32"),
    "missing_column": (lambda folder: drop_column(folder, "loop_v_1_31", {"a": NOMINAL}),
                       "no column b"),
    "missing_cmfb_column": (lambda folder: drop_column(folder, "cmfb_i_0_16", {"cm": NOMINAL}),
                            "no column cmfb"),
    "garbled_cmfb": (lambda folder: replace_field(folder / "cmfb_i_0_32", 12, 2, "0.3e"),
                     "not a number"),
    "short_line": (lambda folder: drop_field(folder / "cmfb_v_1_32", 30), "2 fields, not 3"),
    "garbled_number": (lambda folder: replace_field(folder / "loop_v_1_16", 5, 3, "1.2.3e4"),
                       "not a number"),
    "nan": (lambda folder: replace_field(folder / "loop_i_1_0", 40, 4, "nan"), "not finite"),
    "empty_file": (lambda folder: (folder / "loop_v_0_31").write_text(""), "empty"),
    "wrong_header": (lambda folder: replace_field(folder / "loop_v_0_16", 0, 0, "hertz"),
                     "header"),
    "frequencies_differ": (shift_frequencies, "share their frequencies"),
    "cmfb_frequencies_differ": (shift_cmfb_frequencies, "share their frequencies"),
}


@pytest.mark.parametrize("damage", sorted(DAMAGE))
def test_damaged_returns_fail(tmp_path, damage):
    write_design(tmp_path)
    change, message = DAMAGE[damage]
    change(tmp_path)
    with pytest.raises(post.PostError, match=message):
        post.figures(tmp_path)


def test_missing_file_exits_1(tmp_path, monkeypatch, capsys):
    write_design(tmp_path)
    (tmp_path / "loop_v_1_0").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "loop_v_1_0" in capsys.readouterr().err


# chopper states

def test_schematic_runs_cha_only(tmp_path, monkeypatch, capsys):
    monkeypatch.undo()
    assert post.STATES == ("1",)
    write_design(tmp_path, chb={"code16": single_pole(1e4, 1e3)})
    for path in tmp_path.glob("*_0_*"):
        path.unlink()
    result = printed(capsys, monkeypatch, tmp_path)
    assert result["chopper_cha"] == 1 and result["chopper_chb"] == 0
    assert result["op_off"] == 0
    assert "ugbw_mhz_code16_chb" not in result
    (tmp_path / "loop_v_1_16").unlink()
    with pytest.raises(post.PostError, match="loop_v_1_16"):
        post.figures(tmp_path)


# operating points

@pytest.mark.parametrize("setup", ["a", "b"])
@pytest.mark.parametrize("change, passes", [
    ({"cm": 0.999}, True), ({"cm": 1.001}, False), ({"cm": 0.801}, True), ({"cm": 0.799}, False),
    ({"pair_a": 204e-6 * 0.999}, True), ({"pair_a": 204e-6 * 1.001}, False),
    ({"pair_b": 136e-6 * 1.001}, True), ({"pair_b": 136e-6 * 0.999}, False)])
def test_operating_point_bounds(tmp_path, setup, change, passes):
    write_design(tmp_path)
    point = dict(POINT) | {f"{setup}_{key}": value for key, value in change.items()}
    write_point(tmp_path / "op_0_31", point)
    problems = []
    result = post.figures(tmp_path, problems=problems)
    assert result["op_off"] == (0.0 if passes else 1.0)
    assert len(problems) == (0 if passes else 1)
    if not passes:
        assert problems[0].startswith(f"{post.SETUPS[setup]}, code31 chb: the operating point is off")


def test_latched_point_fails(tmp_path, monkeypatch, capsys):
    # pair cut off on one side, the other taking the whole tail, outputs at the rails' mean
    write_design(tmp_path)
    point = dict(POINT) | {"b_cm": 1.75, "b_pair_a": 1e-12, "b_pair_b": 340e-6}
    write_point(tmp_path / "op_1_32", point)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    captured = capsys.readouterr()
    assert "op_off = 1.0000" in captured.out.splitlines()
    assert re.search(r"integrator, open cha.*common mode.*b_pair_a", captured.err)


@pytest.mark.parametrize("damage", ["missing", "no_pair", "garbled"])
def test_damaged_operating_point_fails(tmp_path, damage):
    write_design(tmp_path)
    path = tmp_path / "op_1_16"
    if damage == "missing":
        path.unlink()
    elif damage == "no_pair":
        write_point(path, {key: value for key, value in POINT.items() if key != "a_pair_b"})
    else:
        path.write_text(path.read_text().replace("0.89", "0.8.9"))
    with pytest.raises(post.PostError, match="op_1_16|a_pair_b"):
        post.figures(tmp_path)


# macromodel through the probe

MACROMODEL = {
    "gm1": 1e-3,
    "r1": 200e3,
    "c1": 16e-12,
    "gm2": 1e-3,
    "r2": 20e3,
    "c2": 0.25e-12,
    "rf": 10e3,
    "rg": 10e3,
}


def hand_loop(gm1, r1, c1, gm2, r2, c2, rf, rg):
    """T0, p1 and p2 with the feedback network loading the second stage."""
    r_out = r2 * (rf + rg) / (r2 + rf + rg)
    beta = rg / (rf + rg)
    return gm1 * r1 * gm2 * r_out * beta, 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * r_out * c2)


def hand_crossing_hz(t0, p1_hz, p2_hz):
    low, high = p1_hz, 1e12
    for _ in range(100):
        middle = math.sqrt(low * high)
        if t0 ** 2 > (1 + (middle / p1_hz) ** 2) * (1 + (middle / p2_hz) ** 2):
            low = middle
        else:
            high = middle
    return low


def test_macromodel_probe_matches_hand_values(tmp_path):
    _, log = run_ngspice("loopgain_macromodel.sp", tmp_path,
                         **{name: repr(value) for name, value in MACROMODEL.items()})
    assert (tmp_path / "loop_v_1").is_file() and (tmp_path / "loop_i_1").is_file(), log
    frequencies, voltage = post.read_returns(tmp_path / "loop_v_1")
    current_frequencies, current = post.read_returns(tmp_path / "loop_i_1")
    assert current_frequencies == frequencies
    gains = [post.loop_gain(v, i) for v, i in zip(voltage["a"], current["a"])]

    t0, p1_hz, p2_hz = hand_loop(**MACROMODEL)
    f_hz = hand_crossing_hz(t0, p1_hz, p2_hz)
    pm_deg = 180 - math.degrees(math.atan(f_hz / p1_hz) + math.atan(f_hz / p2_hz))
    assert 30e6 < f_hz < 60e6 and 50 < pm_deg < 70

    assert post.gain_at(frequencies, gains, 1.0, "a") == pytest.approx(20 * math.log10(t0), abs=1)
    crossing_hz, margin = post.integrator_crossing(frequencies, gains, "a")
    assert crossing_hz == pytest.approx(f_hz, rel=0.02)
    assert margin == pytest.approx(pm_deg, abs=2)

    # A flipped sign would put the margin 180 degrees away, well clear of 180 - PM too.
    assert abs(margin - (180 - pm_deg)) > 20
    _, flipped = post.falling_crossings(frequencies, [-gain for gain in gains])[-1]
    assert flipped == pytest.approx(pm_deg + 180, abs=2)

    # The single-ended probe of the CMFB loop reads the same loop.
    single = [post.loop_gain(v, i) for v, i in zip(voltage["cm"], current["cm"])]
    assert post.gain_at(frequencies, single, 1.0, "cm") == pytest.approx(20 * math.log10(t0),
                                                                           abs=1)
    single_hz, single_margin = post.last_crossing(frequencies, single, "cm")
    assert single_hz == pytest.approx(f_hz, rel=0.02)
    assert single_margin == pytest.approx(pm_deg, abs=2)

    # The voltage return alone misses the loading of r2 by the network, by about 6 dB.
    assert post.gain_at(frequencies, voltage["a"], 1.0, "a") > 20 * math.log10(t0) + 5
