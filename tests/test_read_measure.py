import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import read_measure as rm  # noqa: E402

DEVICES = rm.HEADROOM_DEVICES


def stem(device):
    kind = "nfet_01v8" if ".xn" in device else "pfet_01v8_lvt"
    return f"@m.xcol.{device}.msky130_fd_pr__{kind}"


def write_steps(folder, flip_blown, flip_intact, inverted=False, plots=None, tend=130e-9):
    lines, plot = [], 0
    for order, flip in ((1, flip_blown), (2, flip_intact)):
        low, high = rm.BRACKET
        for k in range(rm.STEPS):
            r = low if k == 0 else high if k == 1 else math.sqrt(low * high)
            blown = (r > flip) != inverted
            plot += 1
            name = plots[plot - 1] if plots else f"tran{plot}"
            lines.append(f"step {order} {k} {r:.9g} {name} {tend:g} {1.8 if blown else 0.0} 1.8")
            if k > 1:
                low, high = (low, r) if blown else (r, high)
        lines.append(f"bracket {order} {low:.9g} {high:.9g}")
        if order == 1:
            final = math.sqrt(low * high)
    lines.append(f"final {final:.9g} tran{plot + 1} {tend:g}")
    with open(os.path.join(folder, "threshold_steps.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_final(folder, strobe=120e-9, release=112e-9, margins=None, cell=10.5e-6, reference=10e-6):
    """sae rises through 0.9 V at strobe and falls at 130 ns; the cell current ramps so that only the
    strobe time gives the stated value."""
    margins = margins or {device: 0.1 + 0.01 * i for i, device in enumerate(DEVICES)}
    names = ["time", "v(vdda)", "v(sae)", "v(equalise)", "v(xcol.a)", "@r.xcells.xf2.rbody[i]",
             "@r.xcol.xclamp.xrf.x0.rbody[i]"]
    for device in DEVICES:
        names += [stem(device) + "[vds]", stem(device) + "[vdsat]"]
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
        ramp = (t - strobe) * 1e3 * 1e-6
        row = [t, 1.8, sae, eq, 0.8 + (t - release) * 1e7, cell + ramp, reference]
        for device in DEVICES:
            sign = 1 if ".xn" in device else -1
            row += [sign * (0.3 + margins[device]), sign * 0.3]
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


def test_known_flip_points_and_strobe_figures(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path)
    got = figures(rm.threshold(str(tmp_path)))
    step = 16 ** (1 / 2 ** (rm.STEPS - 2))
    assert got["r_flip_after_blown_kohm"][0] == pytest.approx(23.7, rel=step - 1)
    assert got["r_flip_after_intact_kohm"][0] == pytest.approx(19.2, rel=step - 1)
    assert sorted(got["r_flip_kohm"]) == sorted(got["r_flip_after_blown_kohm"] + got["r_flip_after_intact_kohm"])
    assert got["history_shift_pct"][0] == pytest.approx((19.2 - 23.7) / 23.7 * 100, abs=2.5)
    assert got["offset_pct"][0] == pytest.approx(5.0, abs=0.05)
    assert got["headroom_mv"][0] == pytest.approx(100.0, abs=0.01)
    assert got["vcm_eq_mv"][0] == pytest.approx(800.0, abs=2)


def test_offset_sign(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path, cell=9.5e-6)
    assert figures(rm.threshold(str(tmp_path)))["offset_pct"][0] == pytest.approx(-5.0, abs=0.05)


def test_strobe_is_the_third_rising_edge(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path, strobe=125e-9, release=118e-9)
    got = figures(rm.threshold(str(tmp_path)))
    assert got["offset_pct"][0] == pytest.approx(5.0, abs=0.05)
    assert got["vcm_eq_mv"][0] == pytest.approx(800.0, abs=2)


@pytest.mark.parametrize("worst", [DEVICES[0], DEVICES[-1]])
def test_headroom_takes_the_least_in_either_place(tmp_path, worst):
    margins = {device: 0.2 for device in DEVICES}
    margins[worst] = 0.05
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path, margins=margins)
    assert figures(rm.threshold(str(tmp_path)))["headroom_mv"][0] == pytest.approx(50.0, abs=0.01)


def test_inverted_reading_fails(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3, inverted=True)
    write_final(tmp_path)
    with pytest.raises(rm.MeasureError, match="bracket"):
        rm.threshold(str(tmp_path))


def test_bracket_that_never_flips_fails(tmp_path):
    write_steps(tmp_path, 100e3, 19.2e3)
    write_final(tmp_path)
    with pytest.raises(rm.MeasureError, match="bracket"):
        rm.threshold(str(tmp_path))


def test_reused_plot_fails(tmp_path):
    plots = [f"tran{i}" for i in range(1, 21)]
    plots[5] = plots[4]
    write_steps(tmp_path, 23.7e3, 19.2e3, plots=plots)
    write_final(tmp_path)
    with pytest.raises(rm.MeasureError, match="reused"):
        rm.threshold(str(tmp_path))


def test_short_run_fails(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3, tend=100e-9)
    write_final(tmp_path)
    with pytest.raises(rm.MeasureError, match="short"):
        rm.threshold(str(tmp_path))


def test_garbled_line_fails(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path)
    path = tmp_path / "threshold_steps.txt"
    path.write_text(path.read_text().replace("step 1 4 ", "step 1 4 x", 1))
    with pytest.raises(rm.MeasureError, match="unreadable"):
        rm.threshold(str(tmp_path))


def test_missing_files_fail(tmp_path):
    with pytest.raises(rm.MeasureError, match="missing"):
        rm.threshold(str(tmp_path))
    write_steps(tmp_path, 23.7e3, 19.2e3)
    with pytest.raises(rm.MeasureError, match="missing"):
        rm.threshold(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    write_steps(tmp_path, 23.7e3, 19.2e3)
    write_final(tmp_path)
    path = tmp_path / "threshold_final.txt"
    text = path.read_text().replace("v(sae)", "v(sax)", 1)
    path.write_text(text)
    with pytest.raises(rm.MeasureError, match="no vector"):
        rm.threshold(str(tmp_path))


def test_command_line_prints_nothing_on_failure(tmp_path, capsys):
    assert rm.main(["read_measure.py", "threshold", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
