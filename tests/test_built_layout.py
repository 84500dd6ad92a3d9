import importlib.util
import pathlib
import re

import klayout.db as db
import pytest
from checkrun import run_check

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "layout_check.py"
MIXER = ROOT / "build" / "gds" / "mixer.gds"
CORE = ROOT / "build" / "gds" / "mixer_core.gds"

spec = importlib.util.spec_from_file_location("layout_check", CHECK)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)


def run(*arguments):
    return run_check(*arguments, timeout=300)


def built(path):
    # a layout that was not built fails here, it is never skipped
    if not path.is_file():
        pytest.fail(f"{path} is missing, build the layout first")
    return path


def boxes(lines, kind):
    # the stretches of the detail lines of one kind, in um
    found = []
    pattern = re.compile(r"\(([-\d.]+), ([-\d.]+)\)-\(([-\d.]+), ([-\d.]+)\) um: " + kind + "$")
    for line in lines:
        match = pattern.search(line)
        if match and line.startswith("  "):
            found.append(db.DBox(*map(float, match.groups())))
    return found


def bare_plane(lines):
    areas = re.findall(r"([\d.]+) of [\d.]+ um2 is not over the VSS plane", "\n".join(lines))
    return sum(map(float, areas))


def lo_and_ground(layout, top):
    extraction = check.Extraction(layout, top)
    outcome = check.Outcome()
    ground = check.single_net(extraction, check.GROUND, outcome)
    lo = check.port_nets(extraction, check.LO_NETS, ground, outcome)
    assert lo is not None and ground is not None, outcome.lines
    return extraction, {net for nets in lo.values() for net in nets}, ground


def own_shapes(layout, top, layer, extraction, net):
    # the top cell's own merged shapes of a net on one layer, with the tiles they hold
    index = layout.find_layer(*check.DRAWING[layer])
    tiles = db.Region(top.shapes(index))
    groups = []
    for polygon in tiles.merged().each():
        if extraction.net_at(layer, check.inner_point(polygon)) == net:
            groups.append(polygon)
    return index, groups


def strip(layout, top, index, polygon, path):
    # removes every tile of the top cell inside the polygon and writes the copy
    region = db.Region(polygon)
    doomed = [shape for shape in top.shapes(index).each() if db.Region(shape.polygon).inside(region).count()]
    assert doomed
    for shape in doomed:
        top.shapes(index).erase(shape)
    layout.write(str(path))
    return path


def lo_met2(extraction, lo):
    lines = db.Region()
    for polygon in extraction.regions["met2"].merged().each():
        if extraction.net_at("met2", check.inner_point(polygon)) in lo:
            lines.insert(polygon)
    return lines


@pytest.fixture(scope="module")
def mixer_report():
    return run(built(MIXER), "--rules", "ring,shield")


def test_core_ring():
    code, lines = run(built(CORE))
    assert lines[-1] == "layout check: pass"
    assert code == 0


def test_mixer_ring():
    code, lines = run(built(MIXER), "--rules", "ring")
    assert "RFP couples through a mim capacitor to rf_gate_p" in lines
    assert "RFN couples through a mim capacitor to rf_gate_n" in lines
    assert lines[-1] == "layout check: pass"
    assert code == 0


def test_mixer_plates_apart(mixer_report):
    code, lines = mixer_report
    assert "LOP couples through a mim capacitor to lo_gate_p" in lines
    assert "LON couples through a mim capacitor to lo_gate_n" in lines
    assert not [line for line in lines if "shorted" in line or "one net" in line]


def test_mixer_both_rules(mixer_report):
    code, lines = mixer_report
    if code not in (0, 1):
        pytest.fail(f"the check did not run: {lines[-1]}")
    assert lines[-1] == "layout check: pass"
    assert code == 0


def removed(layer, weight, path):
    # the built top cell less the top cell's own VSS shape on the layer that weighs most against
    # the lo met2, checked for shielding; the shape, the database unit and the outcome
    layout = db.Layout()
    layout.read(str(built(MIXER)))
    top = layout.top_cell()
    extraction, lo, ground = lo_and_ground(layout, top)
    lines = lo_met2(extraction, lo)
    index, shapes = own_shapes(layout, top, layer, extraction, ground)
    shape = max(shapes, key=lambda polygon: weight(polygon, lines, layout.dbu))
    assert weight(shape, lines, layout.dbu) > 0
    code, after = run(strip(layout, top, index, shape, path), "--rules", "shield")
    return shape, layout.dbu, code, after


def beside(polygon, lines, dbu):
    # length of a shape within the shield spacing of the lo lines, as area
    band = lines.sized(int(round(check.SHIELD_SPACING / dbu))) - lines
    return (db.Region(polygon) & band).area()


def under(polygon, lines, dbu):
    return (db.Region(polygon) & lines).area()


def test_side_shield_removed(mixer_report, tmp_path):
    shield, dbu, code, after = removed("met2", beside, tmp_path / "side_removed.gds")
    _, before = mixer_report
    near = shield.bbox().to_dtype(dbu).enlarged(check.SHIELD_SPACING, check.SHIELD_SPACING)
    new = [box for box in boxes(after, "no neighbour") if box not in boxes(before, "no neighbour")]
    assert [box for box in new if box.overlaps(near) or box.inside(near)]
    assert after[-1].startswith("layout check: FAIL (")
    assert code == 1


def test_plane_removed(mixer_report, tmp_path):
    plane, dbu, code, after = removed("met1", under, tmp_path / "plane_removed.gds")
    _, before = mixer_report
    assert bare_plane(after) > bare_plane(before)
    where = plane.bbox().to_dtype(dbu)
    new = [box for box in boxes(after, "no plane") if box not in boxes(before, "no plane")]
    assert [box for box in new if box.overlaps(where)]
    assert after[-1].startswith("layout check: FAIL (")
    assert code == 1


def test_missing_mixer(tmp_path):
    code, lines = run(tmp_path / "mixer.gds", "--rules", "ring,shield")
    assert code == 2
    assert lines[-1].startswith("layout check: FAIL (no such file")


@pytest.mark.parametrize("cut", ["half", "header"])
def test_garbled_mixer(tmp_path, cut):
    data = built(MIXER).read_bytes()
    path = tmp_path / "mixer.gds"
    path.write_bytes(data[: len(data) // 2] if cut == "half" else data[:6] + bytes(reversed(data[6:4096])))
    code, lines = run(path, "--rules", "ring,shield")
    assert code == 2
    assert lines[-1].startswith("layout check: FAIL (cannot read")
