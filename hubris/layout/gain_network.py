"""Placer and router of the gain network; writes the Magic Tcl that builds gain_network.mag.

The array holds both sides' R_A and R_B blocks in rows of two p-slot blocks, P on the left in
even rows and on the right in odd rows, with a ring of dummies. The link between a block and
the next one of its side crosses the centre gap: P links on met3, N links on met4. Taps leave
P's links to the left on met3 and N's to the right on met4, to a bank of tap switches on each
side; the SEL lines cross the array on met5. Coordinates are Magic internal units (5 nm), the
array centred on x = 0, row 0 at y = 0 and rows counting downward.
"""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from hubris import network
from hubris.layout.magic import MagicScript, UNIT_UM

# res_xhigh_po_5p73 as Magic's generator draws it at l = 0.66 um, centred on its origin
DEVICE = ("sky130_fd_pr__res_xhigh_po_5p73", 5.73, 0.66)
DEV_HALF_W = 573
DEV_HALF_H = 482
PAD_HALF_W = 569
PAD_IN = 61
PAD_OUT = 470
SLOT_PITCH = 1242
ROW_PITCH = 1068
CENTRE_GAP = 600
JOG_HALF = 200

# nfet_01v8 from Magic's generator, nf fingers at a 96-unit pitch, guard 0
FINGER_PITCH = 96
GATE_PAD_GAP = 32
GATE_PAD_H = 46
SWITCH_HALF_W = 413
RISER_X = 534
RISER_HALF = 26
STACK_HALF = 120
LINE_LOW = -60
LINE_HIGH = 340

# bank columns, distances outward from the array edge
BUS_GAP = 150
COLUMN_W = 400
RISER_GAP = 150
PTAP_GAP = 200
PTAP_W = 200
SUM_GAP = 200
SUM_W = 800
SEL_HALF = 160
SEL_END = 60

# sheet resistance (ohm/sq) and resistance per cut (ohm) as sky130A.tech gives them, and
# Magic's cut arrays: border, cut and space in nm
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047, "metal5": 0.029}
CUT_OHM = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
CUT_GRID = {"via1": (55, 150, 170), "via2": (40, 200, 200), "via3": (60, 200, 200),
            "via4": (190, 800, 800)}

SIDE_METAL = {"P": "metal3", "N": "metal4"}
SIDE_VIAS = {"P": ("via1", "via2"), "N": ("via1", "via2", "via3")}
OUTWARD = {"P": -1, "N": 1}


class LayoutError(ValueError):
    pass


def cuts(kind, width, height):
    """Cuts that Magic puts in a contact area of width x height internal units."""
    border, size, space = CUT_GRID[kind]
    count = 1
    for extent in (width, height):
        count *= max(0, (extent * 5 - 2 * border + space) // (size + space))
    return count


def sheet_ohm(layer, length, width):
    return SHEET[layer] * length / width


@dataclass
class Route:
    """One tap line or link, with the resistance that the placer computes from its shapes."""

    name: str
    net: str
    kind: str
    pieces: list = field(default_factory=list)
    anchor: str = ""
    landing: str = ""
    gate: str = ""

    def add(self, label, ohm):
        self.pieces.append((label, ohm))

    @property
    def ohm(self):
        return sum(ohm for _, ohm in self.pieces)


CONTACTS = "design/cell_contacts.yaml"
CONTACT_KEYS = ("pad_ohm", "tap_drain_ohm", "tap_source_ohm", "rz_drain_ohm", "rz_source_ohm")


def load_contacts(path=CONTACTS):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file; run make contacts")
    try:
        values = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise LayoutError(f"{path}: not YAML: {error}") from error
    for key in CONTACT_KEYS:
        value = values.get(key) if isinstance(values, dict) else None
        if not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError(f"{path}: {key} must be a positive number of ohms")
    return values


class Placer:
    def __init__(self, net, contacts=None):
        self.contacts = contacts if contacts is not None else load_contacts()
        if net.p < 5:
            raise LayoutError("the layout needs p >= 5: a 2x2 group lands on its fifth slot")
        if (net.model, net.w_um, net.l_um) != DEVICE:
            raise LayoutError(f"the placer's pitches are drawn for {DEVICE[0]} at w = {DEVICE[1]} "
                              f"and l = {DEVICE[2]} um, not {net.model} at w = {net.w_um} and "
                              f"l = {net.l_um} um")
        self.net = net
        self.p = net.p
        self.rows = len(net.rows)
        self.inner = CENTRE_GAP // 2 + DEV_HALF_W
        self.dummy_x = self.inner + SLOT_PITCH * self.p
        self.edge = self.dummy_x + DEV_HALF_W
        # left bank, outward: VIN bus and jog column, riser column, switch, ptap, SUM bus
        self.column = (self.edge + BUS_GAP, self.edge + BUS_GAP + COLUMN_W)
        self.riser = self.column[1] + RISER_GAP + STACK_HALF
        self.switch = self.riser + RISER_X
        self.ptap = (self.switch + SWITCH_HALF_W + PTAP_GAP,
                     self.switch + SWITCH_HALF_W + PTAP_GAP + PTAP_W)
        self.sum = (self.ptap[1] + SUM_GAP, self.ptap[1] + SUM_GAP + SUM_W)
        self.routes = []

    def chain_top(self, side, node):
        """Input net at the top of the chain that holds `node`: R_B or R_A of `side`."""
        chains = self.net.chains[side]
        for block in chains["rb"]:
            if node in (block.top, block.bottom):
                return chains["rb"][0].top
        return chains["fixed"][0].top

    def report(self):
        """The routes as the wire-resistance check reads them."""
        rows = []
        for route in self.routes:
            row = {"name": route.name, "net": route.net, "kind": route.kind,
                   "ohm": round(route.ohm, 4), "anchor": route.anchor}
            if route.kind == "tap":
                row.update(landing=route.landing, gate=route.gate)
            pieces = {}
            for label, ohm in route.pieces:
                pieces[label] = pieces.get(label, 0.0) + ohm
            row["pieces"] = {label: round(ohm, 4) for label, ohm in pieces.items()}
            rows.append(row)
        return rows

    # -- coordinates ---------------------------------------------------------------------
    def slot_x(self, half, slot):
        """Centre of a slot; slot 0 is outermost; half 0 is the left half."""
        x = self.inner + SLOT_PITCH * (self.p - 1 - slot)
        return -x if half == 0 else x

    @staticmethod
    def row_y(row):
        return -row * ROW_PITCH

    def band(self, row, which):
        y = self.row_y(row)
        if which == "top":
            return (y + PAD_IN, y + PAD_OUT)
        return (y - PAD_OUT, y - PAD_IN)

    def side_half(self, row, side):
        """Half that holds `side` in `row`: P left in even rows."""
        return (0 if side == "P" else 1) if row % 2 == 0 else (1 if side == "P" else 0)

    @staticmethod
    def groups(block, which):
        """Contiguous slots of one band that share a net: [(net, [slots])]."""
        nets = [device.top if which == "top" else device.bottom for device in block.devices]
        found = []
        for slot, name in enumerate(nets):
            if found and found[-1][0] == name:
                found[-1][1].append(slot)
            else:
                found.append((name, [slot]))
        names = [name for name, _ in found]
        if len(set(names)) != len(names):
            raise LayoutError(f"{block.name}: net split across its {which} band")
        return found

    def pads(self, block, which):
        """Device contacts at a landing: the devices with a terminal there, in parallel.

        A 2x2 group's bottom net leaves through its jumper, whose met1 joins the strap of
        slots 2 and 3 to the bottom pad of slot 4.
        """
        name = block.top if which == "top" else block.bottom
        count = sum(1 for device in block.devices
                    if device.top != device.bottom and name in (device.top, device.bottom))
        ohm = self.contacts["pad_ohm"] / count
        if block.kind == "group" and which == "bottom":
            ohm += (sheet_ohm("metal1", 2 * PAD_OUT, 2 * PAD_HALF_W)
                    + sheet_ohm("metal1", SLOT_PITCH, PAD_OUT - PAD_IN))
        return ohm

    def internal(self, block):
        """Contacts and straps inside a block, between its top and bottom landings."""
        pad = self.contacts["pad_ohm"]
        strap = sheet_ohm("metal1", SLOT_PITCH - 2 * PAD_HALF_W + 4 * PAD_HALF_W / 3,
                          PAD_OUT - PAD_IN)
        if block.kind == "series":
            joins = sum(1 for device in block.devices if device.top != device.bottom) - 1
            return joins * (2 * pad + strap)
        if block.kind == "group":
            return pad + strap
        return 0.0

    def span(self, half, slots):
        xs = [self.slot_x(half, slot) for slot in slots]
        return (min(xs) - PAD_HALF_W, max(xs) + PAD_HALF_W)

    # -- drawing ---------------------------------------------------------------------------
    def draw(self, script):
        self.script = script
        script.lines.append("set rcell $rescell")
        self._devices()
        self._dummy_ring()
        self._straps()
        self._links()
        self._vin()
        self._sum_lines()
        self._banks()

    def _devices(self):
        s = self.script
        for row in range(-1, self.rows + 1):
            for half in (0, 1):
                for slot in range(-1, self.p):
                    x = self.slot_x(half, slot) if slot >= 0 else (-1 if half == 0 else 1) * self.dummy_x
                    s.place("rcell", x, self.row_y(row))

    def _cover(self, x, row):
        """met1 over a whole device: its pads and body on one net."""
        y = self.row_y(row)
        self.script.paint("metal1", (x - PAD_HALF_W, y - PAD_OUT, x + PAD_HALF_W, y + PAD_OUT))

    def _dummy_ring(self):
        s = self.script
        top, bottom = self.row_y(-1), self.row_y(self.rows)
        for sign in (-1, 1):
            x = sign * self.dummy_x
            s.paint("metal1", (x - PAD_HALF_W, bottom - PAD_OUT, x + PAD_HALF_W, top + PAD_OUT))
        # full dummy rows, out to the ptap columns of both banks
        s.paint("metal1", (-self.ptap[1], top - PAD_OUT, self.ptap[1], top + PAD_OUT))
        s.paint("metal1", (-self.edge, bottom - PAD_OUT, self.edge, bottom + PAD_OUT))
        # spare blocks are dummies inside the array: their row is one met1 plate
        for row, blocks in enumerate(self.net.rows):
            if all(block.kind == "spare" for block in blocks):
                y = self.row_y(row)
                s.paint("metal1", (-self.dummy_x, y - PAD_OUT, self.dummy_x, y + PAD_OUT))

    def _straps(self):
        s = self.script
        for row, blocks in enumerate(self.net.rows):
            for half, block in enumerate(blocks):
                if block.kind == "spare":
                    continue
                for slot in block.jumpers:
                    self._cover(self.slot_x(half, slot), row)
                for which in ("top", "bottom"):
                    y1, y2 = self.band(row, which)
                    for _, slots in self.groups(block, which):
                        x1, x2 = self.span(half, slots)
                        s.paint("metal1", (x1, y1, x2, y2))

    def _landing(self, row, half, block, which, vias):
        """Stacked contacts over the pads of the group that carries the block's end net."""
        name = block.top if which == "top" else block.bottom
        for net, slots in self.groups(block, which):
            if net == name:
                break
        else:
            raise LayoutError(f"{block.name}: no {which} pad on {name}")
        y1, y2 = self.band(row, which)
        x1, x2 = self.span(half, slots)
        self.script.paint("metal2", (x1, y1, x2, y2))
        for slot in slots:
            x = self.slot_x(half, slot)
            self.script.paint_all(vias, (x - PAD_HALF_W + 10, y1 + 10, x + PAD_HALF_W - 10, y2 - 10))
        per_pad = sum(CUT_OHM[v] / cuts(v, 2 * PAD_HALF_W - 20, PAD_OUT - PAD_IN - 20) for v in vias)
        return (x1, x2), per_pad / len(slots)

    def _band_piece(self, route, layer, x_far, x_near, band, group):
        """Band segment from a landing group to x_near; current enters along the group."""
        y1, y2 = band
        lo, hi = sorted((x_far, x_near))
        self.script.paint(layer, (lo, y1, hi, y2))
        g1, g2 = group
        length = abs(x_near - (g2 if x_near > g2 else g1)) + (g2 - g1) / 3
        route.add(f"{layer} band", sheet_ohm(layer, length, y2 - y1))

    def _links(self):
        """Links between consecutive blocks of a side, and taps on string nodes."""
        s = self.script
        taps = {}
        for row in range(self.rows):
            below = row + 1
            for side in network.SIDES:
                half_a = self.side_half(row, side)
                block_a = self.net.rows[row][half_a]
                layer = SIDE_METAL[side]
                vias = SIDE_VIAS[side]
                node = block_a.bottom
                if block_a.kind == "spare" or node.startswith("SUM"):
                    continue
                block_b = None
                if below < self.rows:
                    candidate = self.net.rows[below][1 - half_a]
                    if candidate.kind != "spare" and candidate.top == node:
                        block_b = candidate
                is_tap = node[0] == "t" and node[2:].isdigit()
                if block_b is None and not is_tap:
                    raise LayoutError(f"{block_a.name}: bottom net {node} goes nowhere")
                band_a = self.band(row, "bottom")
                group_a, via_a = self._landing(row, half_a, block_a, "bottom", vias)
                route = Route(f"link_{node}", node, "link")
                if block_b is not None:
                    half_b = 1 - half_a
                    band_b = self.band(below, "top")
                    group_b, via_b = self._landing(below, half_b, block_b, "top", vias)
                    near_a = JOG_HALF if half_a else -JOG_HALF
                    near_b = JOG_HALF if half_b else -JOG_HALF
                    far_a = group_a[1] if half_a else group_a[0]
                    far_b = group_b[1] if half_b else group_b[0]
                    self._band_piece(route, layer, far_a, -near_a, band_a, group_a)
                    self._band_piece(route, layer, far_b, -near_b, band_b, group_b)
                    s.paint(layer, (-JOG_HALF, band_b[0], JOG_HALF, band_a[1]))
                    s.label(node, layer, (-JOG_HALF, band_b[1], JOG_HALF, band_a[0]))
                    route.anchor = self.chain_top(side, node)
                    jog = (band_a[0] + band_a[1]) / 2 - (band_b[0] + band_b[1]) / 2
                    route.add("jog", sheet_ohm(layer, jog, 2 * JOG_HALF))
                    route.add("vias", via_a + via_b)
                    route.add("pad contacts", self.pads(block_a, "bottom")
                              + self.pads(block_b, "top"))
                    self.routes.append(route)
                if is_tap:
                    code = int(node[2:])
                    out_half = 0 if OUTWARD[side] < 0 else 1
                    if half_a == out_half:
                        taps[(side, code)] = dict(row=row, which="bottom", group=group_a,
                                                  vias=via_a, landing="upper", before=0.0,
                                                  pads=self.pads(block_a, "bottom"))
                    elif block_b is not None:
                        taps[(side, code)] = dict(row=below, which="top", group=group_b,
                                                  vias=via_b, landing="lower", before=0.0,
                                                  pads=self.pads(block_b, "top"))
                    else:
                        taps[(side, code)] = self._cross_tap(row, half_a, block_a, group_a,
                                                             via_a, layer)
        self.taps = taps

    def _cross_tap(self, row, half_a, block_a, group_a, via_a, layer):
        """A last tap on the far half: over the centre and the bottom dummy row's top pads."""
        s = self.script
        below = row + 1
        band_a = self.band(row, "bottom")
        band_b = self.band(below, "top")
        half_b = 1 - half_a
        route = Route("", "", "tap")
        near_a = JOG_HALF if half_a else -JOG_HALF
        far_a = group_a[1] if half_a else group_a[0]
        self._band_piece(route, layer, far_a, -near_a, band_a, group_a)
        s.paint(layer, (-JOG_HALF, band_b[0], JOG_HALF, band_a[1]))
        jog = (band_a[0] + band_a[1]) / 2 - (band_b[0] + band_b[1]) / 2
        route.add("jog", sheet_ohm(layer, jog, 2 * JOG_HALF))
        span = self.span(half_b, range(self.p))
        outer = span[0] if half_b == 0 else span[1]
        s.paint(layer, (min(outer, -near_a), band_b[0], max(outer, -near_a), band_b[1]))
        route.add("band", sheet_ohm(layer, abs(outer + near_a), band_b[1] - band_b[0]))
        return dict(row=below, which="top", group=(outer, outer), vias=via_a, landing="upper",
                    before=route.ohm, pads=self.pads(block_a, "bottom"))

    def _vin(self):
        """First blocks of R_B and of R_A's fixed part, to the VIN buses on met2."""
        s = self.script
        spans = {"VINN": [], "VINP": []}
        for row, blocks in enumerate(self.net.rows):
            for half, block in enumerate(blocks):
                if block.kind != "spare" and block.top.startswith("VIN"):
                    name = block.top
                    expected = 0 if name == "VINN" else 1
                    if half != expected:
                        raise LayoutError(f"{block.name}: {name} enters on the wrong half")
                    band = self.band(row, "top")
                    group, _ = self._landing(row, half, block, "top", ("via1",))
                    sign = -1 if half == 0 else 1
                    near = group[1] if half == 0 else group[0]
                    outer = sign * self.column[1]
                    s.paint("metal2", (min(near, outer), band[0], max(near, outer), band[1]))
                    spans[name].append(band)
        for name, bands in spans.items():
            if not bands:
                raise LayoutError(f"no block enters from {name}")
            sign = -1 if name == "VINN" else 1
            y1 = min(b[0] for b in bands)
            y2 = max(b[1] for b in bands)
            x1, x2 = sorted((sign * self.column[0], sign * self.column[1]))
            s.paint("metal2", (x1, y1, x2, y2))
            self.vin_label = getattr(self, "vin_label", {})
            self.vin_label[name] = (x1, y1, x2, y2)

    def _sum_lines(self):
        """R_B's last block to its side's SUM bus: a link to the half of the bank, then out."""
        s = self.script
        self.sum_top = {}
        self.sum_ohm = {}
        for row, blocks in enumerate(self.net.rows):
            for half, block in enumerate(blocks):
                if block.kind == "spare" or not block.bottom.startswith("SUM"):
                    continue
                side = block.bottom[3]
                layer = SIDE_METAL[side]
                outward = OUTWARD[side]
                band_a = self.band(row, "bottom")
                group, _ = self._landing(row, half, block, "bottom", SIDE_VIAS[side])
                far = group[1] if half else group[0]
                near = JOG_HALF if half else -JOG_HALF
                s.paint(layer, (min(far, -near), band_a[0], max(far, -near), band_a[1]))
                band_b = self.band(row + 1, "top")
                s.paint(layer, (-JOG_HALF, band_b[0], JOG_HALF, band_a[1]))
                end = outward * self.sum[1]
                s.paint(layer, (min(end, -outward * JOG_HALF), band_b[0],
                                max(end, -outward * JOG_HALF), band_b[1]))
                self.sum_top[side] = band_b[1]
                g1, g2 = group
                reach = abs(end + outward * JOG_HALF)
                self.sum_ohm[side] = (sheet_ohm(layer, abs(-near - (g2 if half else g1))
                                                + (g2 - g1) / 3, band_a[1] - band_a[0])
                                      + sheet_ohm(layer, band_a[0] - band_b[0], 2 * JOG_HALF)
                                      + sheet_ohm(layer, reach, band_b[1] - band_b[0]))

    # -- banks -------------------------------------------------------------------------------
    def _banks(self):
        s = self.script
        for side in network.SIDES:
            sign = OUTWARD[side]
            flip = sign > 0
            xs = sign * self.switch
            xr = sign * self.riser
            layer = SIDE_METAL[side]
            for code in range(network.CODES):
                entry = self.taps[(side, code)]
                row, which, group = entry["row"], entry["which"], entry["group"]
                band = self.band(row, which)
                zone_row = row if which == "bottom" else row - 1
                zc = self.row_y(zone_row) - ROW_PITCH // 2
                s.place("tapcell", xs, zc, flip)
                route = Route(f"tap_{side.lower()}{code}", f"t{side.lower()}{code}", "tap",
                              anchor=self.chain_top(side, f"t{side.lower()}{code}"),
                              landing=entry["landing"],
                              gate=f"SEL[{code}]")
                # band from the landing out to the column
                col = sorted((sign * self.column[0], sign * self.column[1]))
                outer_group = group[0] if sign < 0 else group[1]
                inner_col = col[1] if sign < 0 else col[0]
                s.paint(layer, (min(group[0], inner_col), band[0],
                                max(group[1], inner_col), band[1]))
                g1, g2 = group
                if code == 0:
                    s.label(route.net, layer, (min(group[0], inner_col), band[0],
                                               max(group[1], inner_col), band[1]))
                route.add(f"{layer} band", sheet_ohm(layer, abs(outer_group - inner_col)
                                                     + (g2 - g1) * 2 / 3, band[1] - band[0]))
                # the column joins the band to the switch's line
                line = (zc + LINE_LOW, zc + LINE_HIGH)
                s.paint(layer, (col[0], min(band[0], line[0]), col[1], max(band[1], line[1])))
                rise = abs((band[0] + band[1]) / 2 - (line[0] + line[1]) / 2)
                route.add("column", sheet_ohm(layer, rise, COLUMN_W))
                drain_near = xs - sign * (SWITCH_HALF_W - 3)
                end = xs + sign * (SWITCH_HALF_W - 3)
                outer_col = col[0] if sign < 0 else col[1]
                s.paint(layer, (min(outer_col, end), line[0], max(outer_col, end), line[1]))
                route.add("line", sheet_ohm(layer, abs(outer_col - drain_near), line[1] - line[0]))
                width, height = self.drain_contact
                via_ohm = sum(CUT_OHM[v] / cuts(v, width, height) for v in SIDE_VIAS[side][1:])
                route.add("drain vias", via_ohm)
                route.add("drain bar", sheet_ohm("metal2", 2 * (SWITCH_HALF_W - 3) / 3,
                                                 self.drain_bar_h))
                route.add("landing vias", entry["vias"])
                route.add("pad contacts", entry["pads"])
                if entry["before"]:
                    route.add("crossing", entry["before"])
                route.add("switch drain", self.contacts["tap_drain_ohm"])
                self.routes.append(route)
                d1, d2 = self.drain_bar
                s.paint_all(SIDE_VIAS[side][1:], (xs - SWITCH_HALF_W + 13, zc + d1 + 10,
                                                  xs + SWITCH_HALF_W - 13, zc + d2 - 10))
                # SEL: riser to met5 at the centre of the row above the zone
                ys = zc + ROW_PITCH // 2
                s.paint("metal2", (xr - RISER_HALF, zc - self.gate_reach, xr + RISER_HALF, ys))
                s.paint_all(("metal2", "via2", "via3", "via4"),
                            (xr - STACK_HALF, ys - STACK_HALF, xr + STACK_HALF, ys + STACK_HALF))
                if side == "P":
                    end = self.riser + STACK_HALF + SEL_END
                    s.paint("metal5", (-end, ys - SEL_HALF, end, ys + SEL_HALF))
                    s.port(f"SEL[{code}]", "metal5",
                           (-end, ys - SEL_HALF, -end + 2 * SEL_HALF, ys + SEL_HALF),
                           PORTS.index(f"SEL[{code}]") + 1)
                # source bar out to the SUM bus
                src = (zc - self.source_bar[1], zc - self.source_bar[0])
                s.paint("metal2", (min(sign * self.sum[0], xs + sign * 380), src[0],
                                   max(sign * self.sum[0], xs + sign * 380), src[1]))
            # SW1 below the bottom dummy row, its gate on RZ at the dummy row's centre
            y_rz = self.row_y(self.rows)
            y_sw = y_rz - self.rz_drop
            s.place("rzcell", xs, y_sw, flip)
            s.paint("metal2", (xr - RISER_HALF, y_sw - self.rz_gate_reach, xr + RISER_HALF, y_rz))
            s.paint_all(("metal2", "via2", "via3", "via4"),
                        (xr - STACK_HALF, y_rz - STACK_HALF, xr + STACK_HALF, y_rz + STACK_HALF))
            src = (y_sw - self.rz_source_bar[1], y_sw - self.rz_source_bar[0])
            s.paint("metal2", (min(sign * self.sum[0], xs + sign * 380), src[0],
                               max(sign * self.sum[0], xs + sign * 380), src[1]))
            drain = (y_sw + self.rz_drain_bar[0], y_sw + self.rz_drain_bar[1])
            s.paint("metal2", (xs - 200, drain[0], xs + 200, drain[1]))
            s.port(f"X{side}", "metal2", (xs - 200, drain[0], xs + 200, drain[1]),
                   PORTS.index(f"X{side}") + 1)
            # SUM bus: met2 to met4, from R_B's line down to SW1's source bar
            bus = sorted((sign * self.sum[0], sign * self.sum[1]))
            bus_rect = (bus[0], src[0], bus[1], self.sum_top[side])
            s.paint_all(("metal2", "via2", "via3"), bus_rect)
            s.port(f"SUM{side}", "metal2", (bus[0], bus_rect[3] - 400, bus[1], bus_rect[3]),
                   PORTS.index(f"SUM{side}") + 1)
            # ptap column on VSS, from the top dummy row down past SW1
            col = sorted((sign * self.ptap[0], sign * self.ptap[1]))
            y_top = self.row_y(-1) + PAD_OUT
            y_bottom = y_sw - self.rz_half_h - 200
            s.ptap((col[0], y_bottom, col[1], y_top))
            if side == "P":
                s.port("VSS", "metal1", (col[0], y_top - 400, col[1], y_top), PORTS.index("VSS") + 1)
        end = self.riser + STACK_HALF + SEL_END
        y_rz = self.row_y(self.rows)
        s.paint("metal5", (-end, y_rz - SEL_HALF, end, y_rz + SEL_HALF))
        s.port("RZ", "metal5", (-end, y_rz - SEL_HALF, -end + 2 * SEL_HALF, y_rz + SEL_HALF),
               PORTS.index("RZ") + 1)
        for name, rect in self.vin_label.items():
            s.port(name, "metal2", (rect[0], rect[1], rect[2], rect[1] + 400),
                   PORTS.index(name) + 1)

    # -- switch cells ------------------------------------------------------------------------
    def switch_cell(self, script, cell, var, values):
        """A switch cell: the generator's nfet with its strips, gates and riser foot joined."""
        fingers = int(values["fingers"])
        w_um = values["w_um"] / fingers
        half_h = int(round(w_um / UNIT_UM / 2))
        s = script
        s.load(f"hubris_scratch_{var}")
        s.emit("box values 0 0 0 0")
        s.emit(f"magic::gencell sky130::{values['model']} {var}_dev w {w_um:g} "
               f"l {values['l_um']:g} m 1 nf {fingers} guard 0 full_metal 1")
        s.emit(f"set {var}_dev [lindex [cellname list children hubris_scratch_{var}] 0]")
        s.load(cell)
        s.place(f"{var}_dev", 0, 0)
        strips = [(i - fingers / 2) * FINGER_PITCH for i in range(fingers + 1)]
        gate_lo = half_h + GATE_PAD_GAP
        gate_hi = gate_lo + GATE_PAD_H
        gates = [(strips[i] + strips[i + 1]) / 2 for i in range(fingers)]
        top = [x for i, x in enumerate(gates) if i % 2 == 1]
        bottom = [x for i, x in enumerate(gates) if i % 2 == 0]
        riser = (RISER_X - RISER_HALF, RISER_X + RISER_HALF)
        s.paint("metal1", (min(top) - 29, gate_lo - 2, riser[1] + 8, gate_hi + 4))
        s.paint("metal1", (min(bottom) - 29, -gate_hi - 4, riser[1] + 8, -gate_lo + 2))
        for y1, y2 in ((gate_lo - 2, gate_hi + 4), (-gate_hi - 4, -gate_lo + 2)):
            s.paint_all(("metal1", "via1"), (riser[0], y1, riser[1], y2))
        s.paint("metal2", (riser[0], -gate_hi - 12, riser[1], gate_hi + 12))
        bar_lo, bar_hi = 30, half_h - 20
        extent = strips[-1] + 26 + 8
        s.paint("metal2", (-extent, bar_lo, extent, bar_hi))
        s.paint("metal2", (-extent, -bar_hi, extent, -bar_lo))
        for i, x in enumerate(strips):
            y1, y2 = (bar_lo + 10, bar_hi - 10) if i % 2 else (-bar_hi + 10, -bar_lo - 10)
            s.paint("metal1", (x - 26, y1 - 8, x + 26, y2 + 8))
            s.paint_all(("metal1", "via1"), (x - 26, y1, x + 26, y2))
        return {"half_h": half_h, "gate_reach": gate_hi + 12, "drain_bar": (bar_lo, bar_hi),
                "source_bar": (bar_lo, bar_hi), "outer_h": gate_hi + 4}


PORTS = (["VINP", "VINN", "SUMP", "SUMN", "XP", "XN"]
         + [f"SEL[{code}]" for code in range(network.CODES)] + ["RZ", "VSS"])


def script_text(net, top="gain_network"):
    placer = Placer(net)
    s = MagicScript()
    prepare(s, placer, net)
    s.load(top)
    placer.draw(s)
    return s, placer


def prepare(s, placer, net):
    """Device cells from Magic's generators, and the switch cells built on them."""
    s.load("hubris_scratch_res")
    s.emit("box values 0 0 0 0")
    s.emit(f"magic::gencell sky130::{net.model} rdev w {net.w_um:g} l {net.l_um:g} "
           "m 1 nx 1 guard 0")
    s.emit("set rescell [lindex [cellname list children hubris_scratch_res] 0]")
    tap = placer.switch_cell(s, "gn_tap_switch", "tap", net.tap_switch)
    rz = placer.switch_cell(s, "gn_rz_switch", "rz", net.rz_switch)
    s.emit("set tapcell gn_tap_switch")
    s.emit("set rzcell gn_rz_switch")
    placer.gate_reach = tap["gate_reach"]
    placer.drain_bar_h = tap["drain_bar"][1] - tap["drain_bar"][0]
    placer.drain_contact = (2 * (SWITCH_HALF_W - 13), placer.drain_bar_h - 20)
    placer.drain_bar = tap["drain_bar"]
    placer.source_bar = tap["source_bar"]
    placer.rz_gate_reach = rz["gate_reach"]
    placer.rz_half_h = rz["outer_h"]
    placer.rz_drop = rz["outer_h"] + STACK_HALF + 200
    placer.rz_source_bar = rz["source_bar"]
    placer.rz_drain_bar = rz["drain_bar"]
    placer.rz_cell = rz
    placer.tap_cell = tap


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--design", default="design/gain_network.yaml")
    parser.add_argument("--values", default="design/ct_integrator.yaml")
    parser.add_argument("--run", action="store_true", help="run Magic on the script")
    args = parser.parse_args(argv)
    try:
        net = network.build(network.load(args.design), network.load_switches(args.values))
        script, placer = script_text(net)
    except (network.NetworkError, LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for var in ("res", "tap", "rz"):
        script.emit(f"cellname delete hubris_scratch_{var}")
    script.emit("load gain_network")
    script.emit("writeall force")
    script.emit("quit -noprompt")
    (out / "gain_network.tcl").write_text(script.text())
    header = ("# Generated by hubris.layout.gain_network from design/gain_network.yaml: the\n"
              "# resistance of every tap line and link as the placer computes it from its shapes.\n")
    (out / "gain_network.routes.yaml").write_text(
        header + yaml.safe_dump({"routes": placer.report()}, sort_keys=False, width=100))
    print(f"layout: wrote {out / 'gain_network.tcl'} and {out / 'gain_network.routes.yaml'}")
    if args.run:
        return run_magic(out)
    return 0


def run_magic(out, script="gain_network.tcl", check="gain_network.mag"):
    """Build the .mag views from the script; any Tcl error or a missing view fails."""
    for old in out.glob("*.mag"):
        old.unlink()
    pdk_root = os.environ.get("PDK_ROOT", "")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        print(f"layout: no Magic set-up at {rcfile} (is PDK_ROOT set?)", file=sys.stderr)
        return 1
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                                 script], cwd=out, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"layout: magic did not run: {error}", file=sys.stderr)
        return 1
    log = result.stdout + result.stderr
    (out / "magic.log").write_text(log)
    errors = [line for line in log.splitlines() if "Error" in line or "error:" in line]
    if result.returncode != 0 or errors or not (out / check).is_file():
        print(f"layout: magic failed (exit {result.returncode}); see {out / 'magic.log'}",
              file=sys.stderr)
        for line in errors[:10]:
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"layout: magic wrote {out / check}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def wire_model(counts, values="design/ct_integrator.yaml", contacts=CONTACTS):
    """Wire and contact resistance in series with R_A of every code, with R_B, and common.

    R_A of code k runs from VINP through the fixed blocks and every string link down to tap k,
    then the tap line and the switch's source contacts. Where the tap leaves from the block
    below its node, the link's far contacts and the tap's landing contacts are not on that
    path. R_B runs through its own blocks and links and the line to the SUM bus; SW1's
    contacts are common to both.
    """
    key = tuple(sorted(counts.items()))
    if key not in _WIRE_CACHE:
        design = {"devices_per_unit": counts["p"],
                  "rb": {"devices": counts["rb_devices"], "step_units": counts["rb_units"]},
                  "fixed": {"devices": counts["fixed_devices"],
                            "step_units": counts["fixed_units"]},
                  "string_units": counts["string_units"],
                  "resistor": dict(zip(("model", "w_um", "l_um"), DEVICE))}
        net = network.build(design, network.load_switches(values))
        s = MagicScript()
        placer = Placer(net, load_contacts(contacts))
        prepare(s, placer, net)
        placer.draw(s)
        chains = net.chains["P"]
        links = {route.net: route for route in placer.routes if route.kind == "link"}
        taps = {route.net: route for route in placer.routes if route.kind == "tap"}

        def path(blocks):
            ohm = placer.pads(blocks[0], "top")
            for block in blocks:
                ohm += placer.internal(block)
                if block.bottom in links:
                    ohm += links[block.bottom].ohm
            return ohm

        fixed = path(chains["fixed"])
        ra = []
        for code in range(network.CODES):
            tap = taps[f"tp{code}"]
            string = sum(route.ohm for name, route in links.items()
                         if name.startswith("tp") and int(name[2:]) > code)
            ohm = fixed + string + tap.ohm + placer.contacts["tap_source_ohm"]
            if tap.landing == "lower":
                below = next(b for b in chains["string"] if b.top == tap.net)
                ohm += (links[tap.net].ohm - placer.pads(below, "top")
                        - placer.pads(below, "top"))
            ra.append(round(ohm, 4))
        last = chains["rb"][-1]
        rb = path(chains["rb"]) + placer.pads(last, "bottom") + placer.sum_ohm["P"]
        common = placer.contacts["rz_drain_ohm"] + placer.contacts["rz_source_ohm"]
        _WIRE_CACHE[key] = {"ra_ohm": ra, "rb_ohm": round(rb, 4), "common_ohm": round(common, 4)}
    return _WIRE_CACHE[key]


_WIRE_CACHE = {}
