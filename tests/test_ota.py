"""Drawn cells ota_core, chopper_in and int_cap: start-up, rendered netlists and design values."""

import re
import time
import tomllib
from pathlib import Path

import pytest
import yaml
from spice_runner import run_ngspice

from hubris import ota

ROOT = Path(__file__).resolve().parents[1]
SEED = ROOT / "design" / "ota_seed.yaml"
DESIGN = ROOT / "design" / "ct_integrator.yaml"
CONFIG = ROOT / "signoff" / "ct_integrator.toml"

CELLS = ("ota_core", "chopper_in", "int_cap")

# Every branch of ota_core that carries a bias current. The output chopper is left out
# because half of its switches carry nothing, and the on half carries the cascode current.
BRANCHES = ("mpa", "mpb", "mtail", "msa", "msb", "mna", "mnb", "mqa", "mqb",
            "mta", "mtb", "mua", "mub", "mdap", "mdav", "mdbn", "mdbv", "mdta", "mdtb",
            "mdls", "mdlc", "mref", "mltl", "mrtl", "mltp", "mrtp", "mlpc", "mrpc",
            "mpsk", "mrsk", "mpnc", "mrnc")
SETTLED = 0.10

# The kit's MIM model gives 2 fF/um2 over each side grown by 0.15 um.
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15


# Values are compared in pF and uA, because pytest.approx also accepts anything within
# 1e-12 of the expected value, which is most of a load capacitance in farads.
def hand_c_int_pf():
    seed = yaml.safe_load(SEED.read_text())
    design = yaml.safe_load(DESIGN.read_text())
    return 0.5 / design["sample_hz"] / seed["network"]["r_ref_ohm"] * 1e12


# start-up

def startup(folder, tmp_path, ibias_final):
    start = time.monotonic()
    figures, log = run_ngspice("ota_startup.sp", tmp_path, netlist=str(folder),
                               ibias_final=ibias_final)
    return figures, log, time.monotonic() - start


def unsettled(figures):
    """Branches whose current at the end of the ramp is off its operating point by over 10%."""
    missing = [name for name in BRANCHES
               if f"op_{name}" not in figures or f"end_{name}" not in figures]
    assert not missing, f"branches missing from the ngspice output: {missing}"
    dead = [name for name in BRANCHES if abs(figures[f"op_{name}"]) < 1e-9]
    assert not dead, f"branches carrying nothing at the operating point: {dead}"

    off = {}
    for name in BRANCHES:
        reference, end = figures[f"op_{name}"], figures[f"end_{name}"]
        error = abs(end - reference) / abs(reference)
        if error > SETTLED:
            off[name] = (end, reference, round(error, 3))
    return off


@pytest.fixture(scope="module")
def ramped(netlists, tmp_path_factory):
    return startup(netlists, tmp_path_factory.mktemp("startup"), "{ibias}")


def test_startup_reaches_the_operating_point(ramped):
    figures, log, seconds = ramped
    off = unsettled(figures)
    assert not off, (f"branches off their operating point (end, op, error) after "
                     f"{seconds:.1f} s of ngspice: {off}\n{log[-2000:]}")


def test_operating_point_carries_the_drawn_currents(ramped):
    figures, _, _ = ramped
    seed = yaml.safe_load(SEED.read_text())
    design = yaml.safe_load(DESIGN.read_text())
    devices = ota.changed(seed["devices"], design["ota"]["drawn"]["devices"], DESIGN)
    drawn = {"mtail": "tail", "mpa": "pair", "msa": "sink", "mna": "ncascode", "mqa": "pcascode"}
    for name, device in drawn.items():
        assert figures[f"op_{name}"] * 1e6 == pytest.approx(devices[device]["current_ua"],
                                                            rel=SETTLED), name
    top_ua = (figures["op_mta"] + figures["op_mua"]) * 1e6
    assert top_ua == pytest.approx(devices["top"]["current_ua"], rel=SETTLED)
    ibias_ua = design["ota"]["bias"]["ibias_ua"]
    assert figures["op_mref"] * 1e6 == pytest.approx(ibias_ua, rel=0.01)


def test_stuck_start_is_caught(netlists, tmp_path):
    figures, log, _ = startup(netlists, tmp_path, "0")
    assert unsettled(figures), f"IBIAS never turned on, yet every branch settled:\n{log[-2000:]}"


def test_missing_branch_fails_the_check():
    figures = {f"{stage}_{name}": 1e-5 for stage in ("op", "end") for name in BRANCHES}
    assert unsettled(figures) == {}
    del figures["end_mrnc"]
    with pytest.raises(AssertionError, match="mrnc"):
        unsettled(figures)


# rendered netlists

def subcircuit(text, cell):
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    assert len(heads) == 1, f"{cell}: {len(heads)} .subckt lines"
    head = heads[0]
    tail = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    body = []
    for line in lines[head + 1:tail]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            body.append(line)
    return lines[head].split(), body


@pytest.mark.parametrize("cell", CELLS)
def test_only_kit_devices(netlists, cell):
    _, body = subcircuit((netlists / f"{cell}.spice").read_text(), cell)
    assert body, f"{cell} has no devices"
    for line in body:
        assert line[0] in "Xx", f"{cell}: not a subcircuit instance: {line}"
        positional = [token for token in line.split()[1:] if "=" not in token]
        assert positional[-1].startswith("sky130_fd_pr__"), f"{cell}: not a kit device: {line}"


@pytest.mark.parametrize("cell", CELLS)
def test_no_multiplier(netlists, cell):
    text = (netlists / f"{cell}.spice").read_text()
    found = [line for line in text.splitlines() if re.search(r"\bm\s*=", line, re.IGNORECASE)]
    assert not found, f"{cell}: {found}"


@pytest.mark.parametrize("cell", CELLS)
def test_ports_match_the_signoff_config(netlists, cell):
    config = tomllib.loads(CONFIG.read_text())
    entries = [entry for entry in config["cell"] if entry["name"] == cell]
    assert len(entries) == 1, f"{cell}: {len(entries)} [[cell]] entries"
    head, _ = subcircuit((netlists / f"{cell}.spice").read_text(), cell)
    assert head[1] == cell
    assert head[2:] == entries[0]["ports"].split()


# int_cap

def test_int_cap_units_give_c_int(netlists):
    _, body = subcircuit((netlists / "int_cap.spice").read_text(), "int_cap")
    for plate, out in (("XP", "OUTN"), ("XN", "OUTP")):
        units = [line.split() for line in body if {plate, out} == set(line.split()[1:3])]
        kinds = [tokens[3] for tokens in units]
        assert kinds.count("sky130_fd_pr__cap_mim_m3_1") == kinds.count(
            "sky130_fd_pr__cap_mim_m3_2") == len(units) // 2
        sizes = {(token.split("=")[0], float(token.split("=")[1]))
                 for tokens in units for token in tokens[4:]}
        sides = {value for _, value in sizes}
        assert {key for key, _ in sizes} == {"w", "l"} and len(sides) == 1, sizes
        side = sides.pop()
        c_side_pf = len(units) * MIM_FF_PER_UM2 * (side + MIM_GROWTH_UM) ** 2 / 1000
        assert c_side_pf == pytest.approx(hand_c_int_pf(), rel=1e-3), plate


def test_int_cap_in_ngspice(netlists, tmp_path):
    figures, log = run_ngspice("int_cap_ac.sp", tmp_path, netlist=str(netlists))
    c_int_pf = hand_c_int_pf()
    for name in ("c_xp_outn", "c_xn_outp"):
        assert name in figures, log
        assert figures[name] * 1e12 == pytest.approx(c_int_pf, rel=0.01), name
    for name in ("c_xp_outp", "c_xn_outn"):
        assert name in figures, log
        assert figures[name] * 1e12 < 1e-3 * c_int_pf, name


def test_mim_unit_past_30_um_raises(tmp_path):
    tree = yaml.safe_load(DESIGN.read_text())
    tree["int_cap"]["units"] = 1
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(tree))
    with pytest.raises(ota.DrawnError, match="past the largest"):
        ota.int_cap(SEED, path)


# drawn changes

@pytest.fixture
def seed_devices():
    return yaml.safe_load(SEED.read_text())["devices"]


def test_drawn_changes_balance(seed_devices):
    changes = yaml.safe_load(DESIGN.read_text())["ota"]["drawn"]["devices"]
    devices = ota.changed(seed_devices, changes, DESIGN)
    current = {name: device["current_ua"] for name, device in devices.items()}
    assert current["tail"] == 2 * current["pair"]
    assert current["sink"] == current["pair"] + current["ncascode"]


def test_sink_past_balance_raises(seed_devices):
    changes = yaml.safe_load(DESIGN.read_text())["ota"]["drawn"]["devices"]
    balanced = changes["pair"]["current_ua"] + changes["ncascode"]["current_ua"]
    changes["sink"] = {"current_ua": balanced + 1}
    with pytest.raises(ota.DrawnError, match="sink carries"):
        ota.changed(seed_devices, changes, DESIGN)


@pytest.mark.parametrize("key", ["w_um", "model"])
def test_other_keys_cannot_change(seed_devices, key):
    with pytest.raises(ota.DrawnError, match="cannot be changed"):
        ota.changed(seed_devices, {"pair": {key: 2}}, DESIGN)


def test_fingers_keep_their_width(seed_devices):
    finger_um = seed_devices["pair"]["w_um"] / seed_devices["pair"]["fingers"]
    devices = ota.changed(seed_devices, {"pair": {"fingers": 7}}, DESIGN)
    assert devices["pair"]["w_um"] == pytest.approx(7 * finger_um)
    with pytest.raises(ota.DrawnError, match="must be a count"):
        ota.changed(seed_devices, {"pair": {"fingers": 7.5}}, DESIGN)


def test_missing_seed_raises(tmp_path):
    with pytest.raises(ota.DrawnError, match="cannot read"):
        ota.ota_core(tmp_path / "nothing.yaml", DESIGN)


def test_garbled_seed_raises(tmp_path):
    path = tmp_path / "seed.yaml"
    path.write_text("devices: [unclosed\n")
    with pytest.raises(ota.DrawnError, match="garbled YAML"):
        ota.ota_core(path, DESIGN)


# bench values

def test_bench_values_follow_the_design_files():
    seed = yaml.safe_load(SEED.read_text())
    design = yaml.safe_load(DESIGN.read_text())
    values = ota.bench_values(SEED, DESIGN)
    r_ref = seed["network"]["r_ref_ohm"]
    assert values["r_dac"] == pytest.approx(design["dac"]["r_d_per_r_ref"] * r_ref, rel=1e-9)
    assert design["dac"]["r_d_per_r_ref"] == 1.13
    assert values["c_load"] * 1e12 == pytest.approx(sum(design["load"].values()), rel=1e-9)
    pair_ua = design["ota"]["drawn"]["devices"]["pair"]["current_ua"]
    assert pair_ua != seed["devices"]["pair"]["current_ua"]
    assert values["i_pair"] * 1e6 == pytest.approx(pair_ua, rel=1e-9)
