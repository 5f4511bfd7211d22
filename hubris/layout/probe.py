"""Contact resistance inside the gain network's cells, read from signoff's rc extraction.

Magic's extraction puts the contacts of a device (poly head and li of a resistor pad, diffusion
contacts and li of a switch finger) between the device terminal and the metal that our routes
reach. We measure them on probe cells: two copies of a cell whose same terminals are joined by
one metal plate, so the resistance between the two copies' terminals is twice the cell's own
part plus a short plate. design/cell_contacts.yaml holds the result; the placer adds it to its
routes and the solver to its paths.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import yaml

from hubris import network
from hubris.checks import wire_res
from hubris.layout import gain_network as gn
from hubris.layout.magic import MagicScript

SWITCH_PITCH = 1300
PTAP_DROP = 400
OUT = Path("build/probe")
RESULT = Path("design/cell_contacts.yaml")


def _ptap(s, x1, x2, y_top):
    return s.ptap((x1, y_top - 200, x2, y_top))


def pad_cell(s):
    """Two resistors whose top pads share a met3 plate, as a landing has it."""
    s.load("gn_probe_pad")
    s.emit("set rcell $rescell")
    xs = (0, gn.SLOT_PITCH)
    for x in xs:
        s.place("rcell", x, 0)
        s.paint_all(("via1", "via2"), (x - gn.PAD_HALF_W + 10, gn.PAD_IN + 10,
                                       x + gn.PAD_HALF_W - 10, gn.PAD_OUT - 10))
    plate = (-gn.PAD_HALF_W, gn.PAD_IN, gn.SLOT_PITCH + gn.PAD_HALF_W, gn.PAD_OUT)
    s.paint("metal3", plate)
    s.port("A", "metal3", plate, 1)
    for index, x in enumerate(xs):
        pad = (x - gn.PAD_HALF_W, -gn.PAD_OUT, x + gn.PAD_HALF_W, -gn.PAD_IN)
        s.paint("metal1", pad)
        s.port(f"B{index + 1}", "metal1", pad, index + 2)
    s.port("VSS", "metal1", _ptap(s, -gn.PAD_HALF_W, gn.SLOT_PITCH + gn.PAD_HALF_W,
                                  -gn.DEV_HALF_H - PTAP_DROP), 4)
    # plate between the pads' via stacks, and the stacks themselves
    length = gn.SLOT_PITCH - 2 * gn.PAD_HALF_W + 2 * (2 * gn.PAD_HALF_W) / 3
    stack = sum(gn.CUT_OHM[v] / gn.cuts(v, 2 * gn.PAD_HALF_W - 20, gn.PAD_OUT - gn.PAD_IN - 20)
                for v in ("via1", "via2"))
    return gn.sheet_ohm("metal3", length, gn.PAD_OUT - gn.PAD_IN) + 2 * stack


def switch_cell(s, name, var, cell):
    """Two switches with their drains joined on met3 and their sources on met4."""
    s.load(name)
    drain, source = cell["drain_bar"], cell["source_bar"]
    for x in (0, SWITCH_PITCH):
        s.place(var, x, 0)
        s.paint_all(("via2",), (x - gn.SWITCH_HALF_W + 13, drain[0] + 10,
                                x + gn.SWITCH_HALF_W - 13, drain[1] - 10))
        s.paint_all(("via2", "via3"), (x - gn.SWITCH_HALF_W + 13, -source[1] + 10,
                                       x + gn.SWITCH_HALF_W - 13, -source[0] - 10))
    left, right = -gn.SWITCH_HALF_W + 7, SWITCH_PITCH + gn.SWITCH_HALF_W - 7
    s.paint("metal3", (left, drain[0] + 4, right, drain[1] - 4))
    s.port("D", "metal3", (left, drain[0] + 4, right, drain[1] - 4), 1)
    s.paint("metal4", (left, -source[1] + 8, right, -source[0] - 8))
    s.port("S", "metal4", (left, -source[1] + 8, right, -source[0] - 8), 2)
    reach = cell["gate_reach"]
    for index, x in enumerate((0, SWITCH_PITCH)):
        riser = (x + gn.RISER_X - gn.RISER_HALF, reach - 20, x + gn.RISER_X + gn.RISER_HALF,
                 reach + 200)
        s.paint("metal2", riser)
        s.port(f"G{index + 1}", "metal2", riser, index + 3)
    s.port("VSS", "metal1", _ptap(s, left, right + 200, -reach - PTAP_DROP), 5)
    # plate from one drain bar's contacts to the other's, and the cuts at both ends
    width = 2 * (gn.SWITCH_HALF_W - 13)
    length = SWITCH_PITCH - width + 2 * width / 3
    drain_cuts = gn.CUT_OHM["via2"] / gn.cuts("via2", width, drain[1] - drain[0] - 20)
    source_cuts = sum(gn.CUT_OHM[v] / gn.cuts(v, width, source[1] - source[0] - 20)
                      for v in ("via2", "via3"))
    return {"drain": gn.sheet_ohm("metal3", length, drain[1] - drain[0] - 8) + 2 * drain_cuts,
            "source": gn.sheet_ohm("metal4", length, source[1] - source[0] - 16)
            + 2 * source_cuts}


def schematics(net):
    res = (f"* gn_probe_pad: two gain network resistors, top pads joined\n"
           f".subckt gn_probe_pad A B1 B2 VSS\n"
           f"XR1 A B1 VSS {net.model} l={net.l_um}\n"
           f"XR2 A B2 VSS {net.model} l={net.l_um}\n.ends\n")
    out = {"gn_probe_pad": res}
    for name, values in (("gn_probe_tap", net.tap_switch), ("gn_probe_rz", net.rz_switch)):
        fingers = int(values["fingers"])
        width = round(values["w_um"] / fingers, 3)
        lines = [f"* {name}: two switches, drains and sources joined", f".subckt {name} D S G1 G2 VSS"]
        for copy in (1, 2):
            for finger in range(fingers):
                lines.append(f"XM{copy}_{finger} D G{copy} S VSS {values['model']} "
                             f"w={width} l={values['l_um']}")
        out[name] = "\n".join(lines) + "\n.ends\n"
    return out


CONFIG = """# Generated by hubris.layout.probe: the probe cells of the gain network's contacts.
kind = "analog"
kit = "sky130"

[library]
cells = ["gn_probe_pad", "gn_probe_tap", "gn_probe_rz"]
layout = "build/probe/{cell}.mag"
mag_path = ["build/probe"]
schematic = "build/probe/{cell}.spice"

[[cell]]
name = "gn_probe_pad"
parasitics = "rc"
ports = "A B1 B2 VSS"

[[cell]]
name = "gn_probe_tap"
parasitics = "rc"
ports = "D S G1 G2 VSS"

[[cell]]
name = "gn_probe_rz"
parasitics = "rc"
ports = "D S G1 G2 VSS"
"""


def between(extraction, net, one, other):
    wires = extraction.wires.get(net, [])
    return wire_res.resistance(wires, one, other)


def measure(extracted, plates):
    """Cell contact resistance from the probe extractions, plate and cuts taken off."""
    pad = wire_res.parse(extracted / "gn_probe_pad.spice")
    ends = []
    for label in ("B1", "B2"):
        ends.append({node for first, second in pad.resistors
                     for node, other in ((first, second), (second, first))
                     if wire_res.net_of(node) == "A" and wire_res.net_of(other) == label})
    if not all(ends):
        raise wire_res.CheckError("gn_probe_pad: a resistor lacks its A terminal")
    result = {"pad_ohm": (between(pad, "A", *ends) - plates["pad"]) / 2}
    for cell, key in (("gn_probe_tap", "tap"), ("gn_probe_rz", "rz")):
        switch = wire_res.parse(extracted / f"{cell}.spice")
        for end, net in (("drain", "D"), ("source", "S")):
            sets = []
            for gate in ("G1", "G2"):
                sets.append({node for drain, g, source in switch.nfets
                             if wire_res.net_of(g) == gate
                             for node in (drain, source) if wire_res.net_of(node) == net})
            if not all(sets):
                raise wire_res.CheckError(f"{cell}: no {end} terminals")
            total = between(switch, net, *sets)
            result[f"{key}_{end}_ohm"] = (total - plates[key][end]) / 2
    for key, value in result.items():
        if not value > 0:
            raise wire_res.CheckError(f"{key} came out at {value:.4g} ohm")
    return {key: round(float(value), 3) for key, value in result.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(RESULT))
    args = parser.parse_args(argv)
    net = network.build(network.load(), network.load_switches())
    placer = gn.Placer(net)
    s = MagicScript()
    gn.prepare(s, placer, net)
    plates = {"pad": pad_cell(s),
              "tap": switch_cell(s, "gn_probe_tap", "tapcell", placer.tap_cell),
              "rz": switch_cell(s, "gn_probe_rz", "rzcell", placer.rz_cell)}
    for var in ("res", "tap", "rz"):
        s.emit(f"cellname delete hubris_scratch_{var}")
    s.emit("writeall force")
    s.emit("quit -noprompt")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "probe.tcl").write_text(s.text())
    for name, text in schematics(net).items():
        (OUT / f"{name}.spice").write_text(text)
    (OUT / "probe.toml").write_text(CONFIG)
    if gn.run_magic(OUT, script="probe.tcl", check="gn_probe_pad.mag") != 0:
        return 1
    cells = ["gn_probe_pad", "gn_probe_tap", "gn_probe_rz"]
    run = subprocess.run(["signoff", "extract", str(OUT / "probe.toml"), *cells],
                         capture_output=True, text=True)
    (OUT / "extract.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"probe: signoff extract failed; see {OUT / 'extract.log'}", file=sys.stderr)
        return 1
    try:
        result = measure(Path("build/extracted"), plates)
    except (wire_res.CheckError, wire_res.RouteError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    header = ("# Generated by hubris.layout.probe (make contacts) from signoff's rc extraction of\n"
              "# the probe cells in build/probe. Ohms per device terminal or per switch side.\n")
    Path(args.out).write_text(header + yaml.safe_dump(result, sort_keys=False))
    print(f"probe: {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
