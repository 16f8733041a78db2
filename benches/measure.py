#!/usr/bin/env python3
import argparse
import bisect
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_patterns  # noqa: E402

TRIM_BITS = gen_patterns.WORDS * gen_patterns.BITS
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SCALE_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DIGITAL_VALUES = "01xz"


class MeasureError(Exception):
    pass


# VCD FROM EPRVCD

def read_vcd(path):
    """Value changes of every node as (time in seconds, value) lists.

    Digital values are the characters 0 1 x z, real values are floats. The
    $dumpvars block is taken at time 0, as eprvcd writes no timestamp before it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise MeasureError(f"{path}: no $enddefinitions")

    # HEADER
    tokens = header.split()
    scale = None
    names = {}
    position = 0
    while position < len(tokens):
        keyword = tokens[position]
        if not keyword.startswith("$") or "$end" not in tokens[position + 1:]:
            raise MeasureError(f"{path}: cannot read the header at {keyword!r}")
        end = tokens.index("$end", position + 1)
        fields = tokens[position + 1:end]
        if keyword == "$timescale":
            scale = parse_timescale(path, fields)
        elif keyword == "$var":
            if len(fields) != 4 or fields[0] not in ("wire", "real") or fields[1] != "1":
                raise MeasureError(f"{path}: cannot read $var {' '.join(fields)}")
            identifier, name = fields[2], fields[3]
            if identifier in names or name in names.values():
                raise MeasureError(f"{path}: {name} is declared twice")
            names[identifier] = name
        elif keyword not in ("$date", "$version", "$comment"):
            raise MeasureError(f"{path}: unexpected {keyword} in the header")
        position = end + 1
    if scale is None:
        raise MeasureError(f"{path}: no $timescale")
    if not names:
        raise MeasureError(f"{path}: no nodes")

    # VALUE CHANGES
    lines = body.splitlines()
    if not lines or lines[0].strip() != "$end":
        raise MeasureError(f"{path}: $enddefinitions is not closed")
    changes = {name: [] for name in names.values()}
    time = 0.0
    stamped = False
    in_dump = False
    for number, raw in enumerate(lines[1:], start=len(header.splitlines()) + 2):
        line = raw.strip()
        if not line:
            continue
        if line == "$dumpvars" and not stamped and not in_dump:
            in_dump = True
            continue
        if line == "$end" and in_dump:
            in_dump = False
            continue
        if line.startswith("#") and not in_dump:
            if not line[1:].isdigit():
                raise MeasureError(f"{path}:{number}: bad timestamp {line!r}")
            stamp = int(line[1:]) * scale
            if stamp < time:
                raise MeasureError(f"{path}:{number}: time goes back")
            time = stamp
            stamped = True
            continue
        if line[0] == "r":
            fields = line[1:].split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: cannot read {line!r}")
            try:
                value = float(fields[0])
            except ValueError:
                raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
            identifier = fields[1]
        elif line[0] in DIGITAL_VALUES:
            value, identifier = line[0], line[1:]
        else:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
        if identifier not in names:
            raise MeasureError(f"{path}:{number}: unknown identifier in {line!r}")
        changes[names[identifier]].append((time, value))
    if in_dump:
        raise MeasureError(f"{path}: $dumpvars is not closed")
    for name, events in changes.items():
        if not events:
            raise MeasureError(f"{path}: {name} has no value")
    return changes


def parse_timescale(path, fields):
    match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(fields))
    if not match:
        raise MeasureError(f"{path}: cannot read $timescale {' '.join(fields)}")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def read_vcds(paths):
    """Nodes of several VCD files, as eprvcd takes at most 93 nodes a call."""
    nodes = {}
    for path in paths:
        for name, events in read_vcd(path).items():
            if name in nodes and nodes[name] != events:
                raise MeasureError(f"{path}: {name} differs from an earlier file")
            nodes[name] = events
    return nodes


def node(nodes, name):
    if name not in nodes:
        raise MeasureError(f"node {name} is not in the VCD")
    return nodes[name]


def digital_node(nodes, name):
    events = node(nodes, name)
    if any(not isinstance(value, str) for _, value in events):
        raise MeasureError(f"node {name} is not digital")
    return events


def value_at(events, time):
    """Value after every change at or before time."""
    index = bisect.bisect_right([stamp for stamp, _ in events], time)
    if index == 0:
        raise MeasureError(f"no value at {time:.4g} s")
    return events[index - 1][1]


def rise_time(events):
    """First change to 1 after the initial value."""
    for (_, before), (time, after) in zip(events, events[1:]):
        if after == "1" and before != "1":
            return time
    raise MeasureError("valid never rises")


# BOOT LOAD

def trims_at(nodes, time):
    return [value_at(digital_node(nodes, f"trim{index}"), time) for index in range(TRIM_BITS)]


def bits_correct(trims, pattern):
    """Count of the 256 trim values equal to the pattern's bits; x or z counts as wrong."""
    if len(trims) != TRIM_BITS:
        raise MeasureError(f"{len(trims)} trim values, expected {TRIM_BITS}")
    expected = gen_patterns.expected_bits(pattern)
    return sum(str(value) == str(bit) for value, bit in zip(trims, expected))


def word_capture_time(nodes, word, until):
    """First time after which trim[15:0] holds word without a break up to until."""
    bits = [digital_node(nodes, f"trim{bit}") for bit in range(gen_patterns.BITS)]
    times = sorted({time for events in bits for time, _ in events if time <= until})
    since = None
    for time in times:
        held = all(value_at(events, time) == str((word >> bit) & 1) for bit, events in enumerate(bits))
        if not held:
            since = None
        elif since is None:
            since = time
    if since is None:
        raise MeasureError(f"trim[15:0] does not hold 0x{word:04x} when valid rises")
    return since


# ANALOG WAVEFORMS FROM WRDATA

def read_wrdata(path):
    """Time and value columns of a wrdata file holding one vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    times, values = [], []
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            if any(rest.strip() for rest in lines[number:]):
                raise MeasureError(f"{path}:{number}: a blank line inside the data")
            continue
        if number == 1 and fields[0] == "time":
            if len(fields) != 2:
                raise MeasureError(f"{path}: one vector expected, found {' '.join(fields[1:])}")
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: one time and one value expected")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: not a finite number")
        if times and time < times[-1]:
            raise MeasureError(f"{path}:{number}: time goes back")
        times.append(time)
        values.append(value)
    if not times:
        raise MeasureError(f"{path}: empty waveform")
    return times, values


def interpolate(times, values, time):
    if not times:
        raise MeasureError("empty waveform")
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:.4g} s is outside the data ({times[0]:.4g} to {times[-1]:.4g} s)")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def settle_time(times, values, reference_time, tolerance=0.02):
    """First time after which the waveform stays within tolerance of its value at reference_time.

    The waveform is taken as straight between samples, so the answer is the crossing of
    the band edge and not the next sample.
    """
    reference = interpolate(times, values, reference_time)
    band = tolerance * abs(reference)
    if band == 0:
        raise MeasureError("the reference value is zero, so a relative band has no width")

    points = [(time, value) for time, value in zip(times, values) if time < reference_time]
    points.append((reference_time, reference))
    for index in range(len(points) - 2, -1, -1):
        time, value = points[index]
        if abs(value - reference) > band:
            next_time, next_value = points[index + 1]
            edge = reference + math.copysign(band, value - reference)
            return time + (edge - value) / (next_value - value) * (next_time - time)
    return points[0][0]


def wake_time(capture_time, settle, request_time):
    """Later of word capture and settling, from the request."""
    wake = max(capture_time, settle) - request_time
    if wake <= 0:
        raise MeasureError(f"wake time {wake:.4g} s is not positive")
    return wake


# COMMAND LINE

def seconds(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip())
    try:
        return float(match.group(1)) * SCALE_SUFFIXES.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise argparse.ArgumentTypeError(f"not a time: {text!r}") from None


def pattern(text):
    # signoff passes swept parameters as floats (3.0)
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a pattern: {text!r}") from None
    if value not in gen_patterns.PATTERNS:
        raise argparse.ArgumentTypeError(f"pattern {text} is not one of {gen_patterns.PATTERNS}")
    return int(value)


def word(text):
    try:
        value = int(text, 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a word: {text!r}") from None
    if not 0 <= value <= 0xFFFF:
        raise argparse.ArgumentTypeError(f"{text} does not fit 16 bits")
    return value


def boot(arguments):
    nodes = read_vcds(arguments.vcd)
    valid = rise_time(digital_node(nodes, "valid"))
    return {"bits_correct": str(bits_correct(trims_at(nodes, valid), arguments.pattern))}


def wake(arguments):
    nodes = read_vcds(arguments.vcd)
    valid = rise_time(digital_node(nodes, "valid"))
    reference_time = valid if arguments.t_reference is None else arguments.t_reference
    capture = word_capture_time(nodes, arguments.word0, valid)
    times, values = read_wrdata(arguments.bias)
    settle = settle_time(times, values, reference_time)
    return {"t_wake_ns": f"{wake_time(capture, settle, arguments.t_request) * 1e9:.3f}"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Boot-load and wake figures from ngspice output")
    commands = parser.add_subparsers(dest="command", required=True)

    boot_parser = commands.add_parser("boot", help="bits loaded correctly when valid rises")
    boot_parser.add_argument("--pattern", type=pattern, required=True)
    boot_parser.add_argument("--vcd", nargs="+", action="extend", required=True,
                             help="eprvcd files holding trim0 to trim255 and valid")
    boot_parser.set_defaults(measure=boot)

    wake_parser = commands.add_parser("wake", help="request to word 0 captured and bias settled")
    wake_parser.add_argument("--vcd", nargs="+", action="extend", required=True,
                             help="eprvcd files holding trim0 to trim15 and valid")
    wake_parser.add_argument("--bias", required=True, help="wrdata file of the bias waveform")
    wake_parser.add_argument("--t-request", type=seconds, required=True, help="power-down release time")
    wake_parser.add_argument("--word0", type=word, required=True, help="expected word 0, as 0xHHHH")
    wake_parser.add_argument("--t-reference", type=seconds,
                             help="time of the settled bias value, by default the rise of valid")
    wake_parser.set_defaults(measure=wake)

    arguments = parser.parse_args(argv)
    try:
        figures = arguments.measure(arguments)
    except MeasureError as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
