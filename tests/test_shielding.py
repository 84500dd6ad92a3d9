import importlib.util
import pathlib
import random

import pytest
from checkrun import run_check

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_generator(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return load_generator("shield_cases").write_cases(tmp_path_factory.mktemp("shield_cases"))


def run(*arguments):
    return run_check(*arguments, timeout=120)


# LOP stops being checked 2 um short of the quad gate at x 44.425 um
LOP = "LOP met2 (20.000, 10.600)-(42.425, 11.000) um"
LON = "LON met2 (20.000, 12.200)-(40.000, 12.600) um"
BARE = "has no met2 neighbour within 1.0 um"


def verdicts(lines):
    pairs = [line.split(": ", 1) for line in lines if line.startswith(("LOP met2", "LON met2"))]
    return dict(pairs)


@pytest.mark.parametrize(
    "name, lop, lon, summary",
    [
        ("shielded", "shielded", "shielded", "pass"),
        (
            "side_removed",
            f"unshielded, south side 22.425 of 22.425 um {BARE}",
            "shielded",
            f"FAIL (1 of 2 LO segments unshielded, worst {LOP} at 50 % shielded)",
        ),
        (
            "plane_removed",
            "unshielded, 8.466 of 8.466 um2 is not over the VSS plane on met1",
            "unshielded, 8.000 of 8.000 um2 is not over the VSS plane on met1",
            f"FAIL (2 of 2 LO segments unshielded, worst {LOP} at 0 % shielded)",
        ),
        (
            "shield_short",
            f"unshielded, south side 2.000 of 22.425 um {BARE}",
            "shielded",
            f"FAIL (1 of 2 LO segments unshielded, worst {LOP} at 95 % shielded)",
        ),
        (
            "wrong_net",
            "unshielded, south side 22.425 of 22.425 um is next to VBIAS",
            "shielded",
            f"FAIL (1 of 2 LO segments unshielded, worst {LOP} at 50 % shielded)",
        ),
        (
            "between",
            "unshielded, south side 5.000 of 22.425 um is next to VBIAS",
            "shielded",
            f"FAIL (1 of 2 LO segments unshielded, worst {LOP} at 88 % shielded)",
        ),
        (
            "worst_lop",
            f"unshielded, south side 6.000 of 22.425 um {BARE}",
            f"unshielded, north side 2.000 of 20.000 um {BARE}",
            f"FAIL (2 of 2 LO segments unshielded, worst {LOP} at 86 % shielded)",
        ),
        (
            "worst_lon",
            f"unshielded, south side 2.000 of 22.425 um {BARE}",
            f"unshielded, north side 6.000 of 20.000 um {BARE}",
            f"FAIL (2 of 2 LO segments unshielded, worst {LON} at 85 % shielded)",
        ),
    ],
)
def test_shielding(cases, name, lop, lon, summary):
    code, lines = run(cases[name], "--rules", "shield")
    assert verdicts(lines) == {LOP: lop, LON: lon}
    assert lines[-1] == f"layout check: {summary}"
    assert code == (0 if summary == "pass" else 1)


# LON turns north at x 40 um and runs to y 18 um, shielded on its outer side in every case
BENT = "LON met2 (20.000, 12.200)-(40.000, 18.000) um"


@pytest.mark.parametrize(
    "name, lon, summary",
    [
        ("bend", "shielded", "pass"),
        (
            "bend_open",
            f"unshielded, west side 4.600 of 5.400 um {BARE}",
            f"FAIL (1 of 2 LO segments unshielded, worst {BENT} at 90 % shielded)",
        ),
    ],
)
def test_bend(cases, name, lon, summary):
    code, lines = run(cases[name], "--rules", "shield")
    assert verdicts(lines) == {LOP: "shielded", BENT: lon}
    assert lines[-1] == f"layout check: {summary}"
    assert code == (0 if summary == "pass" else 1)


def test_missing_lo_labels(cases):
    code, lines = run(cases["no_lo_labels"], "--rules", "shield")
    assert code == 1
    assert "label LOP missing" in lines
    assert "label LON missing" in lines
    assert lines[-1] == "layout check: FAIL (no LOP label; no LON label)"


def test_missing_file(tmp_path):
    code, lines = run(tmp_path / "absent.gds", "--rules", "shield")
    assert code == 2
    assert lines[-1].startswith("layout check: FAIL (no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(9).randbytes(4096))
    code, lines = run(path, "--rules", "shield")
    assert code == 2
    assert lines[-1].startswith("layout check: FAIL (cannot read")


def test_ring_rule_alone_by_default(cases):
    code, lines = run(cases["side_removed"])
    assert verdicts(lines) == {}
    assert lines[-1] == "layout check: FAIL (no RFP label; no RFN label)"


def test_both_rules(cases, tmp_path):
    code, lines = run(cases["shielded"], "--rules", "ring,shield")
    assert code == 1
    assert verdicts(lines) == {LOP: "shielded", LON: "shielded"}
    assert lines[-1] == "layout check: FAIL (no RFP label; no RFN label)"

    ring = load_generator("ring_cases").build(tmp_path / "closed.gds")
    code, lines = run(ring, "--rules", "shield,ring")
    assert "RFP: 2 devices" in lines
    assert lines[-1] == "layout check: FAIL (no LOP label; no LON label)"


@pytest.mark.parametrize("rules", ["guard", "ring,guard", "", ","])
def test_unknown_rule(cases, rules):
    code, lines = run(cases["shielded"], "--rules", rules)
    assert code == 2
    assert lines[-1].startswith("layout check: FAIL (unknown rule")


# the gate side reached through the coupling capacitors, its met2 with a landing pad at x 19.95 um
GATE_P = "lo_gate_p met2 (19.950, 10.550)-(42.425, 11.050) um"
GATE_N = "lo_gate_n met2 (19.950, 12.150)-(40.000, 12.650) um"
COUPLINGS = [
    "LOP couples through a mim capacitor to lo_gate_p",
    "LON couples through a mim capacitor to lo_gate_n",
]


@pytest.mark.parametrize(
    "name, off, summary",
    [
        ("coupled", [], "pass"),
        (
            "coupled_drop_past",
            ["lo_gate_p met4 (19.890, 10.630)-(19.900, 10.970) um: unshielded, off the met2 path"],
            "FAIL (1 of 3 LO segments unshielded, worst lo_gate_p met4 (19.890, 10.630)-(19.900, 10.970) um at 0 % shielded)",
        ),
        (
            "coupled_landing_past",
            ["lo_gate_p met3 (20.500, 10.700)-(20.510, 10.900) um: unshielded, off the met2 path"],
            "FAIL (1 of 3 LO segments unshielded, worst lo_gate_p met3 (20.500, 10.700)-(20.510, 10.900) um at 0 % shielded)",
        ),
    ],
)
def test_coupled(cases, name, off, summary):
    code, lines = run(cases[name], "--rules", "shield")
    assert [line for line in lines if " couples " in line] == COUPLINGS
    assert f"{GATE_P}: shielded" in lines
    assert f"{GATE_N}: shielded" in lines
    assert [line for line in lines if "off the met2 path" in line] == off
    assert lines[-1] == f"layout check: {summary}"
    assert code == (0 if summary == "pass" else 1)


def test_coupled_joined(cases):
    code, lines = run(cases["coupled_joined"], "--rules", "shield")
    assert "LOP and LON reach one net through their capacitors" in lines
    assert lines[-1] == "layout check: FAIL (LOP shorted to LON)"
    assert code == 1


def test_coupled_pin_missing(cases):
    code, lines = run(cases["coupled_no_pin"], "--rules", "shield")
    assert "label LON missing" in lines
    assert lines[-1] == "layout check: FAIL (no LON label)"
    assert code == 1


def test_stretch_positions(cases):
    code, lines = run(cases["worst_lop"], "--rules", "shield")
    assert "  south side (36.425, 10.600)-(42.425, 10.600) um: no neighbour" in lines
    assert "  north side (38.000, 12.600)-(40.000, 12.600) um: no neighbour" in lines


def test_coupled_label_split(cases):
    code, lines = run(cases["coupled_split_label"], "--rules", "shield")
    assert "label lo_gate_p sits on 2 separate nets" in lines
    assert lines[-1] == "layout check: FAIL (lo_gate_p split)"
    assert code == 1
