"""Floorplan of the gain network array and the wire-resistance model of its routes.

Coordinates are Magic internal units (5 nm) in the top cell. The array is mirror-symmetric
about its centre line: the P side's taps leave to the left on met3, the N side's to the right
on met4, and the SEL lines cross on met5.
"""

from dataclasses import dataclass

from hubris.network import series_parts

UNIT_UM = 0.005

# res_xhigh_po_5p73 as Magic draws it at l = 0.66 um (bounding box, pads)
DEVICE_W = 1146
DEVICE_H = 964
PAD_X = 569
PAD_INNER = 61
PAD_OUTER = 470
SLOT_PITCH = DEVICE_W + 96
ROW_PITCH = DEVICE_H + 104
CENTRE_GAP = 600

# sheet and via resistance (ohm/sq, ohm per cut) from sky130A.tech
SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285}
VIA = {"v1": 4.5, "v2": 3.41, "v3": 3.41, "v4": 0.38}

# bank columns, left side
BUS = (0, 600)
SEL_COLUMN = (800, 1900)
SWITCH_X = 2700
PTAP = (3500, 3700)
VIN_BUS = (3900, 4200)
DUMMY_X = 4900


@dataclass
class Floorplan:
    p: int
    rows: int

    @property
    def slot_x(self):
        """Centres of the left block's slots, inner last."""
        return [DUMMY_X + SLOT_PITCH * (1 + slot) for slot in range(self.p)]

    @property
    def left_inner(self):
        return self.slot_x[-1] + DEVICE_W // 2

    @property
    def centre(self):
        return self.left_inner + CENTRE_GAP // 2

    @property
    def width(self):
        return 2 * self.centre

    def mirror(self, x):
        return self.width - x

    def block_x(self, half):
        """Device centres of a block in the left (0) or right (1) half, slot 0 outermost."""
        if half == 0:
            return self.slot_x
        return [self.mirror(x) for x in self.slot_x]

    def row_y(self, row):
        """Row -1 is the top dummy row and row `rows` the bottom one."""
        return self.bottom_y + ROW_PITCH * (self.rows - row)

    bottom_y = 4000

    @property
    def top_y(self):
        return self.row_y(-1) + DEVICE_H // 2

    def zone(self, row):
        """Pad ranges below row `row`: (upper, lower), each (y1, y2)."""
        centre = self.row_y(row) - ROW_PITCH // 2
        return ((centre + 64, centre + 473), (centre - 473, centre - 64)), centre


def segment_ohm(layer, length, width):
    return SHEET[layer] * length / width


def route_ohm(p):
    """Modelled resistance of one step link and one tap line, in ohms."""
    plan = Floorplan(p, 1)
    half = plan.centre - (plan.slot_x[0] - PAD_X)
    width = PAD_OUTER - PAD_INNER
    # each strap end to the jog, the jog itself
    link = 2 * segment_ohm("m3", half / 2, width) + segment_ohm("m3", ROW_PITCH / 2, 400)
    tap = segment_ohm("m3", (plan.slot_x[0] - PAD_X) - SWITCH_X, width) + VIA["v2"] / 8
    return link, tap


def wire_model(counts):
    """Wire resistance in series with R_A of each code, with R_B, and with SW1.

    The path to tap k crosses every link between the string units above it, plus its own
    tap line; a link also lies in the path where the unit above the tap sits on the far half.
    """
    link, tap = route_ohm(counts["p"])
    ra = []
    string_units = counts["string_units"]
    fixed_blocks = counts["fixed_devices"] + counts["fixed_units"]
    for code in range(32):
        units_above = string_units - code
        links = fixed_blocks - 1 + units_above
        # odd units leave the tap on the far half and cross one more link
        links += units_above % 2
        ra.append(round(links * link + tap, 3))
    rb_blocks = len(series_parts(counts["rb_devices"], counts["p"])) + counts["rb_units"]
    return {"ra_ohm": ra, "rb_ohm": round(rb_blocks * link + tap, 3), "common_ohm": 0.0}
