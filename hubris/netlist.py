"""Render cell netlists from the jinja2 templates."""

import argparse
import sys
from pathlib import Path

import jinja2

from hubris import network

ROOT = Path(__file__).resolve().parent.parent


def render_gain_network(design_path="design/gain_network.yaml",
                        values_path="design/ct_integrator.yaml"):
    design = network.load(design_path)
    switches = network.load_switches(values_path)
    net = network.build(design, switches)
    tap, rz = net.tap_switch, net.rz_switch

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template("gain_network.spice.j2")
    return template.render(
        p=net.p, model=net.model, l_um=net.l_um, ring=net.ring,
        rb_units=design["rb"]["units"], codes=range(network.CODES), sides=network.SIDES,
        devices=[device for block in net.blocks() for device in block.devices],
        tap=tap, rz=rz,
        tap_finger_w=round(tap["w_um"] / tap["fingers"], 3),
        rz_finger_w=round(rz["w_um"] / rz["fingers"], 3))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/netlist")
    args = parser.parse_args(argv)
    try:
        text = render_gain_network()
    except (network.NetworkError, jinja2.TemplateError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "gain_network.spice").write_text(text)
    print(f"netlist: wrote {out / 'gain_network.spice'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
