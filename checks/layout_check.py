#!/usr/bin/env python3
import argparse
import math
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
LO_NETS = ("LOP", "LON")
GROUND = "VSS"

# shielding rule, in um
SHIELD_SPACING = 1.0
END_LENGTH = 1.0
QUAD_MARGIN = 2.0
VIA_MARGIN = 0.5

# stands for the net of a non-Manhattan met2 shape, which never shields
SKEWED = "skewed"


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


class Side:
    def __init__(self, name):
        self.name = name
        self.length = 0
        self.bare = 0
        self.neighbours = {}


def side_of(polygon, edge):
    # the polygon lies on the far side of one dbu step across the edge
    x = (edge.p1.x + edge.p2.x) // 2
    y = (edge.p1.y + edge.p2.y) // 2
    if edge.dy() == 0:
        return "south" if polygon.inside(db.Point(x, y + 1)) else "north"
    return "west" if polygon.inside(db.Point(x + 1, y)) else "east"


def turns_outward(edge, side, point, edges):
    # an inner corner: the neighbouring edge leaves the point on the outer side of this one
    for other in edges:
        if other == edge or point not in (other.p1, other.p2):
            continue
        far = other.p2 if other.p1 == point else other.p1
        return {
            "north": far.y > point.y,
            "south": far.y < point.y,
            "east": far.x > point.x,
            "west": far.x < point.x,
        }[side]
    return False


def band_of(edge, side, depth):
    left, right = sorted((edge.p1.x, edge.p2.x))
    bottom, top = sorted((edge.p1.y, edge.p2.y))
    if side == "north":
        return db.Box(left, top, right, top + depth)
    if side == "south":
        return db.Box(left, bottom - depth, right, bottom)
    if side == "east":
        return db.Box(right, bottom, right + depth, top)
    return db.Box(left - depth, bottom, left, top)


def facing(box, edge, side):
    # the stretch of the edge that a box in its band covers, and its distance
    if side == "north":
        return box.left, box.right, box.bottom - edge.p1.y
    if side == "south":
        return box.left, box.right, edge.p1.y - box.top
    if side == "east":
        return box.bottom, box.top, box.left - edge.p1.x
    return box.bottom, box.top, edge.p1.x - box.right


class Shielding:
    def __init__(self, extraction, ground):
        self.extraction = extraction
        self.ground = ground
        regions = extraction.regions
        self.spacing = self.dbu(SHIELD_SPACING)
        self.end_length = self.dbu(END_LENGTH)
        self.quad_margin = self.dbu(QUAD_MARGIN)
        self.via_margin = self.dbu(VIA_MARGIN)
        self.vias = {}

        self.metal = []
        for polygon in regions["met2"].merged().each():
            net = extraction.net_at("met2", inner_point(polygon))
            self.metal.append((polygon, polygon.bbox(), net))

        self.plane = db.Region()
        for polygon in regions["met1"].merged().each():
            if extraction.net_at("met1", inner_point(polygon)) == ground:
                self.plane.insert(polygon)

    def dbu(self, um):
        return int(round(um / self.extraction.dbu))

    def quad_zones(self, lo_nets):
        gates = db.Region()
        for gate in self.extraction.regions["gate"].each():
            if self.extraction.net_at("poly", inner_point(gate)) in lo_nets:
                gates.insert(gate)
        zones = db.Region()
        for cluster in gates.sized(self.quad_margin).merged().each():
            zones.insert(cluster.bbox())
        return zones

    def segments(self, net, zones):
        lines = db.Region([polygon for polygon, _, owner in self.metal if owner == net])
        pieces = (lines - zones).merged()
        return sorted(pieces.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))

    def sides(self, segment):
        sides = {}
        edges = list(segment.each_edge())
        for edge in edges:
            if edge.length() <= self.end_length:
                continue
            name = side_of(segment, edge)
            side = sides.setdefault(name, Side(name))
            side.length += edge.length()
            low, high = sorted((edge.p1, edge.p2), key=lambda point: (point.x, point.y))
            inner = (turns_outward(edge, name, low, edges), turns_outward(edge, name, high, edges))
            self.neighbours(edge, name, side, inner)
        return [sides[name] for name in ("north", "south", "east", "west") if name in sides]

    def neighbours(self, edge, name, side, inner):
        band = band_of(edge, name, self.spacing)
        start, stop = sorted((edge.p1.x, edge.p2.x) if edge.dy() == 0 else (edge.p1.y, edge.p2.y))
        stretches = []
        for polygon, box, net in self.metal:
            if not box.overlaps(band):
                continue
            for piece in (db.Region(polygon) & db.Region(band)).each():
                for trapezoid in piece.decompose_trapezoids():
                    owner = net if trapezoid.is_box() else SKEWED
                    low, high, distance = facing(trapezoid.bbox(), edge, name)
                    stretches.append((max(low, start), min(high, stop), distance, owner))

        inside = {value for low, high, *_ in stretches for value in (low, high) if start < value < stop}
        cuts = sorted({start, stop} | inside)
        runs = []
        for low, high in zip(cuts, cuts[1:]):
            near = [(distance, owner) for first, last, distance, owner in stretches if first <= low and last >= high]
            owner = min(near, key=lambda item: item[0])[1] if near else None
            if runs and runs[-1][1] == owner:
                runs[-1][0] += high - low
            else:
                runs.append([high - low, owner])

        # a shield that turns an inner corner with the line sits diagonal to the corner,
        # so a bare stretch of up to the spacing from that corner is accepted
        if len(runs) > 1:
            for index, corner in ((0, inner[0]), (-1, inner[1])):
                if corner and runs[index][1] is None and runs[index][0] <= self.spacing:
                    runs[index][0] = 0

        for length, owner in runs:
            if owner is None:
                side.bare += length
            elif owner != self.ground:
                side.neighbours[owner] = side.neighbours.get(owner, 0) + length

    def uncovered(self, segment, net):
        if net not in self.vias:
            vias = db.Region()
            for via in self.extraction.regions["via"].each():
                if self.extraction.net_at("via", inner_point(via)) == net:
                    vias.insert(via)
            self.vias[net] = vias.sized(self.via_margin)
        needed = db.Region(segment) - self.vias[net]
        return needed.area(), (needed - self.plane).area()


def shielding_rule(extraction):
    outcome = Outcome()
    ground = single_net(extraction, GROUND, outcome)
    lo = {label: single_net(extraction, label, outcome) for label in LO_NETS}
    if None in lo.values() or ground is None:
        return outcome
    if lo["LOP"] == lo["LON"]:
        outcome.lines.append("LOP and LON are one net")
        outcome.failures.append("LOP shorted to LON")
        return outcome
    for label, net in lo.items():
        if net == ground:
            outcome.lines.append(f"{label} and {GROUND} are one net")
            outcome.failures.append(f"{label} shorted to {GROUND}")
            return outcome

    shielding = Shielding(extraction, ground)
    zones = shielding.quad_zones(set(lo.values()))
    um = extraction.dbu
    checked = 0
    failed = []
    for label, net in lo.items():
        segments = shielding.segments(net, zones)
        if not segments:
            outcome.lines.append(f"{label} has no met2 outside the quad")
            outcome.failures.append(f"no {label} met2 line")
        for segment in segments:
            checked += 1
            where = f"{label} met2 {extraction.um(segment.bbox())} um"
            if not segment.is_rectilinear():
                outcome.lines.append(f"{where}: unshielded, not Manhattan")
                failed.append((0.0, where))
                continue

            reasons = []
            sides = shielding.sides(segment)
            for side in sides:
                if side.bare:
                    reasons.append(
                        f"{side.name} side {side.bare * um:.3f} of {side.length * um:.3f} um "
                        f"has no met2 neighbour within {SHIELD_SPACING} um"
                    )
                for owner, length in sorted(side.neighbours.items(), key=lambda item: str(item[0])):
                    who = "a non-Manhattan shape" if owner == SKEWED else extraction.net_name(owner)
                    stretch = f"{side.name} side {length * um:.3f} of {side.length * um:.3f} um"
                    reasons.append(f"{stretch} is next to {who}")
            needed, bare = shielding.uncovered(segment, net)
            if bare:
                area = f"{bare * um * um:.3f} of {needed * um * um:.3f} um2"
                reasons.append(f"{area} is not over the {GROUND} plane on met1")

            total = sum(side.length for side in sides)
            lost = sum(side.bare + sum(side.neighbours.values()) for side in sides)
            fractions = [1.0 - lost / total if total else 1.0, 1.0 - bare / needed if needed else 1.0]
            if reasons:
                outcome.lines.append(f"{where}: unshielded, {'; '.join(reasons)}")
                failed.append((min(fractions), where))
            else:
                outcome.lines.append(f"{where}: shielded")

    # the first of equal shortfalls is named
    if failed:
        fraction, where = min(failed, key=lambda result: result[0])
        share = math.floor(100.0 * fraction)
        count = f"{len(failed)} of {checked} LO segments unshielded"
        outcome.failures.append(f"{count}, worst {where} at {share} % shielded")
    return outcome


RULES = {"ring": guard_ring_rule, "shield": shielding_rule}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_check.py")
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--rules", default="ring", help="ring, shield or both joined by a comma (default ring)")
    arguments = parser.parse_args(argv)

    rules = [name.strip() for name in arguments.rules.split(",") if name.strip()]
    unknown = [name for name in rules if name not in RULES]
    if unknown or not rules:
        asked = ", ".join(unknown) if unknown else "none given"
        print(f"layout check: FAIL (unknown rule {asked}, the rules are {', '.join(RULES)})")
        return 2

    try:
        layout, top = load(arguments.gds, arguments.top)
    except InputError as error:
        print(f"layout check: FAIL ({error})")
        return 2

    extraction = Extraction(layout, top)
    failures = []
    for name in dict.fromkeys(rules):
        outcome = RULES[name](extraction)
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
