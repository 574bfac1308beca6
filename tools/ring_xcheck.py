import argparse
import sys

import numpy

from waveform_xcheck import XcheckError, number


# read block size, bytes
BLOCK_BYTES = 1 << 22


def text(line):
    return line.decode("latin-1").strip()


def header(handle, path):
    fields = {}
    while True:
        line = handle.readline()
        if not line:
            raise XcheckError(f"{path}: no Variables section")
        if text(line) == "Variables:":
            break
        key, colon, value = text(line).partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if fields.get("Flags", "").split() != ["real"]:
        raise XcheckError(f"{path}: flags '{fields.get('Flags', '')}', only real (transient) raw files are read")
    for key in ("No. Variables", "No. Points"):
        if key not in fields or not fields[key].isdigit():
            raise XcheckError(f"{path}: no count in '{key}'")

    names = []
    for _ in range(int(fields["No. Variables"])):
        parts = text(handle.readline()).split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise XcheckError(f"{path}: garbled variable line '{' '.join(parts)}'")
        names.append(parts[1].lower())

    marker = text(handle.readline())
    if marker == "Binary:":
        raise XcheckError(f"{path} is a binary raw file; the ring benches write ASCII (set filetype=ascii)")
    if marker != "Values:":
        raise XcheckError(f"{path}: no Values section after {len(names)} variables")
    return int(fields["No. Points"]), names


# first bad field
def locate(path, table, first, names):
    for row, fields in enumerate(table):
        for name, field in zip(names, fields[1:]):
            number(field.decode("latin-1"), f"{path}, point {first + row}, {name}")
    raise XcheckError(f"{path}: unparsed values after point {first}")


# wanted columns, every value checked
def read(path, wanted):
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise XcheckError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        points, names = header(handle, path)
        for name in wanted:
            if name not in names:
                raise XcheckError(f"{path}: no vector {name}")
        columns = [names.index(name) for name in wanted]
        width = len(names) + 1

        blocks = []
        pending = []
        carry = b""
        index = 0
        while True:
            block = handle.read(BLOCK_BYTES)
            data = carry + block
            if block:
                cut = max(data.rfind(b"\n"), data.rfind(b" "), data.rfind(b"\t")) + 1
                data, carry = data[:cut], data[cut:]
            else:
                carry = b""
            tokens = pending + data.split()
            whole = len(tokens) // width * width
            if whole:
                table = numpy.array(tokens[:whole]).reshape(-1, width)
                if index + len(table) > points:
                    raise XcheckError(f"{path}: more points than the {points} in the header")
                numbers = numpy.arange(index, index + len(table)).astype(table.dtype)
                wrong = numpy.nonzero(table[:, 0] != numbers)[0]
                if wrong.size:
                    point = wrong[0]
                    raise XcheckError(
                        f"{path}: point {index + point} is numbered '{table[point, 0].decode('latin-1')}'")
                try:
                    values = table[:, 1:].astype(numpy.float64)
                except ValueError:
                    locate(path, table, index, names)
                if not numpy.all(numpy.isfinite(values)):
                    locate(path, table, index, names)
                blocks.append(values[:, columns])
                index += len(table)
            pending = tokens[whole:]
            if not block:
                break

    if pending:
        raise XcheckError(f"{path}: truncated, point {index} has {len(pending)} of {width} fields")
    if index != points:
        raise XcheckError(f"{path}: {index} points where the header gives {points}")
    if index < 2:
        raise XcheckError(f"{path}: {index} point, at least two are needed")
    table = numpy.concatenate(blocks)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise XcheckError(f"{path}: time does not increase")
    return table


# crossings in either sense
def crossings(time, signal, level):
    below = signal < level
    steps = numpy.nonzero(below[:-1] != below[1:])[0]
    start, end = signal[steps], signal[steps + 1]
    return time[steps] + (level - start) * (time[steps + 1] - time[steps]) / (end - start)


# lap-pair mean intervals
def pairs(passages, tokens):
    laps = (len(passages) - 1) // tokens
    single = [numpy.diff(passages[lap * tokens:(lap + 1) * tokens + 1]) for lap in range(laps)]
    return [(single[2 * pair] + single[2 * pair + 1]) / 2 for pair in range(laps // 2)]


def main():
    parser = argparse.ArgumentParser(description="Lap-pair intervals at stage 0 of a ring bench")
    parser.add_argument("raw")
    parser.add_argument("--vdd", required=True, type=float, help="supply, V; stage 0 is read at half of it")
    parser.add_argument("--tokens", required=True, type=int, help="tokens assumed to cycle at stage 0")
    parser.add_argument("--node", default="v(xring.y0)", help="stage 0's vector")
    arguments = parser.parse_args()

    try:
        if not (numpy.isfinite(arguments.vdd) and arguments.vdd > 0):
            raise XcheckError(f"supply {arguments.vdd:g} V is not positive")
        if arguments.tokens < 1:
            raise XcheckError(f"{arguments.tokens} tokens")
        table = read(arguments.raw, ["time", arguments.node.lower()])
        passages = crossings(table[:, 0], table[:, 1], arguments.vdd / 2) * 1e12
        results = pairs(passages, arguments.tokens)
        if not results:
            raise XcheckError(
                f"{arguments.raw}: {len(passages)} passages of {arguments.node} make no complete lap pair")
    except XcheckError as error:
        print(f"ring_xcheck: {error}", file=sys.stderr)
        return 1
    print(f"passages = {len(passages)}")
    for pair, intervals in enumerate(results):
        print(f"pair {pair} = {' '.join(f'{interval:.9g}' for interval in intervals)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
