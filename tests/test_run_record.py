import json
import subprocess
import sys
from pathlib import Path

import pytest

from measure import run_record

ROOT = Path(__file__).resolve().parent.parent


def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=nelquo", "-c", "user.email=nelquo@localhost", *words], cwd=folder,
                   check=True, capture_output=True)


def test_record_round_trip(tmp_path):
    run_record.write(tmp_path, "05ec70c", True)
    assert json.loads((tmp_path / "run_record.json").read_text()) == {"commit": "05ec70c", "clean": True}
    assert run_record.read(tmp_path) == {"commit": "05ec70c", "clean": True}
    run_record.write(tmp_path, "3d89046", False)
    assert run_record.read(tmp_path) == {"commit": "3d89046", "clean": False}


@pytest.mark.parametrize("text", ['{"commit": "05ec70c", "clean": tr', "", "[]",
                                  '{"commit": "05ec70c"}', '{"clean": true}',
                                  '{"commit": 5070, "clean": true}', '{"commit": "HEAD", "clean": true}',
                                  '{"commit": "05ec70c", "clean": "true"}', '{"commit": "05ec70c", "clean": 1}'])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "run_record.json").write_text(text)
    with pytest.raises(run_record.RunRecordError):
        run_record.read(tmp_path)


def test_missing_record_or_folder_fails(tmp_path):
    with pytest.raises(run_record.RunRecordError, match="does not exist"):
        run_record.read(tmp_path)
    with pytest.raises(run_record.RunRecordError, match="does not exist"):
        run_record.write(tmp_path / "none", "05ec70c", True)
    with pytest.raises(run_record.RunRecordError):
        run_record.write(tmp_path, "05ec70c", "yes")


def test_commit_before_sees_a_changed_tree(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* one\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "one")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    assert run_record.commit_before(tmp_path) == (head, True)

    (tmp_path / "deck.sp").write_text("* two\n")
    assert run_record.commit_before(tmp_path) == (head, False)
    git(tmp_path, "checkout", "-q", "deck.sp")
    (tmp_path / "new.sp").write_text("* new\n")
    assert run_record.commit_before(tmp_path) == (head, False)


def test_commit_before_outside_git_fails(tmp_path):
    with pytest.raises(run_record.RunRecordError):
        run_record.commit_before(tmp_path)


def test_command_line_writes_what_it_took_before(tmp_path):
    before = subprocess.run([sys.executable, "-m", "measure.run_record", "before"], cwd=ROOT, capture_output=True,
                            text=True)
    assert before.returncode == 0, before.stderr
    commit, clean = before.stdout.split()
    assert clean in ("true", "false")
    done = subprocess.run([sys.executable, "-m", "measure.run_record", "write", str(tmp_path), commit, clean],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert run_record.read(tmp_path) == {"commit": commit, "clean": clean == "true"}
    for words in (["write", str(tmp_path), commit, "yes"], ["write", str(tmp_path / "none"), commit, "true"], []):
        done = subprocess.run([sys.executable, "-m", "measure.run_record", *words], cwd=ROOT, capture_output=True,
                              text=True)
        assert done.returncode == 1 and done.stderr.startswith("run record:")
