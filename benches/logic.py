import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import harness  # noqa: E402
import runs  # noqa: E402
import trim  # noqa: E402
from measure.prbs import prbs13, words  # noqa: E402


# the three groups side by side
JOBS = 3


class BenchError(RuntimeError):
    pass


def reset_test(folder):
    """Icarus reset test; returns the count of outputs that were x or z after reset."""
    try:
        run = harness.icarus("reset_test", folder)
    except harness.IcarusError as error:
        raise BenchError(f"the reset test: {error}") from None
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    checked = re.search(r"^reset_outputs_checked = (\d+)$", run.stdout, re.M)
    unknown = re.search(r"^reset_unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode or not checked or not unknown or int(checked.group(1)) == 0:
        raise BenchError(f"the reset test did not finish: {run.stdout[-400:]} {run.stderr[-400:]}")
    return int(unknown.group(1)), int(checked.group(1))


def sent_rails(word):
    """Both cycles of a word as (rail_msb, rail_lsb) pairs, in the data order of the rails."""
    cycles = []
    for half in range(2):
        msb = lsb = 0
        for k in range(8):
            n = 8 * half + k
            g1 = word >> 2 * n & 1
            g0 = word >> 2 * n + 1 & 1
            msb |= g1 << k
            lsb |= (g1 ^ g0) << k
        cycles.append((msb, lsb))
    return cycles


def gearbox_words():
    """Words for the gearbox check: one symbol set at a time, all four symbols in turn, and PRBS13."""
    chosen = []

    # each symbol alone, at each of its three non-zero values
    for n in range(16):
        for symbol in (1, 2, 3):
            chosen.append(symbol << 2 * n)

    # the four symbols in every slot, rising and falling
    for start in range(4):
        rising = sum(((start + n) % 4) << 2 * n for n in range(16))
        falling = sum(((start - n) % 4) << 2 * n for n in range(16))
        chosen += [rising, falling]
    chosen += [0x00000000, 0xFFFFFFFF, 0x55555555, 0xAAAAAAAA]

    chosen += [int(word) for word in words(prbs13(32 * 256))]
    return chosen


def mismatched_words(word_list, rail_msb, rail_lsb):
    """Indices of the words whose two rail cycles differ from the data order."""
    if not word_list or len(rail_msb) != 2 * len(word_list) or len(rail_lsb) != 2 * len(word_list):
        raise BenchError(f"the gearbox check read {len(rail_msb)} and {len(rail_lsb)} rail bytes "
                         f"for {len(word_list)} words")
    missed = []
    for index, word in enumerate(word_list):
        sent = list(zip(rail_msb[2 * index:2 * index + 2], rail_lsb[2 * index:2 * index + 2]))
        if sent != sent_rails(word):
            missed.append(index)
    return missed


def gearbox_check(folder):
    """Words through the word port; returns (failures, words, lines of the first misses)."""
    word_list = gearbox_words()
    rail_msb, rail_lsb = runs.word_rails(word_list, folder)
    missed = mismatched_words(word_list, rail_msb, rail_lsb)
    lines = []
    for index in missed[:4]:
        want = " ".join(f"{m:02x} {l:02x}" for m, l in sent_rails(word_list[index]))
        got = f"{rail_msb[2 * index]:02x} {rail_lsb[2 * index]:02x} {rail_msb[2 * index + 1]:02x} " \
              f"{rail_lsb[2 * index + 1]:02x}"
        lines.append(f"gearbox: word {index} {word_list[index]:#010x} gave rails {got} for {want}")
    return len(missed), len(word_list), lines


def main():
    """Runs every case, the reset test and the gearbox check; returns the exit status once the figures are printed.

    Failed cases and mismatched words are figures, not errors. Anything that stops the cases, the
    reset test or the gearbox check from finishing raises, so the bench exits non-zero without figures.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench" / "logic")).resolve()
    print("logic: RTL in Icarus 13 under cocotb, loops closed around the lane model with "
          "tests/cases/model_tt.json (model figures, no corner applies to the logic simulation)")
    found = trim.run_cases("tt", folder / "trim", jobs=JOBS)
    unknown, checked = reset_test(folder / "reset")
    gearbox_failures, gearbox_count, gearbox_lines = gearbox_check(folder / "gearbox")
    trim.report(found)
    print(f"reset test: {checked} outputs checked after reset with mon_dec and word unknown")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"gearbox: {gearbox_count} words on the word port (each symbol alone, the four symbols in every slot, "
          f"256 PRBS13 words), both rail cycles of each against the data order")
    for line in gearbox_lines:
        print(line)
    print(f"gearbox_failures = {gearbox_failures}")
    simulators = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench = resource.getrusage(resource.RUSAGE_SELF)
    print(f"logic: CPU {simulators.ru_utime + simulators.ru_stime:.1f} s in child processes (Icarus, cocotb) and "
          f"{bench.ru_utime + bench.ru_stime:.1f} s in the bench script")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim.TrimError, RuntimeError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
