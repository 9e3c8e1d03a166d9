import json
import subprocess
import sys
from pathlib import Path

import pytest

from measure import run_record

ROOT = Path(__file__).resolve().parent.parent


def git(root, *args):
    return subprocess.run(["git", "-c", "user.name=nelquo", "-c", "user.email=nelquo@localhost", *args], cwd=root,
                          check=True, capture_output=True, text=True).stdout.strip()


def test_record_round_trip(tmp_path):
    path = run_record.write(tmp_path / "nelquo", "383a806", True)
    assert json.loads(path.read_text()) == {"commit": "383a806", "clean": True}
    assert run_record.read(tmp_path / "nelquo") == {"commit": "383a806", "clean": True}
    run_record.write(tmp_path / "nelquo", "3f8d62b", False)
    assert run_record.read(tmp_path / "nelquo") == {"commit": "3f8d62b", "clean": False}


@pytest.mark.parametrize("commit, clean", [("", True), ("HEAD", True), ("383a806", "true"), (383806, True),
                                           ("383a806", 1)])
def test_bad_record_is_not_written(tmp_path, commit, clean):
    with pytest.raises(run_record.RunRecordError):
        run_record.write(tmp_path, commit, clean)
    assert not (tmp_path / "run_record.json").exists()


@pytest.mark.parametrize("text", ["", "{", "[]", '{"clean": true}', '{"commit": "383a806"}',
                                  '{"commit": "383a806", "clean": null}', '{"commit": "", "clean": true}'])
def test_missing_or_garbled_record_fails(tmp_path, text):
    with pytest.raises(run_record.RunRecordError, match="no run record"):
        run_record.read(tmp_path)
    (tmp_path / "run_record.json").write_text(text)
    with pytest.raises(run_record.RunRecordError):
        run_record.read(tmp_path)


def test_commit_before_of_a_clean_and_a_dirty_tree(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-q", "-m", "deck")
    head = git(tmp_path, "rev-parse", "--short", "HEAD")
    assert run_record.commit_before(tmp_path) == (head, True)
    (tmp_path / "deck.sp").write_text("* deck edited\n")
    assert run_record.commit_before(tmp_path) == (head, False)
    git(tmp_path, "checkout", "-q", "deck.sp")
    (tmp_path / "notes.txt").write_text("untracked\n")
    assert run_record.commit_before(tmp_path) == (head, False)


def test_commit_before_outside_git_fails(tmp_path):
    with pytest.raises(run_record.RunRecordError):
        run_record.commit_before(tmp_path)


def test_command_line(tmp_path):
    command = [sys.executable, "-m", "measure.run_record", "write", str(tmp_path / "driver")]
    assert subprocess.run([*command, "85f6d0b", "false"], cwd=ROOT, capture_output=True).returncode == 0
    assert run_record.read(tmp_path / "driver") == {"commit": "85f6d0b", "clean": False}
    for commit, clean in (("85f6d0b", "yes"), ("", "true")):
        assert subprocess.run([*command, commit, clean], cwd=ROOT, capture_output=True).returncode != 0
