"""A small writer of Magic Tcl: rectangles, contacts, labels, ports and cell placements.

Every coordinate is an integer in Magic internal units of 5 nm (`snap internal`).
"""

UNIT_UM = 0.005

# metal beyond a contact area, in internal units: the sky130 enclosure of each cut less the
# border that Magic's cut array already keeps (via.5a, via2.4a, met3.4, met4.3, met5.3)
MARGIN = {
    "via1": {"metal1": 6, "metal2": 6},
    "via2": {"metal2": 10, "metal3": 6},
    "via3": {"metal3": 2, "metal4": 2},
    "via4": {"metal5": 26},
    "viali": {"metal1": 6},
}


class MagicScript:
    def __init__(self):
        self.lines = ["snap internal", "drc off"]

    def emit(self, line):
        self.lines.append(line)

    @staticmethod
    def _box(rect):
        x1, y1, x2, y2 = (int(round(value)) for value in rect)
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty or inverted rectangle {rect}")
        return f"box values {x1} {y1} {x2} {y2}"

    def paint(self, layer, rect):
        self.lines.append(self._box(rect))
        self.lines.append(f"paint {layer}")

    def paint_all(self, layers, rect):
        """Paint each layer over one rectangle: a stacked contact, lowest first.

        Magic's contact area carries the smallest enclosure of each cut; the metals around a
        via get the rest of the sky130 enclosure rules as a margin, on all four sides.
        """
        margins = {}
        for layer in layers:
            for metal, extra in MARGIN.get(layer, {}).items():
                margins[metal] = max(margins.get(metal, 0), extra)
        x1, y1, x2, y2 = rect
        for metal, extra in sorted(margins.items()):
            self.lines.append(self._box((x1 - extra, y1 - extra, x2 + extra, y2 + extra)))
            self.lines.append(f"paint {metal}")
        self.lines.append(self._box(rect))
        for layer in layers:
            self.lines.append(f"paint {layer}")

    def port(self, name, layer, rect, index):
        self.lines.append(self._box(rect))
        self.lines.append(f"label {{{name}}} c {layer}")
        self.lines.append(f"port make {index}")

    def ptap(self, rect):
        """A substrate tap strip with li and met1 over it, contacts 30 units inside."""
        x1, y1, x2, y2 = rect
        self.paint("psd", rect)
        self.paint("locali", rect)
        self.paint_all(("psc", "viali"), (x1 + 30, y1 + 30, x2 - 30, y2 - 30))
        self.paint("metal1", rect)
        return rect

    def label(self, name, layer, rect):
        """A net name on metal in the top cell, not a port."""
        self.lines.append(self._box(rect))
        self.lines.append(f"label {{{name}}} c {layer}")

    def load(self, cell):
        self.lines.append(f"load {cell}")

    def place(self, cell_var, x, y, flip=False):
        """Place the cell named by Tcl variable `cell_var` with its origin at (x, y)."""
        orient = " h" if flip else ""
        self.lines.append(f"box values {x} {y} {x} {y}")
        self.lines.append(f"getcell ${cell_var}{orient} child 0 0 parent {x} {y}")

    def text(self):
        return "\n".join(self.lines) + "\n"
