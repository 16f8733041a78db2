import shutil
import sys
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

LIMITS = ROOT / "signoff" / "skifuse.limits.toml"
PLOTS = ("threshold.png", "read_waveform.png", "wake.png", "load_current.png")


def write_wake_vcd(path):
    """Word 0 (0xAAAA) in trim from 800 ns and valid from 1500 ns, in eprvcd's form."""
    codes = [chr(33 + bit) for bit in range(17)]
    names = [f"trim{bit}" for bit in range(16)] + ["valid"]
    lines = ["$timescale 1 ps $end"] + [f"$var wire 1 {code} {name} $end" for code, name in zip(codes, names)]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{code}" for code in codes] + ["$end", "#800000"]
    lines += [f"1{codes[bit]}" for bit in range(16) if (0xAAAA >> bit) & 1]
    lines += ["#1500000", f"1{codes[16]}"]
    path.write_text("\n".join(lines) + "\n")


# The wake run's VCD is written at test time, so no waveform file is committed.
@pytest.fixture
def wake_run(tmp_path):
    folder = tmp_path / "wake"
    shutil.copytree(CASES / "wake", folder)
    write_wake_vcd(folder / "wake.vcd")
    return folder


def arguments(out, **changes):
    options = {"values": CASES / "values.csv", "access": CASES / "access", "wake": CASES / "wake",
               "boot": CASES / "boot", "run-name": "test run", "out": out}
    options.update(changes)
    return [text for name, value in options.items() for text in (f"--{name}", str(value))]


# THRESHOLD VALUES

def test_thresholds_by_corner_in_file_order():
    corners = plots.read_thresholds(CASES / "values.csv")
    assert list(corners) == ["tt", "ss_cold"]
    assert corners["tt"] == [21.6924, 20.5489, 21.2275]
    assert corners["ss_cold"] == [22.9, 19.47, 24.17]


def test_thresholds_missing_file():
    with pytest.raises(PlotError, match="no such file"):
        plots.read_thresholds(CASES / "no_values.csv")


def test_thresholds_garbled_line():
    with pytest.raises(PlotError, match=r"values_garbled.csv:3: 3 fields"):
        plots.read_thresholds(CASES / "values_garbled.csv")


def test_thresholds_empty_set():
    with pytest.raises(PlotError, match="no values of the row threshold"):
        plots.read_thresholds(CASES / "values_no_threshold.csv")


def test_thresholds_repeated_sample(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines + [lines[2]]) + "\n")
    with pytest.raises(PlotError, match="tt sample 2 appears twice"):
        plots.read_thresholds(path)


def test_limits_of_the_threshold_row():
    assert plots.read_limits(LIMITS, "threshold") == (12, 32)


# RUN FOLDERS

def test_run_corner_and_pattern():
    assert plots.read_run(CASES / "boot") == ("tt", {"vdd": "1.8", "pattern": "2.0"})


def test_waves_garbled_line():
    with pytest.raises(PlotError, match=r"wave_garbled.txt:3: 4 values for 6 names"):
        plots.read_waves(CASES / "wave_garbled.txt", ["v(wl1)"])


def test_waves_missing_vector():
    with pytest.raises(PlotError, match=r"no vector v\(sae\)"):
        plots.read_waves(CASES / "boot" / "boot_wave.txt", ["v(pd)", "v(sae)"])


def test_access_window():
    corner, waves = plots.read_access(CASES / "access")
    assert corner == "tt"
    assert list(waves["time"]) == pytest.approx([55e-9, 60e-9, 65e-9, 80e-9])


def test_wake_capture_of_word0(wake_run):
    corner, waves, request, capture = plots.read_wake(wake_run)
    assert (request, capture) == pytest.approx((400.25e-9, 800e-9))
    assert waves["time"][0] >= request - 0.1 * (capture - request)


def test_wake_without_vcd(tmp_path):
    shutil.copytree(CASES / "wake", tmp_path / "wake")
    with pytest.raises(PlotError, match=r"^\S*wake/wake.vcd: no such file$"):
        plots.read_wake(tmp_path / "wake")


def test_boot_window_around_the_load():
    corner, waves = plots.read_boot(CASES / "boot")
    assert list(waves["time"]) == pytest.approx([200e-9, 250e-9, 700e-9, 1250e-9, 1300e-9])


def test_boot_without_the_end_of_the_load(tmp_path):
    shutil.copytree(CASES / "boot", tmp_path / "boot")
    wave = tmp_path / "boot" / "boot_wave.txt"
    wave.write_text("\n".join(wave.read_text().splitlines()[:5]) + "\n")
    with pytest.raises(PlotError, match="pd does not rise again"):
        plots.read_boot(tmp_path / "boot")


def test_boot_of_another_pattern(tmp_path):
    shutil.copytree(CASES / "boot", tmp_path / "boot")
    deck = tmp_path / "boot" / "run.sp"
    deck.write_text(deck.read_text().replace("pattern=2.0", "pattern=0.0"))
    with pytest.raises(PlotError, match="pattern 0.0, expected 2"):
        plots.read_boot(tmp_path / "boot")


# COMMAND LINE

def test_four_plots_of_the_datasheet_size(tmp_path, wake_run):
    assert plots.main(arguments(tmp_path, wake=wake_run)) == 0
    for name in PLOTS:
        assert matplotlib.image.imread(tmp_path / name).shape[:2] == (450, 800)


def test_missing_file_leaves_no_plot(tmp_path, capsys):
    assert plots.main(arguments(tmp_path, wake=CASES / "no_wake")) == 1
    assert "no_wake/run.sp: no such file" in capsys.readouterr().err
    assert not any((tmp_path / name).exists() for name in PLOTS)
