import importlib.util
import pathlib
import random

import pytest
from checkrun import run_check

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("ring_cases", ROOT / "tests" / "cases" / "ring_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return load_generator().write_cases(tmp_path_factory.mktemp("ring_cases"))


def run(*arguments):
    return run_check(*arguments, timeout=120)


NOT_CLOSED = "not guarded, no closed p+ tap ring around the gate"


@pytest.mark.parametrize(
    "name, status, verdict, devices",
    [
        ("closed", 0, "layout check: pass", {"RFP": ["guarded"] * 2, "RFN": ["guarded"] * 2}),
        ("closed_fine_grid", 0, "layout check: pass", {"RFP": ["guarded"] * 2, "RFN": ["guarded"] * 2}),
        ("two_rings", 0, "layout check: pass", {"RFP": ["guarded"], "RFN": ["guarded"]}),
        (
            "gap",
            1,
            "layout check: FAIL (4 of 4 RF pair devices unguarded)",
            {"RFP": [NOT_CLOSED] * 2, "RFN": [NOT_CLOSED] * 2},
        ),
        (
            "corner",
            1,
            "layout check: FAIL (4 of 4 RF pair devices unguarded)",
            {"RFP": [NOT_CLOSED] * 2, "RFN": [NOT_CLOSED] * 2},
        ),
        (
            "no_ring",
            1,
            "layout check: FAIL (4 of 4 RF pair devices unguarded)",
            {"RFP": [NOT_CLOSED] * 2, "RFN": [NOT_CLOSED] * 2},
        ),
        (
            "nwell_ring",
            1,
            "layout check: FAIL (4 of 4 RF pair devices unguarded)",
            {"RFP": [NOT_CLOSED] * 2, "RFN": [NOT_CLOSED] * 2},
        ),
        (
            "rfp_ring_only",
            1,
            "layout check: FAIL (2 of 4 RF pair devices unguarded)",
            {"RFP": ["guarded"] * 2, "RFN": [NOT_CLOSED] * 2},
        ),
        (
            "rfn_ring_only",
            1,
            "layout check: FAIL (2 of 4 RF pair devices unguarded)",
            {"RFP": [NOT_CLOSED] * 2, "RFN": ["guarded"] * 2},
        ),
        (
            "other_net",
            1,
            "layout check: FAIL (4 of 4 RF pair devices unguarded)",
            {label: ["not guarded, ring on VBIAS and not VSS"] * 2 for label in ("RFP", "RFN")},
        ),
        ("no_rfn_label", 1, "layout check: FAIL (no RFN label)", {"RFP": ["guarded"] * 2}),
    ],
)
def test_guard_ring(cases, name, status, verdict, devices):
    code, lines = run(cases[name])
    assert lines[-1] == verdict
    assert code == status

    found = {}
    for line in lines:
        label, _, rest = line.partition(" gate ")
        if rest:
            found.setdefault(label, []).append(rest.split(" um: ")[1])
    assert found == devices
    for label, verdicts in devices.items():
        assert f"{label}: {len(verdicts)} devices" in lines


def test_missing_label_is_named(cases):
    code, lines = run(cases["no_rfn_label"])
    assert "label RFN missing" in lines


# the second RFP device sits at x = 2.0 um in the core, and the core at (20.0, 10.0) um,
# so its 0.15 um gate stripe at x = 0.425 um over the 1.0 um diffusion spans
# x 22.425 to 22.575 um and y 10.0 to 11.0 um on either grid
@pytest.mark.parametrize("name", ["closed", "closed_fine_grid"])
def test_gate_box_in_um(cases, name):
    code, lines = run(cases[name])
    assert "RFP gate (22.425, 10.000)-(22.575, 11.000) um: guarded" in lines


def test_missing_file(tmp_path):
    code, lines = run(tmp_path / "absent.gds")
    assert code == 2
    assert lines[-1].startswith("layout check: FAIL (no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    code, lines = run(path)
    assert code == 2
    assert lines[-1].startswith("layout check: FAIL (cannot read")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, lines = run(path)
    assert code == 2
    assert lines[-1].startswith("layout check: FAIL (cannot read")


def test_missing_top_cell(cases):
    code, lines = run(cases["closed"], "--top", "mixer_core")
    assert code == 2
    assert lines[-1] == f"layout check: FAIL (no cell mixer_core in {cases['closed']})"


def test_named_top_cell(cases):
    code, lines = run(cases["closed"], "--top", "ring_case")
    assert code == 0
    assert lines[-1] == "layout check: pass"


# a capacitor across the pair's gates and a resistor between them join nothing; a via3 off the
# capm and an unmarked poly strip do
@pytest.mark.parametrize(
    "name, verdict, couplings",
    [
        ("mim_across", "layout check: pass", []),
        ("mim_across_via3", "layout check: FAIL (RFP shorted to RFN)", []),
        ("resistor", "layout check: pass", []),
        ("resistor_unmarked", "layout check: FAIL (RFP shorted to RFN)", []),
        (
            "mim_coupled",
            "layout check: pass",
            [
                "RFP couples through a mim capacitor to rf_gate_p",
                "RFN couples through a mim capacitor to rf_gate_n",
            ],
        ),
        (
            "mim_coupled_joined",
            "layout check: FAIL (RFP shorted to RFN)",
            [
                "RFP couples through a mim capacitor to rf_gate_n,rf_gate_p",
                "RFN couples through a mim capacitor to rf_gate_n,rf_gate_p",
            ],
        ),
    ],
)
def test_plates_and_resistors(cases, name, verdict, couplings):
    code, lines = run(cases[name])
    assert [line for line in lines if " couples " in line] == couplings
    assert lines[-1] == verdict
    assert code == (0 if verdict.endswith("pass") else 1)
    if code == 0:
        assert "RFP: 2 devices" in lines and "RFN: 2 devices" in lines
    else:
        shorted = "RFP and RFN reach one net through their capacitors" if couplings else "RFP and RFN are one net"
        assert shorted in lines
