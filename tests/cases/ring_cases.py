import pathlib
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# the core cell is placed at this offset in the top cell, in um
OFFSET = (20.0, 10.0)

PAIR = {"RFP": (0.0, 2.0), "RFN": (6.0, 8.0)}
SINGLE = {"RFP": (0.0,), "RFN": (6.0,)}

WIDE = (-1.0, 10.0)
RFP_ONLY = (-1.0, 4.0)
RFN_ONLY = (5.0, 10.0)


class Builder:
    def __init__(self, dbu):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def text(self, cell, layer, string, x, y):
        cell.shapes(self.index[layer]).insert(db.DText(string, db.DTrans(x, y)))

    def nfet(self):
        cell = self.layout.create_cell("nfet")
        self.box(cell, "diff", 0.0, 0.0, 1.0, 1.0)
        self.box(cell, "nsdm", -0.125, -0.125, 1.125, 1.125)
        self.box(cell, "poly", 0.425, -0.13, 0.575, 1.4)

        # gate contact above the diffusion
        self.box(cell, "poly", 0.33, 1.4, 0.67, 1.74)
        self.box(cell, "npc", 0.315, 1.385, 0.685, 1.755)
        self.box(cell, "licon", 0.415, 1.485, 0.585, 1.655)
        self.box(cell, "li1", 0.335, 1.44, 0.665, 1.70)
        self.box(cell, "mcon", 0.415, 1.485, 0.585, 1.655)
        self.box(cell, "met1", 0.35, 1.43, 0.65, 1.71)

        # source on the left, drain on the right
        for left in (0.13, 0.70):
            self.box(cell, "licon", left, 0.415, left + 0.17, 0.585)
            self.box(cell, "li1", left - 0.045, 0.3, left + 0.215, 0.7)
            self.box(cell, "mcon", left, 0.415, left + 0.17, 0.585)
            self.box(cell, "met1", left - 0.06, 0.3, left + 0.23, 0.7)
        return cell

    def ring(self, cell, left, right, gap=False, corner=False, nwell=False):
        bottom, top, width = -1.0, 2.2, 0.4
        sides = [
            (left, bottom, right, bottom + width),
            (left, top - width, right, top),
            (left, bottom, left + width, top),
            (right - width, bottom, right, top),
        ]
        if gap:
            middle = (left + right) / 2
            sides[1] = (left, top - width, middle - 0.15, top)
            sides.append((middle + 0.15, top - width, right, top))
        if corner:
            sides[3] = (right, bottom + width, right + width, top - width)
        for side in sides:
            self.box(cell, "tap", *side)
        self.box(cell, "psdm", left - 0.125, bottom - 0.125, right + 0.125, bottom + width + 0.125)
        self.box(cell, "psdm", left - 0.125, top - width - 0.125, right + 0.125, top + 0.125)
        self.box(cell, "psdm", left - 0.125, bottom, left + width + 0.125, top)
        self.box(cell, "psdm", right - width - 0.125, bottom, right + 0.125, top)
        if nwell:
            self.box(cell, "nwell", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

        # tie on the left side, up to met2
        x = left + 0.2
        self.box(cell, "licon", x - 0.085, 0.415, x + 0.085, 0.585)
        self.box(cell, "li1", x - 0.13, 0.3, x + 0.13, 0.7)
        self.box(cell, "mcon", x - 0.085, 0.415, x + 0.085, 0.585)
        self.box(cell, "met1", x - 0.15, 0.3, x + 0.15, 0.7)
        self.box(cell, "via", x - 0.075, 0.425, x + 0.075, 0.575)
        self.box(cell, "met2", x - 0.15, 0.3, x + 0.15, 0.7)
        return x


def build(
    path,
    devices=PAIR,
    rings=(WIDE,),
    gap=False,
    corner=False,
    nwell=False,
    ground="VSS",
    labels=("RFP", "RFN"),
    dbu=0.001,
):
    builder = Builder(dbu)
    layout = builder.layout
    top = layout.create_cell("ring_case")
    core = layout.create_cell("core")
    nfet = builder.nfet()
    box = builder.box

    # devices, gate straps and the shared tail
    everywhere = [x for places in devices.values() for x in places]
    for label, places in devices.items():
        for x in places:
            core.insert(db.DCellInstArray(nfet.cell_index(), db.DTrans(x, 0.0)))
            box(core, "met1", x + 0.35, 1.43, x + 0.65, 2.8)
            box(core, "met1", x + 0.07, -1.5, x + 0.36, 0.7)
        box(core, "met1", places[0] + 0.35, 2.5, places[-1] + 0.65, 2.8)
        if label in labels:
            layer = "met1_pin" if label == "RFN" else "met1_label"
            builder.text(core, layer, label, places[0] + 0.5, 2.65)
    box(core, "met1", min(everywhere) + 0.07, -1.5, max(everywhere) + 0.36, -1.2)
    builder.text(core, "met1_label", "TAIL", min(everywhere) + 0.2, -1.35)

    # guard rings tied together on met2
    ties = [builder.ring(core, left, right, gap=gap, corner=corner, nwell=nwell) for left, right in rings]
    if ties:
        box(core, "met2", -3.0, 0.3, max(ties) + 0.15, 0.7)
        builder.text(core, "met2_label", ground, -2.8, 0.5)
    if ground != "VSS" or not ties:
        box(core, "met1", -3.0, 4.0, -2.5, 4.5)
        builder.text(core, "met1_label", "VSS", -2.75, 4.25)

    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(*OFFSET)))
    layout.write(str(path))
    return path


CASES = {
    "closed": {},
    "closed_fine_grid": {"dbu": 0.0005},
    "gap": {"gap": True},
    "corner": {"corner": True},
    "no_ring": {"rings": ()},
    "rfp_ring_only": {"rings": (RFP_ONLY,)},
    "rfn_ring_only": {"rings": (RFN_ONLY,)},
    "other_net": {"ground": "VBIAS"},
    "two_rings": {"devices": SINGLE, "rings": ((-1.0, 2.0), (5.0, 8.0))},
    "no_rfn_label": {"labels": ("RFP",)},
    "nwell_ring": {"nwell": True},
}


def write_cases(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {name: build(folder / f"{name}.gds", **options) for name, options in CASES.items()}


if __name__ == "__main__":
    for name, path in write_cases(sys.argv[1] if len(sys.argv) > 1 else ".").items():
        print(name, path)
