import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def case(name):
    return os.path.join(CASES, name)


def read_log(name):
    with open(case(name)) as handle:
        return handle.read()


# BLOCK FIGURES

def test_parameters_known_answer():
    values = model.parameters(model.read_blocks(case("blocks.txt")))
    assert values["v_clamp"] == pytest.approx(0.2)
    assert values["r_ref"] == pytest.approx(0.2 / 1e-5 - 300)
    assert values["r_ref_low"] == pytest.approx(0.19 / 1.9e-5 - 310)
    assert values["r_ref_high"] == pytest.approx(0.205 / 5e-6 - 290)
    assert values["r_access"] == values["r_access_ref"] == pytest.approx(300)
    assert values["dv_clamp"] == pytest.approx(1e-5)
    assert values["i_error_a"] == pytest.approx(1e-7)
    assert values["i_error_b"] == pytest.approx(-1e-7)


def test_margin_references_swapped_fail():
    with pytest.raises(model.ModelError, match="not low, normal, high"):
        model.parameters(model.read_blocks(case("blocks_swapped_modes.txt")))


def test_error_currents_of_the_wrong_sign_fail():
    with pytest.raises(model.ModelError, match="moved"):
        model.parameters(model.read_blocks(case("blocks_swapped_steps.txt")))


@pytest.mark.parametrize("name, message", [("blocks_garbled.txt", "unreadable"),
                                           ("blocks_short.txt", "no line for access"),
                                           ("no_such_blocks.txt", "missing")])
def test_bad_block_figures_fail(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_blocks(case(name))


def test_state_twice_fails(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(read_log("blocks.txt") + "op access 310 320 300\n")
    with pytest.raises(model.ModelError, match="twice"):
        model.read_blocks(str(path))


# ACCESS

@pytest.mark.parametrize("name", ["access_intact_worse.log", "access_blown_worse.log"])
def test_access_takes_the_worst_delay(name):
    assert model.read_access(read_log(name)) == pytest.approx(12.25)


def test_access_without_a_delay_fails():
    with pytest.raises(model.ModelError, match="no t_intact_ns"):
        model.read_access(read_log("access_no_intact.log"))


def test_access_garbled_delay_fails():
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_access("t_blown_ns = 9.5\nt_intact_ns = 1O.2\n")


# MODEL THRESHOLD LINE

def test_threshold_line():
    assert model.read_threshold("threshold_kohm = 20.2081\nend\n") == pytest.approx(20.2081)


@pytest.mark.parametrize("output", ["", "threshold_kohm = 20\nthreshold_kohm = 21\n", "threshold_kohm = x\n"])
def test_threshold_line_missing_twice_or_garbled_fails(output):
    with pytest.raises(model.ModelError):
        model.read_threshold(output)


# DECKS

CELLS = ["column", "bias_generator", "sense_timer", "wordline_driver", "bitcell_column", "fuse"]


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in CELLS))
    return str(path)


def test_assembled_deck_takes_cells_from_the_netlist(netlist):
    deck = model.assemble("benches/access.sp", "/run/header.spice", netlist).splitlines()
    assert deck[0].startswith("* Skifuse read access")
    assert deck[1:3] == [".include /run/header.spice", f".include {netlist}"]
    assert not any(line.startswith(".include netlist/") or line == ".include benches/fuse.sp" for line in deck)
    assert any(line.startswith(".subckt column_load") for line in deck)
    assert deck[-1] == ".end"


def test_assembled_core_deck_writes_the_core_and_array_in_place(netlist):
    deck = model.assemble("benches/model_supply_core.sp", "/run/header.spice", netlist).splitlines()
    subckts = [line.split()[1] for line in deck if line.lower().startswith(".subckt")]
    assert subckts == ["fuse_array", "skifuse_core"]
    assert not any(line.startswith(".include") for line in deck[3:])


def test_assembly_without_the_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.assemble("benches/access.sp", "/run/header.spice", str(tmp_path / "none.spice"))


def test_deck_parameter_is_set():
    text = model.set_parameter("* title\n.param rf0=2k\n.param mode = 0\n.end\n", "mode", 2)
    assert text == "* title\n.param rf0=2k\n.param mode = 2\n.end\n"


@pytest.mark.parametrize("text", ["* title\n.end\n", "* title\n.param mode = 0\n.param mode = 1\n.end\n"])
def test_deck_parameter_missing_or_twice_fails(text):
    with pytest.raises(model.ModelError, match="lines, not one"):
        model.set_parameter(text, "mode", 1)


def test_threshold_deck_takes_the_mode(netlist):
    text = model.set_parameter(model.assemble("benches/threshold.sp", "/h", netlist), "mode", 1)
    assert ".param mode = 1" in text.splitlines()


# SETTINGS

@pytest.mark.parametrize("value, expected", [(None, 0), ("1", 1), ("2.0", 2)])
def test_mode_setting(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_MODE", value)
    assert model.setting("MODE", model.MODES) == expected


@pytest.mark.parametrize("value", ["3", "one", ""])
def test_mode_setting_out_of_range_or_garbled_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_MODE", value)
    with pytest.raises(model.ModelError, match="SIGNOFF_MODE"):
        model.setting("MODE", model.MODES)


# SUPPLY TABLES

def test_table_known_answer():
    table = model.read_table(case("supply_table.txt"), ["i_core"])
    assert table == {"time": [0.0, 1e-6, 2e-6], "i_core": [1e-9, 3e-9, 3e-9]}


@pytest.mark.parametrize("name, names, message", [("supply_table_garbled.txt", ["i_core"], "unreadable"),
                                                  ("supply_table_backwards.txt", ["i_core"], "does not rise"),
                                                  ("supply_table.txt", ["i_column"], "no column i_column"),
                                                  ("no_such_table.txt", ["i_core"], "missing")])
def test_bad_table_fails(name, names, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_table(case(name), names)


def test_window_average_known_answer():
    times, values = [0.0, 1.0, 2.0], [0.0, 2.0, 2.0]
    assert model.window_average(times, values, 0.0, 1.0) == pytest.approx(1.0)
    assert model.window_average(times, values, 0.5, 2.0) == pytest.approx((0.5 * 1.5 + 2.0) / 1.5)
    with pytest.raises(model.ModelError, match="outside"):
        model.window_average(times, values, 1.0, 3.0)


def test_crossings_known_answer():
    rises, falls = model.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0], 0.5)
    assert rises == pytest.approx([0.25]) and falls == pytest.approx([2.75])


def test_flat_current_known_answer():
    times = [0.0, 1e-6, 2e-6, 4e-6]
    assert model.flat_current(times, [5e-9, 2e-9, 2e-9, 2e-9]) == pytest.approx(2e-9)


@pytest.mark.parametrize("values", [[5e-9, 2e-9, 2e-9, 3e-9], [5e-9, 3e-9, 3e-9, 2e-9]])
def test_moving_current_is_not_flat(values):
    with pytest.raises(model.ModelError, match="still moving"):
        model.flat_current([0.0, 1e-6, 2e-6, 4e-6], values)


# SUPPLY BLOCKS

EDGE = 1e-12


def steps(levels):
    """A waveform of (start, value) levels, each edge 1 ps long."""
    times, values = [], []
    for start, value in levels:
        if times:
            times.append(start)
            values.append(values[-1])
        times.append(start + EDGE)
        values.append(value)
    return times, values


def load_table(intact_first=True):
    """pd low from 50 to 1050 ns, 16 reads of 25 ns from 250 ns, intact and blown in turn."""
    rd, dout, column, rest, pd = [(0.0, 0.0)], [(0.0, 1.8)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 1.8), (50e-9, 0.0)]
    column.append((50e-9, 70e-6))
    rest.append((50e-9, 30e-6))
    for k in range(16):
        start = 250e-9 + 50e-9 * k
        blown = (k % 2 == 1) == intact_first
        rd += [(start, 1.8), (start + 25e-9, 0.0)]
        dout.append((start + 10e-9, 1.8 if blown else 0.0))
        column += [(start, 75e-6 if blown else 160e-6), (start + 25e-9, 78e-6 if blown else 90e-6)]
        rest += [(start, 74e-6), (start + 25e-9, 60e-6)]
    pd.append((1050e-9, 1.8))
    column.append((1050e-9, 1e-10))
    rest.append((1050e-9, 1e-11))
    for waveform in (rd, dout, column, rest):
        waveform.append((1100e-9, waveform[-1][1]))
    pd.append((1100e-9, 1.8))
    times = steps(pd)[0]
    grid = sorted(set(times + steps(rd)[0] + steps(dout)[0] + steps(column)[0]))

    def sample(levels):
        step_times, step_values = steps(levels)
        return [step_values[max(k for k, time in enumerate(step_times) if time <= moment)] for moment in grid]

    return {"time": grid, "v(pd)": sample(pd), "v(rd)": sample(rd), "v(dout)": sample(dout),
            "i_column": sample(column), "i_rest": sample(rest)}


SLEEP = {"time": [0.0, 1e-3, 2e-3], "i_column": [1e-9, 1e-10, 1e-10], "i_rest": [1e-9, 2e-11, 2e-11]}


def test_block_supply_known_answer():
    figures = model.block_supply(load_table(), SLEEP, 0.9)
    column, rest = figures["i_column"], figures["i_rest"]
    assert column["idle"] == pytest.approx(70e-6, rel=1e-3)
    assert column["intact"] == pytest.approx(160e-6 + 90e-6 - 70e-6, rel=1e-3)
    assert column["blown"] == pytest.approx(75e-6 + 78e-6 - 70e-6, rel=1e-3)
    assert rest["intact"] == pytest.approx(74e-6 + 60e-6 - 30e-6, rel=1e-3)
    assert rest["blown"] == pytest.approx(74e-6 + 60e-6 - 30e-6, rel=1e-3)
    assert column["power_down"] == pytest.approx(1e-10)
    assert rest["power_down"] == pytest.approx(2e-11)


def test_block_reads_out_of_order_fail():
    with pytest.raises(model.ModelError, match="read 2 gave blown"):
        model.block_supply(load_table(intact_first=False), SLEEP, 0.9)


def test_block_load_with_missing_reads_fails():
    table = load_table()
    table["v(rd)"] = [0.0] * len(table["time"])
    with pytest.raises(model.ModelError, match="rd rises 0"):
        model.block_supply(table, SLEEP, 0.9)


BLOCKS = {"i_column": {"power_down": 1e-10, "idle": 70e-6, "intact": 180e-6, "blown": 83e-6},
          "i_rest": {"power_down": 2e-11, "idle": 30e-6, "intact": 104e-6, "blown": 106e-6}}
READ_VALUES = {"v_clamp": 0.2, "dv_clamp": 0.0, "r_access": 300.0}


def test_supply_parameters_known_answer():
    values = model.supply_parameters(BLOCKS, READ_VALUES)
    intact, blown = 0.2 / 2300, 0.2 / 200300
    gain = (180e-6 - 83e-6) / (intact - blown)
    assert values["cell_supply_gain"] == pytest.approx(gain)
    assert values["i_read_column"] == pytest.approx(83e-6 - gain * blown)
    assert values["i_read_rest"] == pytest.approx(105e-6)
    assert values["i_idle"] == pytest.approx(16 * 70e-6 + 30e-6)
    assert values["i_power_down"] == pytest.approx(16 * 1e-10 + 2e-11)


def test_supply_parameters_with_intact_and_blown_swapped_fail():
    swapped = {"i_column": dict(BLOCKS["i_column"], intact=83e-6, blown=180e-6), "i_rest": BLOCKS["i_rest"]}
    with pytest.raises(model.ModelError, match="cell ampere"):
        model.supply_parameters(swapped, READ_VALUES)


def test_load_average_known_answer():
    table = {"time": [0.0, 1e-9, 2e-9, 5e-9, 6e-9, 8e-9], "v(pd)": [1.8, 1.8, 0.0, 0.0, 1.8, 1.8],
             "i_core": [0.0, 0.0, 2e-3, 2e-3, 0.0, 0.0]}
    # pd crosses 0.9 V at 1.5 and 5.5 ns, where the current is half way on its ramps.
    expected = (0.5e-9 * 1.5e-3 + 3e-9 * 2e-3 + 0.5e-9 * 1.5e-3) / 4e-9
    assert model.load_average(table, 0.9) == pytest.approx(expected)


def test_load_average_without_a_whole_load_fails():
    table = {"time": [0.0, 1e-9, 2e-9], "v(pd)": [1.8, 1.8, 0.0], "i_core": [0.0, 0.0, 2e-3]}
    with pytest.raises(model.ModelError, match="pd falls 1 and rises 0"):
        model.load_average(table, 0.9)


# MODEL RUN

@pytest.mark.parametrize("name, sign", [("parameters_offset.txt", 1), ("parameters_offset_swapped.txt", -1)])
def test_model_threshold_follows_its_equations(tmp_path, name, sign):
    # I_flip = I_ref - (i_error_a - i_error_b) / 2, threshold = V_clamp / I_flip - R_access
    i_flip = 0.2 / 20300 - sign * 1e-7
    expected = (0.2 / i_flip - 300) / 1e3
    assert model.run_model(str(tmp_path), case(name), 1.8) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("mode, expected", [(0, 20.0), (1, 10.0), (2, 40.0)])
def test_model_threshold_follows_the_mode(tmp_path, mode, expected):
    assert model.run_model(str(tmp_path), case("parameters_modes.txt"), 1.8, mode) == pytest.approx(expected, rel=1e-4)


def test_model_load_current_follows_its_equations(tmp_path):
    # 600 ns awake between reads and 400 ns reading, each read every column's own current
    # and 1.5 times its intact cell current
    read = 1e-4 + 16 * (8e-5 + 1.5 * 0.2 / 2300)
    load, power_down = model.run_load(str(tmp_path), case("parameters_supply.txt"), 1.8)
    assert load == pytest.approx(0.6 * 1e-3 + 0.4 * read, rel=1e-4)
    assert power_down == pytest.approx(2e-9)


def test_model_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(model.ModelError, match="model run failed"):
        model.run_model(str(tmp_path), case("parameters_unknown.txt"), 1.8)

