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
    assert values["r_access"] == values["r_access_ref"] == pytest.approx(300)
    assert values["dv_clamp"] == pytest.approx(1e-5)
    assert values["i_error_a"] == pytest.approx(1e-7)
    assert values["i_error_b"] == pytest.approx(-1e-7)
    assert values["i_read"] == pytest.approx(16 * 8e-5 + 1e-5)
    assert values["i_idle"] == pytest.approx(16 * 7e-5 + 3e-5)
    assert values["i_power_down"] == pytest.approx(16 * 1e-10 + 5e-11)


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
    path.write_text(read_log("blocks.txt") + "op access 310\n")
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

def test_assembled_deck_takes_cells_from_the_netlist():
    deck = model.assemble("benches/access.sp", "/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[0].startswith("* Skifuse read access")
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(line.startswith(".include netlist/") or line == ".include benches/fuse.sp" for line in deck)
    assert any(line.startswith(".subckt column_load") for line in deck)
    assert deck[-1] == ".end"


# MODEL RUN

@pytest.mark.parametrize("name, sign", [("parameters_offset.txt", 1), ("parameters_offset_swapped.txt", -1)])
def test_model_threshold_follows_its_equations(tmp_path, name, sign):
    # I_flip = I_ref - (i_error_a - i_error_b) / 2, threshold = V_clamp / I_flip - R_access
    i_flip = 0.2 / 20300 - sign * 1e-7
    expected = (0.2 / i_flip - 300) / 1e3
    assert model.run_model(str(tmp_path), case(name), 1.8) == pytest.approx(expected, rel=1e-4)


def test_model_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(model.ModelError, match="model run failed"):
        model.run_model(str(tmp_path), case("parameters_unknown.txt"), 1.8)

