"""Noise bench at tt through benches/run.py, its servo cross-check, its latch check and its post script."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest
import yaml
from spice_runner import render_netlists
from test_network_bench import hand_currents

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.sp"
SERVO = ROOT / "tests" / "cases" / "noise_servo.sp"
POST = ROOT / "benches" / "noise_post.py"
RUNNER = ROOT / "benches" / "run.py"
NETWORK = ROOT / "design" / "gain_network.yaml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = ("gain_network", "int_cap", "chopper_in", "ota_core", "ct_integrator")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

sys.path.insert(0, str(POST.parent))
spec = importlib.util.spec_from_file_location("noise_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

# The servo run and the bench share every device and the noise gain, so only the
# referral differs: the bench DAC's flat 1.2 against the servo's integrator near 200.
SERVO_TOLERANCE = 0.02
CODE = 16


# runs through the runner, as signoff's command mode gives them

def prepare(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = render_netlists(folder / "netlist")
    header = ["* tt on the schematic", f".lib {pdk_root}/{MODELS} tt", ".temp 27", ".param vdd=1.8",
              f".include {netlist / 'bench_values.spice'}", f".include {netlist / 'bench_dac.spice'}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("".join((netlist / f"{cell}.spice").read_text()
                                                for cell in CELLS))
    return folder


def run(folder, bench):
    folder.mkdir(exist_ok=True)
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder.parent / "header.spice"),
                       SIGNOFF_NETLIST=str(folder.parent / "cells.spice"))
    start = time.monotonic()
    done = subprocess.run([sys.executable, str(RUNNER), str(bench), "--post", str(POST),
                           "--expect", "vn_10k_nv", "dac_vn_10k_nv", "gain_10k"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    seconds = time.monotonic() - start
    figures = {}
    for line in (folder / "post.log").read_text().splitlines() if (folder / "post.log").exists() else []:
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return done.returncode, figures, done.stdout + done.stderr, seconds


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    return prepare(tmp_path_factory.mktemp("noise_bench"))


def finished(folder, deck, what):
    code, figures, log, seconds = run(folder, deck)
    if code != 0:
        pytest.fail(f"the {what} exited with {code} after {seconds:.0f} s:\n{log[-3000:]}")
    return figures


@pytest.fixture(scope="module")
def bench(prepared):
    return finished(prepared / "bench", BENCH, "noise bench")


@pytest.fixture(scope="module")
def servo(prepared):
    return finished(prepared / "servo", SERVO, "servo run")


def test_servo_run_agrees_with_the_bench(bench, servo):
    assert bench["op_off"] == 0 and servo["op_off"] == 0
    ratio = bench["vn_10k_nv"] / servo["vn_10k_nv"]
    print(f"\nnoise at 10 kHz, tt: bench {bench['vn_10k_nv']:.3f}, servo {servo['vn_10k_nv']:.3f} "
          f"nV/rtHz; closed-loop gain {bench['gain_10k']:.4f} and {servo['gain_10k']:.2f}")
    assert abs(ratio - 1) <= SERVO_TOLERANCE
    # the two referrals differ by two orders, so agreement is not a shared gain
    assert servo["gain_10k"] > 50 * bench["gain_10k"]


def test_dac_noise_adds_to_the_row(bench):
    # the row's run has R_D noiseless, the second run adds its thermal noise in power
    added = math.sqrt(bench["dac_vn_10k_nv"] ** 2 - bench["vn_10k_nv"] ** 2)
    assert added == pytest.approx(bench["vn_dac_nv"], rel=1e-3)
    assert bench["dac_vn_10k_nv"] > bench["vn_10k_nv"]


def test_closed_loop_gain_against_the_network(bench):
    """Input to output at 10 kHz is the code's current times R_D over the DAC's gain."""
    design = yaml.safe_load(NETWORK.read_text())
    # The DAC joins at SUMP, so SW1 carries only the difference of the two currents,
    # which the loop holds near zero, and drops out. hand_currents takes the kit's
    # 25 C, where R_D is read from the run at 27 C, which puts the hand value 0.5% low.
    design["switch"]["rz_ohm"] = 0.0
    current = hand_currents(design)[CODE]
    hand = current * bench["r_dac_ohm"]
    print(f"\nclosed-loop gain at 10 kHz: bench {bench['gain_10k']:.4f}, hand {hand:.4f}")
    assert bench["gain_10k"] == pytest.approx(hand, rel=0.01)


def test_latched_point_fails_the_bench(prepared, tmp_path):
    # inputs and DAC at the supply cut the PMOS pair off, and the CMFB drives the outputs to a rail
    text = BENCH.read_text()
    forced, count = re.subn(r"^Vcm vcm 0 \{vin_cm\}$", "Vcm vcm 0 {vdd}", text, flags=re.M)
    assert count == 1, "the noise bench no longer sets its input common mode on one line"
    deck = tmp_path / "noise_latched.sp"
    deck.write_text(forced)
    code, figures, log, _ = run(prepared / "latched", deck)
    assert code == 0, log[-2000:]
    assert figures["op_off"] == 1, log[-2000:]
    assert "operating point is off" in log, log[-2000:]
    print(f"\nforced latch: output common mode {figures['out_cm_v']:.3f} V, pair "
          f"{figures['pair_a_ua']:.3g} and {figures['pair_b_ua']:.3g} uA")


# post script on written files

def write_table(path, columns):
    Path(path).write_text(" ".join(columns) + "\n"
                          + " ".join(repr(value) for value in columns.values()) + "\n")


DEVICES = {
    "onoise.m.xdut.xota.xmpa.msky130_fd_pr__pfet_01v8": 3e-8,
    "onoise.m.xdut.xota.xmpa.msky130_fd_pr__pfet_01v8.1overf": 2.9e-8,
    "onoise.m.xdut.xota.xmpa.msky130_fd_pr__pfet_01v8.id": 0.7e-8,
    "onoise.m.xdut.xota.xmsa.msky130_fd_pr__nfet_01v8": 2e-8,
    "onoise_r.xdut.xnet.xrrbp0_0.x0.rtwin": 1e-8,
    "onoise_r.xdut.xnet.xrrbp0_0.x0.rtwin_thermal": 1e-8,
    "onoise_r.xdut.xota.xrsa_0.x0.rend1": 0.5e-8,
    "onoise.m.xdut.xnet.xmrzp_0.msky130_fd_pr__nfet_01v8": 0.4e-8,
}
GAIN = 2.0


def write_run(folder, devices=None, dac=1e-8, gain=GAIN, point=None):
    devices = DEVICES if devices is None else devices
    totals = {name: value for name, value in devices.items() if name.count(".") <= 5
              and not name.endswith(("_thermal", ".1overf", ".id"))}
    for stem, extra in (("noise_row", {}), ("noise_dac", {"onoise_r.xdac.rdp": dac})):
        columns = {**devices, **extra}
        total = math.sqrt(sum(value ** 2 for value in {**totals, **extra}.values()))
        write_table(folder / stem, {"frequency": 1e4, "inoise_spectrum": total / gain,
                                    **columns, "onoise_spectrum": total})
    write_table(folder / "gain", {"frequency": 1e4, "gain": gain})
    write_table(folder / "oppoint", point or {"vdd": 1.8, "out_cm": 0.88, "out_diff": 0.0,
                                              "v(vcmo)": 0.9, "pair_a": 160e-6, "pair_b": -160e-6,
                                              "v(pair_design)": 170e-6, "r_dac": -4349.0})


def test_groups_by_hand(tmp_path):
    write_run(tmp_path)
    result = post.figures(tmp_path)
    assert result["vn_pair_nv"] == pytest.approx(3e-8 / GAIN * 1e9, rel=1e-9)
    assert result["vn_sinks_nv"] == pytest.approx(2e-8 / GAIN * 1e9, rel=1e-9)
    assert result["vn_network_nv"] == pytest.approx(1e-8 / GAIN * 1e9, rel=1e-9)
    assert result["vn_degeneration_nv"] == pytest.approx(0.5e-8 / GAIN * 1e9, rel=1e-9)
    assert result["vn_switches_nv"] == pytest.approx(0.4e-8 / GAIN * 1e9, rel=1e-9)
    total = math.sqrt(3 ** 2 + 2 ** 2 + 1 + 0.5 ** 2 + 0.4 ** 2) * 1e-8
    assert result["vn_10k_nv"] == pytest.approx(total / GAIN * 1e9, rel=1e-9)
    assert result["dac_vn_10k_nv"] == pytest.approx(math.sqrt(total ** 2 + 1e-16) / GAIN * 1e9,
                                                    rel=1e-9)
    assert result["vn_dac_nv"] == pytest.approx(1e-8 / GAIN * 1e9, rel=1e-9)
    assert result["pair_b_ua"] == pytest.approx(160, rel=1e-9)


def test_device_outside_every_group_fails(tmp_path):
    write_run(tmp_path, DEVICES | {"onoise.m.xdut.xota.xmextra.msky130_fd_pr__nfet_01v8": 1e-9})
    with pytest.raises(post.PostError, match="xmextra.* 0 groups"):
        post.figures(tmp_path)


def test_devices_short_of_the_total_fail(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_row"
    lines = path.read_text().splitlines()
    names, values = lines[0].split(), lines[1].split()
    values[names.index("onoise_spectrum")] = repr(float(values[names.index("onoise_spectrum")]) * 1.01)
    path.write_text(lines[0] + "\n" + " ".join(values) + "\n")
    with pytest.raises(post.PostError, match="sum to"):
        post.figures(tmp_path)


def test_noisy_dac_in_the_row_fails(tmp_path):
    write_run(tmp_path, DEVICES | {"onoise_r.xdac.rdn": 1e-9})
    with pytest.raises(post.PostError, match="R_D is noisy"):
        post.figures(tmp_path)


def test_quiet_dac_in_its_own_run_fails(tmp_path):
    write_run(tmp_path, dac=0.0)
    with pytest.raises(post.PostError, match="R_D gave no noise"):
        post.figures(tmp_path)


@pytest.mark.parametrize("stem", ["noise_row", "noise_dac", "gain", "oppoint"])
def test_missing_file_fails(tmp_path, stem):
    write_run(tmp_path)
    (tmp_path / stem).unlink()
    with pytest.raises(post.PostError, match=stem):
        post.figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_row"
    path.write_text(path.read_text().replace("3e-08", "3e-0.8", 1))
    with pytest.raises(post.PostError, match="not a number"):
        post.figures(tmp_path)


@pytest.mark.parametrize("name, past, inside", [("out_cm", 1.001, 0.999), ("out_cm", 0.799, 0.801),
                                                 ("pair_a", 204.2e-6, 203.8e-6),
                                                 ("pair_b", -135.8e-6, -136.2e-6)])
def test_operating_point_just_past_a_bound_fails(tmp_path, name, past, inside):
    point = {"vdd": 1.8, "out_cm": 0.88, "out_diff": 0.0, "v(vcmo)": 0.9, "pair_a": 160e-6,
             "pair_b": -160e-6, "v(pair_design)": 170e-6, "r_dac": -4349.0}
    write_run(tmp_path, point=point | {name: past})
    assert post.figures(tmp_path)["op_off"] == 1
    write_run(tmp_path, point=point | {name: inside})
    assert post.figures(tmp_path)["op_off"] == 0


def test_main_without_folder_exits_1(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
