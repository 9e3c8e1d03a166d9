import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.prbs import gearbox, prbs13, words

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_training  # noqa: E402


def needs_icarus():
    # a run that cannot start is a failure, never a skip
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed, so the logic cannot be simulated"


@pytest.mark.parametrize("seed", [0x1FFF, 0x0ABC])
def test_rail_stream_matches_reference(tmp_path, seed):
    from tb.runs import rail_stream
    needs_icarus()
    msb, lsb = rail_stream(96, seed, tmp_path)
    want_msb, want_lsb = gearbox(words(prbs13(32 * 48, seed)))
    assert msb == list(want_msb)
    assert lsb == list(want_lsb)


def test_rail_stream_first_word_known_answer(tmp_path):
    from tb.runs import rail_stream
    needs_icarus()
    msb, lsb = rail_stream(2, 0x1FFF, tmp_path)
    # thirteen ones then 0110110110111100: symbols 11 11 11 11 11 11 10 11 01 10 11 01 10 11 11 00
    assert (msb[0], lsb[0]) == (0xFF, 0x40)
    assert (msb[1], lsb[1]) == (0xB6, 0x6B)


def test_rail_stream_rejects_bad_input(tmp_path):
    from tb.runs import LogicRunError, rail_stream
    with pytest.raises(LogicRunError):
        rail_stream(16, 0, tmp_path)
    with pytest.raises(LogicRunError):
        rail_stream(0, 0x1FFF, tmp_path)


def test_training_trace_reads_and_steps(tmp_path):
    path = tmp_path / "trace.json"
    path.write_text(json.dumps({"trace": [[0, 1, 16, 16, 0, 64, 0, 1], [10, 1, 16, 16, -16, 64, 0, 1]]}))
    _, columns = plot_training.read_trace(path)
    assert columns["ofs_trim"] == [0, -16]
    x, y = plot_training.staircase(columns["words"], columns["ofs_trim"], 30)
    assert x == [0, 10, 10, 30] and y == [0, 0, -16, -16]


@pytest.mark.parametrize("text", ["", "{}", '{"trace": [[0, 1, 2]]}',
                                  '{"trace": [[5, 1, 16, 16, 0, 64, 0, 1], [2, 1, 16, 16, 0, 64, 0, 1]]}'])
def test_training_trace_garbled_fails(tmp_path, text):
    path = tmp_path / "trace.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_training.read_trace(path)


def test_logic_bench_fails_without_icarus(tmp_path):
    path = ":".join(folder for folder in os.environ.get("PATH", "").split(":")
                    if folder and not (Path(folder) / "iverilog").exists())
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                         env={**os.environ, "PATH": path, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert "failures =" not in run.stdout and "reset_unknown_outputs =" not in run.stdout


def bench():
    import benches.logic as logic
    return logic


def test_sent_rails_known_answers():
    logic = bench()
    # thirteen ones then 0110110110111100: symbols 11 11 11 11 11 11 10 11 01 10 11 01 10 11 11 00
    assert logic.sent_rails(int(words(prbs13(32))[0])) == [(0xFF, 0x40), (0xB6, 0x6B)]
    assert logic.sent_rails(0x00000001) == [(0x01, 0x01), (0x00, 0x00)]
    assert logic.sent_rails(0x00000002) == [(0x00, 0x01), (0x00, 0x00)]
    assert logic.sent_rails(0x00000030) == [(0x04, 0x00), (0x00, 0x00)]
    assert logic.sent_rails(0x80000000) == [(0x00, 0x00), (0x00, 0x80)]
    assert logic.sent_rails(0x00010000) == [(0x00, 0x00), (0x01, 0x01)]


def test_sent_rails_agree_with_measure_prbs():
    logic = bench()
    chosen = logic.gearbox_words()
    want_msb, want_lsb = gearbox(chosen)
    for index, word in enumerate(chosen):
        assert logic.sent_rails(word) == [(want_msb[2 * index], want_lsb[2 * index]),
                                          (want_msb[2 * index + 1], want_lsb[2 * index + 1])]


def test_gearbox_words_reach_every_slot():
    chosen = bench().gearbox_words()
    for n in range(16):
        assert {word >> 2 * n & 3 for word in chosen} == {0, 1, 2, 3}


def swap_bits(byte, first, second):
    a, b = byte >> first & 1, byte >> second & 1
    return byte & ~(1 << first | 1 << second) | a << second | b << first


def test_mismatched_words_counts_swapped_slots():
    logic = bench()
    chosen = [0x00000010, 0x00000080, 0x00000000, 0x00100000, 0x00000050, 0xFFFFFFFF]
    cycles = [pair for word in chosen for pair in logic.sent_rails(word)]
    msb = [m for m, _ in cycles]
    lsb = [l for _, l in cycles]
    assert logic.mismatched_words(chosen, msb, lsb) == []
    swapped_msb = [swap_bits(m, 2, 3) for m in msb]
    swapped_lsb = [swap_bits(l, 2, 3) for l in lsb]
    assert logic.mismatched_words(chosen, swapped_msb, swapped_lsb) == [0, 1, 3]
    assert logic.mismatched_words(chosen, lsb, msb) == [1, 5]
    halves_msb = [msb[i ^ 1] for i in range(len(msb))]
    halves_lsb = [lsb[i ^ 1] for i in range(len(lsb))]
    assert logic.mismatched_words(chosen, halves_msb, halves_lsb) == [0, 1, 3, 4]


@pytest.mark.parametrize("cut", ["empty", "short", "lsb"])
def test_mismatched_words_fails_on_missing_rails(cut):
    logic = bench()
    chosen = [0x12345678, 0x9ABCDEF0]
    msb, lsb = [0x00] * 4, [0x00] * 4
    if cut == "empty":
        chosen, msb, lsb = [], [], []
    elif cut == "short":
        msb, lsb = msb[:3], lsb[:3]
    else:
        lsb = lsb[:2]
    with pytest.raises(logic.BenchError):
        logic.mismatched_words(chosen, msb, lsb)


def test_word_rails_follow_the_data_order(tmp_path):
    from tb.runs import word_rails
    needs_icarus()
    logic = bench()
    chosen = logic.gearbox_words()
    msb, lsb = word_rails(chosen, tmp_path)
    assert logic.mismatched_words(chosen, msb, lsb) == []
    assert (msb[:2], lsb[:2]) == ([0x01, 0x00], [0x01, 0x00])


def test_word_rails_rejects_bad_input(tmp_path):
    from tb.runs import LogicRunError, word_rails
    with pytest.raises(LogicRunError):
        word_rails([], tmp_path)
    with pytest.raises(LogicRunError):
        word_rails([1 << 32], tmp_path)
    with pytest.raises(LogicRunError):
        word_rails([-1], tmp_path)
