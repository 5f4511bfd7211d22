"""Render cell netlists from the jinja2 templates."""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import jinja2

from hubris import models, network, ota

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = re.compile(r"^(X\S+)\s.*?\s(sky130_fd_pr__[np]fet_01v8)\s(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")


class BenchError(ValueError):
    """A bench cannot be rendered from the cells and the role list."""


def _roles():
    # the role list's reader also serves the bench's post script, which runs without hubris
    spec = importlib.util.spec_from_file_location("roles", ROOT / "benches" / "roles.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _template(name, folder="templates"):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / folder),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(name)


def render_gain_network(design_path="design/gain_network.yaml",
                        values_path="design/ct_integrator.yaml"):
    design = network.load(design_path)
    switches = network.load_switches(values_path)
    net = network.build(design, switches)
    tap, rz = net.tap_switch, net.rz_switch

    return _template("gain_network.spice.j2").render(
        p=net.p, model=net.model, l_um=net.l_um, ring=net.ring,
        rb_units=design["rb"]["units"], codes=range(network.CODES), sides=network.SIDES,
        devices=[device for block in net.blocks() for device in block.devices],
        tap=tap, rz=rz,
        tap_finger_w=round(tap["w_um"] / tap["fingers"], 3),
        rz_finger_w=round(rz["w_um"] / rz["fingers"], 3))


def render_ota_core(seed_path=ota.SEED_PATH, design_path=ota.DESIGN_PATH):
    return _template("ota_core.spice.j2").render(**ota.ota_core(seed_path, design_path))


def render_chopper_in(seed_path=ota.SEED_PATH, design_path=ota.DESIGN_PATH):
    return _template("chopper_in.spice.j2").render(**ota.chopper_in(seed_path, design_path))


def render_int_cap(seed_path=ota.SEED_PATH, design_path=ota.DESIGN_PATH):
    return _template("int_cap.spice.j2").render(**ota.int_cap(seed_path, design_path))


def render_ct_integrator():
    return _template("ct_integrator.spice.j2").render(codes=range(network.CODES))


def render_bench_dac(design_path=ota.DESIGN_PATH):
    gain = ota.dac_gain(design_path)
    kit = models.read_kit()
    body = kit.models["resbody"]
    return _template("bench_dac.spice.j2", "benches").render(
        gain=f"{gain:.6g}", kit_source=f"{kit.resistors.name} under $PDK_ROOT",
        **{term: body[term] for term in models.TEMPERATURE_TERMS})


def _transistors(text):
    """{instance: (model, {parameter: value})} of a rendered cell's transistors."""
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            found[match[1].lower()] = (match[2], dict(PARAMETER.findall(match[3])))
    return found


def _cells(top_text):
    """{instance of the top cell: its cell}"""
    lines = []
    for line in top_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return {fields[0].lower(): fields[-1] for fields in map(str.split, lines)
            if fields and fields[0][0] in "Xx"}


def render_supply_bench(texts, roles_path=None):
    """The supply bench, with a vector of every listed transistor of the rendered cells."""
    roles = _roles()
    try:
        saturated, switches, triode = roles.read(roles_path or roles.ROLES)
    except roles.RoleError as error:
        raise BenchError(str(error)) from None
    cells = _cells(texts["ct_integrator"])
    transistors = {}

    def device(instance):
        parent, name = instance.lower().split(".")
        name = f"x{name}"
        if parent not in cells or cells[parent] not in texts:
            raise BenchError(f"{instance}: ct_integrator has no instance {parent} of a rendered cell")
        cell = cells[parent]
        if cell not in transistors:
            transistors[cell] = _transistors(texts[cell])
        if name not in transistors[cell]:
            raise BenchError(f"{instance}: {cell} has no transistor {name}")
        model, parameters = transistors[cell][name]
        return {"column": roles.stem(instance), "model": model, "parameters": parameters,
                "vector": f"m.xdut.{parent}.{name}.m{model}"}

    probes = []
    for name, (level, instances) in switches.items():
        devices = [device(instance) for instance in instances]
        shapes = {(d["model"], d["parameters"].get("w"), d["parameters"].get("l"),
                   d["parameters"].get("nf", "1")) for d in devices}
        if len(shapes) != 1:
            raise BenchError(f"switch {name}: its instances are not drawn alike")
        model, w, l, fingers = shapes.pop()
        try:
            finger_w = float(w) / int(fingers)
        except (TypeError, ValueError):
            raise BenchError(f"switch {name}: width {w!r} and fingers {fingers!r}") from None
        probes.append({"name": name, "level": level, "model": model, "w": f"{finger_w:g}", "l": l,
                       "fingers": int(fingers) * len(devices), "devices": devices,
                       "vector": f"m.xprobe_{name}.m{model}"})
    return _template("supply.sp.j2", "benches").render(
        saturated=[(role, [device(instance) for instance in instances])
                   for role, instances in saturated.items()],
        triode=[(role, [device(instance) for instance in instances])
                for role, instances in triode.items()],
        probes=probes)


def render_bench_values(seed_path=ota.SEED_PATH, design_path=ota.DESIGN_PATH):
    values = ota.bench_values(seed_path, design_path)
    lines = ["* Design values of the testbenches",
             f"* Generated by hubris.netlist from {design_path} and {seed_path}"]
    lines += [f".param {name}={value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/netlist")
    args = parser.parse_args(argv)
    renderers = {"gain_network": render_gain_network, "ota_core": render_ota_core,
                 "chopper_in": render_chopper_in, "int_cap": render_int_cap,
                 "ct_integrator": render_ct_integrator, "bench_values": render_bench_values,
                 "bench_dac": render_bench_dac}
    texts = {}
    try:
        for cell, render in renderers.items():
            texts[cell] = render()
        texts["supply"] = render_supply_bench(texts)
    except (network.NetworkError, ota.DrawnError, models.ModelError, jinja2.TemplateError,
            BenchError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        path = out / (f"{cell}.sp" if cell == "supply" else f"{cell}.spice")
        path.write_text(text)
        print(f"netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
