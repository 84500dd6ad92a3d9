#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys

import numpy as np

# a tone completes a whole number of cycles in the window to within this many cycles
WHOLE_CYCLES = 1e-6


class InputError(Exception):
    pass


def header_lines(data, path):
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise InputError(f"{path}: header ends before its Binary: line")
        try:
            line = data[position:end].decode("ascii")
        except UnicodeDecodeError:
            raise InputError(f"{path}: garbled header, byte {position} starts a line that is not text")
        position = end + 1
        yield line, position


def read_raw(path):
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")

    fields = {}
    names = []
    lines = header_lines(data, path)
    for line, body in lines:
        if line == "Binary:":
            break
        if line == "Values:":
            raise InputError(f"{path}: ASCII raw file, only a binary raw file is read")
        key, colon, value = line.partition(":")
        if not colon or not key or not key[0].isalpha():
            raise InputError(f"{path}: garbled header line {line[:40]!r}")
        key = key.strip().lower()
        fields[key] = value.strip()
        if key == "variables":
            names = variables(lines, fields, path)

    flags = fields.get("flags")
    if flags is None:
        raise InputError(f"{path}: header has no Flags line")
    if flags.lower() != "real":
        raise InputError(f"{path}: flags {flags!r}, only real data is read")
    if not names:
        raise InputError(f"{path}: header has no Variables list")
    count = header_count(fields, "No. Points", path)
    if count < 2:
        raise InputError(f"{path}: {count} points, a window needs at least 2")

    # little-endian float64, one point after another
    expected = count * len(names) * 8
    found = len(data) - body
    if found != expected:
        state = "truncated" if found < expected else "overlong"
        shape = f"{count} points of {len(names)} vectors"
        raise InputError(f"{path}: {state} body of {found} bytes, {shape} need {expected}")
    table = np.frombuffer(data, dtype="<f8", offset=body).reshape(count, len(names))
    if not np.all(np.isfinite(table)):
        point, column = np.argwhere(~np.isfinite(table))[0]
        raise InputError(f"{path}: {names[column]} is not finite at point {point}")
    return {name: table[:, index] for index, name in enumerate(names)}


def header_count(fields, label, path):
    text = fields.get(label.lower())
    if text is None:
        raise InputError(f"{path}: header has no {label} line")
    if not text.isdigit():
        raise InputError(f"{path}: garbled header, {label}: {text[:20]!r}")
    return int(text)


def variables(lines, fields, path):
    # each variable line reads index, name and type, which may be followed by options
    count = header_count(fields, "No. Variables", path)
    names = []
    for index in range(count):
        line, _ = next(lines)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise InputError(f"{path}: garbled header, variable {index} reads {line[:40]!r}")
        name = words[1].lower()
        if name in names:
            raise InputError(f"{path}: vector {words[1]} is listed twice")
        names.append(name)
    if not names or names[0] != "time":
        raise InputError(f"{path}: first vector is {names[0] if names else 'missing'}, not time")
    return names


def vector(vectors, name, path):
    if name not in vectors:
        raise InputError(f"{path}: no vector {name}")
    return vectors[name]


def window(path):
    vectors = read_raw(path)
    time = vectors["time"]
    steps = np.diff(time)
    if not np.all(steps > 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise InputError(f"{path}: time does not increase at point {point}")
    return vectors, time


def check_whole_cycles(tones, span, path):
    broken = []
    for name, frequency in tones.items():
        cycles = frequency * span
        if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_CYCLES:
            broken.append(f"{name} {frequency:.9g} Hz ({cycles:.9g} cycles)")
    if broken:
        raise InputError(f"{path}: window of {span:.9g} s is not whole cycles of {', '.join(broken)}")


def amplitude(time, values, frequency):
    # trapezoid rule over each segment of the simulator's own uneven points; interpolating onto
    # an even grid first would read a 2.4 GHz tone about 0.05 dB low at 20 ps steps
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    rotation = np.exp(-2j * np.pi * frequency * (time - time[0]))
    return abs(2 / (time[-1] - time[0]) * np.sum(weights * values * rotation))


def differential(vectors, node, path):
    return vector(vectors, f"v({node}p)", path) - vector(vectors, f"v({node}n)", path)


def gain(arguments):
    path = arguments.raw
    vectors, time = window(path)
    output = differential(vectors, "if", path)
    source = differential(vectors, "rf", path)
    check_whole_cycles(
        {"rf": arguments.rf_frequency, "lo": arguments.lo_frequency, "if": arguments.if_frequency},
        time[-1] - time[0],
        path,
    )

    intermediate = amplitude(time, output, arguments.if_frequency)
    radio = amplitude(time, source, arguments.rf_frequency)
    if radio == 0 or intermediate == 0:
        raise InputError(f"{path}: no {'RF' if radio == 0 else 'IF'} tone, its amplitude is zero")
    return {"gain_db_check": 20 * math.log10(intermediate / radio)}


def frequency(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a frequency in Hz")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive frequency in Hz")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spectrum.py")
    commands = parser.add_subparsers(dest="command", required=True)

    measure = commands.add_parser("gain", help="conversion gain from V(IF) at the IF and V(RF) at the RF")
    measure.add_argument("raw", help="ngspice binary raw file with v(ifp), v(ifn), v(rfp) and v(rfn)")
    measure.add_argument(
        "--rf", dest="rf_frequency", type=frequency, default=2.4e9, metavar="HZ", help="RF tone (default %(default)g)"
    )
    measure.add_argument(
        "--lo", dest="lo_frequency", type=frequency, default=2.39e9, metavar="HZ", help="LO tone (default %(default)g)"
    )
    measure.add_argument(
        "--if", dest="if_frequency", type=frequency, default=10e6, metavar="HZ", help="IF tone (default %(default)g)"
    )
    measure.set_defaults(measure=gain)

    arguments = parser.parse_args(argv)
    try:
        figures = arguments.measure(arguments)
    except InputError as error:
        print(f"spectrum.py {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
