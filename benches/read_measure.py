import math
import os
import subprocess
import sys

TSTOP = 130e-9
BRACKET = (10e3, 40e3)
STEPS = 9
# Read modes: normal, margin low and margin high, and the reference of each against normal
MODE_SCALE = {0: 1.0, 1: 0.5, 2: 2.0}

# Clamp and mirror devices, with the nets above and below them. Every net is a column port or
# is labelled in the column's layout, so the figures hold for the extracted column too.
HEADROOM_DEVICES = {
    "xclamp.xnc": ("v(xcol.dc)", "v(bl)"),
    "xclamp.xnr": ("v(xcol.dr)", "v(rl)"),
    "xmirror.xp1": ("v(vdda)", "v(xcol.sc1)"),
    "xmirror.xp1c": ("v(xcol.sc1)", "v(xcol.dc)"),
    "xmirror.xp2": ("v(vdda)", "v(xcol.sc2)"),
    "xmirror.xp2c": ("v(xcol.sc2)", "v(xcol.a)"),
    "xmirror.xp3": ("v(vdda)", "v(xcol.sc3)"),
    "xmirror.xp3c": ("v(xcol.sc3)", "v(xcol.nc)"),
    "xmirror.xp4": ("v(vdda)", "v(xcol.sr1)"),
    "xmirror.xp4c": ("v(xcol.sr1)", "v(xcol.dr)"),
    "xmirror.xp5": ("v(vdda)", "v(xcol.sr2)"),
    "xmirror.xp5c": ("v(xcol.sr2)", "v(xcol.b)"),
    "xmirror.xp6": ("v(vdda)", "v(xcol.sr3)"),
    "xmirror.xp6c": ("v(xcol.sr3)", "v(xcol.nr)"),
    "xmirror.xn3": ("v(xcol.nc)", None),
    "xmirror.xn4": ("v(xcol.b)", None),
    "xmirror.xn6": ("v(xcol.nr)", None),
    "xmirror.xn7": ("v(xcol.a)", None),
}
RESCAP = {"low": "low", "high": "high", "typ": "typical", "": "typical"}


class MeasureError(Exception):
    pass


def read_steps(path):
    """Order count, mode, steps, brackets and the plot of the strobe-figure run, as the deck's
    echo lines give them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    orders, mode, steps, brackets, final = None, None, {}, {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                if words and words[0] == "orders" and len(words) == 2 and orders is None:
                    orders = int(float(words[1]))
                elif words and words[0] == "mode" and len(words) == 2 and mode is None:
                    mode = float(words[1])
                elif words and words[0] == "step" and len(words) == 8:
                    order, k = int(words[1]), int(words[2])
                    if (order, k) in steps:
                        raise MeasureError(f"{path}:{number}: step {order} {k} twice")
                    steps[order, k] = {"r": float(words[3]), "plot": words[4], "tend": float(words[5]),
                                       "dout": float(words[6]), "vdd": float(words[7])}
                elif words and words[0] == "bracket" and len(words) == 4:
                    brackets[int(words[1])] = (float(words[2]), float(words[3]))
                elif words and words[0] == "final" and len(words) == 2 and final is None:
                    final = words[1]
                else:
                    raise MeasureError(f"{path}:{number}: unreadable line: {line.strip()!r}")
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line: {line.strip()!r}") from None
    if orders not in (1, 2):
        raise MeasureError(f"{path}: no order count of 1 or 2")
    if mode not in MODE_SCALE:
        raise MeasureError(f"{path}: no mode of 0, 1 or 2")
    return orders, int(mode), steps, brackets, final


def check_run(plot, tend, seen, where):
    if plot in seen:
        raise MeasureError(f"{where}: plot {plot} reused, so the transient did not run")
    seen.add(plot)
    if tend < TSTOP * (1 - 1e-6):
        raise MeasureError(f"{where}: stopped at {tend:g} s, short of {TSTOP:g} s")


def reads_blown(step):
    if not step["vdd"] > 0.5:
        raise MeasureError(f"supply of {step['vdd']} V at the decision")
    return step["dout"] > step["vdd"] / 2


def flip_points(orders, mode, steps, brackets, final):
    """Replay each bisection and return its flip point, in ohms, by order."""
    seen, flips = set(), {}
    if any(order > orders for order, _ in steps):
        raise MeasureError(f"steps of more than {orders} order(s)")
    for order in range(1, orders + 1):
        low, high = (end * MODE_SCALE[mode] for end in BRACKET)
        for k in range(STEPS):
            where = f"order {order} step {k}"
            if (order, k) not in steps:
                raise MeasureError(f"{where}: missing")
            step = steps[order, k]
            check_run(step["plot"], step["tend"], seen, where)
            expected = low if k == 0 else high if k == 1 else math.sqrt(low * high)
            if not math.isclose(step["r"], expected, rel_tol=1e-5):
                raise MeasureError(f"{where}: fuse at {step['r']:g}, bisection expects {expected:g}")
            blown = reads_blown(step)
            if k == 0 and blown:
                raise MeasureError(f"{where}: {low:g} ohm reads blown, so the bracket does not hold the flip")
            if k == 1 and not blown:
                raise MeasureError(f"{where}: {high:g} ohm reads intact, so the bracket does not hold the flip")
            if k > 1:
                low, high = (low, step["r"]) if blown else (step["r"], high)
        if order not in brackets or not all(math.isclose(a, b, rel_tol=1e-5)
                                            for a, b in zip(brackets[order], (low, high))):
            raise MeasureError(f"order {order}: bracket line disagrees with the steps")
        flips[order] = math.sqrt(low * high)
    if final != steps[1, STEPS - 1]["plot"]:
        raise MeasureError("the strobe figures do not come from the last step of order 1")
    return flips


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        names = handle.readline().split()
        if len(names) < 2:
            raise MeasureError(f"{path}: no header")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(names):
                raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} names")
            try:
                for name, word in zip(names, words):
                    columns[name].append(float(word))
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number") from None
    if len(columns[names[0]]) < 2:
        raise MeasureError(f"{path}: no data")
    return names[0], columns


def column(columns, name):
    for key in columns:
        if key.lower() == name.lower():
            return columns[key]
    raise MeasureError(f"no vector {name}")


def crossing(time, values, level, count, rising):
    """Time of the count-th crossing of a level (a list of levels, one a sample) in one direction."""
    seen = 0
    for i in range(1, len(time)):
        a, b = values[i - 1] - level[i - 1], values[i] - level[i]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            seen += 1
            if seen == count:
                return time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
    raise MeasureError(f"{'rising' if rising else 'falling'} crossing {count} not found")


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} outside the data")
    for i in range(1, len(time)):
        if time[i] >= at:
            if time[i] == time[i - 1]:
                return values[i]
            return values[i - 1] + (values[i] - values[i - 1]) * (at - time[i - 1]) / (time[i] - time[i - 1])
    return values[-1]


def average(time, values, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the data")
    points = [start] + [t for t in time if start < t < stop] + [stop]
    levels = [sample(time, values, t) for t in points]
    area = sum((b - a) * (u + v) / 2 for a, b, u, v in zip(points, points[1:], levels, levels[1:]))
    return area / (stop - start)


def strobe_state(path):
    """Offset, common mode and each clamp and mirror device's Vds at the strobe of the
    flip-point run's third read."""
    scale, columns = read_table(path)
    time = columns[scale]
    supply = column(columns, "v(vdda)")
    half = [v / 2 for v in supply]
    # The latch starts to regenerate early in the sae edge, so the strobe is its 10 % point.
    strobe = crossing(time, column(columns, "v(sae)"), [v / 10 for v in supply], 3, True)
    release = crossing(time, column(columns, "v(equalise)"), half, 3, False)
    if not release < strobe:
        raise MeasureError("eq released after sae rose")
    # The latch decides on the charge that the difference current leaves between the release
    # of eq and the strobe, and a current read at one instant carries the integrator's ringing.
    cell = average(time, column(columns, "@r.xcells.xf2.rbody[i]"), release, strobe)
    reference = average(time, column(columns, "i(vref_source)"), release, strobe)
    if not (cell > 0 and reference > 0):
        raise MeasureError(f"cell {cell:g} A and reference {reference:g} A must both flow down")
    vds = {}
    for device, (high, low) in HEADROOM_DEVICES.items():
        below = sample(time, column(columns, low), strobe) if low else 0.0
        vds[device] = sample(time, column(columns, high), strobe) - below
    return {
        "offset_pct": (cell - reference) / reference * 100,
        "vcm_eq_mv": sample(time, column(columns, "v(xcol.a)"), release) * 1000,
        "v_a": sample(time, column(columns, "v(xcol.a)"), strobe),
        "v_b": sample(time, column(columns, "v(xcol.b)"), strobe),
        "vds": vds,
    }


def read_vdsat(path):
    """Saturation voltages from the schematic operating-point run's log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    vdsat = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] != ["vdsat"]:
                continue
            try:
                if len(words) != 3:
                    raise ValueError
                if words[1] in vdsat:
                    raise MeasureError(f"{path}: {words[1]} twice")
                vdsat[words[1]] = abs(float(words[2]))
            except ValueError:
                raise MeasureError(f"{path}: unreadable line: {line.strip()!r}") from None
    missing = [device for device in HEADROOM_DEVICES if device not in vdsat]
    if missing:
        raise MeasureError(f"{path}: no saturation voltage for {', '.join(missing)}")
    return vdsat


def schematic_vdsat(folder, r_flip, v_a, v_b, mode=0):
    """Run the schematic blocks to their operating point at this run's corner, since the
    extracted column has lost its device names."""
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        rescap = RESCAP[os.environ.get("SIGNOFF_RES", "")]
        if RESCAP[os.environ.get("SIGNOFF_CAP", "")] != rescap:
            raise KeyError("SIGNOFF_CAP")
    except (KeyError, ValueError) as error:
        raise MeasureError(f"no corner for the operating point: {error}") from None
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    lines = ["* Skifuse mirror compliance: schematic operating point",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    models = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_diodes.spice",
              "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
              f"corners/{process}.spice", f"rescap/res_{rescap}__cap_{rescap}.spice",
              f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines += [f".include {os.path.join(kit, model)}" for model in models]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g} r_flip={r_flip:.6g} v_a={v_a:.6g} v_b={v_b:.6g} mode={mode}",
              f".include {os.path.join(root, 'benches', 'headroom_op.sp')}"]
    deck = os.path.join(folder, "headroom_op.cir")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = os.path.join(folder, "headroom_op.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=root, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=300)
    if result.returncode != 0:
        raise MeasureError(f"the operating-point run failed, see {log}")
    return read_vdsat(log)


def headroom(vds, vdsat):
    """Least Vds - Vdsat of the clamp and mirror devices, in volts."""
    return least([abs(vds[device]) - vdsat[device] for device in HEADROOM_DEVICES])


def least(values):
    if not values:
        raise MeasureError("nothing to compare")
    return min(values)


def threshold(folder, vdsat=schematic_vdsat, orders_asked=None, mode_asked=None):
    orders, mode, steps, brackets, final = read_steps(os.path.join(folder, "threshold_steps.txt"))
    if orders_asked is not None and orders != orders_asked:
        raise MeasureError(f"{orders_asked} order(s) asked for, the deck ran {orders}")
    if mode_asked is not None and mode != mode_asked:
        raise MeasureError(f"mode {mode_asked} asked for, the deck ran mode {mode}")
    flips = flip_points(orders, mode, steps, brackets, final)
    state = strobe_state(os.path.join(folder, "threshold_final.txt"))
    saturation = vdsat(folder, flips[1], state["v_a"], state["v_b"], mode)
    figures = {"offset_pct": state["offset_pct"],
               "headroom_mv": headroom(state["vds"], saturation) * 1000,
               "vcm_eq_mv": state["vcm_eq_mv"]}
    after_blown = flips[1]
    lines = [f"r_flip_kohm = {after_blown / 1e3:.4f}", f"r_flip_after_blown_kohm = {after_blown / 1e3:.4f}"]
    if orders == 2:
        after_intact = flips[2]
        lines += [f"r_flip_kohm = {after_intact / 1e3:.4f}",
                  f"r_flip_after_intact_kohm = {after_intact / 1e3:.4f}",
                  f"history_shift_pct = {(after_intact - after_blown) / after_blown * 100:.3f}"]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    return lines


def main(argv):
    if len(argv) not in (2, 3) or argv[1] != "threshold":
        print("usage: read_measure.py threshold [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("read_measure: no run folder", file=sys.stderr)
        return 2
    try:
        asked = os.environ.get("SIGNOFF_ORDERS")
        mode = os.environ.get("SIGNOFF_MODE")
        lines = threshold(folder, orders_asked=None if asked is None else int(float(asked)),
                          mode_asked=None if mode is None else int(float(mode)))
    except (MeasureError, ValueError) as error:
        print(f"read_measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
