"""Top cell ct_integrator: its ports against the sign-off configuration and the wiring of its four cells."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ct_integrator.toml"
CODES = 32


def cards(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [card.split() for card in joined]


def heads(folder):
    """{cell: ports} of every .subckt line in the rendered netlists."""
    found = {}
    for path in folder.glob("*.spice"):
        for card in cards(path.read_text()):
            if card[0].lower() == ".subckt":
                found[card[1]] = card[2:]
    return found


@pytest.fixture(scope="module")
def top(netlists):
    body = cards((netlists / "ct_integrator.spice").read_text())
    assert body[0][:2] == [".subckt", "ct_integrator"] and body[-1][0] == ".ends"
    return body[0][2:], {card[0]: card[1:] for card in body[1:-1]}


def test_ports_match_the_plan_and_the_config(top):
    ports, _ = top
    plan = (["VINP", "VINN", "SUMP", "SUMN", "VOUTP", "VOUTN"]
            + [f"SEL[{code}]" for code in range(CODES)]
            + ["RZ", "RZB", "CHA", "CHB", "VCMO", "IBIAS", "VDD", "VSS"])
    assert ports == plan
    config = tomllib.loads(CONFIG.read_text())
    [entry] = [cell for cell in config["cell"] if cell["name"] == "ct_integrator"]
    assert entry["ports"].split() == plan
    assert entry["layout"] == ""


def test_instances_wire_the_cells(top, netlists):
    ports, instances = top
    cells = heads(netlists)
    wired = {}
    for name, words in instances.items():
        assert not any("=" in word for word in words), f"{name} carries a parameter: {words}"
        cell = words[-1]
        assert cell in ("gain_network", "int_cap", "chopper_in", "ota_core"), name
        assert len(words) - 1 == len(cells[cell]), f"{name}: {len(words) - 1} nets for {cell}"
        wired[cell] = dict(zip(cells[cell], words[:-1]))
    assert sorted(wired) == ["chopper_in", "gain_network", "int_cap", "ota_core"]

    network, capacitor = wired["gain_network"], wired["int_cap"]
    chopper, amplifier = wired["chopper_in"], wired["ota_core"]
    for port in ["VINP", "VINN", "SUMP", "SUMN", "RZ", "VSS"] + [f"SEL[{c}]" for c in range(CODES)]:
        assert network[port] == port
    # the capacitor from each summing side goes to the opposite output, the OTA's inverting one
    assert capacitor == {"XP": network["XP"], "XN": network["XN"], "OUTP": "VOUTP", "OUTN": "VOUTN"}
    assert (chopper["XP"], chopper["XN"]) == (network["XP"], network["XN"])
    assert (amplifier["INP"], amplifier["INN"]) == (chopper["INP"], chopper["INN"])
    assert (amplifier["OUTP"], amplifier["OUTN"]) == ("VOUTP", "VOUTN")
    assert amplifier["CMFB_OUT"] == amplifier["CMFB_IN"] not in ports
    for port in ("CHA", "CHB", "VCMO", "IBIAS", "VDD", "VSS"):
        assert amplifier[port] == port
    assert chopper["CHA"] == "CHA" and chopper["CHB"] == "CHB"


def test_no_multiplier(netlists):
    text = (netlists / "ct_integrator.spice").read_text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
