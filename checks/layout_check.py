#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "psdm": (94, 20),
}

# label and pin purposes, each read as a label on its drawing layer
LABELS = {
    (67, 5): "li1",
    (67, 16): "li1",
    (68, 5): "met1",
    (68, 16): "met1",
    (69, 5): "met2",
    (69, 16): "met2",
    (70, 5): "met3",
    (70, 16): "met3",
    (71, 5): "met4",
    (71, 16): "met4",
}

METAL_STACK = ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")

RF_NETS = ("RFP", "RFN")
GROUND = "VSS"


class InputError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {str(error).splitlines()[0]}")

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise InputError(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise InputError(f"{path} needs --top, its top cells are: {names}")
    return layout, tops[0]


def inner_point(polygon):
    # the vertex mean of a trapezoid lies inside it
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


class Extraction:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.regions = {name: self.flat(spec) for name, spec in DRAWING.items()}
        self.derive()
        self.connect()
        self.read_labels()

    def flat(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def derive(self):
        regions = self.regions
        poly = regions["poly"]
        diff = regions["diff"]
        licon = regions["licon"]

        # the gate is cut out of the diffusion, so source and drain never join the gate poly
        regions["gate"] = (poly & diff).merged()
        regions["sd"] = diff - poly
        regions["licon_poly"] = licon & poly
        regions["licon_sd"] = licon & regions["sd"]
        regions["licon_tap"] = licon & regions["tap"]

        # shapes that meet only at a corner stay apart, so such a ring counts as open
        ptap = (regions["tap"] & regions["psdm"]) - regions["nwell"]
        regions["ptap"] = ptap.merged(True, 0)

    def connect(self):
        regions = self.regions
        self.l2n = db.LayoutToNetlist(self.top.name, self.dbu)
        conductors = ("poly", "sd", "tap", "licon_poly", "licon_sd", "licon_tap") + METAL_STACK
        for name in conductors:
            self.l2n.register(regions[name], name)
            self.l2n.connect(regions[name])

        pairs = [
            ("poly", "licon_poly"),
            ("sd", "licon_sd"),
            ("tap", "licon_tap"),
            ("licon_poly", "li1"),
            ("licon_sd", "li1"),
            ("licon_tap", "li1"),
        ]
        pairs += list(zip(METAL_STACK, METAL_STACK[1:]))
        for lower, upper in pairs:
            self.l2n.connect(regions[lower], regions[upper])
        self.l2n.extract_netlist()

    def read_labels(self):
        self.label_nets = {}
        self.stray_labels = {}
        for spec, conductor in LABELS.items():
            index = self.layout.find_layer(*spec)
            if index is None:
                continue
            for text in db.Texts(self.top.begin_shapes_rec(index)).each():
                net = self.net_at(conductor, text.position())
                if net is None:
                    self.stray_labels[text.string] = conductor
                    continue
                self.label_nets.setdefault(text.string, set()).add(net)

        self.net_labels = {}
        for name, nets in self.label_nets.items():
            for net in nets:
                self.net_labels.setdefault(net, []).append(name)

    def net_at(self, layer, point):
        net = self.l2n.probe_net(self.regions[layer], point)
        return None if net is None else net.cluster_id

    def net_name(self, net):
        names = self.net_labels.get(net)
        return ",".join(sorted(names)) if names else "an unlabelled net"

    def um(self, box):
        return (
            f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})"
            f"-({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f})"
        )


class Outcome:
    def __init__(self):
        self.lines = []
        self.failures = []


def single_net(extraction, label, outcome):
    nets = extraction.label_nets.get(label, set())
    if not nets and label in extraction.stray_labels:
        layer = extraction.stray_labels[label]
        outcome.lines.append(f"label {label} is on no {layer} shape")
        outcome.failures.append(f"{label} label floating")
        return None
    if not nets:
        outcome.lines.append(f"label {label} missing")
        outcome.failures.append(f"no {label} label")
        return None
    if len(nets) > 1:
        outcome.lines.append(f"label {label} sits on {len(nets)} separate nets")
        outcome.failures.append(f"{label} split")
        return None
    return next(iter(nets))


def guard_ring_rule(extraction):
    outcome = Outcome()
    ground = single_net(extraction, GROUND, outcome)
    rf = {label: single_net(extraction, label, outcome) for label in RF_NETS}
    if rf["RFP"] is not None and rf["RFP"] == rf["RFN"]:
        outcome.lines.append("RFP and RFN are one net")
        outcome.failures.append("RFP shorted to RFN")
        return outcome
    by_net = {net: label for label, net in rf.items() if net is not None}

    # closed rings and the holes they enclose
    holes = []
    for ring in extraction.regions["ptap"].each():
        net = extraction.net_at("tap", inner_point(ring))
        for index in range(ring.holes()):
            hole = db.Region(db.Polygon(list(ring.each_point_hole(index))))
            holes.append((hole, net))

    devices = []
    for gate in extraction.regions["gate"].each():
        label = by_net.get(extraction.net_at("poly", inner_point(gate)))
        if label is not None:
            box = gate.bbox()
            devices.append((RF_NETS.index(label), box.bottom, box.left, label, gate))

    counts = {label: 0 for label in RF_NETS}
    unguarded = 0
    for *_, label, gate in sorted(devices, key=lambda device: device[:3]):
        counts[label] += 1
        gate_region = db.Region(gate)
        around = [net for hole, net in holes if (gate_region - hole).is_empty()]
        if ground is not None and ground in around:
            verdict = "guarded"
        else:
            unguarded += 1
            if around and ground is None:
                verdict = f"not guarded, no single {GROUND} net to compare the ring with"
            elif around:
                others = sorted({extraction.net_name(net) for net in around})
                verdict = f"not guarded, ring on {' and '.join(others)} and not {GROUND}"
            else:
                verdict = "not guarded, no closed p+ tap ring around the gate"
        outcome.lines.append(f"{label} gate {extraction.um(gate.bbox())} um: {verdict}")

    for label in RF_NETS:
        if rf[label] is None:
            continue
        outcome.lines.append(f"{label}: {counts[label]} devices")
        if counts[label] == 0:
            outcome.failures.append(f"no {label} device")
    if unguarded:
        total = sum(counts.values())
        outcome.failures.append(f"{unguarded} of {total} RF pair devices unguarded")
    return outcome


RULES = (guard_ring_rule,)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_check.py")
    parser.add_argument("gds")
    parser.add_argument("--top")
    arguments = parser.parse_args(argv)

    try:
        layout, top = load(arguments.gds, arguments.top)
    except InputError as error:
        print(f"layout check: FAIL ({error})")
        return 2

    extraction = Extraction(layout, top)
    failures = []
    for rule in RULES:
        outcome = rule(extraction)
        for line in outcome.lines:
            print(line)
        failures += outcome.failures

    if failures:
        print(f"layout check: FAIL ({'; '.join(failures)})")
        return 1
    print("layout check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
