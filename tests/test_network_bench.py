"""Network bench at tt on the schematic, against the gains worked out from the unit counts."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "network_gain.sp"
POST = ROOT / "benches" / "network_post.py"
DESIGN = ROOT / "design" / "gain_network.yaml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
RUNNER = ROOT / "benches" / "run.py"

CODES = 32
REFERENCE = 16
LSB_DB = 0.5
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# The bench and the hand values agree within 0.001 dB at both ends and 0.0003 LSB in DNL,
# with switch.tap_ohm taken finger by finger as the schematic draws the switch. The rest is
# the resistors, which read 0.04% low at 0.40 V above their body. Halving or doubling
# r_device, tap_ohm or rz_ohm moves one end or the other by 0.045 dB or more, so 0.02 dB
# splits the two. The DNL check alone catches a factor of 2 in r_device (0.012 LSB or more)
# but not every one in the switches, which the ends catch.
END_TOLERANCE_DB = 0.02
DNL_TOLERANCE_LSB = 0.01

# Code 16 in absolute terms catches a scale error shared by every resistor, which the
# relative figures hide. It reads 0.037 dB above the hand value, mostly because the hand value takes
# r_device at the kit's 25 C and the corrected model runs at 27 C. A factor of 2 in r_device
# moves it by 5 dB, in tap_ohm by 0.25 dB or more, and in rz_ohm by 0.09 dB or more, which
# the ends catch instead.
REFERENCE_TOLERANCE_DB = 0.1

# With R_A below R_B every code's current follows VINP at 0 degrees. Swapping VINP and VINN
# turns every code by 180 degrees, which the figures relative to code 16 cannot show.
PHASE_TOLERANCE_DEG = 1.0


# hand calculation

def hand_currents(design):
    """Differential current i(vxp) - i(vxn) of every code, in amperes."""
    p = design["devices_per_unit"]
    r_unit = design["resistor"]["r_device_ohm"] / p
    tap = design["switch"]["tap_ohm"]
    rz = design["switch"]["rz_ohm"]

    # R_B: whole devices in series, then units of p devices in parallel
    rb_units = design["rb"]["devices"] * p + design["rb"]["step_units"]
    assert rb_units == design["rb"]["units"]

    # fixed part: a 2x2 group is two parallel pairs in series, one device
    fixed_units = design["fixed"]["devices"] * p + design["fixed"]["step_units"]
    assert fixed_units == design["fixed"]["units"]

    r_b = rb_units * r_unit
    currents = []
    for code in range(CODES):
        ra_units = fixed_units + design["string_units"] - code
        assert ra_units == design["codes"][code]["units"]
        r_a = ra_units * r_unit + tap

        # one side: 0.5 V through R_A and -0.5 V through R_B into SUM, then SW1 to 0 V
        side = (0.5 / r_a - 0.5 / r_b) / (1 + rz * (1 / r_a + 1 / r_b))
        currents.append(2 * side)
    return currents


def hand_figures(currents):
    gains = [20 * math.log10(abs(current)) for current in currents]
    steps = [(gains[code + 1] - gains[code]) / LSB_DB - 1 for code in range(CODES - 1)]
    return {"low_db": gains[0] - gains[REFERENCE],
            "high_db": gains[-1] - gains[REFERENCE],
            "dnl_lsb": max(abs(step) for step in steps),
            "mag_db": gains}


@pytest.fixture(scope="module")
def hand():
    design = yaml.safe_load(DESIGN.read_text())
    currents = hand_currents(design)
    assert all(current > 0 for current in currents)
    return hand_figures(currents)


# bench run

@dataclass
class Run:
    problem: str = ""
    seconds: float = 0.0
    log: str = ""
    values: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)

    def need(self):
        if self.problem:
            pytest.fail(self.problem)
        return self

    @property
    def note(self):
        return f"(ngspice run took {self.seconds:.1f} s)"


def assemble(folder, pdk_root):
    """The netlist and a header as signoff's command mode gives them, at tt."""
    netlist = subprocess.run([sys.executable, "-m", "hubris.netlist", "--out", str(folder)],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    if netlist.returncode != 0:
        return f"hubris.netlist exited with {netlist.returncode}:\n{netlist.stderr}"

    if not any("{vdd}" in line for line in BENCH.read_text().splitlines()[1:]):
        return f"{BENCH.name} no longer feeds the network from {{vdd}}"
    header = ["* tt on the schematic", f".lib {pdk_root}/{MODELS} tt", ".temp 27",
              ".param vdd=1.8"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    return ""


def run_bench(folder):
    if shutil.which("ngspice") is None:
        return Run("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return Run("PDK_ROOT is not set")
    if not (Path(pdk_root) / MODELS).is_file():
        return Run(f"no {MODELS} under PDK_ROOT={pdk_root}")

    problem = assemble(folder, pdk_root)
    if problem:
        return Run(problem)

    # through the runner, with the corrected resistor model, as the sign-off runs it
    environment = {name: value for name, value in os.environ.items()
                   if name != "SPICE_USERINIT_DIR"}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "gain_network.spice"))
    start = time.monotonic()
    try:
        done = subprocess.run([sys.executable, str(RUNNER), str(BENCH), "--post", str(POST),
                               "--expect", "low_db", "high_db", "dnl_lsb"],
                              cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=600)
    except subprocess.TimeoutExpired:
        return Run("the runner timed out after 600 s", seconds=time.monotonic() - start)
    run = Run(seconds=time.monotonic() - start, log=done.stdout + done.stderr)
    if done.returncode != 0:
        run.problem = f"benches/run.py exited with {done.returncode} {run.note}:\n{run.log[-3000:]}"
        return run

    # printed figures
    for line in (folder / "run.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match and match[1].startswith(("mag_db_", "phase_deg_")):
            run.values[match[1]] = float(match[2])
    if len(run.values) != 2 * CODES:
        run.problem = (f"ngspice printed {len(run.values)} of {2 * CODES} figures "
                       f"{run.note}:\n{run.log[-3000:]}")
        return run

    post = (folder / "post.log").read_text()
    for line in post.splitlines():
        match = FIGURE.match(line)
        if not match:
            run.problem = f"network_post.py printed an unreadable line: {line!r}"
            return run
        run.figures[match[1]] = float(match[2])
    if set(run.figures) != {"low_db", "high_db", "dnl_lsb"}:
        run.problem = f"network_post.py printed {sorted(run.figures)}:\n{post}"
    return run


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("network_bench"))


# checks

@pytest.mark.parametrize("name", ["low_db", "high_db"])
def test_end_gain_matches_hand(bench, hand, name):
    run = bench.need()
    measured, expected = run.figures[name], hand[name]
    assert abs(measured - expected) <= END_TOLERANCE_DB, (
        f"{name}: bench {measured:.4f} dB, hand {expected:.4f} dB, "
        f"tolerance {END_TOLERANCE_DB} dB {run.note}")


def test_largest_dnl_matches_hand(bench, hand):
    run = bench.need()
    measured, expected = run.figures["dnl_lsb"], hand["dnl_lsb"]
    assert abs(measured - expected) <= DNL_TOLERANCE_LSB, (
        f"dnl_lsb: bench {measured:.4f} LSB, hand {expected:.4f} LSB, "
        f"tolerance {DNL_TOLERANCE_LSB} LSB {run.note}")


def test_every_code_matches_hand(bench, hand):
    run = bench.need()
    reference = run.values[f"mag_db_{REFERENCE}"]
    off = {}
    for code in range(CODES):
        measured = run.values[f"mag_db_{code}"] - reference
        expected = hand["mag_db"][code] - hand["mag_db"][REFERENCE]
        if abs(measured - expected) > END_TOLERANCE_DB:
            off[code] = (round(measured, 4), round(expected, 4))
    assert not off, f"codes off by more than {END_TOLERANCE_DB} dB (bench, hand): {off} {run.note}"


def test_reference_code_current(bench, hand):
    run = bench.need()
    measured = run.values[f"mag_db_{REFERENCE}"]
    expected = hand["mag_db"][REFERENCE]
    assert abs(measured - expected) <= REFERENCE_TOLERANCE_DB, (
        f"code {REFERENCE}: bench {measured:.4f} dB, hand {expected:.4f} dB re 1 A {run.note}")


def test_output_in_phase_with_vinp(bench):
    run = bench.need()
    turned = {code: run.values[f"phase_deg_{code}"] for code in range(CODES)
              if abs(run.values[f"phase_deg_{code}"]) > PHASE_TOLERANCE_DEG}
    assert not turned, f"codes not in phase with VINP (degrees): {turned} {run.note}"
