import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset_budget as ob  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "offset_budget")
CONSTANTS = {"mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-3, "mm_vth0_sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
             "mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-3, "mm_sky130_fd_pr__res_high_po": 2.06e-2,
             "mm_sky130_fd_pr__res_generic_po_head": 6.3e-2, "sw_sky130_fd_pr__res_high_po_rs": 325.0,
             "sw_poly_head_res": 1.0}


def read(difference, cell, reference=10e-6):
    return {"difference": difference, "cell": cell, "reference": reference}


# STROBE FIGURES

def test_strobe_figures_of_a_known_table():
    # A - B rises 2 mV/ns from the third release of eq (110 ns) to the sae 10 % point (114.6 ns)
    figures = ob.strobe_figures(os.path.join(CASES, "reads.txt"))
    assert figures["difference"] == pytest.approx(9.2e-3, rel=1e-3)
    assert figures["cell"] == pytest.approx(10.2e-6, rel=1e-6)
    assert figures["reference"] == pytest.approx(10e-6, rel=1e-6)


@pytest.mark.parametrize("name", ["reads_garbled.txt", "absent.txt"])
def test_strobe_figures_refuse_bad_tables(name):
    with pytest.raises(ob.BudgetError):
        ob.strobe_figures(os.path.join(CASES, name))


# CALIBRATION AND SENSITIVITY

def test_calibration_slopes_and_clamp_factor():
    # a 0.5 % stronger fuse takes 0.4 % less current and lowers A - B by 8 mV
    nominal = read(0.0, 10e-6)
    up, down = read(-8e-3, 9.96e-6), read(8e-3, 10.04e-6)
    slopes = ob.calibration(nominal, up, down, 0.005)
    assert slopes["per_current"] == pytest.approx(20e-3)
    assert slopes["per_threshold"] == pytest.approx(-16e-3)
    assert slopes["clamp_factor"] == pytest.approx(1.25)


def test_sensitivity_sign_and_size():
    slopes = {"per_current": 20e-3, "per_threshold": -16e-3}
    nominal = read(0.0, 10e-6)
    # a 2 mV step that raises A - B by 10 mV looks like 0.5 % more cell current, so the flip
    # needs 0.5 % less: -0.25 % a mV, and a threshold 0.3125 % a mV higher
    found = ob.sensitivity(nominal, read(10e-3, 10e-6), 2, slopes)
    assert found["offset"] == pytest.approx(-0.25)
    assert found["threshold"] == pytest.approx(0.3125)
    # the same change with the reference 0.5 % higher: the flip follows the reference
    found = ob.sensitivity(nominal, read(10e-3, 10e-6, 10.05e-6), 2, slopes)
    assert found["offset"] == pytest.approx(-0.5)


def test_calibration_refuses_a_dead_step():
    with pytest.raises(ob.BudgetError):
        ob.calibration(read(0.0, 10e-6), read(0.0, 10e-6), read(0.0, 10e-6), 0.005)


@pytest.mark.parametrize("plus, minus, expected", [(10e-3, -9e-3, 1e-3 / 9.5e-3), (9e-3, -10e-3, 1e-3 / 9.5e-3),
                                                    (10e-3, -10e-3, 0.0)])
def test_linearity_in_both_orders(plus, minus, expected):
    nominal = read(1e-3, 10e-6)
    assert ob.linearity(nominal, read(1e-3 + plus, 10e-6), read(1e-3 + minus, 10e-6)) == pytest.approx(expected)
    assert ob.linearity(nominal, read(1e-3 + minus, 10e-6), read(1e-3 + plus, 10e-6)) == pytest.approx(expected)


# KIT MISMATCH

def test_vt_sigma_of_known_devices():
    nfet = 3.356e-3 / 2 * (0.008 * 8 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 4 + 0.999)
    assert ob.vt_sigma("sky130_fd_pr__nfet_01v8", 4, 1, 1, CONSTANTS) == pytest.approx(nfet)
    assert nfet == pytest.approx(1.8421e-3, rel=1e-4)
    assert ob.vt_sigma("sky130_fd_pr__pfet_01v8_lvt", 8, 2, 1, CONSTANTS) == pytest.approx(2.7225e-3)
    assert ob.vt_sigma("sky130_fd_pr__pfet_01v8", 2, 0.5, 4, CONSTANTS) == pytest.approx(5.856e-3 / 2)


def test_vt_sigma_refuses_unknown_model_and_size():
    with pytest.raises(ob.BudgetError):
        ob.vt_sigma("sky130_fd_pr__nfet_05v0_nvt", 4, 1, 1, CONSTANTS)
    with pytest.raises(ob.BudgetError):
        ob.vt_sigma("sky130_fd_pr__nfet_01v8", 0, 1, 1, CONSTANTS)


def test_resistor_value_and_sigma():
    value, sigma = ob.resistor_value(1.41, 86.0, 1, CONSTANTS)
    assert value == pytest.approx(325 * 86.247 / 1.409 + 345.8312 / 1.5648, rel=1e-6)
    assert sigma == pytest.approx(0.00193, rel=0.01)


def test_kit_constants_missing_folder():
    with pytest.raises(ob.BudgetError):
        ob.kit_constants(os.path.join(CASES, "no_kit"))


# SUMS

def test_quadrature_and_group_shares():
    assert ob.quadrature([3.0, 4.0]) == pytest.approx(5.0)
    devices = [{"group": "pair", "sigma": 2.0, "offset": 1.5, "threshold": -2.0},
               {"group": "pair", "sigma": 2.0, "offset": -2.0, "threshold": 1.5},
               {"group": "single", "sigma": 1.0, "offset": -12.0, "threshold": 5.0},
               {"group": "latch", "sigma": 3.0}]
    groups = ob.shares(devices)
    assert groups["pair"]["offset"] == pytest.approx(5.0)
    assert groups["pair"]["threshold"] == pytest.approx(5.0)
    assert "latch" not in groups
    assert ob.total(groups)["offset"] == pytest.approx(13.0)


# NETLIST

def test_gate_source_and_resized_device():
    lines = ob.netlist_lines(os.path.join(CASES, "netlist.spice"))
    index = ob.device(lines, "bitline_clamp", "XNC")
    assert ob.geometry(lines[index]) == ("sky130_fd_pr__nfet_01v8", 6.0, 1.5, 1.0)
    alter = ob.add_source(lines, "bitline_clamp", "XNC")
    assert alter == "v.xcol.xclamp.vvt_xnc"
    assert lines[index].split()[:4] == ["XNC", "dc", "vclamp_vt_xnc", "bl"]
    assert lines[index + 1] == "vvt_xnc vclamp_vt_xnc vclamp dc 0"
    assert ob.geometry("XRF rl rx vssa sky130_fd_pr__res_high_po_1p41 l=86.0") == ("sky130_fd_pr__res_high_po", 1.41, 86.0, 1.0)


def test_injection_at_column_and_block_nets():
    lines = ob.netlist_lines(os.path.join(CASES, "netlist.spice"))
    assert ob.add_injection(lines, "dc") == "i.xcol.iinj_dc"
    assert ob.add_injection(lines, "xmirror.nr") == "i.xcol.xmirror.iinj_xmirror_nr"
    bodies = ob.subcircuits(lines)
    start, end = bodies["difference_mirror"]
    assert "iinj_xmirror_nr 0 nr dc 0" in lines[start:end]
    with pytest.raises(ob.BudgetError):
        ob.add_injection(lines, "nowhere")
    with pytest.raises(ob.BudgetError):
        ob.add_source(lines, "bitline_clamp", "XNQ")


# RESULTS

@pytest.mark.parametrize("name", ["budget_garbled.csv", "budget_short.csv", "absent.csv"])
def test_read_result_refuses_bad_files(name):
    with pytest.raises(ob.BudgetError):
        ob.read_result(os.path.join(CASES, name))


def test_spread_needs_two_samples():
    mean, sigma = ob.spread([1.0, 3.0])
    assert (mean, sigma) == (2.0, pytest.approx(math.sqrt(2)))
    with pytest.raises(ob.BudgetError):
        ob.spread([1.0])
