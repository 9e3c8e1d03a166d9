import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402
import plot_channel  # noqa: E402
from measure import run_record  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
SCRIPT = Path(datasheet.__file__)
ROWS = {
    "eye_far": {"figure": "lane.eye_min_mv", "min": 50},
    "rlm": {"figure": "driver.rlm_trimmed", "min": 0.95},
    "rlm_untrimmed": {"figure": "driver.rlm_untrimmed", "stretch": True},
}


def table(entries, values, rows=ROWS):
    saved = datasheet.ELECTRICAL
    datasheet.ELECTRICAL = [("Test", entries)]
    try:
        return datasheet.electrical_lines(values, rows)
    finally:
        datasheet.ELECTRICAL = saved


def test_values_by_row_and_place():
    values = datasheet.read_values(CASES / "values.csv")
    assert values["eye_far"] == {"tt": 111.8, "ss": 108.3, "ff": 120.3}
    assert values["rlm"]["tt sample 1"] == 0.97


def test_each_corner_in_its_own_column():
    values = datasheet.read_values(CASES / "values.csv")
    lines = table([("eye", ["eye_far"], "mV")], values)
    assert "| eye | mV | 111.8 | 108.3 | 120.3 | at least 50 | extracted |" in lines


def test_samples_give_the_range_whatever_their_order():
    for first, second in ((0.99, 0.97), (0.97, 0.99)):
        values = {"rlm": {"tt sample 0": first, "tt sample 1": second, "ss": 0.96, "ff": 0.98}}
        lines = table([("rlm", ["rlm"], "")], values)
        assert "| rlm |  | 0.97 to 0.99 | 0.96 | 0.98 | at least 0.95 | extracted |" in lines


def test_stretch_row_without_bound_is_printed():
    values = {"rlm_untrimmed": {"tt": 0.998, "ss": 0.999, "ff": 0.997}}
    lines = table([("rlm before trim", ["rlm_untrimmed"], "")], values)
    assert lines[4].endswith("| printed | extracted |")


def test_corner_of_place():
    assert datasheet.corner_of("ss") == "ss"
    assert datasheet.corner_of("ff, temp=-40") == "ff"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("slow")


def test_missing_row_fails():
    with pytest.raises(datasheet.DatasheetError):
        table([("eye", ["eye_near"], "mV")], {"eye_far": {"tt": 1.0}})
    with pytest.raises(datasheet.DatasheetError):
        table([("eye", ["eye_far"], "mV")], {})


def test_unlabelled_bench_fails():
    rows = {"odd": {"figure": "unknown.figure"}}
    with pytest.raises(datasheet.DatasheetError):
        table([("odd", ["odd"], "")], {"odd": {"tt": 1.0}}, rows)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\neye_far,tt,open,mV,extracted\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("eye_far,tt,111.8\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(headless)


def test_run_file_needs_exactly_one(tmp_path):
    for corner in ("tt", "ss"):
        folder = tmp_path / "spec" / "lane" / corner
        folder.mkdir(parents=True)
        (folder / "lane.dat").write_text("")
    assert datasheet.run_file(tmp_path, "lane", "lane.dat", "ss").parent.name == "ss"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_file(tmp_path, "lane", "lane.dat")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_file(tmp_path, "lane", "lane.dat", "ff")


def test_every_named_row_is_configured_and_labelled():
    rows = datasheet.read_rows("signoff/nelquo.toml")
    for _, entries in datasheet.ELECTRICAL:
        for _, names, _ in entries:
            for name in names:
                assert name in rows, name
                assert rows[name]["figure"].split(".")[0] in datasheet.LABELS, name


def test_status_by_row_words(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                     "| eye at the far end | at least 50 | 108.3 | mV | ss | 108.3 | 120.3 | met on the schematic |\n")
    assert datasheet.read_status(table) == {"eye at the far end": ["met on the schematic"]}
    rows = {"eye_far": {"figure": "lane.eye_min_mv", "min": 50, "about": "eye at the far end"},
            "eye_near": {"figure": "lane.eye_pad_mv", "min": 50}}
    lines = datasheet.all_rows_lines({"eye_far": {"tt": 111.8, "ss": 108.3, "ff": 120.3}}, rows,
                                     datasheet.read_status(table))
    assert "| `eye_far` | eye at the far end | 111.8 | 108.3 | 120.3 | at least 50 | extracted | met |" in lines
    assert lines[-1].endswith("| not run |")


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("row,where,value\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_status(table)
    table.write_text("| Row | Limit | Status |\n|---|---|---|\n| eye | at least 50 |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_status(table)


def test_selftest_time_in_milliseconds():
    text = datasheet.selftest_text({"selftest": {"tt": 378593, "ss": 156250, "ff": 1000}})
    assert "378,593 word clocks, 2.42 ms at 6.4 ns" in text

    assert "1.00 ms" in datasheet.selftest_text({"selftest": {"tt": 1000, "ss": 156250}})


def test_selftest_time_needs_a_value():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.selftest_text({})


def test_conditional_row_points_at_its_pending_key(tmp_path):
    rows = {"dac_far_threshold": {"figure": "dac_step.far_threshold_error_mv", "min": -3.125, "max": 3.125,
                                  "about": "far threshold"}}
    values = {"dac_far_threshold": {"tt": 0.5, "ss": -1.0, "ff": 0.5}}
    pending = tmp_path / "pending"
    pending.write_text("strongarm  not built\nmonitor:far_threshold  the common mode stays open\n")
    lines = datasheet.all_rows_lines(values, rows, {"far threshold": ["met on the schematic"]}, pending)
    assert lines[-1].endswith("| met with the pads at vdd/2 only, open as `monitor:far_threshold` |")

    pending.write_text("strongarm  not built\n")
    with pytest.raises(datasheet.DatasheetError, match="monitor:far_threshold"):
        datasheet.all_rows_lines(values, rows, {"far threshold": ["met on the schematic"]}, pending)


def git(root, *args):
    subprocess.run(["git", "-c", "user.name=nelquo", "-c", "user.email=nelquo@localhost", *args], cwd=root,
                   check=True, capture_output=True, text=True)


def commit_all(root, message):
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", message)
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True, capture_output=True,
                          text=True).stdout.strip()


@pytest.fixture
def sources(tmp_path):
    root = tmp_path / "project"
    for path in ("benches/lane.py", "tests/cases/model_tt.json", "tests/test_lane.py", "doc/notes.rst",
                 "doc/attempts/level_loop.rst", "README.md", "signoff/pending", "Makefile"):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(f"{path}\n")
    git(root, "init", "-q")
    return root, commit_all(root, "sources")


def test_commit_comes_from_the_record(tmp_path, sources):
    root, commit = sources
    (root / "README.md").write_text("the release candidate\n")
    later = commit_all(root, "README")
    run_record.write(tmp_path / "run", commit, True)
    record = datasheet.run_record_of(tmp_path / "run")
    assert record == {"commit": commit, "clean": True}
    assert datasheet.check_sources(record, root=root) == commit != later


def test_missing_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no run record"):
        datasheet.run_record_of(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", str(tmp_path), "--out", str(tmp_path / "d.md"),
                             "--no-plots"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no run record" in result.stderr
    assert not (tmp_path / "d.md").exists()


@pytest.mark.parametrize("text", ['{"commit": "383a806", "clean": tru', '{"commit": "383a806"}',
                                  '{"commit": "383a806", "clean": "yes"}', '{"commit": 383806, "clean": true}',
                                  '{"commit": "release", "clean": true}', '["383a806", true]', ''])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "run_record.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_record_of(tmp_path)


def test_dirty_record_is_refused_unless_allowed(tmp_path):
    run_record.write(tmp_path, "383a806", False)
    with pytest.raises(datasheet.DatasheetError, match="uncommitted changes"):
        datasheet.run_record_of(tmp_path)
    record = datasheet.run_record_of(tmp_path, allow_dirty=True)
    assert datasheet.check_sources(record) == "383a806 with uncommitted changes"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_sources(record, expect_of=tmp_path / "datasheet.md")


def test_sources_that_the_run_reads(sources):
    root, commit = sources
    for path in ("README.md", "doc/notes.rst", "signoff/pending", "tests/test_lane.py"):
        (root / path).write_text("edited\n")
    assert datasheet.changed_since(commit, root) == []
    for path in ("tests/cases/model_tt.json", "doc/attempts/level_loop.rst", "Makefile"):
        (root / path).write_text("edited\n")
    assert datasheet.changed_since(commit, root) == ["Makefile", "doc/attempts/level_loop.rst",
                                                     "tests/cases/model_tt.json"]


def test_run_in_the_tree_must_be_the_recorded_one(tmp_path, sources):
    root, commit = sources
    (root / "benches" / "lane.py").write_text("edited\n")
    with pytest.raises(datasheet.DatasheetError, match="benches/lane.py"):
        datasheet.check_sources({"commit": commit, "clean": True}, root=root)


def test_committed_datasheet_of_an_earlier_run(tmp_path, sources):
    root, earlier = sources
    committed = tmp_path / "datasheet.md"
    committed.write_text("# Nelquo\n\n" + "\n".join(datasheet.header_lines("signoff/nelquo.toml", earlier,
                                                                           root / "signoff" / "pending")) + "\n")
    assert datasheet.expected_commit(committed) == earlier

    (root / "README.md").write_text("edited\n")
    (root / "doc" / "notes.rst").write_text("edited\n")
    later = commit_all(root, "documents")
    assert datasheet.check_sources({"commit": later, "clean": True}, committed, root) == earlier

    (root / "tests" / "cases" / "model_tt.json").write_text("{}\n")
    latest = commit_all(root, "parameters")
    with pytest.raises(datasheet.DatasheetError, match="rebuild it from a new run"):
        datasheet.check_sources({"commit": latest, "clean": True}, committed, root)


def test_committed_datasheet_must_name_a_clean_run(tmp_path):
    committed = tmp_path / "datasheet.md"
    committed.write_text("Generated from the last `signoff run signoff/nelquo.toml` on the sources of commit "
                         "3f8d62b.\n")
    with pytest.raises(datasheet.DatasheetError, match="names no signoff run"):
        datasheet.expected_commit(committed)
    committed.write_text("from the release candidate, the `signoff run signoff/nelquo.toml` at commit 383a806 with "
                         "uncommitted changes.\n")
    with pytest.raises(datasheet.DatasheetError, match="uncommitted changes"):
        datasheet.expected_commit(committed)


def test_open_part_makes_the_run_a_release_candidate(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("nelquo:spec:logic_bench  out of reach\nmonitor:far_threshold  common mode\n"
                       "strongarm  not built\nkit-notes:mos_cap_damping  a find\nffe  not built\n")
    assert datasheet.open_items(pending) == ["strongarm", "ffe"]
    header = datasheet.header_lines("signoff/nelquo.toml", "383a806", pending)[0]
    assert header.startswith("Generated by `scripts/datasheet.py` (`make datasheet`) from the release candidate, "
                             "the `signoff run signoff/nelquo.toml` at commit 383a806. It is not a release, because "
                             "`signoff/pending` holds parts or rows not done (`strongarm`, `ffe`).")
    assert " the release," not in header


def test_run_without_open_parts_is_the_release(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("nelquo:spec:logic_bench  out of reach\n\nkit-notes:mos_cap_damping  a find\n")
    assert datasheet.open_items(pending) == []
    header = datasheet.header_lines("signoff/nelquo.toml", "383a806", pending)[0]
    assert "from the release, the `signoff run signoff/nelquo.toml` at commit 383a806. Edit" in header
    assert "candidate" not in header


def test_channel_plot_names_the_run(tmp_path):
    markers = (("lane", "lane.dat", datasheet.CORNERS), ("model", "scan_model.json", datasheet.CORNERS),
               ("model", "bathtub.json", datasheet.CORNERS), ("logic", "trace_nominal.json", ("tt",)))
    for bench, marker, corners in markers:
        for corner in corners:
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / marker).write_text("")
    commands = datasheet.plot_commands(tmp_path, tmp_path / "doc", "383a806")
    channel = next(command for command in commands if Path(command[1]).name == "plot_channel.py")
    assert channel[channel.index("--run") + 1] == "ngspice ac of channel/ of the signoff run of 383a806"
    for command in commands:
        if Path(command[1]).name != "plot_layout.py":
            assert any("383a806" in str(part) for part in command), command[1]

    assert plot_channel.title("ngspice ac of channel/ of the signoff run of 383a806").endswith(
        "\nngspice ac of channel/ of the signoff run of 383a806")
    with pytest.raises(SystemExit):
        plot_channel.main(["--out", str(tmp_path / "channel_loss.png")])
    with pytest.raises(SystemExit):
        plot_channel.main(["--out", str(tmp_path / "channel_loss.png"), "--run", " "])
    assert not (tmp_path / "channel_loss.png").exists()


def test_row_without_value_only_where_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("nelquo:spec:dac_far_threshold  no figure\nstrongarm  not built\n")
    assert datasheet.pending_rows(pending) == {"dac_far_threshold"}
    pending.write_text("strongarm  not built\n")
    assert datasheet.pending_rows(pending) == set()
