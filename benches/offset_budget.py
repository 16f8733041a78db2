import argparse
import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import read_measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETS = "dc,dr,sc1,sc2,sr1,sr2,a,b,bl,rl,xmirror.sc3,xmirror.sr3,xmirror.nc,xmirror.nr"
GATE_STEP = 2e-3          # V, about one sigma of the matched devices
INJECTION = 50e-9         # A, 0.5 % of the reference current
FUSE_STEP = 0.005         # share of the flip-point fuse
RESISTOR_STEP = 0.0025    # share of the reference resistor

GROUPS = [
    ("Clamp pair", [("bitline_clamp", "XNC"), ("bitline_clamp", "XNR")]),
    ("Clamp replica", [("bias_mirror", "XNR")]),
    ("Mirror XP1/XP4", [("difference_mirror", "XP1"), ("difference_mirror", "XP4")]),
    ("Mirror XP2/XP5", [("difference_mirror", "XP2"), ("difference_mirror", "XP5")]),
    ("Mirror XP3/XP6", [("difference_mirror", "XP3"), ("difference_mirror", "XP6")]),
    ("Cascodes XP1C/XP4C", [("difference_mirror", "XP1C"), ("difference_mirror", "XP4C")]),
    ("Cascodes XP2C/XP5C", [("difference_mirror", "XP2C"), ("difference_mirror", "XP5C")]),
    ("Cascodes XP3C/XP6C", [("difference_mirror", "XP3C"), ("difference_mirror", "XP6C")]),
    ("Sinks XN3/XN6", [("difference_mirror", "XN3"), ("difference_mirror", "XN6")]),
    ("Sinks XN4/XN7", [("difference_mirror", "XN4"), ("difference_mirror", "XN7")]),
    ("Keep-alive sinks XNKB/XNKR", [("bias_mirror", "XNKB"), ("bias_mirror", "XNKR")]),
    ("Input precharge sinks XNPC/XNPR", [("bias_mirror", "XNPC"), ("bias_mirror", "XNPR")]),
    ("Latch NMOS XNA/XNB", [("sense_latch", "XNA"), ("sense_latch", "XNB")]),
    ("Latch PMOS XPA/XPB", [("sense_latch", "XPA"), ("sense_latch", "XPB")]),
    ("Access devices", [("bitline_clamp", "XNA"), ("bitcell_column", "xm2")]),
    ("Reference resistors XRF1, XRF2", [("bitline_clamp", "XRF1"), ("bitline_clamp", "XRF2")]),
]

# The cross-coupled pair carries no current until sae rises, so its mismatch never shows in
# A - B before the strobe. Its share comes from the decision instead (see latch_balance).
DECISION_CELLS = {"sense_latch"}

# Geometry factors of delvto in the kit's models_fet.spice. The nfet_01v8 factors multiply
# the mismatch term too, because the kit folds it into swx_vth; the PMOS ones do not.
NFET_FACTOR = "(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)"
MISMATCH_TERM = "sw_mm_vth0_{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
RESISTOR = "sky130_fd_pr__res_high_po"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BudgetError(Exception):
    pass


# KIT MISMATCH

def kit_folder():
    if not os.environ.get("PDK_ROOT"):
        raise BudgetError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous")


def kit_constants(kit=None):
    """Mismatch constants of models_global.spice and the resistor's nominal sheet values."""
    kit = kit or kit_folder()
    constants = {}
    path = os.path.join(kit, "models_global.spice")
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\+\s*sw_mm_(\S+)\s*=\s*([-+0-9.eE]+)\s*(;.*)?$", line.strip())
            if match:
                constants["mm_" + match.group(1)] = float(match.group(2))
    path = os.path.join(kit, "parameters_res_nom.spice")
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.param\s+(sw_sky130_fd_pr__res_high_po_rs|sw_poly_head_res)\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)", line)
            if match:
                constants[match.group(1)] = float(match.group(2))
    needed = ["mm_vth0_" + model for model in FETS] + ["mm_" + RESISTOR, "mm_sky130_fd_pr__res_generic_po_head",
                                                         "sw_sky130_fd_pr__res_high_po_rs", "sw_poly_head_res"]
    missing = [name for name in needed if name not in constants]
    if missing:
        raise BudgetError(f"kit constants not found: {', '.join(missing)}")
    return constants


def check_kit_expressions(kit=None):
    """The sigma below follows the kit's delvto; stop if the kit's expression has changed."""
    kit = kit or kit_folder()
    path = os.path.join(kit, "models_fet.spice")
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read().replace(" ", "")
    for model in FETS:
        start = text.find(f".subckt{model}dgsb")
        if start < 0:
            raise BudgetError(f"{path}: no subcircuit {model}")
        body = text[start:text.find(".ends", start)]
        term = MISMATCH_TERM.format(model=model)
        if model.startswith("sky130_fd_pr__nfet"):
            good = f"swx_vth={{sw_vth0_{model}+{term}" in body and f"delvto={{swx_vth*{NFET_FACTOR}}}" in body
        else:
            good = re.search(r"delvto=\{[^\n]*\+" + re.escape(term), body) is not None
        if not good:
            raise BudgetError(f"{path}: the delvto of {model} is not the expression this budget assumes")


def vt_sigma(model, w, l, mult, constants):
    """Threshold sigma of one device in volts, as the kit's delvto draws it."""
    key = "mm_vth0_" + model
    if key not in constants:
        raise BudgetError(f"no Vt mismatch constant for {model}")
    if not (w > 0 and l > 0 and mult > 0):
        raise BudgetError(f"{model}: w {w}, l {l}, mult {mult}")
    sigma = constants[key] / math.sqrt(l * w * mult)
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def resistor_value(w, l, mult, constants):
    """Value of a res_high_po device and its sigma as a share of it, from the body and the
    one head that the kit's subcircuit draws."""
    width = w - 0.001
    body = constants["sw_sky130_fd_pr__res_high_po_rs"] * (l + 0.247) / width
    head = 345.8312 * constants["sw_poly_head_res"] / (width + 0.1558)
    body_sigma = body * constants["mm_" + RESISTOR] / math.sqrt(width * (l + 0.247) * mult)
    head_sigma = head * constants["mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt((width + 0.1558) * mult)
    return (body + head) / mult, math.hypot(body_sigma, head_sigma) / (body + head)


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


# NETLIST

def netlist_lines(path):
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: missing")
    with open(path) as handle:
        return handle.read().splitlines()


def subcircuits(lines):
    """Line ranges of each subcircuit's body, by lower-case name."""
    found, name, start = {}, None, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, start = words[1].lower(), index
        elif words[0].lower() == ".ends" and name is not None:
            found[name] = (start, index)
            name = None
    return found


def ports(lines, cell):
    start, _ = subcircuits(lines)[cell]
    return [word.lower() for word in lines[start].split()[2:] if "=" not in word]


def device(lines, cell, instance):
    bodies = subcircuits(lines)
    if cell not in bodies:
        raise BudgetError(f"no subcircuit {cell} in the netlist")
    start, end = bodies[cell]
    hits = [index for index in range(start + 1, end)
            if lines[index].split()[:1] and lines[index].split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise BudgetError(f"{cell}: {len(hits)} lines for {instance}")
    if end > hits[0] + 1 and lines[hits[0] + 1].lstrip().startswith("+"):
        raise BudgetError(f"{cell}: {instance} is continued on the next line")
    return hits[0]


def geometry(line):
    """Model, W, L and multiplier of a device line, in um."""
    words = line.split("$")[0].split()
    nodes = [word for word in words[1:] if "=" not in word]
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise BudgetError(f"unreadable {key} in: {line.strip()!r}") from None
    if len(nodes) < 2 or "l" not in values:
        raise BudgetError(f"no model or L in: {line.strip()!r}")
    model = nodes[-1].lower()
    width = values.get("w")
    if width is None:
        match = re.search(r"_(\d+)p(\d+)$", model)
        if not match:
            raise BudgetError(f"no W in: {line.strip()!r}")
        width = float(f"{match.group(1)}.{match.group(2)}")
        model = model[:match.start()]
    return model, width, values["l"], values.get("mult", values.get("m", 1.0))


def instance_paths(lines):
    """Where each block sits in the fixture, for the names that alter takes."""
    bodies = subcircuits(lines)
    if "column" not in bodies:
        raise BudgetError("no subcircuit column in the netlist")
    start, end = bodies["column"]
    paths = {"bitcell_column": "xcells"}
    for index in range(start + 1, end):
        words = [word for word in lines[index].split("$")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1].lower() in bodies:
            paths[words[-1].lower()] = "xcol." + words[0].lower()
    return paths


def add_source(lines, cell, instance):
    """A zero source in series with the device's gate, or a small resistor in series with a
    resistor. Returns the name that alter takes."""
    path = instance_paths(lines).get(cell)
    if path is None:
        raise BudgetError(f"{cell} is not placed in the fixture")
    index = device(lines, cell, instance)
    words = lines[index].split("$")[0].split()
    name = instance.lower()
    if geometry(lines[index])[0] == RESISTOR:
        node = words[2]
        words[2] = f"{node}_vt_{name}"
        source = f"rvt_{name} {words[2]} {node} 1m"
        alter = f"r.{path}.rvt_{name}"
    else:
        node = words[2]
        words[2] = f"{node}_vt_{name}"
        source = f"vvt_{name} {words[2]} {node} dc 0"
        alter = f"v.{path}.vvt_{name}"
    lines[index:index + 1] = [" ".join(words), source]
    return alter


def element_nodes(lines, start, end):
    nodes = set()
    for index in range(start + 1, end):
        words = [word for word in lines[index].split("$")[0].split() if "=" not in word]
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        kind = words[0][0].lower()
        count = {"x": len(words) - 2, "m": 4, "c": 2, "r": 2, "v": 2, "i": 2, "d": 2}.get(kind, 0)
        nodes.update(word.lower() for word in words[1:1 + count])
    return nodes


def add_injection(lines, net):
    """A zero current source into a net of the column. A net is named as the column names
    it (dc), or with its block's instance (xmirror.nc) where it is internal to a block: the
    extraction then calls it xmirror_nc, and the schematic keeps it inside the block."""
    bodies = subcircuits(lines)
    start, end = bodies["column"]
    here = element_nodes(lines, start, end) | set(ports(lines, "column"))
    block, _, local = net.lower().rpartition(".")
    name = re.sub(r"\W", "_", net.lower())
    if local in here:
        target, path, node = "column", "xcol", local
    elif block and f"{block}_{local}" in here:
        target, path, node = "column", "xcol", f"{block}_{local}"
    elif block:
        cells = [cell for cell, where in instance_paths(lines).items() if where == f"xcol.{block}"]
        if not cells:
            raise BudgetError(f"net {net}: no block {block} in the column")
        cell_start, cell_end = bodies[cells[0]]
        if local not in element_nodes(lines, cell_start, cell_end):
            raise BudgetError(f"net {net}: not in {cells[0]}")
        target, path, node = cells[0], f"xcol.{block}", local
    else:
        raise BudgetError(f"net {net}: not a net of the column")
    end = subcircuits(lines)[target][1]
    lines.insert(end, f"iinj_{name} 0 {node} dc 0")
    return f"i.{path}.iinj_{name}"


def is_schematic(lines):
    return "bitline_clamp" in subcircuits(lines)


# DECKS

def assemble(path, header, netlist, control=()):
    lines = model.inline(path)
    if not lines or lines[-1].strip().lower() != ".end":
        raise BudgetError(f"{path}: no .end line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:-1]
                     + list(control) + [".end"]) + "\n"


def simulate(text, folder):
    try:
        model.run_deck(text, folder, "budget deck")
    except model.ModelError as error:
        raise BudgetError(str(error)) from None


def flip_point(header, netlist, folder):
    simulate(assemble("benches/threshold.sp", header, netlist), folder)
    orders, mode, steps, brackets, final = read_measure.read_steps(os.path.join(folder, "threshold_steps.txt"))
    return read_measure.flip_points(orders, mode, steps, brackets, final)[1]


def control_block(cases, fuse):
    """One transient for each case. A case is a name and the (element, value) pairs it alters;
    every element is set back before the next case."""
    saved = "v(vdda) v(sae) v(equalise) v(xcol.a) v(xcol.b) v(dout) i(vref_source) @r.xcells.xf2.rbody[i]"
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "echo \"cases\" > budget_cases.txt"]
    for name, changes in cases:
        fuse_value = dict(changes).get("r.xcells.xf2.rbody", fuse)
        lines.append(f"alter r.xcells.xf2.rbody = {fuse_value:.9g}")
        lines += [f"alter {element} = {value:.9g}" for element, value in changes if element != "r.xcells.xf2.rbody"]
        lines += ["tran 0.2n 130n",
                  "if v(sentinel)[0] lt 0.99*v(vdda)[0]",
                  f"  echo \"budget: case {name}, the operating point came from the transient fallback\"",
                  "  quit 1",
                  "end",
                  "let tend = time[length(time)-1]",
                  f"echo \"case {name} $curplot $&tend\" >> budget_cases.txt",
                  f"wrdata case_{name}.txt {saved}"]
        for element, _ in changes:
            if element == "r.xcells.xf2.rbody":
                continue
            rest = 1e-3 if element.startswith("r.") else 0
            lines.append(f"alter {element} = {rest}")
    lines.append(".endc")
    return lines


def read_cases(folder, names):
    path = os.path.join(folder, "budget_cases.txt")
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: missing")
    plots, seen = {}, set()
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].strip() != "cases":
        raise BudgetError(f"{path}: no header")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 4 or words[0] != "case":
            raise BudgetError(f"{path}:{number}: unreadable line: {line.strip()!r}")
        try:
            tend = float(words[3])
        except ValueError:
            raise BudgetError(f"{path}:{number}: unreadable line: {line.strip()!r}") from None
        try:
            read_measure.check_run(words[2], tend, seen, f"case {words[1]}")
        except read_measure.MeasureError as error:
            raise BudgetError(str(error)) from None
        plots[words[1]] = words[2]
    missing = [name for name in names if name not in plots]
    if missing:
        raise BudgetError(f"{path}: no run for {', '.join(missing)}")
    return {name: strobe_figures(os.path.join(folder, f"case_{name}.txt")) for name in names}


# MEASUREMENT

def strobe_figures(path):
    """A - B at the strobe of the third read, and the cell and reference currents averaged
    from the release of eq to the strobe, as benches/read_measure.py takes them."""
    try:
        scale, columns = read_measure.read_table(path)
        time = columns[scale]
        supply = read_measure.column(columns, "v(vdda)")
        strobe = read_measure.crossing(time, read_measure.column(columns, "v(sae)"), [v / 10 for v in supply], 3, True)
        release = read_measure.crossing(time, read_measure.column(columns, "v(equalise)"),
                                        [v / 2 for v in supply], 3, False)
        if not release < strobe:
            raise BudgetError(f"{path}: eq released after sae rose")
        difference = [a - b for a, b in zip(read_measure.column(columns, "v(xcol.a)"),
                                             read_measure.column(columns, "v(xcol.b)"))]
        figures = {"difference": read_measure.sample(time, difference, strobe),
                   "cell": read_measure.average(time, read_measure.column(columns, "@r.xcells.xf2.rbody[i]"),
                                                release, strobe),
                   "reference": read_measure.average(time, read_measure.column(columns, "i(vref_source)"),
                                                     release, strobe),
                   "dout": read_measure.sample(time, read_measure.column(columns, "v(dout)"), time[-1] - 2e-9),
                   "vdd": supply[-1]}
    except read_measure.MeasureError as error:
        raise BudgetError(f"{path}: {error}") from None
    if not (figures["cell"] > 0 and figures["reference"] > 0):
        raise BudgetError(f"{path}: cell {figures['cell']:g} A and reference {figures['reference']:g} A")
    if not all(math.isfinite(value) for value in figures.values()):
        raise BudgetError(f"{path}: a figure is not finite")
    return figures


def calibration(nominal, up, down, fuse_step):
    """Slope of A - B per percent of cell current and per percent of threshold, from a fuse
    stepped up and down by fuse_step of its value, and the clamp factor between them."""
    current = (up["cell"] - down["cell"]) / nominal["reference"] * 100
    threshold = 2 * fuse_step * 100
    swing = up["difference"] - down["difference"]
    if current == 0 or swing == 0:
        raise BudgetError("the fuse step moved neither the cell current nor A - B")
    per_current = swing / current
    per_threshold = swing / threshold
    return {"per_current": per_current, "per_threshold": per_threshold, "clamp_factor": -threshold / current}


def sensitivity(nominal, case, step, slopes):
    """Shift of the offset (percent of the reference current) and of the threshold (percent)
    per unit step, from the change of A - B that the step caused. The offset is the cell
    current at the flip less the reference current of the same read, so a step that moves the
    reference current (XNR, XRF) moves the flip point with it and leaves less offset."""
    change = case["difference"] - nominal["difference"]
    reference = (case["reference"] - nominal["reference"]) / nominal["reference"] * 100
    return {"offset": (-change / slopes["per_current"] - reference) / step,
            "threshold": -change / slopes["per_threshold"] / step}


def linearity(nominal, plus, minus):
    """Mismatch of the changes for opposite steps, a share of their mean size."""
    up, down = plus["difference"] - nominal["difference"], minus["difference"] - nominal["difference"]
    size = (abs(up) + abs(down)) / 2
    if size == 0:
        raise BudgetError("neither step moved A - B")
    return abs(up + down) / size


# RUN

def plan(lines, nets, fuse, constants):
    """The netlist copy with its sources, the cases to run and what each device case means."""
    copy = list(lines)
    cases = [("nominal", []),
             ("fuse_up", [("r.xcells.xf2.rbody", fuse * (1 + FUSE_STEP))]),
             ("fuse_down", [("r.xcells.xf2.rbody", fuse * (1 - FUSE_STEP))])]
    devices = []
    if is_schematic(copy):
        for group, members in GROUPS:
            for cell, instance in members:
                model, width, length, mult = geometry(copy[device(copy, cell, instance)])
                alter = add_source(copy, cell, instance)
                name = f"{cell}_{instance}".lower()
                if model == RESISTOR:
                    value, sigma = resistor_value(width, length, mult, constants)
                    step, unit, sigma_unit = RESISTOR_STEP * value, RESISTOR_STEP * 100, sigma * 100
                else:
                    step, unit, sigma_unit = GATE_STEP, GATE_STEP * 1e3, vt_sigma(model, width, length, mult, constants) * 1e3
                entry = {"group": group, "cell": cell, "instance": instance, "model": model, "w": width,
                         "l": length, "mult": mult, "sigma": sigma_unit, "per": "%" if model == RESISTOR else "mV",
                         "case": name, "unit": unit, "decision": cell in DECISION_CELLS}
                devices.append(entry)
                if not entry["decision"]:
                    cases.append((name, [(alter, step)]))
                if (cell, instance) == GROUPS[0][1][0]:
                    cases.append((name + "_minus", [(alter, -step)]))
    injections = []
    for net in nets:
        alter = add_injection(copy, net)
        name = "inject_" + re.sub(r"\W", "_", net.lower())
        cases.append((name, [(alter, INJECTION)]))
        injections.append({"net": net, "case": name})
    return copy, cases, devices, injections


def measure(folder, header, netlist, nets):
    lines = netlist_lines(netlist)
    constants = None
    if is_schematic(lines):
        check_kit_expressions()
        constants = kit_constants()
    fuse = flip_point(header, netlist, os.path.join(folder, "flip"))

    copy, cases, devices, injections = plan(lines, nets, fuse, constants)
    reads = os.path.join(folder, "reads")
    os.makedirs(reads, exist_ok=True)
    modified = os.path.join(reads, "budget_netlist.spice")
    with open(modified, "w") as handle:
        handle.write("\n".join(copy) + "\n")
    simulate(assemble("benches/offset_budget.sp", header, modified, control_block(cases, fuse)), reads)
    figures = read_cases(reads, [name for name, _ in cases])

    nominal = figures["nominal"]
    slopes = calibration(nominal, figures["fuse_up"], figures["fuse_down"], FUSE_STEP)
    result = {"fuse": fuse, "reference": nominal["reference"], "slopes": slopes, "devices": devices,
              "injections": injections, "linearity": None}
    for entry in devices:
        if entry["decision"]:
            continue
        entry.update(sensitivity(nominal, figures[entry["case"]], entry["unit"], slopes))
        if entry["case"] + "_minus" in figures:
            result["linearity"] = (entry["instance"], linearity(nominal, figures[entry["case"]],
                                                                figures[entry["case"] + "_minus"]))
    step = INJECTION / nominal["reference"] * 100
    for entry in injections:
        entry.update(sensitivity(nominal, figures[entry["case"]], step, slopes))
    return result


def write_result(path, corner, netlist_kind, result):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["kind", "name", "group", "model", "w", "l", "mult", "sigma", "per", "offset", "threshold"])
        out.writerow(["run", corner, netlist_kind, "", "", "", "", "", "", "", ""])
        out.writerow(["flip", "fuse_ohm", "", "", "", "", "", "", "", result["fuse"], ""])
        out.writerow(["flip", "reference_a", "", "", "", "", "", "", "", result["reference"], ""])
        for key, value in result["slopes"].items():
            out.writerow(["slope", key, "", "", "", "", "", "", "", value, ""])
        if result["linearity"]:
            out.writerow(["linearity", result["linearity"][0], "", "", "", "", "", "", "", result["linearity"][1], ""])
        for entry in result["devices"]:
            out.writerow(["device", f"{entry['cell']}.{entry['instance']}", entry["group"], entry["model"], entry["w"],
                          entry["l"], entry["mult"], entry["sigma"], entry["per"],
                          entry.get("offset", ""), entry.get("threshold", "")])
        for entry in result["injections"]:
            out.writerow(["net", entry["net"], "", "", "", "", "", "", "%", entry["offset"], entry["threshold"]])


# BUDGET

def shares(devices):
    """Share of each counted device and the quadrature sum of each group, in percent."""
    groups = {}
    for entry in devices:
        if "offset" not in entry:
            continue
        offset, threshold = abs(entry["offset"]) * entry["sigma"], abs(entry["threshold"]) * entry["sigma"]
        group = groups.setdefault(entry["group"], {"offset": [], "threshold": []})
        group["offset"].append(offset)
        group["threshold"].append(threshold)
    return {name: {kind: quadrature(values) for kind, values in group.items()} for name, group in groups.items()}


def total(groups):
    return {kind: quadrature([group[kind] for group in groups.values()]) for kind in ("offset", "threshold")}


def main_run(argv):
    parser = argparse.ArgumentParser(prog="offset_budget.py")
    parser.add_argument("--nets", default=os.environ.get("BUDGET_NETS", NETS))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not (folder and header and netlist):
        print("offset_budget: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are needed", file=sys.stderr)
        return 2
    nets = [net for net in args.nets.split(",") if net]
    try:
        kind = "schematic" if is_schematic(netlist_lines(netlist)) else "extracted"
        result = measure(folder, header, netlist, nets)
        write_result(os.path.join(folder, "budget.csv"), corner, kind, result)
    except (BudgetError, OSError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1
    print(f"r_flip_kohm = {result['fuse'] / 1e3:.4f}")
    print(f"clamp_factor = {result['slopes']['clamp_factor']:.4f}")
    print(f"difference_mv_per_pct = {result['slopes']['per_current'] * 1e3:.4f}")
    if result["linearity"]:
        print(f"linearity_pct = {result['linearity'][1] * 100:.3f}")
    if result["devices"]:
        sums = total(shares(result["devices"]))
        print(f"offset_sigma_pct = {sums['offset']:.4f}")
        print(f"threshold_sigma_pct = {sums['threshold']:.4f}")
    return 0


# MONTE CARLO SAMPLES

def sample_figures(folder):
    """Flip point and offset of one mismatch sample of the threshold bench, taken from its
    own files as benches/read_measure.py takes them."""
    try:
        orders, mode, steps, brackets, final = read_measure.read_steps(os.path.join(folder, "threshold_steps.txt"))
        flip = read_measure.flip_points(orders, mode, steps, brackets, final)[1]
        scale, columns = read_measure.read_table(os.path.join(folder, "threshold_final.txt"))
        time = columns[scale]
        supply = read_measure.column(columns, "v(vdda)")
        strobe = read_measure.crossing(time, read_measure.column(columns, "v(sae)"), [v / 10 for v in supply], 3, True)
        release = read_measure.crossing(time, read_measure.column(columns, "v(equalise)"),
                                        [v / 2 for v in supply], 3, False)
        cell = read_measure.average(time, read_measure.column(columns, "@r.xcells.xf2.rbody[i]"), release, strobe)
        reference = read_measure.average(time, read_measure.column(columns, "i(vref_source)"), release, strobe)
    except read_measure.MeasureError as error:
        raise BudgetError(f"{folder}: {error}") from None
    if not (release < strobe and cell > 0 and reference > 0):
        raise BudgetError(f"{folder}: no read at the strobe")
    return flip, (cell - reference) / reference * 100


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise BudgetError("fewer than two samples")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def mismatch_sigmas(folder, corner):
    """Offset sigma and threshold sigma over mean, in percent, of a threshold run's samples."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    names = sorted((name for name in os.listdir(folder) if pattern.match(name)),
                   key=lambda name: int(pattern.match(name).group(1)))
    if not names:
        raise BudgetError(f"{folder}: no samples at {corner}")
    figures = [sample_figures(os.path.join(folder, name)) for name in names]
    flip_mean, flip_sigma = spread([flip for flip, _ in figures])
    _, offset_sigma = spread([offset for _, offset in figures])
    return {"samples": len(figures), "offset": offset_sigma, "threshold": flip_sigma / flip_mean * 100}


# REPORT

def read_result(path):
    """A budget.csv that a run wrote."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: missing")
    result = {"devices": [], "nets": {}, "slopes": {}, "linearity": None}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:2] != ["kind", "name"]:
        raise BudgetError(f"{path}: no header")
    try:
        for number, row in enumerate(rows[1:], 2):
            if len(row) != 11:
                raise BudgetError(f"{path}:{number}: {len(row)} fields")
            kind, name = row[0], row[1]
            if kind == "run":
                result["corner"], result["netlist"] = name, row[2]
            elif kind == "flip":
                result[name] = float(row[9])
            elif kind == "slope":
                result["slopes"][name] = float(row[9])
            elif kind == "linearity":
                result["linearity"] = (name, float(row[9]))
            elif kind == "device":
                entry = {"name": name, "group": row[2], "model": row[3], "w": float(row[4]), "l": float(row[5]),
                         "mult": float(row[6]), "sigma": float(row[7]), "per": row[8]}
                if row[9]:
                    entry["offset"], entry["threshold"] = float(row[9]), float(row[10])
                result["devices"].append(entry)
            elif kind == "net":
                result["nets"][name] = {"offset": float(row[9]), "threshold": float(row[10])}
            else:
                raise BudgetError(f"{path}:{number}: unknown kind {kind!r}")
    except ValueError:
        raise BudgetError(f"{path}: unreadable number") from None
    missing = [key for key in ("corner", "fuse_ohm", "reference_a") if key not in result]
    missing += [key for key in ("per_current", "per_threshold", "clamp_factor") if key not in result["slopes"]]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    return result


def size(entry):
    if entry["model"] == RESISTOR:
        return f"{entry['w']:g} x {entry['l']:g} um"
    return f"W/L {entry['w']:g}/{entry['l']:g}" + (f" x{entry['mult']:g}" if entry["mult"] != 1 else "")


def ratio(value, reference):
    return f"{value / reference:.2f}" if reference else "n/a"


def report(corners, schematic, extracted, measured, source):
    """The markdown note from the runs, by corner."""
    lines = ["# Threshold offset budget", "",
             "The read threshold is where the cell current equals the reference current, so every "
             "mismatched device on either path moves it. We measure each device's share in the "
             "clocked read itself, because the fuse's difference reaches the mirror copies only "
             "through the input node and is still settling when the latch strobes.",
             "",
             "## Method", "",
             f"- The flip point without mismatch is bisected with the threshold deck, and three reads "
             f"are then run with the fuse under test at that value. The figure is v(a) - v(b) at the "
             f"strobe (sae at 10 % of vdda) of the third read.",
             f"- The fuse is stepped by +/-{FUSE_STEP * 100:g} % to calibrate the figure, against the cell "
             f"current averaged from the release of eq to the strobe, and against the fuse value. Their "
             f"ratio is the clamp factor, the change of threshold per change of cell current.",
             f"- A {GATE_STEP * 1e3:g} mV source is placed in series with each device's gate in a copy of the "
             f"schematic, and the reference resistor is lengthened by {RESISTOR_STEP * 100:g} %. The change of "
             f"the figure gives the device's sensitivity.",
             "- A device's share is its sensitivity times its threshold sigma from the kit's delvto "
             "(sw_mm_vth0 over sqrt(W L), with the nfet_01v8 geometry factors), with W and L read from "
             "the netlist. Groups and the total are quadrature sums.",
             "- The measured sigma is the sample standard deviation of the threshold bench's mismatch "
             "samples on the schematic. The bench's bisection step of 1.1 % adds about 0.3 % in "
             "quadrature to both measured figures.",
             ""]
    for corner in corners:
        result = schematic[corner]
        slopes = result["slopes"]
        lines += [f"At {corner} the flip point is {result['fuse_ohm'] / 1e3:.3f} kOhm, the reference current "
                  f"{result['reference_a'] * 1e6:.3f} uA, the figure moves {slopes['per_current'] * 1e3:.2f} mV "
                  f"per percent of cell current and the clamp factor is {slopes['clamp_factor']:.3f}."
                  + (f" Opposite steps on {result['linearity'][0]} gave changes that differ by "
                     f"{result['linearity'][1] * 100:.1f} % of their size." if result["linearity"] else ""), ""]

    heading = ["Group", "Device", "Sigma"]
    for corner in corners:
        heading += [f"Sensitivity at {corner}, % of I_ref per unit", f"Offset share at {corner}, %",
                    f"Threshold share at {corner}, %"]
    lines += ["## Budget", "",
              "Sensitivities are per mV of gate voltage, or per percent of value for the resistor; "
              "a group's members are given in order. Shares are in percent of the reference current "
              "(offset) and of the threshold.", "",
              "| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    order = []
    for entry in schematic[corners[0]]["devices"]:
        if entry["group"] not in order:
            order.append(entry["group"])
    sums = {corner: shares(schematic[corner]["devices"]) for corner in corners}
    for group in order:
        members = [entry for entry in schematic[corners[0]]["devices"] if entry["group"] == group]
        unit = "%" if members[0]["per"] == "%" else "mV"
        row = [group, size(members[0]), f"{members[0]['sigma']:.3g} {unit}"]
        for corner in corners:
            found = [entry for entry in schematic[corner]["devices"] if entry["group"] == group]
            if all("offset" in entry for entry in found):
                row += [" / ".join(f"{entry['offset']:+.3f}" for entry in found),
                        f"{sums[corner][group]['offset']:.3f}", f"{sums[corner][group]['threshold']:.3f}"]
            else:
                row += ["not measured", "not counted", "not counted"]
        lines.append("| " + " | ".join(row) + " |")
    row = ["Quadrature sum", "", ""]
    for corner in corners:
        added = total(sums[corner])
        row += ["", f"**{added['offset']:.2f}**", f"**{added['threshold']:.2f}**"]
    lines.append("| " + " | ".join(row) + " |")
    row = ["Measured on the schematic", "", ""]
    for corner in corners:
        if corner in measured:
            row += [f"{measured[corner]['samples']} samples", f"{measured[corner]['offset']:.2f}",
                    f"{measured[corner]['threshold']:.2f}"]
        else:
            row += ["not run", "", ""]
    lines.append("| " + " | ".join(row) + " |")
    row = ["Sum over measured", "", ""]
    for corner in corners:
        added = total(sums[corner])
        if corner in measured:
            row += ["", ratio(added["offset"], measured[corner]["offset"]),
                    ratio(added["threshold"], measured[corner]["threshold"])]
        else:
            row += ["", "", ""]
    lines.append("| " + " | ".join(row) + " |")
    lines += ["", "Not counted: the cross-coupled pair of the latch, which carries no current before "
              "the strobe, so its mismatch does not show in the figure and needs the decision itself "
              "(paired runs of the extracted column at fs_cold with either pair at four times its area "
              "left the threshold's spread unchanged within 1 %, see the note on the weak equalise in "
              "doc/failures); "
              "the bias generator, the timer and the word-line drivers, which feed both paths alike; "
              "and the fuse, which the bench models without mismatch. The kit draws no mobility or "
              "oxide mismatch for these devices (those lines of its models are commented out), and "
              "the resistor's sigma includes its head.", ""]

    if extracted:
        nets = list(next(iter(schematic.values()))["nets"])
        heading = ["Net"]
        for corner in corners:
            if corner in extracted:
                heading += [f"Schematic at {corner}", f"Extracted at {corner}", "Ratio"]
        lines += ["## Schematic against extraction", "",
                  "A current of 0.5 % of the reference is injected into each net for the whole run, "
                  "and its effect is given as the shift of the offset per percent injected. Gate "
                  "sources cannot be placed in the flat extraction, so these injections stand in for "
                  "them.", "", "| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
        for net in nets:
            row = [net]
            for corner in corners:
                if corner not in extracted:
                    continue
                drawn = extracted[corner]["nets"].get(net)
                drawn_offset = drawn["offset"] if drawn else None
                base = schematic[corner]["nets"].get(net, {}).get("offset")
                row += [f"{base:+.3f}" if base is not None else "n/a",
                        f"{drawn_offset:+.3f}" if drawn_offset is not None else "n/a",
                        ratio(drawn_offset, base) if drawn_offset is not None and base else "n/a"]
            lines.append("| " + " | ".join(row) + " |")
        row = ["Clamp factor"]
        for corner in corners:
            if corner in extracted:
                row += [f"{schematic[corner]['slopes']['clamp_factor']:.3f}",
                        f"{extracted[corner]['slopes']['clamp_factor']:.3f}", ""]
        lines.append("| " + " | ".join(row) + " |")
        row = ["A - B per % of cell current, mV"]
        for corner in corners:
            if corner in extracted:
                row += [f"{schematic[corner]['slopes']['per_current'] * 1e3:.2f}",
                        f"{extracted[corner]['slopes']['per_current'] * 1e3:.2f}", ""]
        lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    lines += [f"Generated by `benches/offset_budget.py report` from {source}.", ""]
    return "\n".join(lines)


def pairs(values, option):
    found = {}
    for value in values or []:
        corner, separator, path = value.partition("=")
        if not separator or not corner or not path:
            raise BudgetError(f"{option} {value!r}: give CORNER=PATH")
        if corner in found:
            raise BudgetError(f"{option}: {corner} twice")
        found[corner] = path
    return found


def main_report(argv):
    parser = argparse.ArgumentParser(prog="offset_budget.py report")
    parser.add_argument("--schematic", action="append", required=True, help="CORNER=budget.csv")
    parser.add_argument("--extracted", action="append", help="CORNER=budget.csv")
    parser.add_argument("--samples", action="append", help="CORNER=threshold run folder of the samples")
    parser.add_argument("--source", required=True, help="the runs and commit, for the note's last line")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        schematic = {corner: read_result(path) for corner, path in pairs(args.schematic, "--schematic").items()}
        extracted = {corner: read_result(path) for corner, path in pairs(args.extracted, "--extracted").items()}
        measured = {corner: mismatch_sigmas(path, corner) for corner, path in pairs(args.samples, "--samples").items()}
        for corner, result in list(schematic.items()) + list(extracted.items()):
            if result["corner"] != corner:
                raise BudgetError(f"the run given for {corner} is at {result['corner']}")
        if any(result["netlist"] != "schematic" for result in schematic.values()):
            raise BudgetError("a run given as schematic is extracted")
        if any(result["netlist"] != "extracted" for result in extracted.values()):
            raise BudgetError("a run given as extracted is schematic")
        text = report(list(schematic), schematic, extracted, measured, args.source)
    except (BudgetError, OSError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    for corner, figures in measured.items():
        print(f"{corner}: {figures['samples']} samples, offset sigma {figures['offset']:.3f} %, "
              f"threshold sigma {figures['threshold']:.3f} % of the mean")
    return 0


def main(argv):
    if argv[1:2] == ["report"]:
        return main_report(argv[2:])
    return main_run(argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
