import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from ring_cases import OFFSET, Builder  # noqa: E402

WIDTH = 0.4

# met2 tracks by centre line, VSS between and around the two LO lines
TRACKS = {"south": 0.0, "LOP": 0.8, "middle": 1.6, "LON": 2.4, "north": 3.2}
SHIELD_END = 22.5
LON_END = 20.0
BEND_TOP = 8.0

# LOP runs on into the quad, over a gate at x 24.425 to 24.575 um
LOP_END = 25.0
DEVICE = (24.0, -1.0)

# an LOP tap down to met1 at x 10 um, in a hole of the plane
TAP = 10.0


# coupling capacitors, LOP's west of the comb and LON's north of its shields; each drop
# is exempt for 0.2 um round its via at x 0.2 um and for 2 um round its capm, and LOP's
# two exemptions just meet
LANDING = 0.2
CAPACITOR_REACH = 2.0
CAPM_RIGHT = 0.2 - 0.1 - LANDING - CAPACITOR_REACH
LON_CAPM_BOTTOM = 2.5 + LANDING + CAPACITOR_REACH
GATE_NETS = {"LOP": "lo_gate_p", "LON": "lo_gate_n"}


def build(
    path,
    ends=None,
    removed=(),
    nets=None,
    plane=True,
    labels=("LOP", "LON"),
    between=False,
    bend=None,
    coupled=None,
):
    ends = ends or {}
    nets = nets or {}
    builder = Builder(0.001)
    layout = builder.layout
    top = layout.create_cell("shield_case")
    core = layout.create_cell("core")
    box = builder.box
    half = WIDTH / 2

    # vss comb
    box(core, "met2", -1.2, TRACKS["south"] - half, -0.8, TRACKS["north"] + half)
    builder.text(core, "met2_label", "VSS", -1.0, TRACKS["middle"])
    for name in ("south", "middle", "north"):
        if name in removed:
            continue
        y = TRACKS[name]
        end = ends.get(name, SHIELD_END)
        net = nets.get(name, "VSS")
        if net == "VSS":
            box(core, "met2", -1.2, y - half, end, y + half)
            if plane:
                box(core, "via", -1.13, y - 0.13, -0.87, y + 0.13)
        else:
            box(core, "met2", -0.5, y - half, end, y + half)
            builder.text(core, "met2_label", net, -0.3, y)

    # lo lines
    for label, end in (("LOP", LOP_END), ("LON", LON_END)):
        y = TRACKS[label]
        box(core, "met2", 0.0, y - half, end, y + half)
        if label in labels:
            builder.text(core, "met2_label", label if coupled is None else GATE_NETS[label], 0.2, y)

    # LON turns north at its end, inside its shields
    if bend:
        y = TRACKS["LON"]
        box(core, "met2", LON_END - WIDTH, y, LON_END, BEND_TOP)
        box(core, "met2", LON_END + 0.4, TRACKS["middle"], LON_END + 0.8, BEND_TOP)
        if bend == "shielded":
            box(core, "met2", LON_END - WIDTH - 0.8, TRACKS["north"] - half, LON_END - WIDTH - 0.4, BEND_TOP)

    # a bias line squeezed between LOP and its south shield
    if between:
        box(core, "met2", 5.0, 0.3, 10.0, 0.44)
        builder.text(core, "met2_label", "VBIAS", 5.1, 0.37)

    # lop tap and the gate it drives
    y = TRACKS["LOP"]
    box(core, "via", TAP - 0.13, y - 0.13, TAP + 0.13, y + 0.13)
    box(core, "met1", TAP - 0.19, y - 0.19, TAP + 0.19, y + 0.19)
    nfet = builder.nfet()
    core.insert(db.DCellInstArray(nfet.cell_index(), db.DTrans(*DEVICE)))
    x, bottom = DEVICE[0] + 0.5, DEVICE[1] + 1.43
    box(core, "met1", x - 0.15, bottom, x + 0.15, y + 0.19)
    box(core, "via", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    # vss plane with a hole around the tap
    if plane:
        sheet = db.Region(db.DBox(-1.5, -0.5, 23.0, 3.7).to_itype(layout.dbu))
        if bend:
            sheet += db.Region(db.DBox(LON_END - 1.5, 3.7, LON_END + 1.0, BEND_TOP + 0.5).to_itype(layout.dbu))
        sheet -= db.Region(db.DBox(TAP - 0.4, y - 0.4, TAP + 0.4, y + 0.4).to_itype(layout.dbu))
        core.shapes(builder.index["met1"]).insert(sheet)

    if coupled is not None:
        capacitors(builder, core, labels, **coupled)

    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(*OFFSET)))
    layout.write(str(path))
    return path


def capacitors(builder, cell, labels, gap=0.0, landing=False, joined=False, split=False):
    # pins on the bottom plates, top plates dropped on met4 to the west ends of the lo lines
    box = builder.box
    right = CAPM_RIGHT - gap + 0.2
    bottom = LON_CAPM_BOTTOM - 0.2
    plates = {"LOP": (right - 6.0, -5.0, right, 1.4), "LON": (-2.0, bottom, 4.0, bottom + 6.0)}
    for label, plate in plates.items():
        builder.mim(cell, *plate)
        if label in labels:
            builder.text(cell, "met3_label", label, plate[0] + 0.1, plate[1] + 0.1)
        builder.stack(cell, 0.2, TRACKS[label], "met2", "met4")

    y = TRACKS["LOP"]
    box(cell, "met4", right - 1.0, y - 0.17, 0.45, y + 0.17)
    box(cell, "met4", 0.03, TRACKS["LON"], 0.37, bottom + 1.0)
    if landing:
        box(cell, "met3", 0.45, y - 0.1, 0.3 + LANDING + 0.01, y + 0.1)
    if split:
        box(cell, "met2", 30.0, 5.0, 31.0, 5.4)
        builder.text(cell, "met2_label", GATE_NETS["LOP"], 30.5, 5.2)
    if joined:
        box(cell, "met4", right - 1.4, 0.0, right - 1.0, bottom + 1.0)
        box(cell, "met4", right - 1.4, bottom + 0.6, 0.0, bottom + 1.0)


CASES = {
    "shielded": {},
    "side_removed": {"removed": ("south",)},
    "plane_removed": {"plane": False},
    "shield_short": {"ends": {"south": 20.425}},
    "wrong_net": {"nets": {"south": "VBIAS"}},
    "between": {"between": True},
    "bend": {"bend": "shielded", "ends": {"north": LON_END - WIDTH - 0.4}},
    "bend_open": {"bend": "open", "ends": {"north": LON_END - WIDTH - 0.4}},
    "worst_lop": {"ends": {"south": 16.425, "north": 18.0}},
    "worst_lon": {"ends": {"south": 20.425, "north": 14.0}},
    "no_lo_labels": {"labels": ()},
    "coupled": {"coupled": {}},
    "coupled_drop_past": {"coupled": {"gap": 0.01}},
    "coupled_landing_past": {"coupled": {"landing": True}},
    "coupled_joined": {"coupled": {"joined": True}},
    "coupled_split_label": {"coupled": {"split": True}},
    "coupled_no_pin": {"coupled": {}, "labels": ("LOP",)},
}


def write_cases(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {name: build(folder / f"{name}.gds", **options) for name, options in CASES.items()}


if __name__ == "__main__":
    for name, path in write_cases(sys.argv[1] if len(sys.argv) > 1 else ".").items():
        print(name, path)
