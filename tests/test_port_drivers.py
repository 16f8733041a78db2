import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import port_drivers as pdr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "ports")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "flow", "port_drivers.py")


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def routed(netlist=None):
    return pdr.drivers(text("routed.v") if netlist is None else netlist, text("cells.spice"))


def edited(old, new):
    netlist = text("routed.v")
    assert old in netlist
    return netlist.replace(old, new, 1)


RD_DRIVER = " sky130_fd_sc_hd__buf_8 output1 (.A(net1),\n    .X(rd));\n"
PD_DRIVER = " sky130_fd_sc_hd__buf_2 output0 (.A(net1),\n    .X(pd));\n"
LAST_DRIVER = " sky130_fd_sc_hd__buf_4 output20 (.A(net1),\n    .X(wl_n[16]));\n"
BAD_NETLISTS = {
    "inverter": (RD_DRIVER, " sky130_fd_sc_hd__inv_2 output1 (.A(net1),\n    .Y(rd));\n"),
    "undriven": (LAST_DRIVER, ""),
    "two_drivers": (RD_DRIVER, RD_DRIVER + " sky130_fd_sc_hd__buf_2 extra1 (.A(net1),\n    .X(rd));\n"),
    "assign": (PD_DRIVER, " assign pd = net1;\n"),
    "garbled": ("    .X(rd));", "    .X(rd);"),
}


# ROUTED NETLIST

def test_known_drivers():
    cells = routed()
    assert cells["pd"] == "sky130_fd_sc_hd__buf_2"
    assert cells["rd"] == "sky130_fd_sc_hd__buf_8"
    assert cells["mlo"] == "sky130_fd_sc_hd__buf_4"
    assert cells["mhi"] == "sky130_fd_sc_hd__clkdlybuf4s15_1"
    assert cells["wl_n15"] == "sky130_fd_sc_hd__buf_1"
    assert cells["wl_n16"] == "sky130_fd_sc_hd__buf_4"
    assert len(cells) == 21


@pytest.mark.parametrize("case", sorted(BAD_NETLISTS))
def test_bad_netlist_fails(case):
    with pytest.raises(pdr.NetlistError):
        routed(edited(*BAD_NETLISTS[case]))


def test_assign_reading_a_port_is_no_driver():
    cells = routed(edited("endmodule", " assign busy = rd;\nendmodule"))
    assert cells["rd"] == "sky130_fd_sc_hd__buf_8"


def test_unreadable_assign_fails():
    with pytest.raises(pdr.NetlistError):
        routed(edited("endmodule", " assign rd;\nendmodule"))


def test_missing_cell_in_library_fails():
    library = text("cells.spice").replace("sky130_fd_sc_hd__buf_8 ", "sky130_fd_sc_hd__buf_16 ")
    with pytest.raises(pdr.NetlistError):
        pdr.drivers(text("routed.v"), library)


# BENCH FILE

def test_written_file_reads_back():
    cells = routed()
    written = pdr.spice(cells, "a test netlist")
    assert pdr.read_spice(written) == cells
    assert "xrd rd_d vssd vssd vccd vccd rd sky130_fd_sc_hd__buf_8" in written.splitlines()
    assert "xwl_n16 wl_n_d16 vssd vssd vccd vccd wl_n16 sky130_fd_sc_hd__buf_4" in written.splitlines()


def test_changed_cell_found_in_either_order():
    cells = routed()
    other = dict(cells, wl_n3="sky130_fd_sc_hd__buf_2")
    assert pdr.changed(cells, other) == ["wl_n3"]
    assert pdr.changed(other, cells) == ["wl_n3"]
    assert pdr.changed(cells, dict(cells)) == []


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("xwl_n16 ")],
    lambda lines: lines + [lines[-2]],
    lambda lines: [line.replace(" rd sky130", " pd sky130") if line.startswith("xrd ") else line for line in lines],
    lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("xmhi ") else line for line in lines],
])
def test_bad_bench_file_fails(edit):
    lines = pdr.spice(routed(), "a test netlist").splitlines()
    with pytest.raises(pdr.NetlistError):
        pdr.read_spice("\n".join(edit(lines)))


# COMMAND

def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments, "--cells", os.path.join(CASES, "cells.spice")],
                          capture_output=True, text=True)


def test_compare_prints_the_count(tmp_path):
    bench = tmp_path / "port_drivers.sp"
    assert run("write", os.path.join(CASES, "routed.v"), str(bench)).returncode == 0
    same = run("compare", os.path.join(CASES, "routed.v"), str(bench))
    assert same.returncode == 0 and same.stdout.splitlines()[-1] == "port_cells_changed = 0"
    bench.write_text(bench.read_text().replace(" rd sky130_fd_sc_hd__buf_8", " rd sky130_fd_sc_hd__buf_2"))
    moved = run("compare", os.path.join(CASES, "routed.v"), str(bench))
    assert moved.returncode == 0 and moved.stdout.splitlines()[-1] == "port_cells_changed = 1"


def test_compare_without_bench_file_fails(tmp_path):
    result = run("compare", os.path.join(CASES, "routed.v"), str(tmp_path / "none.sp"))
    assert result.returncode != 0 and "port_cells_changed" not in result.stdout
