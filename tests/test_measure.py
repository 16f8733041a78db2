import atexit
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import gen_patterns  # noqa: E402
import make_cases  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# The cases are written by ngspice itself (eprvcd and wrdata), as tests/cases/make_cases.py
# describes, so the parsers read the simulator's own format.
CASES = Path(tempfile.mkdtemp(prefix="skifuse_cases_"))
atexit.register(shutil.rmtree, CASES, True)
BOOT_CASE = make_cases.write_boot(CASES)
BIAS_CASE = make_cases.write_bias(CASES)
VALID_RISE = 950e-9
WORD0_CAPTURE = 130e-9
STEP = 200.05e-9
TAU = 10e-9


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def assert_fails(result):
    assert result.returncode != 0
    assert "=" not in result.stdout


def write_vcd(path, nodes):
    """eprvcd layout; nodes maps a name to (time in ps, value) with the initial value first."""
    identifiers = {name: chr(ord("!") + index) for index, name in enumerate(nodes)}
    lines = ["$date December 25, 2026 04:37:34 $end", "$version ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {identifiers[name]} {name} $end" for name in nodes]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{events[0][1]}{identifiers[name]}" for name, events in nodes.items()]
    lines.append("$end")
    for stamp in sorted({time for events in nodes.values() for time, _ in events[1:]}):
        lines.append(f"#{stamp}")
        lines += [f"{value}{identifiers[name]}" for name, events in nodes.items()
                  for time, value in events[1:] if time == stamp]
    path.write_text("\n".join(lines) + "\n\n\n")
    return path


def write_wrdata(path, times, values):
    path.write_text("".join(f" {time:.8e}  {value:.8e} \n" for time, value in zip(times, values)))
    return path


# SETTLING

def exponential_settle(tau, tolerance, reference_fraction):
    return -tau * math.log(tolerance * (1 - reference_fraction) + reference_fraction)


def test_settle_rising_exponential():
    times = [index * 0.1e-9 for index in range(2001)]
    values = [1.2 * (1 - math.exp(-time / TAU)) for time in times]
    expected = exponential_settle(TAU, 0.02, math.exp(-150e-9 / TAU))
    assert measure.settle_time(times, values, 150e-9) == pytest.approx(expected, rel=0.01)


def test_settle_falling_exponential_from_above():
    delay, tau = 20e-9, 5e-9
    times = [index * 0.05e-9 for index in range(2001)]
    values = [1.2 if time < delay else 0.5 + 0.7 * math.exp(-(time - delay) / tau) for time in times]
    expected = delay + tau * math.log(0.7 / (0.02 * 0.5))
    assert measure.settle_time(times, values, 90e-9) == pytest.approx(expected, rel=0.01)


def test_settle_takes_the_last_entry_into_the_band():
    times = [0, 10e-9, 20e-9, 21e-9, 22e-9, 100e-9]
    values = [0, 1.0, 1.0, 1.5, 1.0, 1.0]
    assert measure.settle_time(times, values, 90e-9) == pytest.approx(21.96e-9, rel=1e-6)


def test_settle_on_ngspice_wrdata():
    times, values = measure.read_wrdata(BIAS_CASE)
    expected = STEP + exponential_settle(TAU, 0.02, 0.0)
    assert measure.settle_time(times, values, 900e-9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("reference_time", [-1e-9, 101e-9])
def test_settle_reference_outside_the_data_fails(reference_time):
    with pytest.raises(MeasureError):
        measure.settle_time([0, 50e-9, 100e-9], [0, 1, 1], reference_time)


def test_settle_on_zero_reference_fails():
    with pytest.raises(MeasureError):
        measure.settle_time([0, 50e-9, 100e-9], [1, 0, 0], 80e-9)


def test_settle_on_empty_waveform_fails():
    with pytest.raises(MeasureError):
        measure.settle_time([], [], 0)


# WAKE TIME

def test_wake_takes_the_later_of_capture_and_settling():
    assert measure.wake_time(300e-9, 200e-9, 50e-9) == pytest.approx(250e-9)
    assert measure.wake_time(200e-9, 300e-9, 50e-9) == pytest.approx(250e-9)


def test_wake_before_the_request_fails():
    with pytest.raises(MeasureError):
        measure.wake_time(100e-9, 80e-9, 120e-9)


def test_word_capture_after_a_glitch():
    nodes = measure.read_vcds(BOOT_CASE)
    word0 = gen_patterns.expected_words(3)[0]
    assert measure.word_capture_time(nodes, word0, VALID_RISE) == pytest.approx(WORD0_CAPTURE)


def test_word_capture_fails_on_a_wrong_word():
    nodes = measure.read_vcds(BOOT_CASE)
    with pytest.raises(MeasureError):
        measure.word_capture_time(nodes, gen_patterns.expected_words(3)[0] ^ 0x0100, VALID_RISE)


def test_wake_command():
    result = run("wake", "--vcd", *BOOT_CASE, "--bias", BIAS_CASE, "--t-request", "20n",
                 "--word0", f"0x{gen_patterns.expected_words(3)[0]:04x}")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    expected = (STEP + exponential_settle(TAU, 0.02, 0.0) - 20e-9) * 1e9
    assert name.strip() == "t_wake_ns"
    assert float(value) == pytest.approx(expected, rel=0.01)


def test_wake_command_with_reference_outside_the_bias_data_fails():
    assert_fails(run("wake", "--vcd", *BOOT_CASE, "--bias", BIAS_CASE, "--t-request", "20n",
                     "--word0", "0xace1", "--t-reference", "1.5u"))


# BOOT LOAD

@pytest.mark.parametrize("pattern", gen_patterns.PATTERNS)
def test_bits_correct_on_each_pattern(pattern):
    trims = [str(bit) for bit in gen_patterns.expected_bits(pattern)]
    assert measure.bits_correct(trims, pattern) == 256


def test_bits_correct_counts_flipped_and_unknown_bits():
    trims = [str(bit) for bit in gen_patterns.expected_bits(0)]
    for index in (0, 77, 255):
        trims[index] = "1" if trims[index] == "0" else "0"
    assert measure.bits_correct(trims, 0) == 253
    trims[100] = "x"
    assert measure.bits_correct(trims, 0) == 252


def test_bits_correct_rejects_a_short_register():
    with pytest.raises(MeasureError):
        measure.bits_correct(["0"] * 255, 2)


def test_boot_command_on_ngspice_vcd():
    result = run("boot", "--pattern", 3, "--vcd", *BOOT_CASE)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "bits_correct = 253"


def test_boot_reads_at_the_valid_rise(tmp_path):
    trims = {f"trim{index}": [(0, "0")] for index in range(16)}
    trims["trim1"] = [(0, "0"), (2000, "1"), (6000, "0")]
    nodes = {"valid": [(0, "0"), (5000, "1")], **trims}
    read = measure.read_vcd(write_vcd(tmp_path / "early.vcd", nodes))
    time = measure.rise_time(read["valid"])
    assert time == pytest.approx(5e-9)
    assert measure.value_at(read["trim1"], time) == "1"


def test_boot_without_valid_rise_fails(tmp_path):
    nodes = {"valid": [(0, "0"), (5000, "x"), (6000, "0")]}
    nodes.update({f"trim{index}": [(0, "0")] for index in range(80)})
    first = write_vcd(tmp_path / "first.vcd", nodes)
    second = write_vcd(tmp_path / "second.vcd", {f"trim{index}": [(0, "0")] for index in range(80, 160)})
    third = write_vcd(tmp_path / "third.vcd", {f"trim{index}": [(0, "0")] for index in range(160, 256)})
    assert_fails(run("boot", "--pattern", 2, "--vcd", first, second, third))


def test_boot_with_a_missing_node_fails(tmp_path):
    nodes = {"valid": [(0, "0"), (5000, "1")]}
    nodes.update({f"trim{index}": [(0, "0")] for index in range(16)})
    assert_fails(run("boot", "--pattern", 2, "--vcd", write_vcd(tmp_path / "short.vcd", nodes)))


def test_boot_with_a_missing_file_fails(tmp_path):
    assert_fails(run("boot", "--pattern", 3, "--vcd", *BOOT_CASE[:2], tmp_path / "absent.vcd"))


def test_boot_takes_a_pattern_written_as_float():
    assert run("boot", "--pattern", "3.0", "--vcd", *BOOT_CASE).stdout.strip() == "bits_correct = 253"


@pytest.mark.parametrize("pattern", ["5", "2.5", "", "three"])
def test_boot_with_unknown_pattern_fails(pattern):
    assert_fails(run("boot", "--pattern", pattern, "--vcd", *BOOT_CASE))


# GARBLED INPUT

@pytest.mark.parametrize("garble", ["#65x000", "2!", "r1.0", "1", "unknown!", "$dumpoff"])
def test_garbled_vcd_line_fails(tmp_path, garble):
    lines = BOOT_CASE[0].read_text().splitlines()
    lines.insert(lines.index("#100000") + 1, garble)
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.read_vcd(garbled)
    assert_fails(run("boot", "--pattern", 3, "--vcd", garbled, *BOOT_CASE[1:]))


def test_vcd_without_timescale_fails(tmp_path):
    text = BOOT_CASE[0].read_text().replace("$timescale 1 ps $end\n", "")
    (tmp_path / "bare.vcd").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_vcd(tmp_path / "bare.vcd")


def test_wrdata_with_header_is_read(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time            v(vbias)       \n 0.0e+00  1.0e-01 \n 1.0e-09  2.0e-01 \n")
    assert measure.read_wrdata(path) == ([0.0, 1e-9], [0.1, 0.2])


@pytest.mark.parametrize("text", [
    "",
    " 0.0e+00  1.0e-01 \n 1.0e-09  2.0e-01  1.0e-09  3.0e-01 \n",
    " 0.0e+00  1.0e-01 \n 1.0e-09  2.0e-0l \n",
    " 2.0e-09  1.0e-01 \n 1.0e-09  2.0e-01 \n",
    " 0.0e+00  1.0e-01 \n\n 1.0e-09  2.0e-01 \n",
    " 0.0e+00  nan \n",
])
def test_bad_wrdata_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_wake_with_missing_bias_file_fails(tmp_path):
    assert_fails(run("wake", "--vcd", *BOOT_CASE, "--bias", tmp_path / "absent.txt",
                     "--t-request", "20n", "--word0", "0xace1"))


def test_wake_without_valid_fails(tmp_path):
    nodes = {f"trim{index}": [(0, "0")] for index in range(16)}
    vcd = write_vcd(tmp_path / "novalid.vcd", nodes)
    bias = write_wrdata(tmp_path / "bias.txt", [0, 1e-6], [1.0, 1.0])
    assert_fails(run("wake", "--vcd", vcd, "--bias", bias, "--t-request", "20n", "--word0", "0x0000"))


# PATTERNS

def test_patterns_match_their_definition():
    for word in range(16):
        for bit in range(16):
            index = 16 * word + bit
            assert gen_patterns.expected_bits(0)[index] == (word + bit) % 2
            assert gen_patterns.expected_bits(1)[index] == 1 - (word + bit) % 2
            assert gen_patterns.expected_bits(2)[index] == 0
    gen_patterns.check_distinct_pattern()


def test_committed_parameter_file_is_current(tmp_path):
    gen_patterns.write_parameters(tmp_path / "fuse_patterns.sp")
    committed = ROOT / "benches" / "fuse_patterns.sp"
    assert committed.read_text() == (tmp_path / "fuse_patterns.sp").read_text()
