"""Set and reset delays of bench/nor.sp, read from its ASCII raw file."""

import argparse
import sys

import numpy

from waveform_xcheck import XcheckError, crossing, number


WAITS = [200, 500, 1000, 2000]
CELLS = {"left": ("fl", "rl", "yl", "ksl", "kzl"), "right": ("fr", "rr", "yr", "ksr", "kzr")}


def needed():
    names = ["time", "v(vdd)"]
    for cell, nodes in CELLS.items():
        names += [f"v({node})" for node in nodes] + [f"v(x{cell}.s)", f"v(x{cell}.z)"]
    return names


def read_raw(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise XcheckError(f"cannot read {path}: {error.strerror}") from None

    # header
    header = {}
    for start, line in enumerate(lines):
        if line.strip() == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise XcheckError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise XcheckError(f"{path}: flags '{header.get('Flags', '')}', not real")
    counts = [header.get(key, "") for key in ("No. Variables", "No. Points")]
    if not all(count.isdigit() for count in counts):
        raise XcheckError(f"{path}: no variable or point count")
    count, points = (int(text) for text in counts)

    # variables
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise XcheckError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[1].lower())
    values_at = start + 1 + count
    if len(names) != count or values_at >= len(lines) or lines[values_at].strip() != "Values:":
        raise XcheckError(f"{path}: no Values section after {count} variables")

    # values, each point led by its index
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise XcheckError(f"{path}: {len(tokens)} fields for {points} points of {count} variables")
    rows = [tokens[point * (count + 1):(point + 1) * (count + 1)] for point in range(points)]
    table = numpy.empty((points, count))
    for point, row in enumerate(rows):
        if row[0] != str(point):
            raise XcheckError(f"{path}: point {point} is numbered '{row[0]}'")
        table[point] = [number(text, f"{path}, point {point}, {name}") for text, name in zip(row[1:], names)]

    vectors = dict(zip(names, table.T))
    for name in needed():
        if name not in vectors:
            raise XcheckError(f"{path}: no vector {name}")
    if numpy.any(numpy.diff(vectors["time"]) <= 0):
        raise XcheckError(f"{path}: time does not increase")
    return vectors


def edges(vectors, forward, reverse, level):
    """F falling and F rising of each cycle, found from the R edge that opens each wait."""
    time = vectors["time"]
    below = vectors[reverse] < level
    openings = numpy.count_nonzero(below[:-1] & ~below[1:])
    if openings != len(WAITS):
        raise XcheckError(f"{reverse} rises {openings} times, not {len(WAITS)}")

    cycles = []
    moment = -numpy.inf
    for _ in WAITS:
        reverse_rise = crossing(time, vectors[reverse], level, True, moment, reverse)
        forward_fall = crossing(time, vectors[forward], level, False, reverse_rise, forward)
        reverse_fall = crossing(time, vectors[reverse], level, False, forward_fall, reverse)
        moment = crossing(time, vectors[forward], level, True, reverse_fall, forward)
        cycles.append((forward_fall, moment))
    return cycles


def figures(vectors):
    supply = vectors["v(vdd)"][0]
    if supply <= 0:
        raise XcheckError(f"supply at {supply:g} V")
    level = supply / 2
    time = vectors["time"]

    def after(name, rising, moment):
        return crossing(time, vectors[name], level, rising, moment, name) - moment

    # K is read a tenth of the way into each F edge
    results = {}
    for cell, (forward, reverse, output, set_k, reset_k) in CELLS.items():
        forward, reverse = f"v({forward})", f"v({reverse})"
        cycles = edges(vectors, forward, reverse, level)
        rises, falls = [], []
        for wait, (fall, rise) in zip(WAITS, cycles):
            results[f"{cell}_set_{wait}_ps"] = after(f"v(x{cell}.s)", True, fall) * 1e12
            results[f"{cell}_reset_{wait}_ps"] = after(f"v(x{cell}.z)", True, rise) * 1e12
            fall_start = crossing(time, vectors[forward], 0.9 * supply, False, fall - 1e-9, forward)
            rise_start = crossing(time, vectors[forward], 0.1 * supply, True, rise - 1e-9, forward)
            results[f"{cell}_ks_{wait}_mv"] = numpy.interp(fall_start, time, vectors[f"v({set_k})"]) * 1e3
            results[f"{cell}_kz_{wait}_mv"] = numpy.interp(rise_start, time, vectors[f"v({reset_k})"]) * 1e3
            rises.append(after(f"v({output})", True, fall))
            falls.append(after(f"v({output})", False, rise))
        rises, falls = numpy.array(rises), numpy.array(falls)
        results[f"{cell}_rise_ps"] = rises[-1] * 1e12
        results[f"{cell}_fall_ps"] = falls[-1] * 1e12
        results[f"{cell}_imbalance_pct"] = numpy.max(200 * numpy.abs(rises - falls) / (rises + falls))
        for gate in ("set", "reset"):
            results[f"{cell}_{gate}_drift_ps"] = (
                results[f"{cell}_{gate}_{WAITS[-1]}_ps"] - results[f"{cell}_{gate}_{WAITS[0]}_ps"])
    return results


def main():
    parser = argparse.ArgumentParser(description="Set and reset delays of bench/nor.sp from its raw file")
    parser.add_argument("raw")
    arguments = parser.parse_args()

    try:
        results = figures(read_raw(arguments.raw))
    except XcheckError as error:
        print(f"nor_xcheck: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
