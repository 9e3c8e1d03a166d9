import os

import pytest

from measure import ngspice

GOOD = """divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
op
print v(b)
.endc
.end
"""


def test_good_deck_runs_and_logs(tmp_path):
    (tmp_path / "good.sp").write_text(GOOD)
    log, cpu = ngspice.run(tmp_path, "good.sp")
    assert "v(b) = 6.000000e-01" in log
    assert (tmp_path / "good.log").read_text() == log
    assert cpu >= 0


def test_broken_deck_fails(tmp_path):
    (tmp_path / "broken.sp").write_text(GOOD.replace("r2 b 0 1k", "x2 b 0 no_such_cell"))
    with pytest.raises(ngspice.SimulationError, match="broken.sp"):
        ngspice.run(tmp_path, "broken.sp")


def test_stopped_run_fails_and_keeps_its_log(tmp_path):
    (tmp_path / "long.sp").write_text(GOOD.replace("op", "tran 1n 1 0 1n"))
    started = ngspice.Run(tmp_path, "long.sp")
    started.stop()
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        started.wait()
    assert started.cpu >= 0
    assert (tmp_path / "long.log").is_file()
    assert not (tmp_path / "long.out").exists()


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "missing.sp")


def test_extracted_cells_are_those_marked_above_their_subckt():
    from measure import ngspice as spice
    text = "\n".join(["* The cells of bench lane", "* driver, extracted by the project", "* driver",
                      ".subckt driver a b", "XM0 a b vss vss sg13_lv_nmos w=1u l=1u", ".ends",
                      "* predrv", ".subckt predrv a b", ".ends",
                      "* bias, extracted by the project", "R1 a b 1", ".subckt bias a", ".ends"])
    assert spice.extracted_cells(text) == ["driver"]
    assert spice.views(text) == "driver extracted, other blocks schematic"
    assert spice.views("* predrv\n.subckt predrv a\n.ends\n") == "schematic"
    with pytest.raises(ValueError):
        spice.extracted_cells("* x, extracted by the project\n.subckt\n")


@pytest.mark.parametrize("nice", [0, ngspice.BACKGROUND_NICE])
def test_run_takes_its_priority(tmp_path, nice):
    (tmp_path / "long.sp").write_text(GOOD.replace("op", "tran 1n 1 0 1n"))
    started = ngspice.Run(tmp_path, "long.sp", nice=nice)
    try:
        expected = min(19, os.getpriority(os.PRIO_PROCESS, 0) + nice)
        assert os.getpriority(os.PRIO_PROCESS, started.process.pid) == expected
    finally:
        started.stop()
        with pytest.raises(ngspice.SimulationError, match="stopped"):
            started.wait()
