import argparse
import sys

import numpy


NEEDED = [
    "time",
    "v(f)",
    "v(y)",
    "v(g)",
    "v(h)",
    "v(stage_supply)",
    "v(gate_supply)",
    "i(vstage)",
    "i(vgate)",
]


class XcheckError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise XcheckError(f"{where}: '{text}' is not a number") from None
    if not numpy.isfinite(value):
        raise XcheckError(f"{where}: '{text}' is not a finite number")
    return value


def read_raw(path, needed=NEEDED):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise XcheckError(f"cannot read {path}: {error.strerror}") from None

    # raw file header
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise XcheckError(f"{path}: no Variables section")
    if header.get("Flags", "").split() != ["real"]:
        raise XcheckError(f"{path}: flags '{header.get('Flags', '')}', not real")
    for key in ("No. Variables", "No. Points"):
        if key not in header or not header[key].isdigit():
            raise XcheckError(f"{path}: no count in '{key}'")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])

    # variable names
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise XcheckError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise XcheckError(f"{path}: no Values section after {count} variables")

    # values, point by point
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise XcheckError(
            f"{path}: {len(tokens)} fields where {points} points of {count} variables need {points * (count + 1)}")
    table = numpy.empty((points, count))
    for point in range(points):
        first = point * (count + 1)
        if tokens[first] != str(point):
            raise XcheckError(f"{path}: point {point} is numbered '{tokens[first]}'")
        for column in range(count):
            table[point, column] = number(tokens[first + 1 + column], f"{path}, point {point}, {names[column]}")

    vectors = {}
    for column, name in enumerate(names):
        vectors[name] = table[:, column]
    for name in needed:
        if name not in vectors:
            raise XcheckError(f"{path}: no vector {name}")
    if numpy.any(numpy.diff(vectors["time"]) <= 0):
        raise XcheckError(f"{path}: time does not increase")
    return vectors


# first crossing after a moment
def crossing(time, signal, level, rising, after, label):
    below = signal < level
    if rising:
        steps = numpy.nonzero(below[:-1] & ~below[1:])[0]
    else:
        steps = numpy.nonzero(~below[:-1] & below[1:])[0]
    for step in steps:
        start, end = signal[step], signal[step + 1]
        moment = time[step] + (level - start) * (time[step + 1] - time[step]) / (end - start)
        if moment > after:
            return moment
    sense = "rising" if rising else "falling"
    raise XcheckError(f"no {sense} crossing of {label} at {level:g} V after {after:g} s")


# cause edge to effect edge
def delay(vectors, cause, effect, level, cause_rising):
    time = vectors["time"]
    start = crossing(time, vectors[cause], level, cause_rising, -numpy.inf, cause)
    end = crossing(time, vectors[effect], level, not cause_rising, start, effect)
    return end - start, end


# source energy over a window
def energy(vectors, supply, source, centre, lead, tail):
    time = vectors["time"]
    start, end = centre - lead, centre + tail
    if start < time[0] or end > time[-1]:
        raise XcheckError(f"window {start:g} s to {end:g} s is outside the run")
    power = -vectors[supply] * vectors[source]
    inside = (time > start) & (time < end)
    moments = numpy.concatenate(([start], time[inside], [end]))
    values = numpy.interp(moments, time, power)
    return float(numpy.sum(numpy.diff(moments) * (values[1:] + values[:-1]) / 2))


def figures(vectors, lead, tail):
    supply = vectors["v(stage_supply)"][0]
    if supply <= 0:
        raise XcheckError(f"stage supply at {supply:g} V")
    level = supply / 2

    fall, y_fall = delay(vectors, "v(f)", "v(y)", level, True)
    rise, y_rise = delay(vectors, "v(f)", "v(y)", level, False)
    gate_fall, h_fall = delay(vectors, "v(g)", "v(h)", level, True)
    gate_rise, h_rise = delay(vectors, "v(g)", "v(h)", level, False)

    stage = ("v(stage_supply)", "i(vstage)")
    gate = ("v(gate_supply)", "i(vgate)")
    gate_energy = (energy(vectors, *gate, h_fall, lead, tail) + energy(vectors, *gate, h_rise, lead, tail)) / 2

    return {
        "fall_ps": fall * 1e12,
        "rise_ps": rise * 1e12,
        "gate_fall_ps": gate_fall * 1e12,
        "gate_rise_ps": gate_rise * 1e12,
        "imbalance_pct": 200 * abs(rise - fall) / (rise + fall),
        "gate_ps": (gate_fall + gate_rise) * 0.5e12,
        "stage_gates": (rise + fall) / (gate_fall + gate_rise),
        "energy_fall_fj": energy(vectors, *stage, y_fall, lead, tail) * 1e15,
        "energy_rise_fj": energy(vectors, *stage, y_rise, lead, tail) * 1e15,
        "gate_energy_fj": gate_energy * 1e15,
    }


def main():
    parser = argparse.ArgumentParser(description="Delays and energies of bench/delay.sp from its raw file")
    parser.add_argument("raw")
    parser.add_argument("--lead", required=True, type=float, help="window start before each output edge, s")
    parser.add_argument("--tail", required=True, type=float, help="window end after each output edge, s")
    arguments = parser.parse_args()

    try:
        results = figures(read_raw(arguments.raw), arguments.lead, arguments.tail)
    except XcheckError as error:
        print(f"waveform_xcheck: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
