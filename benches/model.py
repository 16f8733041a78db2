import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import read_measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = 16
MODEL_SOURCES = ["rtl/skifuse_logic.sv", "model/skifuse_core_model.sv", "model/skifuse_model.sv",
                 "benches/model_threshold.sv"]

# Cells come from the run's netlist, so the decks' own includes of them are dropped.
CELL_INCLUDE = re.compile(r"^\.include\s+(netlist/\S+|benches/fuse\.sp)\s*$", re.IGNORECASE)
BENCH_INCLUDE = re.compile(r"^\.include\s+(benches/\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# DECKS

def inline(path):
    """The deck's lines with bench files written in place and cell files left out."""
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle.read().splitlines():
            if CELL_INCLUDE.match(line):
                continue
            match = BENCH_INCLUDE.match(line)
            lines += inline(match.group(1)) if match else [line]
    return lines


def assemble(path, header, netlist):
    lines = inline(path)
    if lines[-1].strip().lower() != ".end":
        raise ModelError(f"{path}: no .end line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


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


def simulate(path, header, netlist, folder):
    return run_deck(assemble(path, header, netlist), folder, path)


# BLOCK FIGURES

BLOCK_FIELDS = {"power_down": 2, "idle": 2, "read": 2, "reference": 3, "equal": 3, "stronger": 2, "access": 1}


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
    """The model's parameters from the block figures, in the units of skifuse_core_model."""
    v_clamp, i_ref, _ = states["reference"]
    dv_clamp, i_error_a, i_error_b = states["equal"]
    step_a, step_b = states["stronger"]
    (r_access,) = states["access"]
    if not (0.05 < v_clamp < 0.5 and 1e-6 < i_ref < 1e-4):
        raise ModelError(f"reference branch at {v_clamp:g} V and {i_ref:g} A, not reading")
    if not 0 < r_access < 5e3:
        raise ModelError(f"access device of {r_access:g} ohm")

    # A 10 % stronger cell must move A up and B down by about 10 % of I_ref, or the error
    # currents are not those of the difference mirror.
    for name, step, sign in (("A", step_a - i_error_a, 1), ("B", step_b - i_error_b, -1)):
        if not 0.05 < sign * step / i_ref < 0.2:
            raise ModelError(f"node {name} moved {step:g} A for a 10 % stronger cell")

    # The replica is the cell's access device on its own word line at the same current.
    supply = {state: COLUMNS * states[state][0] + states[state][1] for state in ("power_down", "idle", "read")}
    return {"v_clamp": v_clamp, "dv_clamp": dv_clamp, "r_ref": v_clamp / i_ref - r_access,
            "r_access": r_access, "r_access_ref": r_access, "i_error_a": i_error_a, "i_error_b": i_error_b,
            "i_power_down": supply["power_down"], "i_idle": supply["idle"], "i_read": supply["read"]}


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


def read_threshold(output):
    """The model bench's threshold, in kOhm."""
    values = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == "threshold_kohm":
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise ModelError(f"model: unreadable line: {line.strip()!r}") from None
    if len(values) != 1 or not values[0] > 0:
        raise ModelError(f"model: {len(values)} threshold lines, {values}")
    return values[0]


# MODEL

def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.6e}\n")


def run_model(folder, parameter_file, vdd):
    binary = os.path.join(folder, "model_threshold.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, source) for source in MODEL_SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary, f"+skifuse_parameters={parameter_file}", f"+vdd={vdd}"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"fatal|error", output, re.IGNORECASE):
        raise ModelError(f"model run failed; see {folder}/model.log")
    return read_threshold(result.stdout)


def transistor_threshold(folder):
    orders, mode, steps, brackets, final = read_measure.read_steps(os.path.join(folder, "threshold_steps.txt"))
    return read_measure.flip_points(orders, mode, steps, brackets, final)[1] / 1e3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and vdd):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed", file=sys.stderr)
        return 2
    try:
        # BLOCK RUNS
        blocks = os.path.join(folder, "blocks")
        simulate("benches/model_blocks.sp", header, netlist, blocks)
        values = parameters(read_blocks(os.path.join(blocks, "model_blocks.txt")))
        values["t_access"] = read_access(simulate("benches/access.sp", header, netlist, os.path.join(folder, "access")))
        parameter_file = os.path.join(folder, "model_parameters.txt")
        write_parameters(parameter_file, values)
        print(f"r_ref_kohm = {values['r_ref'] / 1e3:.4f}")
        print(f"r_access_ohm = {values['r_access']:.2f}")
        print(f"v_clamp_mv = {values['v_clamp'] * 1e3:.3f}")
        print(f"dv_clamp_mv = {values['dv_clamp'] * 1e3:.4f}")
        print(f"i_error_a_na = {values['i_error_a'] * 1e9:.3f}")
        print(f"i_error_b_na = {values['i_error_b'] * 1e9:.3f}")
        print(f"t_access_ns = {values['t_access']:.3f}")
        print(f"i_power_down_ua = {values['i_power_down'] * 1e6:.4f}")
        print(f"i_idle_ma = {values['i_idle'] * 1e3:.4f}")
        print(f"i_read_ma = {values['i_read'] * 1e3:.4f}")

        # MODEL
        model = run_model(folder, parameter_file, vdd)
        print(f"threshold_kohm = {model:.4f}")

        # TRANSISTORS
        transistors = os.path.join(folder, "threshold")
        simulate("benches/threshold.sp", header, netlist, transistors)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # A flip point outside the deck's bracket is a result, not a failed run: the model's
    # figures stand and the agreement has no figure.
    try:
        reference = transistor_threshold(transistors)
    except read_measure.MeasureError as error:
        if "does not hold the flip" not in str(error):
            print(f"model: {error}", file=sys.stderr)
            return 1
        print(f"model: no transistor threshold, so no agreement figure: {error}", file=sys.stderr)
        return 0
    print(f"transistor_threshold_kohm = {reference:.4f}")
    print(f"threshold_error_pct = {abs(model - reference) / reference * 100:.3f}")
    print(f"threshold_error_signed_pct = {(model - reference) / reference * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
