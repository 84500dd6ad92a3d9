import importlib.util
import math
import pathlib
import random
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "spectrum.py"
FAULT = ROOT / "tests" / "faults" / "spectrum_ratio_inverted.patch"

spec = importlib.util.spec_from_file_location("spectrum", CHECK)
spectrum = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spectrum)

RF = 2.4e9
LO = 2.39e9
IF = 10e6
SETTLE = 150e-9
SPAN = 100e-9

# 20 log10(30 mV / 10 mV) = 20 x 0.47712 = 9.5424 dB
GAIN_DB = 9.5424


def run(raw, *options, check=CHECK):
    result = subprocess.run(
        [sys.executable, str(check), "gain", str(raw), *map(str, options)],
        capture_output=True,
        text=True,
        timeout=60,
    )
    return result.returncode, result.stdout.splitlines(), result.stderr.splitlines()


def reading(lines):
    assert len(lines) == 1
    name, equals, value = lines[0].partition(" = ")
    assert name == "gain_db_check" and equals
    return float(value)


def header(time, names, flags="real", body="Binary:"):
    lines = [
        "Title: * spectrum test",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
        *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, 1)),
        body,
    ]
    return ("\n".join(lines) + "\n").encode("ascii")


def write_raw(path, time, vectors, flags="real"):
    table = np.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes(header(time, list(vectors), flags) + table.tobytes())
    return path


def write_ascii_raw(path, time, vectors):
    lines = []
    for index, point in enumerate(np.column_stack([time, *vectors.values()])):
        lines.append(f" {index}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
    path.write_bytes(header(time, list(vectors), body="Values:") + ("\n".join(lines) + "\n").encode("ascii"))
    return path


def points(seed, shortest, longest, span=SPAN):
    # random steps from the settle time to the end of the window, which closes with the last point
    rng = np.random.default_rng(seed)
    offsets = np.cumsum(rng.uniform(shortest, longest, int(span / shortest) + 2))
    offsets = np.concatenate([[0.0], offsets[offsets < span], [span]])
    return SETTLE + offsets


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def mixer_vectors(time, case=str.lower):
    # 30 mV of IF and 10 mV of RF across the pairs, each with LO leakage and an offset
    lo_leak = tone(time, LO, 20e-3, 0.7)
    vectors = {
        "ifp": 0.90 + tone(time, IF, 15e-3, 0.4) + lo_leak + tone(time, RF, 4e-3),
        "ifn": 0.85 - tone(time, IF, 15e-3, 0.4),
        "rfp": 0.60 + tone(time, RF, 5e-3, 1.1) + lo_leak,
        "rfn": 0.60 - tone(time, RF, 5e-3, 1.1) + tone(time, LO, 3e-3),
    }
    return {f"v({case(node)})": values for node, values in vectors.items()}


def mixer_raw(path, span=SPAN, case=str.lower):
    time = points(2, 2e-12, 20e-12, span)
    return write_raw(path, time, mixer_vectors(time, case))


@pytest.mark.parametrize("case", [str.lower, str.upper], ids=["lower", "upper"])
def test_synthetic_gain(tmp_path, case):
    code, lines, errors = run(mixer_raw(tmp_path / "conversion_gain.raw", case=case))
    assert (code, errors) == (0, [])
    assert reading(lines) == pytest.approx(GAIN_DB, abs=0.001)


def test_inverted_ratio_is_caught(tmp_path):
    copy = tmp_path / "checks" / "spectrum.py"
    copy.parent.mkdir()
    shutil.copy(CHECK, copy)
    subprocess.run(["patch", "-p1", "--batch", "--quiet", "-d", str(tmp_path), "-i", str(FAULT)], check=True)

    code, lines, errors = run(mixer_raw(tmp_path / "conversion_gain.raw"), check=copy)
    assert code == 0
    assert reading(lines) == pytest.approx(-GAIN_DB, abs=0.001)
    assert reading(lines) != pytest.approx(GAIN_DB, abs=0.001)


def test_broken_window(tmp_path):
    code, lines, errors = run(mixer_raw(tmp_path / "conversion_gain.raw", span=100.5e-9))
    assert code != 0 and lines == []
    assert len(errors) == 1
    assert "is not whole cycles of rf 2.4e+09 Hz (241.2 cycles)" in errors[0]


def unchanged(data):
    return data


def truncated(data):
    return data[:-12]


def garbled_header(data):
    return random.Random(130).randbytes(200) + data[data.index(b"Binary:\n") :]


def garbled_count(data):
    return data.replace(b"No. Points: ", b"No. Points: 5o")


def missing_vector(path):
    time = points(2, 2e-12, 20e-12)
    vectors = mixer_vectors(time)
    del vectors["v(rfn)"]
    return write_raw(path, time, vectors)


def ascii_body(path):
    time = points(2, 2e-12, 20e-12)
    return write_ascii_raw(path, time, mixer_vectors(time))


def complex_flags(path):
    time = points(2, 2e-12, 20e-12)
    return write_raw(path, time, mixer_vectors(time), flags="complex")


def not_a_number(path):
    time = points(2, 2e-12, 20e-12)
    vectors = mixer_vectors(time)
    vectors["v(ifn)"][1000] = math.nan
    return write_raw(path, time, vectors)


def time_backwards(path):
    time = points(2, 2e-12, 20e-12)
    time[[500, 501]] = time[[501, 500]]
    return write_raw(path, time, mixer_vectors(time))


@pytest.mark.parametrize(
    "make, change, reason",
    [
        (missing_vector, unchanged, "no vector v(rfn)"),
        (mixer_raw, truncated, "truncated body"),
        (mixer_raw, garbled_header, "garbled header"),
        (mixer_raw, garbled_count, "garbled header, No. Points: '5o"),
        (ascii_body, unchanged, "ASCII raw file"),
        (complex_flags, unchanged, "flags 'complex'"),
        (not_a_number, unchanged, "v(ifn) is not finite at point 1000"),
        (time_backwards, unchanged, "time does not increase at point 501"),
    ],
)
def test_bad_raw_file(tmp_path, make, change, reason):
    path = make(tmp_path / "conversion_gain.raw")
    path.write_bytes(change(path.read_bytes()))
    code, lines, errors = run(path)
    assert code != 0 and lines == []
    assert len(errors) == 1
    assert reason in errors[0]


# ngspice takes its 20 ps maximum step over most of a smooth waveform, so the steps here
# lie between 16 and 20 ps; linear interpolation over a step h keeps sinc(f h)^2 of a tone
def test_trapezoid_against_interpolation():
    amplitude = 10e-3
    time = points(1, 16e-12, 20e-12)
    values = tone(time, RF, amplitude, 0.3)
    assert np.diff(time).max() <= 20e-12

    trapezoid = 20 * math.log10(spectrum.amplitude(time, values, RF) / amplitude)
    assert abs(trapezoid) < 0.005

    grid = np.arange(round(SPAN / 1e-12)) * 1e-12
    bins = np.fft.rfft(np.interp(SETTLE + grid, time, values))
    interpolated = 20 * math.log10(2 * abs(bins[round(RF * SPAN)]) / len(grid) / amplitude)
    assert interpolated < -0.05


# the cycle count of the IF tone, or of the RF tone through the window's length, is
# 0.9e-6 inside and 1.1e-6 past a whole number
@pytest.mark.parametrize(
    "span, options, named",
    [
        (SPAN, ["--if", IF * (1 + 0.9e-6)], None),
        (SPAN, ["--if", IF * (1 + 1.1e-6)], "if 10000011 Hz (1.0000011 cycles)"),
        ((240 + 0.9e-6) / RF, [], None),
        ((240 + 1.1e-6) / RF, [], "rf 2.4e+09 Hz (240.000001 cycles)"),
    ],
)
def test_whole_cycles_tolerance(tmp_path, span, options, named):
    code, lines, errors = run(mixer_raw(tmp_path / "conversion_gain.raw", span=span), *options)
    if named is None:
        assert (code, errors) == (0, [])
        assert reading(lines) == pytest.approx(GAIN_DB, abs=0.001)
    else:
        assert code != 0 and lines == []
        assert len(errors) == 1 and named in errors[0]
