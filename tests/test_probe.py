import math
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from hubris.layout import gain_network as gn

ROOT = Path(__file__).resolve().parent.parent

# sky130A.tech: contact resistance per cut (ohm) and Magic's cut grid (border, cut, space, nm)
LICON_OHM = 185.0
MCON_OHM = 9.3
LICON_GRID = (0, 170, 170)
MCON_GRID = (0, 170, 190)


def cuts_along(length_nm, grid):
    border, size, space = grid
    return (length_nm - 2 * border + space) // (size + space)


def contact_estimate(w_um, strips):
    """Diffusion contacts and mcons of one side of a switch, strips in parallel, li left out."""
    # the generator's contact runs 0.12 um short of the finger width
    length = int(round(w_um * 1000)) - 120
    per_strip = (LICON_OHM / cuts_along(length, LICON_GRID)
                 + MCON_OHM / cuts_along(length, MCON_GRID))
    return per_strip / strips


@pytest.fixture(scope="module")
def contacts():
    return gn.load_contacts(ROOT / "design" / "cell_contacts.yaml")


@pytest.mark.parametrize("key, w_um, strips", [
    ("tap_drain_ohm", 2.5, 4), ("tap_source_ohm", 2.5, 5),
    ("rz_drain_ohm", 5.0, 4), ("rz_source_ohm", 5.0, 5)])
def test_switch_contacts_near_hand_value(contacts, key, w_um, strips):
    # the extraction adds li and diffusion to the cuts, so it reads above the estimate, but a
    # factor of 2 either way falls outside
    hand = contact_estimate(w_um, strips)
    assert hand <= contacts[key] < 2 * hand, (key, contacts[key], hand)


def test_pad_contacts_near_hand_value(contacts):
    # xpc head of 5.73 x 2.16 um at 152 ohm a cut, and the mcons of the pad
    head = 152.0 / (cuts_along(5730, LICON_GRID) * cuts_along(2160, LICON_GRID))
    pad = 9.3 / (cuts_along(5570, MCON_GRID) * cuts_along(1985, MCON_GRID))
    hand = head + pad
    assert hand <= contacts["pad_ohm"] < 2 * hand


def test_missing_or_garbled_contacts_fail(tmp_path):
    with pytest.raises(gn.LayoutError, match="no such file"):
        gn.load_contacts(tmp_path / "absent.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("pad_ohm: [1\n")
    with pytest.raises(gn.LayoutError, match="not YAML"):
        gn.load_contacts(garbled)
    partial = tmp_path / "partial.yaml"
    partial.write_text("pad_ohm: 2.6\ntap_drain_ohm: -1\n")
    with pytest.raises(gn.LayoutError, match="tap_drain_ohm"):
        gn.load_contacts(partial)


def test_committed_contacts_match_a_new_probe(tmp_path, contacts):
    out = tmp_path / "cell_contacts.yaml"
    run = subprocess.run([sys.executable, "-m", "hubris.layout.probe", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    fresh = yaml.safe_load(out.read_text())
    for key, value in contacts.items():
        assert math.isclose(fresh[key], value, rel_tol=0.01), (key, fresh[key], value)
