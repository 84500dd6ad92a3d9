import pathlib
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_resistor": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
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

    def stack(self, cell, x, y, lowest="met1", highest="met4"):
        # square cuts with 0.5 um landings from one metal up to another
        metals = ("met1", "met2", "met3", "met4")
        cuts = {"met1": ("via", 0.075), "met2": ("via2", 0.1), "met3": ("via3", 0.1)}
        chosen = metals[metals.index(lowest) : metals.index(highest) + 1]
        for lower in chosen[:-1]:
            via, half = cuts[lower]
            self.box(cell, via, x - half, y - half, x + half, y + half)
        for metal in chosen:
            self.box(cell, metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def mim(self, cell, left, bottom, right, top):
        # met3 bottom plate, capm 0.2 um inside it, and the top plate through one via3 on met4
        self.box(cell, "met3", left, bottom, right, top)
        self.box(cell, "capm", left + 0.2, bottom + 0.2, right - 0.2, top - 0.2)
        x, y = (left + right) / 2, (bottom + top) / 2
        self.box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(cell, "met4", left + 0.4, bottom + 0.4, right - 0.4, top - 0.4)
        return x, y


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
    capacitors=None,
    resistor=None,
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
            name = {"RFP": "rf_gate_p", "RFN": "rf_gate_n"}[label] if capacitors in COUPLED else label
            builder.text(core, layer, name, places[0] + 0.5, 2.65)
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

    if resistor:
        poly_resistor(builder, core, resistor)
    if capacitors:
        mims(builder, top, devices, capacitors)

    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(*OFFSET)))
    layout.write(str(path))
    return path


# capacitor columns above the core, one per gate strap, in top cell um
COUPLED = ("coupled", "coupled_joined")
MIM_BOTTOM = 20.0
MIM_TOP = 25.0


def mims(builder, top, devices, mode):
    box = builder.box
    centres = {label: OFFSET[0] + places[0] + 1.5 for label, places in devices.items()}
    strap = OFFSET[1] + 2.65
    if mode in COUPLED:
        # pins on the bottom plates, top plates down to the gate straps
        for label, x in centres.items():
            builder.mim(top, x - 2.5, MIM_BOTTOM, x + 2.5, MIM_TOP)
            builder.text(top, "met3_label", label, x - 2.3, MIM_BOTTOM + 0.1)
            box(top, "met4", x - 0.17, strap - 0.25, x + 0.17, MIM_BOTTOM + 1.0)
            builder.stack(top, x, strap)
        if mode == "coupled_joined":
            box(top, "met4", centres["RFP"], MIM_TOP - 1.0, centres["RFN"], MIM_TOP - 0.6)
        return

    # one capacitor across the pair: bottom plate on RFP, top plate on RFN
    left, right = centres["RFP"], centres["RFN"]
    x, y = builder.mim(top, left - 1.0, MIM_BOTTOM, right + 1.0, MIM_TOP)
    builder.stack(top, left, strap, "met1", "met3")
    box(top, "met3", left - 0.25, strap, left + 0.25, MIM_BOTTOM + 0.5)
    builder.stack(top, right, strap)
    box(top, "met4", right - 0.17, strap, right + 0.17, y)
    if mode == "across_via3":
        # a via3 off the capm where the top plate's met4 crosses the bottom plate
        box(top, "via3", right - 0.1, MIM_BOTTOM + 0.05, right + 0.1, MIM_BOTTOM + 0.15)


def poly_resistor(builder, core, mode):
    # a poly strip from the RFP strap to the RFN strap, a resistor only where marked
    box = builder.box
    box(core, "poly", 1.0, 3.4, 8.0, 3.8)
    for x, strap in ((1.2, 2.0), (7.8, 8.0)):
        box(core, "licon", x - 0.085, 3.515, x + 0.085, 3.685)
        box(core, "li1", x - 0.15, 3.45, x + 0.15, 3.75)
        box(core, "mcon", x - 0.085, 3.515, x + 0.085, 3.685)
        box(core, "met1", x - 0.15, 3.43, x + 0.15, 3.77)
        box(core, "met1", min(x, strap) - 0.15, 2.5, max(x, strap) + 0.15, 3.77)
    if mode == "marked":
        box(core, "poly_resistor", 1.6, 3.4, 7.4, 3.8)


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
    "mim_across": {"capacitors": "across"},
    "mim_across_via3": {"capacitors": "across_via3"},
    "mim_coupled": {"capacitors": "coupled"},
    "mim_coupled_joined": {"capacitors": "coupled_joined"},
    "resistor": {"resistor": "marked"},
    "resistor_unmarked": {"resistor": "bare"},
}


def write_cases(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {name: build(folder / f"{name}.gds", **options) for name, options in CASES.items()}


if __name__ == "__main__":
    for name, path in write_cases(sys.argv[1] if len(sys.argv) > 1 else ".").items():
        print(name, path)
