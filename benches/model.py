import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import read_measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = 16
MODES = (0, 1, 2)
MODEL_SOURCES = ["rtl/skifuse_logic.sv", "model/skifuse_core_model.sv", "model/skifuse_model.sv"]

# The supply block deck's even and odd words
BLOCK_INTACT_OHM = 2e3
BLOCK_BLOWN_OHM = 200e3
# Reads 0 and 1 follow the wake-up, so the read figures start at read 2.
FIRST_READ = 2
READS = 16
# The awake current is read over the last 50 ns before the first read, 150 ns after the bias starts.
IDLE_WINDOW = 50e-9
# A power-down current counts once its last quarter and the quarter before agree within 5 %.
FLAT_TOLERANCE = 0.05

# Cells come from the run's netlist, so the decks' own includes of them are dropped; other
# netlist and bench files are written in place.
INCLUDE = re.compile(r"^\.include\s+((netlist|benches)/(\S+)\.sp)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# DECKS

def cell_names(netlist):
    if not os.path.isfile(netlist):
        raise ModelError(f"{netlist}: missing")
    with open(netlist) as handle:
        return {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}


def inline(path, cells=None):
    """The deck's lines with project files written in place and the netlist's cells left out;
    without a cell list, every netlist file and the fuse count as cells."""
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle.read().splitlines():
            match = INCLUDE.match(line)
            if not match:
                lines.append(line)
                continue
            folder, name = match.group(2).lower(), match.group(3).lower()
            is_cell = name in cells if cells is not None else folder == "netlist" or name == "fuse"
            if not is_cell:
                lines += inline(match.group(1), cells)
    return lines


def assemble(path, header, netlist):
    lines = inline(path, cell_names(netlist))
    if lines[-1].strip().lower() != ".end":
        raise ModelError(f"{path}: no .end line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def set_parameter(text, name, value):
    """The deck's text with its one .param line of that name set to value."""
    line = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
    text, count = line.subn(f".param {name} = {value}", text)
    if count != 1:
        raise ModelError(f"deck has {count} .param {name} lines, not one")
    return text


def run_deck(text, folder, name):
    """Runs a deck's text in its own folder and returns its log; any ngspice error fails."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise ModelError(f"{name}: ngspice ended with {result.returncode}"
                         + (f", {errors[0].strip()}" if errors else "") + f"; see {folder}/run.log")
    return log


def simulate(path, header, netlist, folder, **parameters):
    text = assemble(path, header, netlist)
    for name, value in parameters.items():
        text = set_parameter(text, name, value)
    return run_deck(text, folder, path)


# BLOCK FIGURES

BLOCK_FIELDS = {"reference": 3, "reference_low": 2, "reference_high": 2, "equal": 3, "stronger": 2,
                "access": 3}


def read_blocks(path):
    """The operating-point figures that benches/model_blocks.sp writes, by state."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    states = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) < 2 or words[0] != "op" or words[1] not in BLOCK_FIELDS:
                raise ModelError(f"{path}:{number}: unreadable line: {line.strip()!r}")
            if words[1] in states:
                raise ModelError(f"{path}:{number}: state {words[1]} twice")
            if len(words) != 2 + BLOCK_FIELDS[words[1]]:
                raise ModelError(f"{path}:{number}: {words[1]} needs {BLOCK_FIELDS[words[1]]} figures")
            try:
                values = [float(word) for word in words[2:]]
            except ValueError:
                raise ModelError(f"{path}:{number}: unreadable line: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"{path}:{number}: a figure is not finite")
            states[words[1]] = values
    missing = [state for state in BLOCK_FIELDS if state not in states]
    if missing:
        raise ModelError(f"{path}: no line for {', '.join(missing)}")
    return states


def parameters(states):
    """The model's read parameters from the block figures, in the units of skifuse_core_model."""
    v_clamp, i_ref, _ = states["reference"]
    dv_clamp, i_error_a, i_error_b = states["equal"]
    step_a, step_b = states["stronger"]
    r_access, r_access_low, r_access_high = states["access"]
    for name, (v_branch, i_branch) in (("normal", (v_clamp, i_ref)), ("margin low", states["reference_low"]),
                                       ("margin high", states["reference_high"])):
        if not (0.05 < v_branch < 0.5 and 1e-6 < i_branch < 1e-4):
            raise ModelError(f"{name} reference branch at {v_branch:g} V and {i_branch:g} A, not reading")
    if not all(0 < r < 5e3 for r in (r_access, r_access_low, r_access_high)):
        raise ModelError(f"access device of {r_access:g}, {r_access_low:g} and {r_access_high:g} ohm")

    # A 10 % stronger cell must move A up and B down by about 10 % of I_ref, or the error
    # currents are not those of the difference mirror.
    for name, step, sign in (("A", step_a - i_error_a, 1), ("B", step_b - i_error_b, -1)):
        if not 0.05 < sign * step / i_ref < 0.2:
            raise ModelError(f"node {name} moved {step:g} A for a 10 % stronger cell")

    # The replica is the cell's access device on its own word line at the same current, so each
    # mode's reference is the branch less the access device at that mode's current.
    r_ref = v_clamp / i_ref - r_access
    r_ref_low = states["reference_low"][0] / states["reference_low"][1] - r_access_low
    r_ref_high = states["reference_high"][0] / states["reference_high"][1] - r_access_high
    if not r_ref_low < r_ref < r_ref_high:
        raise ModelError(f"references of {r_ref_low:g}, {r_ref:g} and {r_ref_high:g} ohm are not low, normal, high")
    return {"v_clamp": v_clamp, "dv_clamp": dv_clamp, "r_ref": r_ref, "r_ref_low": r_ref_low,
            "r_ref_high": r_ref_high, "r_access": r_access, "r_access_ref": r_access,
            "i_error_a": i_error_a, "i_error_b": i_error_b}


def read_access(log):
    """Worst of the access bench's delays, in ns."""
    delays = {"t_blown_ns": [], "t_intact_ns": []}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in delays:
            try:
                delays[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise ModelError(f"access: unreadable line: {line.strip()!r}") from None
    for name, values in delays.items():
        if not values:
            raise ModelError(f"access: no {name}")
        if not all(0 < value < 1e3 for value in values):
            raise ModelError(f"access: {name} of {values}")
    return max(delays["t_blown_ns"] + delays["t_intact_ns"])


def read_figure(output, name):
    """The one figure of that name in a model run's output."""
    values = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise ModelError(f"model: unreadable line: {line.strip()!r}") from None
    if len(values) != 1 or not math.isfinite(values[0]):
        raise ModelError(f"model: {len(values)} {name} lines, {values}")
    return values[0]


def read_threshold(output):
    """The model bench's threshold, in kOhm."""
    value = read_figure(output, "threshold_kohm")
    if not value > 0:
        raise ModelError(f"model: threshold of {value} kOhm")
    return value


# SUPPLY FIGURES

def read_table(path, names):
    """Columns of a wrdata file by name, each a list of floats."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in names if name not in header]
        if missing:
            raise ModelError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for number, line in enumerate(handle, 2):
            words = line.split()
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise ModelError(f"{path}:{number}: unreadable line: {line.strip()!r}") from None
            if len(row) != len(header) or not all(math.isfinite(value) for value in row):
                raise ModelError(f"{path}:{number}: unreadable line: {line.strip()!r}")
            rows.append(row)
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} rows")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ModelError(f"{path}: time does not rise")
    return {name: [row[header.index(name)] for row in rows] for name in ["time"] + list(names)}


def crossings(times, values, level):
    """Rising and falling times at which values cross level, interpolated."""
    rises, falls = [], []
    for k in range(len(values) - 1):
        low, high = values[k] < level, values[k + 1] < level
        if low != high:
            at = times[k] + (level - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k])
            (rises if low else falls).append(at)
    return rises, falls


def window_average(times, values, start, end):
    """Average of the piecewise-linear waveform from start to end."""
    if not times[0] <= start < end <= times[-1]:
        raise ModelError(f"window {start:g} to {end:g} s outside the run")

    def at(moment):
        k = max(1, next(k for k, time in enumerate(times) if time >= moment))
        return values[k - 1] + (values[k] - values[k - 1]) * (moment - times[k - 1]) / (times[k] - times[k - 1])

    points = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < end] + [(end, at(end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def flat_current(times, values):
    """The current over the run's last quarter, which must agree with the quarter before."""
    end = times[-1]
    before = window_average(times, values, end / 2, end * 3 / 4)
    last = window_average(times, values, end * 3 / 4, end)
    if not last > 0:
        raise ModelError(f"power-down current of {last:g} A")
    if abs(last - before) > FLAT_TOLERANCE * last:
        raise ModelError(f"power-down current still moving: {before:g} A, then {last:g} A")
    return last


def one_edge(times, values, level, what):
    rises, falls = crossings(times, values, level)
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise ModelError(f"{what}: pd falls {len(falls)} and rises {len(rises)} times")
    return falls[0], rises[0]


def block_supply(load, sleep, level):
    """Column and rest currents of the supply block deck: power-down, awake and a read's
    cycle on an intact and on a blown fuse."""
    times = load["time"]
    t_fall, t_rise = one_edge(times, load["v(pd)"], level, "supply blocks")
    rises, falls = crossings(times, load["v(rd)"], level)
    if len(rises) != READS or len(falls) != READS:
        raise ModelError(f"supply blocks: rd rises {len(rises)} and falls {len(falls)} times, not {READS}")
    ends = rises[1:] + [t_rise]
    figures = {}
    for part in ("i_column", "i_rest"):
        current = load[part]
        idle = window_average(times, current, rises[0] - IDLE_WINDOW, rises[0])
        if rises[0] - IDLE_WINDOW < t_fall:
            raise ModelError("supply blocks: the awake window starts before pd falls")
        cycles = {True: [], False: []}
        for k in range(FIRST_READ, READS):
            # A read's cycle is its rd-high window and the low window after it, less the
            # awake current over that low window.
            reading = window_average(times, current, rises[k], falls[k])
            after = window_average(times, current, falls[k], ends[k])
            blown = window_average(times, load["v(dout)"], falls[k], ends[k]) > level
            if blown != (k % 2 == 1):
                raise ModelError(f"supply blocks: read {k} gave {'blown' if blown else 'intact'}")
            cycles[blown].append(reading + after - idle)
        figures[part] = {"power_down": flat_current(sleep["time"], sleep[part]), "idle": idle,
                         "intact": sum(cycles[False]) / len(cycles[False]),
                         "blown": sum(cycles[True]) / len(cycles[True])}
    return figures


def supply_parameters(blocks, values):
    """The model's supply parameters from the block currents, in the units of skifuse_core_model."""
    def cell(ohms):
        return (values["v_clamp"] + values["dv_clamp"]) / (ohms + values["r_access"])

    column, rest = blocks["i_column"], blocks["i_rest"]
    gain = (column["intact"] - column["blown"]) / (cell(BLOCK_INTACT_OHM) - cell(BLOCK_BLOWN_OHM))
    own = column["blown"] - gain * cell(BLOCK_BLOWN_OHM)
    if not 0.5 < gain < 5:
        raise ModelError(f"column draws {gain:g} A a cell ampere")
    if not own > 0:
        raise ModelError(f"column's own read current of {own:g} A")
    values = {"i_power_down": COLUMNS * column["power_down"] + rest["power_down"],
              "i_idle": COLUMNS * column["idle"] + rest["idle"],
              "i_read_rest": (rest["intact"] + rest["blown"]) / 2, "i_read_column": own, "cell_supply_gain": gain}
    if not 0 < values["i_power_down"] < values["i_idle"]:
        raise ModelError(f"power-down current of {values['i_power_down']:g} A against {values['i_idle']:g} A awake")
    return values


def load_average(table, level):
    """Average core current from pd falling to pd rising."""
    t_fall, t_rise = one_edge(table["time"], table["v(pd)"], level, "supply core")
    return window_average(table["time"], table["i_core"], t_fall, t_rise)


# MODEL

def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.6e}\n")


def run_bench(folder, bench, arguments):
    """Builds the model with a bench in Icarus, runs it and returns its output."""
    name = os.path.splitext(os.path.basename(bench))[0]
    binary = os.path.join(folder, f"{name}.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES + [bench]]
    build = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"fatal|error", output, re.IGNORECASE):
        raise ModelError(f"model run failed; see {folder}/{name}.log")
    return result.stdout


def run_model(folder, parameter_file, vdd, mode=0):
    output = run_bench(folder, "benches/model_threshold.sv",
                       [f"+skifuse_parameters={parameter_file}", f"+vdd={vdd}", f"+mode={mode}"])
    return read_threshold(output)


def run_load(folder, parameter_file, vdd):
    """The model's average current over a load of the all-intact array and its power-down
    current after it, in A."""
    output = run_bench(folder, "benches/model_load.sv", [f"+skifuse_parameters={parameter_file}", f"+vdd={vdd}"])
    return read_figure(output, "load_ma") / 1e3, read_figure(output, "power_down_na") / 1e9


def transistor_threshold(folder, mode):
    orders, read_mode, steps, brackets, final = read_measure.read_steps(os.path.join(folder, "threshold_steps.txt"))
    if read_mode != mode:
        raise ModelError(f"threshold deck ran in mode {read_mode}, not {mode}")
    return read_measure.flip_points(orders, read_mode, steps, brackets, final)[1] / 1e3


def setting(name, allowed):
    """An integer setting from SIGNOFF_<NAME>, 0 where the row sets none."""
    text = os.environ.get(f"SIGNOFF_{name}", "0")
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_{name} of {text!r}") from None
    if value not in allowed:
        raise ModelError(f"SIGNOFF_{name} of {text}, not one of {', '.join(map(str, allowed))}")
    return int(value)


def error_pct(model, reference):
    return (model - reference) / reference * 100


# BENCHES

def read_parameters(folder, header, netlist):
    """Block runs for the read parameters; writes and returns them."""
    blocks = os.path.join(folder, "blocks")
    simulate("benches/model_blocks.sp", header, netlist, blocks)
    values = parameters(read_blocks(os.path.join(blocks, "model_blocks.txt")))
    values["t_access"] = read_access(simulate("benches/access.sp", header, netlist, os.path.join(folder, "access")))
    return values


def threshold_bench(folder, header, netlist, vdd):
    mode = setting("MODE", MODES)
    values = read_parameters(folder, header, netlist)
    parameter_file = os.path.join(folder, "model_parameters.txt")
    write_parameters(parameter_file, values)
    print(f"r_ref_kohm = {values['r_ref'] / 1e3:.4f}")
    print(f"r_ref_low_kohm = {values['r_ref_low'] / 1e3:.4f}")
    print(f"r_ref_high_kohm = {values['r_ref_high'] / 1e3:.4f}")
    print(f"r_access_ohm = {values['r_access']:.2f}")
    print(f"v_clamp_mv = {values['v_clamp'] * 1e3:.3f}")
    print(f"dv_clamp_mv = {values['dv_clamp'] * 1e3:.4f}")
    print(f"i_error_a_na = {values['i_error_a'] * 1e9:.3f}")
    print(f"i_error_b_na = {values['i_error_b'] * 1e9:.3f}")
    print(f"t_access_ns = {values['t_access']:.3f}")

    # MODEL
    model = run_model(folder, parameter_file, vdd, mode)
    print(f"threshold_kohm = {model:.4f}")

    # TRANSISTORS
    transistors = os.path.join(folder, "threshold")
    simulate("benches/threshold.sp", header, netlist, transistors, mode=mode)

    # A flip point outside the deck's bracket is a result, not a failed run: the model's
    # figures stand and the agreement has no figure.
    try:
        reference = transistor_threshold(transistors, mode)
    except read_measure.MeasureError as error:
        if "does not hold the flip" not in str(error):
            raise ModelError(str(error)) from None
        print(f"model: no transistor threshold, so no agreement figure: {error}", file=sys.stderr)
        return
    print(f"transistor_threshold_kohm = {reference:.4f}")
    print(f"threshold_error_pct = {abs(error_pct(model, reference)):.3f}")
    print(f"threshold_error_signed_pct = {error_pct(model, reference):.3f}")


def supply_bench(folder, header, netlist, vdd):
    load = setting("LOAD", (0, 1))
    level = float(vdd) / 2
    values = read_parameters(folder, header, netlist)

    # BLOCK RUNS
    blocks = os.path.join(folder, "supply_blocks")
    simulate("benches/model_supply_blocks.sp", header, netlist, blocks)
    block_load = read_table(os.path.join(blocks, "supply_blocks_load.txt"), ["v(pd)", "v(rd)", "v(dout)", "i_column", "i_rest"])
    block_sleep = read_table(os.path.join(blocks, "supply_blocks_sleep.txt"), ["i_column", "i_rest"])
    values.update(supply_parameters(block_supply(block_load, block_sleep, level), values))
    parameter_file = os.path.join(folder, "model_parameters.txt")
    write_parameters(parameter_file, values)
    print(f"i_power_down_na = {values['i_power_down'] * 1e9:.4f}")
    print(f"i_idle_ma = {values['i_idle'] * 1e3:.4f}")
    print(f"i_read_column_ua = {values['i_read_column'] * 1e6:.3f}")
    print(f"i_read_rest_ua = {values['i_read_rest'] * 1e6:.3f}")
    print(f"cell_supply_gain = {values['cell_supply_gain']:.4f}")

    # MODEL
    model_load, model_power_down = run_load(folder, parameter_file, vdd)

    # TRANSISTORS
    core = os.path.join(folder, "supply_core")
    simulate("benches/model_supply_core.sp", header, netlist, core, load=load)
    if not load:
        sleep = read_table(os.path.join(core, "supply_core_sleep.txt"), ["i_core"])
        power_down = flat_current(sleep["time"], sleep["i_core"])
        print(f"model_power_down_na = {model_power_down * 1e9:.4f}")
        print(f"transistor_power_down_na = {power_down * 1e9:.4f}")
        print(f"power_down_error_pct = {abs(error_pct(model_power_down, power_down)):.3f}")
        print(f"power_down_error_signed_pct = {error_pct(model_power_down, power_down):.3f}")
    else:
        reference = load_average(read_table(os.path.join(core, "supply_core_load.txt"), ["v(pd)", "i_core"]), level)
        print(f"model_load_ma = {model_load * 1e3:.4f}")
        print(f"transistor_load_ma = {reference * 1e3:.4f}")
        print(f"load_error_pct = {abs(error_pct(model_load, reference)):.3f}")
        print(f"load_error_signed_pct = {error_pct(model_load, reference):.3f}")


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and vdd):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed", file=sys.stderr)
        return 2
    if arguments not in ([], ["supply"]):
        print(f"model: unknown arguments {arguments}; none for the threshold, supply for the supply currents",
              file=sys.stderr)
        return 2
    try:
        (supply_bench if arguments else threshold_bench)(folder, header, netlist, vdd)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
