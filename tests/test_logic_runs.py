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
