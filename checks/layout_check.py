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
    "poly_resistor": (66, 13),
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
    "capm": (89, 44),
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
LANDING_MARGIN = 0.2

# the kit generator's bottom plate strap on met4 lies 1.7 um out from capm
MIM_MARGIN = 2.0

# an LO net on these metals is off the shielded met2 path, except at the landings of these vias
OFF_LAYERS = ("met1", "met3", "met4")
LANDING_VIAS = {"met1": ("via",), "met3": ("via2", "via3"), "met4": ("via3", "via3_capm")}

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

        # a poly resistor body keeps its two heads apart
        regions["poly"] = regions["poly"] - regions["poly_resistor"]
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

        # a via3 cut over capm lands on the mim top plate, not on the met3 bottom plate below it
        via3 = regions["via3"]
        regions["via3"] = via3 - regions["capm"]
        regions["via3_capm"] = via3 & regions["capm"]

    def connect(self):
        regions = self.regions
        self.l2n = db.LayoutToNetlist(self.top.name, self.dbu)
        conductors = ("poly", "sd", "tap", "licon_poly", "licon_sd", "licon_tap") + METAL_STACK + ("capm", "via3_capm")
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
        pairs += [("capm", "via3_capm"), ("via3_capm", "met4")]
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

    def capacitors(self):
        # each capm shape with the nets of its top plate and of the met3 below it
        if not hasattr(self, "plates"):
            self.plates = []
            met3 = self.regions["met3"]
            for plate in self.regions["capm"].merged().each():
                top = self.net_at("capm", inner_point(plate))
                for bottom in (met3 & db.Region(plate)).each():
                    self.plates.append((plate, top, self.net_at("met3", inner_point(bottom))))
        return self.plates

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


def coupled(extraction, pin, stops):
    # the far plate of every mim capacitor with a plate on the pin net; a capacitor
    # to ground or to another port is no coupling capacitor
    nets = []
    for _, top, bottom in extraction.capacitors():
        if pin in (top, bottom):
            far = bottom if pin == top else top
            if far not in stops and far is not None and far not in nets:
                nets.append(far)
    return nets


def port_nets(extraction, labels, ground, outcome):
    # each port's own net and the nets it reaches through its coupling capacitors
    pins = {label: single_net(extraction, label, outcome) for label in labels}
    stops = {ground, *pins.values()}
    ports = {}
    for label, net in pins.items():
        if net is None:
            continue
        ports[label] = [net]
        for far in coupled(extraction, net, stops):
            outcome.lines.append(f"{label} couples through a mim capacitor to {extraction.net_name(far)}")
            names = extraction.net_labels.get(far, [])
            if any(single_net(extraction, name, outcome) is None for name in names):
                return None
            ports[label].append(far)

    first, second = labels
    if first in ports and second in ports and set(ports[first]) & set(ports[second]):
        joined = "are one net" if ports[first][0] == ports[second][0] else "reach one net through their capacitors"
        outcome.lines.append(f"{first} and {second} {joined}")
        outcome.failures.append(f"{first} shorted to {second}")
        return None
    return ports


def guard_ring_rule(extraction):
    outcome = Outcome()
    ground = single_net(extraction, GROUND, outcome)
    rf = port_nets(extraction, RF_NETS, ground, outcome)
    if rf is None:
        return outcome
    by_net = {net: label for label, nets in rf.items() for net in nets}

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
        if label not in rf:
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
        self.stretches = []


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
        self.landing = self.dbu(LANDING_MARGIN)
        self.vias = {}
        self.routing = {}
        self.capacitors = db.Region()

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

    def coupling(self, lo_nets):
        # the capacitors with a plate on an LO net
        plates = db.Region()
        for plate, top, bottom in self.extraction.capacitors():
            if top in lo_nets or bottom in lo_nets:
                plates.insert(plate)
        self.capacitors = plates.sized(self.dbu(MIM_MARGIN)).merged()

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
                runs[-1][3] = high
            else:
                runs.append([high - low, owner, low, high])

        # a shield that turns an inner corner with the line sits diagonal to the corner,
        # so a bare stretch of up to the spacing from that corner is accepted
        if len(runs) > 1:
            for index, corner in ((0, inner[0]), (-1, inner[1])):
                if corner and runs[index][1] is None and runs[index][0] <= self.spacing:
                    runs[index][0] = 0

        for length, owner, low, high in runs:
            if owner is None:
                side.bare += length
            elif owner != self.ground:
                side.neighbours[owner] = side.neighbours.get(owner, 0) + length
            else:
                continue
            if length:
                if edge.dy() == 0:
                    box = db.Box(low, edge.p1.y, high, edge.p1.y)
                else:
                    box = db.Box(edge.p1.x, low, edge.p1.x, high)
                side.stretches.append((box, owner))

    def uncovered(self, segment, net):
        if net not in self.vias:
            vias = db.Region()
            for via in self.extraction.regions["via"].each():
                if self.extraction.net_at("via", inner_point(via)) == net:
                    vias.insert(via)
            self.vias[net] = vias.sized(self.via_margin)
        needed = db.Region(segment) - self.vias[net]
        return needed.area(), (needed - self.plane).merged()

    def landings(self, layer, shapes, net):
        # the cuts of the net that land on these shapes, grown by the landing margin
        cuts = db.Region()
        for via in LANDING_VIAS[layer]:
            for cut in self.extraction.regions[via].interacting(shapes).each():
                if self.extraction.net_at(via, inner_point(cut)) == net:
                    cuts.insert(cut)
        return cuts.sized(self.landing)

    def off_met2(self, net, zones):
        # routing of the net on the other metals, less the quad, its via landings and the capacitors
        pieces = []
        for layer in OFF_LAYERS:
            if layer not in self.routing:
                self.routing[layer] = [
                    (polygon, self.extraction.net_at(layer, inner_point(polygon)))
                    for polygon in self.extraction.regions[layer].merged().each()
                ]
            shapes = db.Region([polygon for polygon, owner in self.routing[layer] if owner == net])
            exempt = zones + self.landings(layer, shapes, net) + self.capacitors
            for piece in (shapes - exempt).merged().each():
                pieces.append((layer, piece))
        return sorted(pieces, key=lambda item: (item[1].bbox().bottom, item[1].bbox().left, item[0]))


def shielding_rule(extraction):
    outcome = Outcome()
    ground = single_net(extraction, GROUND, outcome)
    lo = port_nets(extraction, LO_NETS, ground, outcome)
    if lo is None or len(lo) < len(LO_NETS) or ground is None:
        return outcome
    for label, nets in lo.items():
        if nets[0] == ground:
            outcome.lines.append(f"{label} and {GROUND} are one net")
            outcome.failures.append(f"{label} shorted to {GROUND}")
            return outcome

    shielding = Shielding(extraction, ground)
    lo_nets = {net for nets in lo.values() for net in nets}
    zones = shielding.quad_zones(lo_nets)
    shielding.coupling(lo_nets)
    um = extraction.dbu
    checked = 0
    failed = []
    for label, nets in lo.items():
        segments = [(segment, net) for net in nets for segment in shielding.segments(net, zones)]
        if not segments:
            outcome.lines.append(f"{label} has no met2 outside the quad")
            outcome.failures.append(f"no {label} met2 line")
        for segment, net in segments:
            checked += 1
            name = label if net == nets[0] else extraction.net_name(net)
            where = f"{name} met2 {extraction.um(segment.bbox())} um"
            if not segment.is_rectilinear():
                outcome.lines.append(f"{where}: unshielded, not Manhattan")
                failed.append((0.0, where))
                continue

            reasons = []
            details = []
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
                for box, owner in side.stretches:
                    who = "no neighbour" if owner is None else "a non-Manhattan shape" if owner == SKEWED else extraction.net_name(owner)
                    details.append(f"  {side.name} side {extraction.um(box)} um: {who}")
            needed, bare_plane = shielding.uncovered(segment, net)
            bare = bare_plane.area()
            if bare:
                area = f"{bare * um * um:.3f} of {needed * um * um:.3f} um2"
                reasons.append(f"{area} is not over the {GROUND} plane on met1")
                details += [f"  {extraction.um(piece.bbox())} um: no plane" for piece in bare_plane.each()]

            total = sum(side.length for side in sides)
            lost = sum(side.bare + sum(side.neighbours.values()) for side in sides)
            fractions = [1.0 - lost / total if total else 1.0, 1.0 - bare / needed if needed else 1.0]
            if reasons:
                outcome.lines.append(f"{where}: unshielded, {'; '.join(reasons)}")
                outcome.lines += details
                failed.append((min(fractions), where))
            else:
                outcome.lines.append(f"{where}: shielded")

        for net in nets:
            name = label if net == nets[0] else extraction.net_name(net)
            for layer, piece in shielding.off_met2(net, zones):
                checked += 1
                where = f"{name} {layer} {extraction.um(piece.bbox())} um"
                outcome.lines.append(f"{where}: unshielded, off the met2 path")
                failed.append((0.0, where))

    # the first of equal shortfalls is named
    if failed:
        fraction, where = min(failed, key=lambda result: result[0])
        share = math.floor(100.0 * fraction)
        count = f"{len(failed)} of {checked} LO segments unshielded"
        outcome.failures.append(f"{count}, worst {where} at {share} % shielded")
    return outcome


RULES = {"ring": guard_ring_rule, "shield": shielding_rule}

RULE_HELP = f"""\
rules:
  ring    Every gate on RFP or RFN lies inside a closed p+ tap ring on {GROUND}. A port
          on the bottom or top plate of a mim capacitor (capm) also owns the net on the
          capacitor's other plate, so in the top cell the gates on rf_gate_p and
          rf_gate_n are counted. A capacitor to {GROUND} or to the other port is not
          followed.
  shield  The LO nets are LOP and LON and the nets they reach through mim capacitors
          in the same way (lo_gate_p and lo_gate_n in the top cell). Outside the quad,
          which is the box {QUAD_MARGIN} um round the gates on an LO net, every met2
          segment of an LO net has {GROUND} met2 within {SHIELD_SPACING} um on both sides
          and the {GROUND} met1 plane below it, and no LO net runs on met1, met3 or met4.
          Exempt, and nothing else:
            the capacitor plates: met1, met3 or met4 of an LO net within {MIM_MARGIN} um
              of a capm shape with a plate on an LO net;
            via landings: met1, met3 or met4 of an LO net within {LANDING_MARGIN} um of
              a via, via2 or via3 cut of that net;
            the plane below met2 within {VIA_MARGIN} um of a via1 cut of that net;
            met2 edges of up to {END_LENGTH} um (line ends and pads), and a bare
              stretch of up to {SHIELD_SPACING} um where a shield turns a corner with
              the line.
          li1 and poly of LO nets are not checked.

connectivity: via3 over capm joins capm (the top plate) to met4 and not to met3; a
poly resistor body (66/13) keeps its two heads apart.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="layout_check.py", epilog=RULE_HELP, formatter_class=argparse.RawDescriptionHelpFormatter
    )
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
