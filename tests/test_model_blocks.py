import numpy as np
import pytest

from model import blocks
from model.blocks import BlockError


def test_subckt_ports_with_continuations(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text("* cells\n.subckt sampler inp inn refp\n+ mon_dec0 mon_dec1 vdd vss len=2u\nx1 a b c\n.ends\n")
    assert blocks.subckt_ports(path, "sampler") == ["inp", "inn", "refp", "mon_dec0", "mon_dec1", "vdd", "vss"]
    with pytest.raises(BlockError):
        blocks.subckt_ports(path, "driver")


def test_netlist_kind_from_the_extracted_mark(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* driver, extracted by signoff\n.subckt driver txp txn\n.ends\n.subckt bias iref\n.ends\n")
    assert blocks.netlist_kind(path) == "driver extracted, other blocks schematic"
    path.write_text("* driver\n.subckt driver txp txn\n.ends\n")
    assert blocks.netlist_kind(path) == "schematic"
    path.write_text("* bias, extracted by signoff\n.subckt\n")
    with pytest.raises(BlockError):
        blocks.netlist_kind(path)
    with pytest.raises(BlockError):
        blocks.netlist_kind(tmp_path / "missing.spice")


def test_echoed_rows_and_garbled_lines():
    log = "noise\ndcgain 0.909\nother 1 2\n"
    assert blocks.echoed(log, "dcgain", 1).tolist() == [[0.909]]
    with pytest.raises(BlockError):
        blocks.echoed("dcgain 0.9 1.0\n", "dcgain", 1)
    with pytest.raises(BlockError):
        blocks.echoed("dcgain nan-ish\n", "dcgain", 1)
    with pytest.raises(BlockError):
        blocks.echoed("nothing here\n", "dcgain", 1)


def test_ramp_threshold_known_answer():
    inputs = np.arange(10.0)
    assert blocks.ramp_threshold(inputs, [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]) == pytest.approx(3.5)
    assert blocks.ramp_threshold(2 * inputs, [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]) == pytest.approx(7.0)


def test_ramp_threshold_alternating_decisions_take_the_middle():
    inputs = np.arange(10.0)
    assert blocks.ramp_threshold(inputs, [0, 0, 0, 1, 0, 1, 0, 1, 1, 1]) == pytest.approx(4.5)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1, 0, 0, 0, 0, 0, 0], [0] * 10, [1] * 10, [0, 0, 2, 1, 1, 1, 1, 1, 1, 1]])
def test_ramp_threshold_without_a_rising_flip_fails(decisions):
    with pytest.raises(BlockError):
        blocks.ramp_threshold(np.arange(10.0), decisions)


def test_ramp_threshold_garbled_inputs_fail():
    with pytest.raises(BlockError):
        blocks.ramp_threshold(np.arange(10.0)[::-1], [0] * 5 + [1] * 5)
    with pytest.raises(BlockError):
        blocks.ramp_threshold(np.arange(9.0), [0] * 5 + [1] * 5)


def test_impulse_response_of_a_delay():
    df = 5e6
    freq = df * np.arange(1, 12001)
    delay = 650e-12
    response = blocks.impulse_response(freq, 0.5 * np.exp(-2j * np.pi * freq * delay), 0.5)
    assert response.sum() == pytest.approx(0.5, rel=1e-6)
    assert np.argmax(response) == round(delay / blocks.STEP_DT)
    half = blocks.impulse_response(freq, 0.25 * np.exp(-2j * np.pi * freq * delay), 0.25)
    assert half.max() == pytest.approx(response.max() / 2)


def test_impulse_response_refuses_a_bad_grid():
    freq = 5e6 * np.arange(1, 101)
    with pytest.raises(BlockError):
        blocks.impulse_response(freq ** 1.01, np.ones(100), 1.0)
    with pytest.raises(BlockError):
        blocks.impulse_response(freq, np.ones(99), 1.0)


def step_wave(edge, height, sign=1, rise=50e-12):
    time = np.arange(0, 20e-9, 1e-12)
    wave = np.clip((time - edge + rise / 2) / rise, 0, 1) * height
    return time, wave if sign > 0 else height - wave


def test_step_crossing_rise_and_fall():
    time, wave = step_wave(5e-9, 0.4)
    assert blocks.step_crossing(time, wave, 5.1e-9, 1) == pytest.approx(5e-9, abs=1e-12)
    time, wave = step_wave(7e-9, 0.2, sign=-1)
    assert blocks.step_crossing(time, wave, 6.9e-9, -1) == pytest.approx(7e-9, abs=1e-12)
    with pytest.raises(BlockError):
        blocks.step_crossing(time, wave, 6.9e-9, 1)


def test_step_crossing_without_a_step_fails():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(BlockError):
        blocks.step_crossing(time, np.zeros_like(time), 5e-9, 1)


def test_step_response_height_and_sign():
    time, wave = step_wave(5e-9, 0.4)
    step = blocks.step_response(time, wave, 5e-9, 1)
    per_ui = round(blocks.UI / blocks.STEP_DT)
    assert step.size == (blocks.PRE_STEP + blocks.STEP_SYMBOLS - 1) * per_ui
    assert step[0] == pytest.approx(0) and step[-1] == pytest.approx(0.4)
    time, wave = step_wave(5e-9, 0.4, sign=-1)
    assert blocks.step_response(time, wave, 5e-9, -1)[-1] == pytest.approx(0.4)


def test_read_latency(tmp_path):
    path = tmp_path / "nelquo_pkg.sv"
    path.write_text("package p;\n" + "".join(f"  localparam int LATENCY_PH{k} = {3 + k // 2};\n" for k in range(4))
                    + "  localparam int LATENCY_DEPTH = 15;\nendpackage\n")
    assert blocks.read_latency(path)[0] == [3, 3, 4, 4]
    values, source = blocks.read_latency(tmp_path / "none.sv")
    assert values == [3, 3, 3, 3] and "not found" in source
    path.write_text("localparam int LATENCY_PH0 = 4;\n")
    values, source = blocks.read_latency(path)
    assert values == [3, 3, 3, 3] and "LATENCY_PH1" in source


def write_levels(folder, broken=None):
    for prefix in ("tm", "tl"):
        for m in (0, 1):
            for l in (0, 1):
                level = 1e-3 * (200 * (2 * m - 1) + 100 * (2 * l - 1))
                rows = [f"{code:.7e} {level * (1 + 0.01 * (code - 16)):.7e} 0.6" for code in range(32)]
                if broken == (prefix, m, l):
                    rows = rows[:20]
                (folder / f"level_{prefix}_{m}{l}.dat").write_text(" v-sweep level common\n" + "\n".join(rows) + "\n")


def test_measure_levels_places_each_symbol(tmp_path):
    write_levels(tmp_path)
    table, low, high = blocks.measure_levels(tmp_path)
    assert table["msb"][16].tolist() == pytest.approx([-300, -100, 100, 300])
    assert table["lsb"][31][3] == pytest.approx(300 * 1.15)
    assert (low, high) == (0.6, 0.6)


def test_measure_levels_short_sweep_fails(tmp_path):
    write_levels(tmp_path, broken=("tl", 1, 0))
    with pytest.raises(BlockError):
        blocks.measure_levels(tmp_path)


def test_measure_levels_missing_file_fails(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "level_tm_01.dat").unlink()
    with pytest.raises(ValueError):
        blocks.measure_levels(tmp_path)


def test_measure_dac(tmp_path):
    rows = [f"{code:.7e} {6.25e-3 * (code - 64):.7e}" for code in range(128)]
    (tmp_path / "dac.dat").write_text(" v-sweep threshold\n" + "\n".join(rows) + "\n")
    assert blocks.measure_dac(tmp_path)[[0, 64, 112]] == pytest.approx([-400, 0, 300])
    (tmp_path / "dac.dat").write_text(" v-sweep threshold\n" + "\n".join(rows[:100]) + "\n")
    with pytest.raises(BlockError):
        blocks.measure_dac(tmp_path)


def test_driver_deck_gate_levels_and_unknown_ports(tmp_path):
    ports = ["txp", "txn", "gp_mp", "gn_mp", "gp_mn", "gn_mn", "gp_lp", "gn_lp", "gp_ln", "gn_ln",
             "tm0", "tm1", "tm2", "tm3", "tm4", "tl0", "tl1", "tl2", "tl3", "tl4", "vbn", "vbc", "vdd", "vss"]
    lines = blocks.driver_deck("h", "n", "c", "f", ports, 1.2)
    text = "\n".join(lines)
    # the last state (msb 1, lsb 1) turns the p legs' gates low and the n legs' gates high
    last = text[text.rindex("alter vgp_mp"):]
    assert "alter vgp_mp dc = 0\n" in last and "alter vgn_mn dc = 1.2\n" in last
    with pytest.raises(BlockError):
        blocks.driver_deck("h", "n", "c", "f", ports + ["extra"], 1.2)


def test_step_pattern_covers_every_kind_of_step():
    msb, lsb = blocks.step_pattern()
    levels = 2 * (2 * msb - 1) + (2 * lsb - 1)
    seen = {}
    for symbol, (kind, sign) in blocks.STEPS.items():
        before, after = levels[symbol - 1], levels[symbol]
        moved = ("msb" if msb[symbol] != msb[symbol - 1] else "") + ("lsb" if lsb[symbol] != lsb[symbol - 1] else "")
        expected = {"msb": "msb", "lsb": "lsb", "msblsb": "joint"}[moved] + ("_outer" if abs(after) == 3 else "_inner")
        assert kind == expected and np.sign(after - before) == sign
        # the window before the step holds still
        assert np.all(levels[symbol - blocks.PRE_STEP:symbol] == before)
        seen.setdefault(kind, set()).add(sign)
    assert all(signs == {-1, 1} for signs in seen.values()) and sorted(seen) == sorted(blocks.KINDS)
    for symbol, sign in blocks.SYMMETRIC.items():
        assert levels[symbol] == -levels[symbol - 1] and np.sign(levels[symbol]) == sign
    assert sorted({symbol % 8 for symbol, sign in blocks.SYMMETRIC.items() if abs(levels[symbol]) == 3}) == list(range(8))
    assert sorted({symbol % 8 for symbol, sign in blocks.SYMMETRIC.items() if abs(levels[symbol]) == 1}) == list(range(8))


def write_offset_runs(folder, thresholds_mv, swap=False, unresolved=False, vdd=1.2):
    start = blocks.FIRST_EDGE + blocks.RAMP_START
    ramps = {}
    for code in blocks.OFFSET_CODES:
        expected = blocks.OFFSET_STEP_GUESS_MV * code
        low, high = min(expected, 0) - blocks.RAMP_MARGIN_MV, max(expected, 0) + blocks.RAMP_MARGIN_MV
        ramps[code] = (start, start + blocks.RAMP_DECISIONS[code] * blocks.PHASE_PERIOD, 1e-3 * low, 1e-3 * high)
    time = np.arange(0, max(ramp[1] for ramp in ramps.values()) + blocks.PHASE_PERIOD, 5e-12)
    # sclk low (evaluating) for the second half of each 1.6 ns period, from 0.3 ns into the ramp
    phase = ((time - start - 0.3e-9) % blocks.PHASE_PERIOD) / blocks.PHASE_PERIOD
    sclk = np.where(phase < 0.5, 0.0, vdd)
    for index, code in enumerate(blocks.OFFSET_CODES):
        _, stop, low, high = ramps[code]
        ramp = np.interp(time, [0, start, stop], [low, low, high])
        # the decision is the input at the last falling clock edge against the threshold
        falls = np.flatnonzero((sclk[1:] < vdd / 2) & (sclk[:-1] > vdd / 2)) + 1
        held = np.full(time.size, ramp[0])
        for fall in falls:
            held[fall:] = ramp[fall]
        split = np.where(held > 1e-3 * thresholds_mv[index], vdd, -vdd)
        if unresolved:
            split[np.abs(held - 1e-3 * thresholds_mv[index]) < 1e-3] = 0.0
        outa, outb = (split > 0) * vdd, (split < 0) * vdd
        if swap:
            outa, outb = outb, outa
        rows = np.column_stack((time, 0.6 + ramp / 2, 0.6 - ramp / 2, sclk, outa, outb))
        header = " time v(inp) v(inn) v(xsmp.sclk) v(xsmp.outa) v(xsmp.outb)\n"
        (folder / f"offset_{index}.dat").write_text(header + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))
    return ramps


@pytest.mark.parametrize("swap", [False, True])
def test_measure_offsets_known_thresholds(tmp_path, swap):
    ramp = write_offset_runs(tmp_path, [-37.0, 1.0, 33.0], swap=swap)
    found = blocks.measure_offsets(tmp_path, ramp, 1.2)
    assert found[-16] == pytest.approx(-37.0, abs=2.1)
    assert found[0] == pytest.approx(1.0, abs=1.1)
    assert found[16] == pytest.approx(33.0, abs=2.1)


def test_measure_offsets_leave_out_unresolved_evaluations(tmp_path):
    ramp = write_offset_runs(tmp_path, [-37.0, 1.0, 33.0], unresolved=True)
    assert blocks.measure_offsets(tmp_path, ramp, 1.2)[0] == pytest.approx(1.0, abs=1.1)


def test_measure_offsets_threshold_outside_the_ramp_fails(tmp_path):
    ramp = write_offset_runs(tmp_path, [-37.0, 20.0, 33.0])
    assert ramp[0][3] < 20e-3
    with pytest.raises(BlockError):
        blocks.measure_offsets(tmp_path, ramp, 1.2)


def code_bits_of_deck_expression(line, code):
    """Evaluate a behavioural bit source of a deck at a code, as ngspice would."""
    import math
    expression = line.split("v = ", 1)[1].replace("{vdd}", "1").replace("floor", "math.floor")
    expression = expression.replace("v(code)", str(code)).replace("v(tmcode)", str(code)).replace("v(tlcode)", str(code))
    return eval(expression, {"math": math})


def test_deck_code_bits_at_every_code():
    dac = blocks.dac_deck("h", "n", [f"th{bit}" for bit in range(7)] + ["refp", "refn", "vdd", "vss"], 1.2)
    sources = [line for line in dac if line.startswith("bth")]
    for code in range(128):
        assert [code_bits_of_deck_expression(line, code) for line in sources] == [(code >> bit) & 1 for bit in range(7)]
    ports = ["txp", "txn", "gp_mp", "gn_mp", "gp_mn", "gn_mn", "gp_lp", "gn_lp", "gp_ln", "gn_ln",
             "tm0", "tm1", "tm2", "tm3", "tm4", "tl0", "tl1", "tl2", "tl3", "tl4", "vbn", "vbc", "vdd", "vss"]
    sources = [line for line in blocks.driver_deck("h", "n", "c", "f", ports, 1.2) if line.startswith("btm")]
    for code in range(32):
        assert [code_bits_of_deck_expression(line, code) for line in sources] == [(code >> bit) & 1 for bit in range(5)]


def dac_step_record(tau_up, tau_down, low=-0.285, high=0.285, dt=1e-9):
    time = np.arange(0, blocks.DAC_STEP_CHANGES[1] + blocks.DAC_STEP_HOLD + dt, dt)
    first, second = blocks.DAC_STEP_CHANGES
    threshold = np.full(time.size, low)
    up = (time >= first) & (time < second)
    threshold[up] = high + (low - high) * np.exp(-(time[up] - first) / tau_up)
    down = time >= second
    start = high + (low - high) * np.exp(-(second - first) / tau_up)
    threshold[down] = low + (start - low) * np.exp(-(time[down] - second) / tau_down)
    return time, threshold


def test_dac_step_responses_on_the_cycle_grid():
    time, threshold = dac_step_record(128e-9, 64e-9)
    up, down = blocks.dac_step_responses(time, threshold, (-0.285, 0.285))
    assert up.size == down.size == int(blocks.DAC_STEP_HOLD // blocks.CYCLE)
    assert up[0] == pytest.approx(0, abs=1e-6) and down[0] == pytest.approx(0, abs=1e-6)
    # 40 cycles of 3.2 ns are one time constant up and two down
    assert up[40] == pytest.approx(1 - np.exp(-1), abs=1e-3)
    assert down[40] == pytest.approx(1 - np.exp(-2), abs=1e-3)
    assert up[-1] == pytest.approx(1, abs=1e-6)


def test_dac_step_responses_that_do_not_settle_fail():
    time, threshold = dac_step_record(800e-9, 64e-9)
    with pytest.raises(BlockError, match="not from 0 to 1"):
        blocks.dac_step_responses(time, threshold, (-0.285, 0.285))
    time, threshold = dac_step_record(128e-9, 64e-9)
    with pytest.raises(BlockError, match="not from 0 to 1"):
        blocks.dac_step_responses(time, threshold, (0.285, -0.285))


def test_dac_step_responses_garbled_or_short_records_fail():
    time, threshold = dac_step_record(128e-9, 64e-9)
    with pytest.raises(BlockError, match="record ends"):
        blocks.dac_step_responses(time[:-500], threshold[:-500], (-0.285, 0.285))
    broken = threshold.copy()
    broken[10] = np.nan
    with pytest.raises(BlockError):
        blocks.dac_step_responses(time, broken, (-0.285, 0.285))
    with pytest.raises(BlockError):
        blocks.dac_step_responses(time, threshold[:-1], (-0.285, 0.285))
    with pytest.raises(BlockError, match="same"):
        blocks.dac_step_responses(time, threshold, (0.1, 0.1))


def test_dac_step_deck_codes_and_ports():
    ports = ["inp", "inn", "refp", "refn", "p0", "p0b", "p90", "p90b", "p180", "p180b", "p270", "p270b", "c312",
             "c312b", "mp0", "mp1", "cal_en", "of0", "of1", "of2", "of3", "of4", "of5", "vbs", "mon_dec0", "mon_dec1",
             "vdd", "vss"]
    lines = blocks.dac_step_deck("h", "n", ports, 1.2)
    codes = [0, 0, 0]
    for line in lines:
        if line.startswith("vth"):
            bit = int(line[3])
            values = line.split("pwl(")[1].rstrip(")").split()[1::2]
            levels = [values[0], values[2], values[4]]
            for k, level in enumerate(levels):
                codes[k] |= (level == "{vdd}") << bit
    assert codes == [16, 112, 16]
    sampler = next(line for line in lines if line.startswith("xsmp"))
    assert sampler.split()[5:7] == ["low", "high"]
    with pytest.raises(BlockError, match="not known"):
        blocks.dac_step_deck("h", "n", ports + ["spare"], 1.2)
