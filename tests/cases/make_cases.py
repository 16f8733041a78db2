import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import gen_patterns  # noqa: E402

# BOOT CASE
# Pattern 3 with bit 2 of word 4, bit 11 of word 9 and bit 15 of word 15 flipped, word w
# loaded at 100 + 50 w ns, trim3 out of step from 120 to 130 ns, valid rising at 950 ns.
FLIPS = ((4, 2), (9, 11), (15, 15))
NAMES = [f"trim{i}" for i in range(256)] + ["valid", "busy"]


def boot_events():
    final = list(gen_patterns.expected_words(3))
    for word, bit in FLIPS:
        final[word] ^= 1 << bit
    events = {0.0: {name: "0s" for name in NAMES}}

    def at(time, **values):
        events.setdefault(time, {}).update(values)

    at(50e-9, busy="1s")
    for word in range(16):
        at((100 + 50 * word) * 1e-9,
           **{f"trim{16 * word + bit}": "1s" if (final[word] >> bit) & 1 else "0s" for bit in range(16)})
    bit3 = (final[0] >> 3) & 1
    at(120e-9, trim3="0s" if bit3 else "1s")
    at(130e-9, trim3="1s" if bit3 else "0s")
    at(950e-9, valid="1s", busy="0s")
    return events


def write_boot(folder):
    state, rows = {}, []
    for time, values in sorted(boot_events().items()):
        state.update(values)
        rows.append(f"{time:.4e} " + " ".join(state[name] for name in NAMES))
    (folder / "boot_source.txt").write_text("\n".join(rows) + "\n")
    # eprvcd takes at most 93 nodes a call
    deck = ["boot vcd case",
            "a1 [" + " ".join(NAMES) + "] source",
            '.model source d_source(input_file="boot_source.txt")',
            ".control", "set num_threads=1", "tran 1n 1000n",
            "eprvcd " + " ".join(NAMES[:93]) + " > boot_pattern3_1.vcd",
            "eprvcd " + " ".join(NAMES[93:186]) + " > boot_pattern3_2.vcd",
            "eprvcd " + " ".join(NAMES[186:]) + " > boot_pattern3_3.vcd",
            "quit", ".endc", ".end"]
    (folder / "boot.cir").write_text("\n".join(deck) + "\n")
    run_ngspice(folder, "boot.cir")
    return [folder / f"boot_pattern3_{index}.vcd" for index in (1, 2, 3)]


# BIAS CASE
# An RC of 10 ns stepped at 200 ns (0.1 ns ramp) to 1.2 V.

def write_bias(folder):
    deck = ["bias rc case", "v1 a 0 pwl(0 0 200n 0 200.1n 1.2)", "r1 a b 1k", "c1 b 0 10p",
            ".control", "set num_threads=1", "tran 0.1n 1000n 0 1n", "wrdata bias_rc_10ns.txt v(b)",
            "quit", ".endc", ".end"]
    (folder / "rc.cir").write_text("\n".join(deck) + "\n")
    run_ngspice(folder, "rc.cir")
    return folder / "bias_rc_10ns.txt"


def run_ngspice(folder, deck):
    with open(folder / (deck + ".log"), "w") as log:
        subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, stdout=log,
                       stderr=subprocess.STDOUT)
