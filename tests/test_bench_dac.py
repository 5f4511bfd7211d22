"""Bench DAC: its resistor against the kit's xhigh_po body, and the loop's noise gain at code 16."""

import math
import re
import time
from pathlib import Path

import pytest
import yaml
from spice_runner import run_ngspice

from hubris import models, ota

ROOT = Path(__file__).resolve().parents[1]
SEED = ROOT / "design" / "ota_seed.yaml"
DESIGN = ROOT / "design" / "ct_integrator.yaml"
NETWORK = ROOT / "design" / "gain_network.yaml"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CODE = 16
ROOM_C = 27.0
HOT_C = 125.0

# probe figures and their temperatures
PROBE_POINTS = {"r_hot": HOT_C, "r_room": ROOM_C, "r_cold": -40.0}

# Dropping tc2 moves R_D by 3.5% at 125 C and 0.97% at -40 C, and a tnom of 27 in place of
# 25 moves it by 0.50% and 0.48%. 1e-4 sits well under both and well over the 7 digits that
# ngspice prints and the rounding of r_dac in bench_values.spice. At 27 C tc2 is worth only
# 1.4e-5, so that point checks tnom alone.
RESISTANCE_TOLERANCE = 1e-4
NOISE_TOLERANCE = 0.01

# ideal amplifier of the noise-gain deck
R_N_OHM = 1e3
AMP_GAIN = 1e6

# A dropped R_D takes the hand ratio from 3.67 to 2.85 and a doubled one to 4.49, so 1%
# splits both from the simulation. The architecture's 3.88 is 2 + 1 + 1/1.13, which holds
# when G_A - G_B is exactly 1/r_ref at code 16.
NOISE_GAIN_HAND_TOLERANCE = 0.01
NOISE_GAIN_ARCHITECTURE = 3.88
NOISE_GAIN_ARCHITECTURE_TOLERANCE = 0.02


# shared helpers

def need(figures, names, log):
    """The named figures, each present and finite; fails the test otherwise."""
    missing = [name for name in names if name not in figures]
    if missing:
        pytest.fail(f"ngspice printed no {', '.join(missing)}:\n{log[-2000:]}")
    values = {name: figures[name] for name in names}
    bad = {name: value for name, value in values.items() if not math.isfinite(value)}
    if bad:
        pytest.fail(f"ngspice printed figures that are not finite: {bad}\n{log[-2000:]}")
    return values


def body_terms():
    """tc1, tc2 and tnom of the kit's xhigh_po body, evaluated at tt."""
    terms = models.read_kit().models["resbody"]
    scope = models.kit_globals()
    return {name: models.evaluate(text, scope) for name, text in terms.items()}


def dac_ohm(temp_c, terms):
    rise = temp_c - terms["tnom"]
    r_dac = ota.bench_values(SEED, DESIGN)["r_dac"]
    return r_dac * (1 + terms["tc1"] * rise + terms["tc2"] * rise ** 2)


def timed_run(deck, tmp_path, **values):
    start = time.monotonic()
    figures, log = run_ngspice(deck, tmp_path, **values)
    return figures, log, time.monotonic() - start


@pytest.fixture(scope="module")
def terms():
    return body_terms()


# resistor probe

@pytest.fixture(scope="module")
def probe(netlists, tmp_path_factory):
    return timed_run("bench_dac_probe.sp", tmp_path_factory.mktemp("probe"),
                     netlist=str(netlists))


@pytest.mark.parametrize("name", PROBE_POINTS)
def test_dac_resistance_follows_the_kit_body(probe, terms, name):
    figures, log, seconds = probe
    simulated = need(figures, [name], log)[name]
    hand = dac_ohm(PROBE_POINTS[name], terms)
    assert simulated == pytest.approx(hand, rel=RESISTANCE_TOLERANCE), (
        f"R_D at {PROBE_POINTS[name]} C: ngspice {simulated:.3f} ohm, hand {hand:.3f} ohm "
        f"(ngspice run {seconds:.1f} s)")


@pytest.mark.parametrize("name", ["r_hot", "r_cold"])
def test_tolerance_splits_the_model_faults(terms, name):
    temp_c = PROBE_POINTS[name]
    right = dac_ohm(temp_c, terms)
    for fault in ({"tc2": 0.0}, {"tnom": 27.0}):
        wrong = dac_ohm(temp_c, {**terms, **fault})
        assert abs(wrong / right - 1) > 10 * RESISTANCE_TOLERANCE, (fault, temp_c)


def test_quiet_dac_adds_no_noise(probe):
    figures, log, _ = probe
    assert need(figures, ["quiet_onoise"], log)["quiet_onoise"] == 0.0


def test_noisy_dac_gives_thermal_noise(probe, terms):
    figures, log, seconds = probe
    values = need(figures, ["noisy_inoise", "noisy_own"], log)
    r_hot = dac_ohm(HOT_C, terms)
    hand = 4 * BOLTZMANN * (HOT_C + KELVIN) / r_hot

    # the source's noise current, and the resistor's own output voltage over R
    for name, density in (("noisy_inoise", values["noisy_inoise"] ** 2),
                          ("noisy_own", (values["noisy_own"] / r_hot) ** 2)):
        assert density == pytest.approx(hand, rel=NOISE_TOLERANCE), (
            f"{name}: {density:.4e} A2/Hz, 4kT/R {hand:.4e} A2/Hz (ngspice run {seconds:.1f} s)")


# rendered model and design value

def model_terms(text, name="bench_dac_res"):
    """{term: text} of the one .model card of that name."""
    cards = [line for line in text.splitlines()
             if re.match(rf"\.model\s+{name}\s", line, re.IGNORECASE)]
    if len(cards) != 1:
        pytest.fail(f"{len(cards)} .model {name} cards")
    words = cards[0].split(None, 3)
    if len(words) < 4 or words[2].lower() != "r":
        pytest.fail(f"not a plain r model: {cards[0]!r}")
    return {key.lower(): value
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", words[3])}


def test_rendered_model_carries_the_kit_terms(netlists):
    rendered = model_terms((netlists / "bench_dac.spice").read_text())
    kit = models.read_kit().models["resbody"]
    assert rendered == kit


def test_model_reader_rejects_a_missing_or_doubled_card():
    card = ".model bench_dac_res r tc1={-1e-3} tc2=2e-6 tnom=25"
    assert model_terms(f"* head\n{card}\n") == {"tc1": "{-1e-3}", "tc2": "2e-6", "tnom": "25"}
    for text in ("* head\n.param dac_gain=1\n", f"{card}\n{card}\n",
                 ".model bench_dac_res\n"):
        with pytest.raises(pytest.fail.Exception):
            model_terms(text)


def test_dac_gain_reads_the_design():
    design = yaml.safe_load(DESIGN.read_text())
    assert ota.dac_gain(DESIGN) == design["dac"]["bench_gain"]


@pytest.mark.parametrize("gain", [None, -1.0])
def test_dac_gain_missing_or_negative_raises(tmp_path, gain):
    tree = yaml.safe_load(DESIGN.read_text())
    if gain is None:
        del tree["dac"]["bench_gain"]
    else:
        tree["dac"]["bench_gain"] = gain
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(tree))
    with pytest.raises(ota.DrawnError, match="dac.bench_gain"):
        ota.dac_gain(path)


# noise gain at code 16

def noise_gain(figures, log, r_n_ohm=R_N_OHM, temp_c=ROOM_C):
    """R_n's output noise referred to the input, over R_n's own noise."""
    values = need(figures, ["rn_onoise", "closed_gain"], log)
    if values["closed_gain"] <= 0 or values["rn_onoise"] <= 0:
        pytest.fail(f"closed-loop gain {values['closed_gain']:g} and R_n noise "
                    f"{values['rn_onoise']:g} must both be positive:\n{log[-2000:]}")
    source = math.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * r_n_ohm)
    return values["rn_onoise"] / values["closed_gain"] / source


def hand_noise_gain(network, g_dac, wire=False):
    """(G_A + G_B + G_D) / (G_A - G_B) at code 16.

    SW1 and the common wiring sit in series with all three conductances, so they drop
    out of the ratio. The schematic draws no wiring, so wire=False matches it.
    """
    entry = network["codes"][CODE]
    assert entry["code"] == CODE
    r_unit = network["r_unit_ohm"]
    r_a = entry["units"] * r_unit + network["switch"]["tap_ohm"]
    r_b = network["rb"]["units"] * r_unit
    if wire:
        r_a += network["wire"]["ra_ohm"][CODE]
        r_b += network["wire"]["rb_ohm"]
    g_a, g_b = 1 / r_a, 1 / r_b
    return (g_a + g_b + g_dac) / (g_a - g_b)


@pytest.fixture(scope="module")
def hand(terms):
    network = yaml.safe_load(NETWORK.read_text())
    g_dac = 1 / dac_ohm(ROOM_C, terms)
    return {"schematic": hand_noise_gain(network, g_dac),
            "wired": hand_noise_gain(network, g_dac, wire=True),
            "no_dac": hand_noise_gain(network, 0.0),
            "double_dac": hand_noise_gain(network, 2 * g_dac)}


@pytest.fixture(scope="module")
def loop(netlists, tmp_path_factory):
    return timed_run("noise_gain_ideal.sp", tmp_path_factory.mktemp("noise_gain"),
                     netlist=str(netlists), r_n=f"{R_N_OHM:g}", amp_gain=f"{AMP_GAIN:g}")


def test_noise_gain_matches_the_conductances(loop, hand):
    figures, log, seconds = loop
    simulated = noise_gain(figures, log)
    assert simulated == pytest.approx(hand["schematic"], rel=NOISE_GAIN_HAND_TOLERANCE), (
        f"noise gain at code {CODE}: ngspice {simulated:.4f}, hand {hand['schematic']:.4f} "
        f"(ngspice run {seconds:.1f} s)")


def test_hand_tolerance_splits_a_dropped_or_doubled_dac(hand):
    for fault in ("no_dac", "double_dac"):
        assert abs(hand[fault] / hand["schematic"] - 1) > 10 * NOISE_GAIN_HAND_TOLERANCE, fault


@pytest.mark.xfail(reason="listed miss: the schematic reads 3.669 against 3.88 (-5.4%); the hand "
                          "value from its conductances is 3.672, and 3.772 with the solver's "
                          "wiring, because G_A - G_B at code 16 is 1.081/r_ref on the schematic "
                          "and 1.027/r_ref with the wiring", strict=False)
def test_noise_gain_matches_the_architecture(loop, hand):
    figures, log, seconds = loop
    simulated = noise_gain(figures, log)
    assert simulated == pytest.approx(NOISE_GAIN_ARCHITECTURE,
                                      rel=NOISE_GAIN_ARCHITECTURE_TOLERANCE), (
        f"noise gain at code {CODE}: ngspice {simulated:.4f}, architecture "
        f"{NOISE_GAIN_ARCHITECTURE}, hand {hand['schematic']:.4f} on the schematic and "
        f"{hand['wired']:.4f} with the solver's wiring (ngspice run {seconds:.1f} s)")


def test_noise_gain_reader():
    source = math.sqrt(4 * BOLTZMANN * (ROOM_C + KELVIN) * R_N_OHM)
    good = {"rn_onoise": 3.5 * 1.2 * source, "closed_gain": 1.2}
    assert noise_gain(good, "") == pytest.approx(3.5, rel=1e-12)

    for broken in ({"closed_gain": 1.2},
                   {"rn_onoise": good["rn_onoise"]},
                   {**good, "closed_gain": 0.0},
                   {**good, "rn_onoise": -good["rn_onoise"]},
                   {**good, "rn_onoise": math.nan},
                   {**good, "closed_gain": math.inf}):
        with pytest.raises(pytest.fail.Exception):
            noise_gain(broken, "")
