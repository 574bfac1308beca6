import argparse
import sys

import numpy

from waveform_xcheck import XcheckError, crossing, read_raw


WAITS = [200, 500, 1000, 2000]
CELLS = {
    "left": ("fl", "rl", "yl", "ksl", "kzl"),
    "right": ("fr", "rr", "yr", "ksr", "kzr"),
    "rstage": ("frs", "rrs", "yrs", "ksrs", "kzrs"),
}
DIFFERENCES = ["rise", "fall", "set_drift", "reset_drift"]


def needed():
    names = ["time", "v(vdd)"]
    for cell, nodes in CELLS.items():
        names += [f"v({node})" for node in nodes] + [f"v(x{cell}.s)", f"v(x{cell}.z)"]
    return names


# F edges of each cycle
def edges(vectors, forward, reverse, level):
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

    # Read K a tenth of the way into each F edge, before the edge couples into it.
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
    for name in DIFFERENCES:
        results[f"rstage_minus_left_{name}_ps"] = results[f"rstage_{name}_ps"] - results[f"left_{name}_ps"]
    return results


def main():
    parser = argparse.ArgumentParser(description="Set and reset delays of bench/nor.sp from its raw file")
    parser.add_argument("raw")
    arguments = parser.parse_args()

    try:
        results = figures(read_raw(arguments.raw, needed()))
    except XcheckError as error:
        print(f"nor_xcheck: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
