import json
import re
import subprocess
import sys
from pathlib import Path

NAME = "run_record.json"
ROOT = Path(__file__).resolve().parent.parent


class RunRecordError(ValueError):
    pass


def commit_before(root=ROOT):
    """Short hash of HEAD and whether the tree is clean, untracked files counting as changes."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode:
            raise RunRecordError(f"git {' '.join(words)} failed in {root}: {done.stderr.strip()}")
        return done.stdout

    return git("rev-parse", "--short", "HEAD").strip(), not git("status", "--porcelain").strip()


def check(record, where):
    if not isinstance(record, dict):
        raise RunRecordError(f"{where} holds no record")
    commit, clean = record.get("commit"), record.get("clean")
    if not isinstance(commit, str) or not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise RunRecordError(f"{where}: commit {commit!r} is no git hash")
    if not isinstance(clean, bool):
        raise RunRecordError(f"{where}: clean {clean!r} is neither true nor false")
    return {"commit": commit, "clean": clean}


def write(folder, commit, clean):
    """Record of a run in its folder, which the run must have made."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunRecordError(f"{folder} does not exist, so the run left nothing to record")
    record = check({"commit": commit, "clean": clean}, "the record to write")
    (folder / NAME).write_text(json.dumps(record) + "\n")


def read(folder):
    """Commit and cleanliness of the tree that the run in folder was made from."""
    path = Path(folder) / NAME
    if not path.is_file():
        raise RunRecordError(f"{path} does not exist, so the run's commit is unknown")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RunRecordError(f"{path} is garbled: {error}") from None
    return check(record, str(path))


def main(words):
    # make's recipes call 'before' ahead of a signoff run and 'write FOLDER COMMIT CLEAN' after it
    try:
        if words == ["before"]:
            commit, clean = commit_before()
            print(commit, "true" if clean else "false")
        elif len(words) == 4 and words[0] == "write" and words[3] in ("true", "false"):
            write(words[1], words[2], words[3] == "true")
        else:
            raise RunRecordError("usage: run_record.py before | write FOLDER COMMIT true|false")
    except (RunRecordError, OSError) as error:
        print(f"run record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
