import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import read_measure as rm  # noqa: E402

DEVICES = list(rm.HEADROOM_DEVICES)
NETS = ["v(bl)", "v(rl)", "v(xcol.dc)", "v(xcol.dr)", "v(xcol.sc1)", "v(xcol.sc2)", "v(xcol.sr1)",
        "v(xcol.sr2)", "v(xcol.a)", "v(xcol.b)", "v(xcol.sc3)", "v(xcol.sr3)", "v(xcol.nc)", "v(xcol.nr)"]
# The diode legs of the difference mirror, each with the nets above and below it, written out
# here so that the measure's own table is checked against them.
DIODE_LEGS = {"xmirror.xp3": ("v(vdda)", "v(xcol.sc3)"), "xmirror.xp3c": ("v(xcol.sc3)", "v(xcol.nc)"),
              "xmirror.xp6": ("v(vdda)", "v(xcol.sr3)"), "xmirror.xp6c": ("v(xcol.sr3)", "v(xcol.nr)"),
              "xmirror.xn3": ("v(xcol.nc)", None), "xmirror.xn6": ("v(xcol.nr)", None)}
VDSAT = 0.3


def levels(margins):
    """Net voltages that give each device |Vds| = VDSAT + its margin: the clamps and PMOS stack
    from the rails, A and B from the NMOS sinks and the diode nodes from the NMOS diodes. The
    cascodes above A, B and the diode nodes take what is left."""
    m = margins
    vdd = 1.8
    sc1 = vdd - (VDSAT + m["xmirror.xp1"])
    sr1 = vdd - (VDSAT + m["xmirror.xp4"])
    sc2 = vdd - (VDSAT + m["xmirror.xp2"])
    sr2 = vdd - (VDSAT + m["xmirror.xp5"])
    sc3 = vdd - (VDSAT + m["xmirror.xp3"])
    sr3 = vdd - (VDSAT + m["xmirror.xp6"])
    dc = sc1 - (VDSAT + m["xmirror.xp1c"])
    dr = sr1 - (VDSAT + m["xmirror.xp4c"])
    return {"v(bl)": dc - (VDSAT + m["xclamp.xnc"]), "v(rl)": dr - (VDSAT + m["xclamp.xnr"]),
            "v(xcol.dc)": dc, "v(xcol.dr)": dr, "v(xcol.sc1)": sc1, "v(xcol.sc2)": sc2,
            "v(xcol.sr1)": sr1, "v(xcol.sr2)": sr2,
            "v(xcol.a)": VDSAT + m["xmirror.xn7"], "v(xcol.b)": VDSAT + m["xmirror.xn4"],
            "v(xcol.sc3)": sc3, "v(xcol.sr3)": sr3,
            "v(xcol.nc)": VDSAT + m["xmirror.xn3"], "v(xcol.nr)": VDSAT + m["xmirror.xn6"]}


def fixed_vdsat(folder, r_flip, v_a, v_b, mode=0):
    return {device: VDSAT for device in DEVICES}


def write_steps(folder, flip_blown, flip_intact=None, inverted=False, plots=None, tend=130e-9,
                final_step=None, mode=0, scale=None):
    """The deck's step lines for one order, or two where flip_intact is given."""
    flips = [flip_blown] if flip_intact is None else [flip_blown, flip_intact]
    lines, plot, final = [f"orders {len(flips)}", f"mode {mode}"], 0, None
    scale = rm.MODE_SCALE[mode] if scale is None else scale
    for order, flip in enumerate(flips, 1):
        low, high = (end * scale for end in rm.BRACKET)
        for k in range(rm.STEPS):
            r = low if k == 0 else high if k == 1 else math.sqrt(low * high)
            blown = (r > flip) != inverted
            plot += 1
            name = plots[plot - 1] if plots else f"tran{plot}"
            lines.append(f"step {order} {k} {r:.9g} {name} {tend:g} {1.8 if blown else 0.0} 1.8")
            if order == 1 and k == (rm.STEPS - 1 if final_step is None else final_step):
                final = name
            if k > 1:
                low, high = (low, r) if blown else (r, high)
            if order == 1 and k == rm.STEPS - 1:
                lines.append(f"final {final}")
        lines.append(f"bracket {order} {low:.9g} {high:.9g}")
    with open(os.path.join(folder, "threshold_steps.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_final(folder, strobe=120e-9, release=112e-9, margins=None, cell=10.5e-6, reference=10e-6,
                ringing=0.0):
    """sae rises through 0.18 V at strobe and falls 10 ns later; eq falls at release. The cell
    current is cell from release to strobe and 5 uA elsewhere, so only the integration window
    gives the stated mean. The reference current rings by +-ringing, a whole number of periods
    within the window. A rises by 10 mV a ns until 0.5 ns before the strobe, and B holds still."""
    margins = margins or {device: 0.1 + 0.01 * i for i, device in enumerate(DEVICES)}
    nets = levels(margins)
    names = ["time", "v(vdda)", "v(sae)", "v(equalise)", "i(vref_source)", "@r.xcells.xf2.rbody[i]"] + NETS
    rows = []
    for i in range(1501):
        t = i * 0.1e-9
        def edge(at, rising):
            frac = min(max((t - at) / 0.2e-9 + 0.5, 0.0), 1.0)
            return 1.8 * (frac if rising else 1 - frac)
        sae = 0.0
        for start in (20e-9, 70e-9, strobe):
            sae = max(sae, min(edge(start, True), edge(start + 10e-9, False)))
        eq = 1.8
        for start in (12e-9, 62e-9, release):
            eq = min(eq, max(edge(start, False), edge(start + 20e-9, True)))
        inside = release <= t <= strobe
        period = (strobe - release) / 4
        ring = ringing * math.sin(2 * math.pi * (t - release) / period) if inside else 0.0
        row = [t, 1.8, sae, eq, reference + ring, cell if inside else 5e-6]
        for net in NETS:
            value = nets[net]
            if net == "v(xcol.a)":
                value += min(0.0, t - strobe + 0.5e-9) * 1e7
            row.append(value)
        rows.append(row)
    with open(os.path.join(folder, "threshold_final.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def figures(lines):
    out = {}
    for line in lines:
        name, value = line.split(" = ")
        out.setdefault(name, []).append(float(value))
    return out


def threshold_fails(tmp_path, match, orders_asked=None, mode_asked=None):
    """The measure must refuse the run in tmp_path with an error matching match."""
    with pytest.raises(rm.MeasureError, match=match):
        rm.threshold(str(tmp_path), vdsat=fixed_vdsat, orders_asked=orders_asked, mode_asked=mode_asked)


def edit_file(path, old, new):
    """Replaces the first old in the file by new."""
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_flip_points_and_strobe_figures(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path)
    got = figures(rm.threshold(str(tmp_path), vdsat=fixed_vdsat))
    step = 4 ** (1 / 2 ** (rm.STEPS - 2))
    assert got["r_flip_after_blown_kohm"][0] == pytest.approx(23.7, rel=step - 1)
    assert got["r_flip_after_intact_kohm"][0] == pytest.approx(19.2, rel=step - 1)
    assert sorted(got["r_flip_kohm"]) == sorted(got["r_flip_after_blown_kohm"] + got["r_flip_after_intact_kohm"])
    assert got["history_shift_pct"][0] == pytest.approx((19.2 - 23.7) / 23.7 * 100, abs=2.5)
    assert got["offset_pct"][0] == pytest.approx(5.0, abs=0.05)
    assert got["headroom_mv"][0] == pytest.approx(100.0, abs=0.01)
    assert got["vcm_eq_mv"][0] == pytest.approx(levels_a(release=112e-9, strobe=120e-9), abs=2)


def levels_a(release, strobe):
    """A at the release of eq, in mV, for the default margins."""
    margins = {device: 0.1 + 0.01 * i for i, device in enumerate(DEVICES)}
    return (levels(margins)["v(xcol.a)"] + (release - strobe + 0.5e-9) * 1e7) * 1000


def test_offset_sign(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path, cell=9.5e-6)
    assert figures(rm.threshold(str(tmp_path), vdsat=fixed_vdsat))["offset_pct"][0] == pytest.approx(-5.0, abs=0.05)


def test_strobe_is_the_third_rising_edge(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path, strobe=125e-9, release=118e-9)
    got = figures(rm.threshold(str(tmp_path), vdsat=fixed_vdsat))
    assert got["offset_pct"][0] == pytest.approx(5.0, abs=0.05)
    assert got["vcm_eq_mv"][0] == pytest.approx(levels_a(release=118e-9, strobe=125e-9), abs=2)


@pytest.mark.parametrize("worst", [DEVICES[0], DEVICES[-1]])
def test_headroom_takes_the_least_in_either_place(tmp_path, worst):
    margins = {device: 0.2 for device in DEVICES}
    margins[worst] = 0.05
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path, margins=margins)
    assert figures(rm.threshold(str(tmp_path), vdsat=fixed_vdsat))["headroom_mv"][0] == pytest.approx(50.0, abs=0.01)


def test_inverted_reading_fails(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3, inverted=True)
    write_final(tmp_path)
    threshold_fails(tmp_path, "bracket")


def test_bracket_that_never_flips_fails(tmp_path):
    write_steps(tmp_path, 100e3, 19.2e3)
    write_final(tmp_path)
    threshold_fails(tmp_path, "bracket")


def test_reused_plot_fails(tmp_path):
    plots = [f"tran{i}" for i in range(1, 2 * rm.STEPS + 1)]
    plots[5] = plots[4]
    write_steps(tmp_path, 23.7e3, 19.2e3, plots=plots)
    write_final(tmp_path)
    threshold_fails(tmp_path, "reused")


def test_short_run_fails(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3, tend=100e-9)
    write_final(tmp_path)
    threshold_fails(tmp_path, "short")


@pytest.mark.parametrize("name, old, new, match", [
    ("threshold_steps.txt", "step 1 4 ", "step 1 4 x", "unreadable"),  # a garbled line
    ("threshold_final.txt", "v(sae)", "v(sax)", "no vector"),  # a vector missing
    ("threshold_steps.txt", "orders 2", "orders 1", "more than 1"),  # steps beyond the order count
    ("threshold_final.txt", "v(xcol.nr)", "v(xcol.nx)", "no vector"),  # a diode node missing
])
def test_edited_run_fails(tmp_path, name, old, new, match):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path)
    edit_file(tmp_path / name, old, new)
    threshold_fails(tmp_path, match)


def test_missing_files_fail(tmp_path):
    threshold_fails(tmp_path, "missing")
    write_steps(tmp_path, 23.7e3, 19.2e3)
    threshold_fails(tmp_path, "missing")


def test_command_line_prints_nothing_on_failure(tmp_path, capsys):
    assert rm.main(["read_measure.py", "threshold", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_offset_is_the_mean_over_the_integration_window(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path, ringing=3e-6)
    got = figures(rm.threshold(str(tmp_path), vdsat=fixed_vdsat))
    assert got["offset_pct"][0] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("device", [DEVICES[1], DEVICES[-2]])
def test_headroom_uses_each_device_own_vdsat(tmp_path, device):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path, margins={name: 0.2 for name in DEVICES})

    def one_high(folder, r_flip, v_a, v_b, mode=0):
        values = {name: VDSAT for name in DEVICES}
        values[device] = VDSAT + 0.25
        return values

    got = figures(rm.threshold(str(tmp_path), vdsat=one_high))
    assert got["headroom_mv"][0] == pytest.approx(-50.0, abs=0.01)


@pytest.mark.parametrize("device", list(DIODE_LEGS))
def test_headroom_covers_the_diode_legs(tmp_path, device):
    """Each diode-leg device, given a Vdsat 50 mV above its Vds from the nets it sits between,
    sets the headroom."""
    assert rm.HEADROOM_DEVICES[device] == DIODE_LEGS[device]
    margins = {name: 0.2 for name in DEVICES}
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path, margins=margins)
    nets = dict(levels(margins), **{"v(vdda)": 1.8})
    high, low = DIODE_LEGS[device]
    vds = nets[high] - (nets[low] if low else 0.0)

    def one_high(folder, r_flip, v_a, v_b, mode=0):
        values = {name: VDSAT for name in DEVICES}
        values[device] = vds + 0.05
        return values

    got = figures(rm.threshold(str(tmp_path), vdsat=one_high))
    assert got["headroom_mv"][0] == pytest.approx(-50.0, abs=0.01)


def test_operating_point_gets_the_flip_point_and_strobe_levels(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path)
    seen = []

    def record(folder, r_flip, v_a, v_b, mode=0):
        seen.append((r_flip, v_a, v_b))
        return fixed_vdsat(folder, r_flip, v_a, v_b)

    rm.threshold(str(tmp_path), vdsat=record)
    margins = {device: 0.1 + 0.01 * i for i, device in enumerate(DEVICES)}
    r_flip, v_a, v_b = seen[0]
    assert r_flip == pytest.approx(23.7e3, rel=0.011)
    assert v_a == pytest.approx(levels(margins)["v(xcol.a)"], abs=1e-3)
    assert v_b == pytest.approx(levels(margins)["v(xcol.b)"], abs=1e-3)


def test_average_of_a_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert rm.average(time, values, 0.5, 2.5) == pytest.approx(1.5)
    assert rm.average(time, [0.0, 2.0, 0.0, 2.0], 0.0, 2.0) == pytest.approx(1.0)
    with pytest.raises(rm.MeasureError, match="outside"):
        rm.average(time, values, 2.0, 4.0)


def write_vdsat_log(folder, skip=None, garble=None):
    lines = ["Circuit: mirror compliance", ""]
    for i, device in enumerate(DEVICES):
        if device == skip:
            continue
        value = "x.y" if device == garble else f"{-0.1 - 0.01 * i:.4f}"
        lines.append(f"vdsat {device} {value}")
    path = folder / "headroom_op.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_vdsat_log_known_answer(tmp_path):
    values = rm.read_vdsat(write_vdsat_log(tmp_path))
    assert values[DEVICES[0]] == pytest.approx(0.1)
    assert values[DEVICES[-1]] == pytest.approx(0.1 + 0.01 * (len(DEVICES) - 1))


def test_vdsat_log_missing_or_garbled_fails(tmp_path):
    with pytest.raises(rm.MeasureError, match="missing"):
        rm.read_vdsat(tmp_path / "headroom_op.log")
    with pytest.raises(rm.MeasureError, match="no saturation voltage"):
        rm.read_vdsat(write_vdsat_log(tmp_path, skip=DEVICES[3]))
    with pytest.raises(rm.MeasureError, match="unreadable"):
        rm.read_vdsat(write_vdsat_log(tmp_path, garble=DEVICES[5]))
    path = write_vdsat_log(tmp_path)
    path.write_text(path.read_text() + f"vdsat {DEVICES[2]} 0.5\n")
    with pytest.raises(rm.MeasureError, match="twice"):
        rm.read_vdsat(path)


def test_operating_point_needs_its_corner(tmp_path, monkeypatch):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_RES", "SIGNOFF_CAP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(rm.MeasureError, match="no corner"):
        rm.schematic_vdsat(str(tmp_path), 20e3, 0.7, 0.7)


def test_operating_point_runs_the_schematic(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    values = rm.schematic_vdsat(str(tmp_path), 20e3, 0.7, 0.7)
    assert all(0.03 < value < 0.6 for value in values.values())
    # the long mirror devices run at a higher overdrive than their wide cascodes
    assert values["xmirror.xp1"] > values["xmirror.xp1c"]
    assert values["xmirror.xp4"] > values["xmirror.xp4c"]
    assert values["xmirror.xp3"] > values["xmirror.xp3c"]
    assert values["xmirror.xp6"] > values["xmirror.xp6c"]


def test_one_order_prints_one_flip_point(tmp_path):
    write_steps(tmp_path, 23.7e3)
    write_final(tmp_path)
    got = figures(rm.threshold(str(tmp_path), vdsat=fixed_vdsat, orders_asked=1))
    assert got["r_flip_kohm"] == got["r_flip_after_blown_kohm"]
    assert got["r_flip_kohm"][0] == pytest.approx(23.7, rel=0.011)
    assert "history_shift_pct" not in got


def test_order_count_must_be_the_one_asked(tmp_path):
    write_steps(tmp_path, 23.7e3)
    write_final(tmp_path)
    threshold_fails(tmp_path, "asked", orders_asked=2)
    edit_file(tmp_path / "threshold_steps.txt", "orders 1\n", "")
    threshold_fails(tmp_path, "order count")


def test_strobe_figures_from_another_step_fail(tmp_path):
    write_steps(tmp_path, 23.7e3, final_step=rm.STEPS - 2)
    write_final(tmp_path)
    threshold_fails(tmp_path, "last step")


@pytest.mark.parametrize("mode, flip", [(1, 11.3e3), (2, 47.1e3)])
def test_margin_modes_bisect_their_own_bracket(tmp_path, mode, flip):
    write_steps(tmp_path, flip, mode=mode)
    write_final(tmp_path)
    seen = []

    def record(folder, r_flip, v_a, v_b, mode=0):
        seen.append(mode)
        return fixed_vdsat(folder, r_flip, v_a, v_b)

    got = figures(rm.threshold(str(tmp_path), vdsat=record, mode_asked=mode))
    assert got["r_flip_kohm"][0] == pytest.approx(flip / 1e3, rel=0.011)
    assert seen == [mode]


def test_margin_mode_on_the_normal_bracket_fails(tmp_path):
    # a deck that runs margin high without widening its bracket
    write_steps(tmp_path, 30e3, mode=2, scale=1.0)
    write_final(tmp_path)
    threshold_fails(tmp_path, "bisection expects")


def test_mode_must_be_the_one_asked_and_present(tmp_path):
    write_steps(tmp_path, 11.3e3, mode=1)
    write_final(tmp_path)
    threshold_fails(tmp_path, "asked", mode_asked=2)
    edit_file(tmp_path / "threshold_steps.txt", "mode 1\n", "mode 3\n")
    threshold_fails(tmp_path, "no mode")
    edit_file(tmp_path / "threshold_steps.txt", "mode 3\n", "")
    threshold_fails(tmp_path, "no mode")
