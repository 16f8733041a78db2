import math
import os
import sys

TSTOP = 130e-9
BRACKET = (5e3, 80e3)
STEPS = 10
ORDERS = (1, 2)
HEADROOM_DEVICES = ("xclamp.xnc", "xclamp.xnr", "xmirror.xp1", "xmirror.xp1c", "xmirror.xp2",
                    "xmirror.xp2c", "xmirror.xp4", "xmirror.xp4c", "xmirror.xp5", "xmirror.xp5c",
                    "xmirror.xn4", "xmirror.xn7")


class MeasureError(Exception):
    pass


def read_steps(path):
    """Steps, brackets and the flip-point run, as the deck's echo lines give them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    steps, brackets, final = {}, {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                if words and words[0] == "step" and len(words) == 8:
                    order, k = int(words[1]), int(words[2])
                    if (order, k) in steps:
                        raise MeasureError(f"{path}:{number}: step {order} {k} twice")
                    steps[order, k] = {"r": float(words[3]), "plot": words[4], "tend": float(words[5]),
                                       "dout": float(words[6]), "vdd": float(words[7])}
                elif words and words[0] == "bracket" and len(words) == 4:
                    brackets[int(words[1])] = (float(words[2]), float(words[3]))
                elif words and words[0] == "final" and len(words) == 4 and final is None:
                    final = {"r": float(words[1]), "plot": words[2], "tend": float(words[3])}
                else:
                    raise MeasureError(f"{path}:{number}: unreadable line: {line.strip()!r}")
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line: {line.strip()!r}") from None
    return steps, brackets, final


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


def flip_points(steps, brackets, final):
    """Replay each bisection and return its flip point, in ohms, by order."""
    seen, flips = set(), {}
    for order in ORDERS:
        low, high = BRACKET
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
    if final is None:
        raise MeasureError("no flip-point run")
    check_run(final["plot"], final["tend"], seen, "flip-point run")
    if not math.isclose(final["r"], flips[1], rel_tol=1e-5):
        raise MeasureError("flip-point run is not at the flip point")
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


def strobe_figures(path):
    """Offset, headroom and common mode of the third read of the flip-point run, at the strobe."""
    scale, columns = read_table(path)
    time = columns[scale]
    supply = column(columns, "v(vdda)")
    half = [v / 2 for v in supply]
    # The latch starts to regenerate early in the sae edge, so the strobe is its 10 % point.
    strobe = crossing(time, column(columns, "v(sae)"), [v / 10 for v in supply], 3, True)
    release = crossing(time, column(columns, "v(equalise)"), half, 3, False)
    if not release < strobe:
        raise MeasureError("eq released after sae rose")
    cell = sample(time, column(columns, "@r.xcells.xf2.rbody[i]"), strobe)
    reference = sample(time, column(columns, "@r.xcol.xclamp.xrf.x0.rbody[i]"), strobe)
    if not (cell > 0 and reference > 0):
        raise MeasureError(f"cell {cell:g} A and reference {reference:g} A must both flow down")
    margins = []
    for device in HEADROOM_DEVICES:
        kind = "nfet_01v8" if ".xn" in device else "pfet_01v8_lvt"
        stem = f"@m.xcol.{device}.msky130_fd_pr__{kind}"
        vds = sample(time, column(columns, stem + "[vds]"), strobe)
        vdsat = sample(time, column(columns, stem + "[vdsat]"), strobe)
        margins.append(abs(vds) - abs(vdsat))
    return {
        "offset_pct": (cell - reference) / reference * 100,
        "headroom_mv": least(margins) * 1000,
        "vcm_eq_mv": sample(time, column(columns, "v(xcol.a)"), release) * 1000,
    }


def least(values):
    if not values:
        raise MeasureError("nothing to compare")
    return min(values)


def threshold(folder):
    steps, brackets, final = read_steps(os.path.join(folder, "threshold_steps.txt"))
    flips = flip_points(steps, brackets, final)
    figures = strobe_figures(os.path.join(folder, "threshold_final.txt"))
    after_blown, after_intact = flips[1], flips[2]
    lines = [
        f"r_flip_kohm = {after_blown / 1e3:.4f}",
        f"r_flip_kohm = {after_intact / 1e3:.4f}",
        f"r_flip_after_blown_kohm = {after_blown / 1e3:.4f}",
        f"r_flip_after_intact_kohm = {after_intact / 1e3:.4f}",
        f"history_shift_pct = {(after_intact - after_blown) / after_blown * 100:.3f}",
    ]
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
        lines = threshold(folder)
    except MeasureError as error:
        print(f"read_measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
