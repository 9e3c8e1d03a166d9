import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

NAME = "run_record.json"
COMMIT = re.compile(r"[0-9a-f]{4,40}")


class RunRecordError(RuntimeError):
    pass


def check(commit, clean):
    if not isinstance(commit, str) or not COMMIT.fullmatch(commit):
        raise RunRecordError(f"commit {commit!r} is not a hexadecimal hash")
    if not isinstance(clean, bool):
        raise RunRecordError(f"clean {clean!r} is neither true nor false")


def write(folder, commit, clean):
    """The commit of a sign-off run, beside its report in folder."""
    check(commit, clean)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / NAME
    path.write_text(json.dumps({"commit": commit, "clean": clean}) + "\n")
    return path


def commit_before(root=None):
    """Short hash of HEAD, and whether the tree holds no change and no untracked file."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    for result in (head, status):
        if result.returncode != 0:
            raise RunRecordError(f"git cannot name the commit: {result.stderr.strip()}")
    return head.stdout.strip(), not status.stdout.strip()


def read(folder):
    path = Path(folder) / NAME
    if not path.is_file():
        raise RunRecordError(f"no run record {path}: the run was not made by make signoff or make release")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RunRecordError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(data, dict) or not {"commit", "clean"} <= set(data):
        raise RunRecordError(f"{path} needs the keys commit and clean")
    try:
        check(data["commit"], data["clean"])
    except RunRecordError as error:
        raise RunRecordError(f"{path}: {error}") from None
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.run_record", description="the record of a sign-off run")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="write FOLDER/run_record.json")
    writer.add_argument("folder", type=Path)
    writer.add_argument("commit")
    writer.add_argument("clean", choices=("true", "false"))
    args = parser.parse_args(argv)
    try:
        path = write(args.folder, args.commit, args.clean == "true")
    except (RunRecordError, OSError) as error:
        print(f"run_record: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
