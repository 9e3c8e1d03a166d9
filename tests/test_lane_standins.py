import importlib.util
import json
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.prbs import gearbox, prbs13, words  # noqa: E402

spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CYCLES = bench.CYCLES
STANDINS = ROOT / "tests/cases/standins.sp"
HEADER = """* typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_esd.lib
.temp 25
.param vdd=1.2
"""

# stand-in supply sinks in mA: driver, serializer with pre-drivers, five clock buffers, sampler with dac, bias
CURRENTS = {"p_driver_mw": 6.5, "p_serializer_mw": 2 * 0.25 + 2 * 0.5 + 4 * 0.5, "p_clock_mw": 5 * 0.4,
            "p_sampler_mw": 0.5 + 0.3, "p_bias_mw": 0.2}


def run_bench(folder, netlist):
    header = folder / "header.sp"
    header.write_text(HEADER)

    # the python gearbox stands in for the logic
    rail_msb, rail_lsb = gearbox(words(prbs13(2 * 8 * CYCLES)))
    rails = folder / "rails.txt"
    rails.write_text("".join(f"{m:02x} {l:02x}\n" for m, l in zip(rail_msb, rail_lsb)))
    codes = folder / "codes.json"
    codes.write_text(json.dumps({"trim_msb": 16, "trim_lsb": 16, "thr_code": 64, "ofs_trim": 0, "mon_phase": 0}))
    return subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "--header", str(header),
                           "--netlist", str(netlist), "--out", str(folder / "run"), "--behavioural",
                           "--rails", str(rails), "--codes", str(codes)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.fixture(scope="module")
def lane_run(tmp_path_factory):
    # a lane that cannot run for want of its channel is a failure, never a skip
    for path in (ROOT / "channel/channel.sp", ROOT / "channel/far_end.sp"):
        assert path.is_file(), f"{path} is missing, so the stand-in lane cannot run"
    folder = tmp_path_factory.mktemp("lane")
    done = run_bench(folder, STANDINS)
    assert done.returncode == 0, done.stderr
    return folder / "run", figures_of(done.stdout)


@pytest.fixture(scope="module")
def lane(lane_run):
    return lane_run[1]


def test_segment_is_error_free(lane):
    assert lane["symbols"] == 128
    assert lane["bits"] == 256
    assert lane["errors"] == 0
    assert lane["bit_errors"] == 0
    assert lane["bits_simulated"] >= 384


def test_far_end_eyes_through_the_channel(lane):
    # 200 mV at dc, closed part way by the channel's loss, and balanced because the stand-in driver is linear
    eyes = [lane["eye_upper_mv"], lane["eye_mid_mv"], lane["eye_lower_mv"]]
    assert all(100 < eye < 170 for eye in eyes)
    assert max(eyes) / min(eyes) < 1.15
    assert lane["eye_min_mv"] == pytest.approx(min(eyes), abs=1e-3)


def test_common_mode_at_the_pads(lane):
    assert lane["vcm_min_v"] == pytest.approx(0.6, abs=2e-3)
    assert lane["vcm_max_v"] == pytest.approx(0.6, abs=2e-3)


def test_energy_from_known_currents(lane):
    for name, current in CURRENTS.items():
        assert lane[name] == pytest.approx(1.2 * current, rel=0.01)
    total = 1.2 * sum(CURRENTS.values()) * 1e-3 * 128 * 400e-12 / 256
    assert lane["energy_pj_per_bit"] == pytest.approx(total * 1e12, rel=0.01)


def test_monitor_and_timing(lane):
    assert lane["monitor_errors"] == 0
    # two decisions of each of the segment's 16 bytes, the last ones taken in the tail
    assert lane["monitor_decisions"] == 32
    # the stand-in keeps both decisions of a byte three cycles after its launch
    assert lane["monitor_latency"] == 3
    # the stand-in sampler fires 220 ps after ph0, a few tens of ps after the pad UI centre
    assert 0 < lane["sample_instant_ps"] < 40
    # one clk312 cycle of pipeline, the channel's 650 ps and little else
    assert 3.8 < lane["latency_ns"] < 4.0


def test_run_ending_before_the_last_monitor_decisions_fails(lane_run, tmp_path):
    # the stand-in's decisions of the segment's last byte come out on the clk312 edge at 84.2 ns
    folder = lane_run[0]
    lines = (folder / bench.WAVEFILE).read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 84.0e-9]
    (tmp_path / bench.WAVEFILE).write_text("\n".join(kept) + "\n")
    sent = bench.stimulus(*bench.read_rails(folder / "rails.txt"))[0]
    assert bench.measure_run(folder, sent, 1.2, 0)["monitor_decisions"] == 32
    with pytest.raises(bench.BenchError, match="decisions"):
        bench.measure_run(tmp_path, sent, 1.2, 0)


def test_supply_ripple_and_decap_area(lane):
    # constant sinks behind the package leave only the switching stand-ins' small ripple
    for supply in ("vdd_drv", "vdd_ser", "vdd_clk", "vdd_smp", "vdd_bias", "ground"):
        assert 0 <= lane[f"ripple_{supply}_mv"] < 20
    # five 80 x 80 um MIM stand-ins and half again for layout
    assert lane["decap_area_um2"] == pytest.approx(1.5 * 5 * 6400)


def run_with_table(folder, monkeypatch, capsys, tabled, found):
    """The bench with the table's codes and the self-test's given; None for a table without the corner."""
    header = folder / "header.sp"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(bench, "logic_rails", lambda folder: gearbox(words(prbs13(2 * 8 * CYCLES))))
    monkeypatch.setattr(bench, "tabled_codes", lambda corner: (dict(tabled), None) if tabled else
                        (None, f"lane_codes.toml holds no codes for corner {corner}"))
    monkeypatch.setattr(bench, "logic_codes", lambda *args: (dict(found), None, {"passed": True, "flags": {}}))
    monkeypatch.setattr(sys, "argv", ["lane.py", "--header", str(header), "--netlist", str(STANDINS),
                                      "--out", str(folder / "run"), "--behavioural"])
    handler = signal.getsignal(signal.SIGTERM)
    try:
        assert bench.main() == 0
    finally:
        signal.signal(signal.SIGTERM, handler)
    return capsys.readouterr().out


def test_run_with_other_codes_than_the_table_is_run_again(tmp_path, monkeypatch, capsys):
    tabled = {"trim_msb": 16, "trim_lsb": 16, "ofs_trim": 0, "mon_phase": 0, "thr_code": 64}
    printed = run_with_table(tmp_path, monkeypatch, capsys, tabled, dict(tabled, trim_msb=21, ofs_trim=-3))
    assert "so the transistor run started with them was stopped and run again" in printed
    assert "stopped transistor run" in printed
    assert re.search(r"transistor run: [\d,]+ time points, [\d,]+ of them rejected, [\d,]+ Newton iterations", printed)
    deck = (tmp_path / "run/lane.sp").read_text()
    assert re.search(r"(?m)^rs_tm0 static_hi tm0 ", deck) and re.search(r"(?m)^rs_of2 static_hi of2 ", deck)
    figures = figures_of(printed)
    assert figures["errors"] == 0
    assert figures["codes_tabled"] == 0


# stands in for ngspice with the waves of the stand-in lane at the same codes, to keep the test short
REPLAY = """#!/bin/sh
cp {waves} lane.dat
echo "Transient timepoints = 1"
echo "Rejected timepoints = 0"
echo "Transient iterations = 1"
"""


@pytest.mark.parametrize("tabled, printed", [
    (True, "the transistor run started with the codes of lane_codes.toml beside the block runs and the self-test"),
    (False, "holds no codes for corner tt, so the transistor run followed the self-test and codes_tabled is 0"),
])
def test_codes_tabled_where_the_table_holds_the_codes_or_not(lane_run, tmp_path, monkeypatch, capsys, tabled,
                                                             printed):
    replay = tmp_path / "bin/ngspice"
    replay.parent.mkdir()
    replay.write_text(REPLAY.format(waves=lane_run[0] / bench.WAVEFILE))
    replay.chmod(0o755)
    monkeypatch.setenv("PATH", f"{replay.parent}:{os.environ['PATH']}")
    codes = {"trim_msb": 16, "trim_lsb": 16, "ofs_trim": 0, "mon_phase": 0, "thr_code": 64}
    shown = run_with_table(tmp_path, monkeypatch, capsys, codes if tabled else None, codes)
    assert printed in shown
    assert "stopped transistor run" not in shown
    figures = figures_of(shown)
    assert figures["errors"] == 0
    assert figures["codes_tabled"] == int(tabled)


def test_missing_decap_fails_without_figures(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(re.sub(r"(?s)\.subckt decap_ser .*?\.ends decap_ser\n", "", STANDINS.read_text()))
    done = run_bench(tmp_path, broken)
    assert done.returncode != 0
    assert not figures_of(done.stdout)


def test_missing_cell_fails_without_figures(tmp_path):
    broken = tmp_path / "broken.sp"
    text = STANDINS.read_text()
    broken.write_text(re.sub(r"(?s)\.subckt sampler .*?\.ends sampler\n", "", text))
    done = run_bench(tmp_path, broken)
    assert done.returncode != 0
    assert not figures_of(done.stdout)
    assert "ngspice failed" in done.stderr


def test_stand_ins_are_refused_as_the_lane(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(HEADER)
    done = subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "--header", str(header),
                           "--netlist", str(STANDINS), "--out", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "ideal elements" in done.stderr


def test_missing_header_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "--header", str(tmp_path / "none.sp"),
                           "--netlist", str(STANDINS), "--out", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "does not exist" in done.stderr


def test_levels_as_sent_are_even(lane):
    # the stand-in driver is linear, so the levels are even wherever they are read
    for name in ("rlm_pad_trimmed", "rlm_far_trimmed", "rlm_instant_trimmed"):
        assert lane[name] == pytest.approx(1.0, abs=0.01)
    assert not [name for name in lane if "untrimmed" in name]
    assert lane["level_trimmed_p3_mv"] == pytest.approx(-lane["level_trimmed_m3_mv"], rel=0.02)
    assert lane["level_trimmed_p3_mv"] == pytest.approx(3 * lane["level_trimmed_p1_mv"], rel=0.02)
