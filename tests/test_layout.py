import re

import pytest

from hubris import network
from hubris.layout import gain_network as layout
from hubris.layout.magic import MagicScript


@pytest.fixture(scope="module")
def net():
    return network.build(network.load(), network.load_switches())


@pytest.fixture(scope="module")
def built(net):
    script, placer = layout.script_text(net)
    return script.text(), placer


def test_every_device_is_placed(net, built):
    text, _ = built
    placed = len(re.findall(r"^getcell \$rcell ", text, re.M))
    devices = sum(len(block.devices) for block in net.blocks())
    assert placed == devices + net.ring
    assert len(re.findall(r"^getcell \$tapcell", text, re.M)) == 2 * network.CODES
    assert len(re.findall(r"^getcell \$rzcell", text, re.M)) == 2


def test_every_port_is_labelled_once(built):
    text, _ = built
    labels = re.findall(r"^label \{(\S+)\} c (\S+)\nport make (\d+)$", text, re.M)
    names = [name for name, _, _ in labels]
    assert sorted(names) == sorted(layout.PORTS)
    for name, layer, index in labels:
        assert layer.startswith("metal"), name
        assert int(index) == layout.PORTS.index(name) + 1


def test_one_route_per_link_and_tap(net, built):
    _, placer = built
    taps = [route for route in placer.routes if route.kind == "tap"]
    links = [route for route in placer.routes if route.kind == "link"]
    assert len(taps) == 2 * network.CODES
    # every block boundary of a side but the SUM and VIN ends, and t0 which has no block below
    boundaries = sum(len(chain) - 1 for side in network.SIDES
                     for chain in (net.chains[side]["rb"],
                                   net.chains[side]["fixed"] + net.chains[side]["string"]))
    assert len(links) == boundaries
    assert all(route.ohm > 0 for route in placer.routes)


def test_group_bands_keep_the_middle_on_one_strap(net):
    group = net.chains["P"]["fixed"][0]
    assert group.kind == "group"
    top = layout.Placer.groups(group, "top")
    bottom = layout.Placer.groups(group, "bottom")
    assert top == [(group.top, [0, 1]), (group.bottom, [2, 3, 4])]
    assert bottom == [(f"{group.name}_mid", [0, 1, 2, 3]), (group.bottom, [4])]


def test_split_net_in_a_band_fails(net):
    block = net.chains["P"]["string"][0]
    broken = network.Block(block.name, block.kind, block.side, block.top, block.bottom)
    nets = [block.top, "other", block.top, block.top, block.top]
    broken.devices = [network.Device(f"d{slot}", slot, name, block.bottom)
                      for slot, name in enumerate(nets)]
    with pytest.raises(layout.LayoutError, match="split"):
        layout.Placer.groups(broken, "top")


def test_four_slots_are_refused():
    design = network.load()
    design = dict(design, devices_per_unit=4)
    with pytest.raises(network.NetworkError):
        network.build(design, network.load_switches())


def test_cut_counts_match_hand_values():
    # via1 at 52 x 52 units: 260 nm less two 55 nm borders holds one 150 nm cut
    assert layout.cuts("via1", 52, 52) == 1
    # a pad's landing, 1118 x 389 units: (5590 - 110 + 170) // 320 = 17 by (1945 - 110 + 170) // 320 = 6
    assert layout.cuts("via1", 1118, 389) == 102
    assert layout.cuts("via4", 240, 240) == 1
    assert layout.cuts("via4", 200, 240) == 0


def test_sheet_resistance_hand_value():
    # 10 squares of met3 at 47 mohm/sq
    assert layout.sheet_ohm("metal3", 4000, 400) == pytest.approx(0.47)


def test_wire_model_falls_with_the_code():
    counts = {"p": 5, "rb_devices": 14, "rb_units": 4, "fixed_devices": 4, "fixed_units": 1,
              "string_units": 31}
    wire = layout.wire_model(counts)
    ra = wire["ra_ohm"]
    assert len(ra) == network.CODES
    assert ra[0] > ra[16] > ra[31] > 0
    assert wire["rb_ohm"] > 0


def test_inverted_rectangle_fails():
    with pytest.raises(ValueError):
        MagicScript().paint("metal1", (10, 0, 0, 10))


def test_other_resistor_geometry_is_refused():
    design = network.load()
    design = dict(design, resistor=dict(design["resistor"], l_um=1.0))
    net = network.build(design, network.load_switches())
    with pytest.raises(layout.LayoutError, match="pitches"):
        layout.Placer(net)
