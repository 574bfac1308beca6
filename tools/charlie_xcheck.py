import argparse
import sys

import numpy

from waveform_xcheck import XcheckError, number


EDGES = ("fall", "rise")

# fit span, stage delays
FIT_FROM = 4.0
FIT_TO = 10.0


def read(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise XcheckError(f"cannot read {path}: {error}") from None

    stage = None
    count = None
    rows = {edge: {} for edge in EDGES}
    for line_number, line in enumerate(lines, 1):
        where = f"{path} line {line_number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "stage_ps" and len(words) == 2:
            stage = number(words[1], where)
        elif words[0] == "points" and len(words) == 2 and words[1].isdigit():
            count = int(words[1])
        elif words[0] in EDGES and len(words) == 6 and words[1].isdigit():
            index = int(words[1])
            if index in rows[words[0]]:
                raise XcheckError(f"{where}: {words[0]} point {index} repeated")
            rows[words[0]][index] = [number(word, where) for word in words[2:]]
        else:
            raise XcheckError(f"{where}: unparsed line '{line}'")

    if stage is None or stage <= 0 or count is None:
        raise XcheckError(f"{path}: no positive stage_ps or no points")
    tables = {}
    for edge in EDGES:
        if sorted(rows[edge]) != list(range(count)):
            raise XcheckError(f"{path}: {edge} points are not 0 to {count - 1}")
        tables[edge] = numpy.array([rows[edge][index] for index in range(count)])
    return tables


def slopes(tables):
    results = {}
    for edge, table in tables.items():
        nominal, forward, reverse, output = table.T
        separation = (forward - reverse) / 2
        charlie = output - (forward + reverse) / 2
        for side, sign in (("pos", 1.0), ("neg", -1.0)):
            chosen = (sign * nominal >= FIT_FROM - 1e-9) & (sign * nominal <= FIT_TO + 1e-9)
            if chosen.sum() < 3:
                raise XcheckError(f"{edge}: {chosen.sum()} points on the {side} side")
            results[f"slope_{side}_{edge}"] = numpy.polyfit(separation[chosen], charlie[chosen], 1)[0]
    return results


def main():
    parser = argparse.ArgumentParser(description="Asymptote slopes of a Charlie point table")
    parser.add_argument("table")
    arguments = parser.parse_args()
    try:
        results = slopes(read(arguments.table))
    except XcheckError as error:
        print(f"charlie_xcheck: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.9f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
