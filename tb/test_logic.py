import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

import harness
from measure.prbs import prbs13, gearbox, words


async def settle_rails(dut, cycles):
    rails = []
    for _ in range(cycles):
        await FallingEdge(dut.clk312)
        rails.append((int(dut.rail_msb.value), int(dut.rail_lsb.value),
                      int(dut.word_en.value)))
    return rails


@cocotb.test()
async def prbs_known_answer(dut):
    await harness.reset(dut)
    rails = await settle_rails(dut, 64)
    # each word is launched on the edge that ends its word_en cycle
    start = next(i for i, (_, _, en) in enumerate(rails) if en) + 1
    sent_msb = [m for m, _, _ in rails[start:start + 40]]
    sent_lsb = [l for _, l, _ in rails[start:start + 40]]
    bits = prbs13(32 * 20)
    known = "".join(str(b) for b in bits[13:29]) == "0110110110111100"
    want_msb, want_lsb = gearbox(words(bits))
    same = sent_msb == list(want_msb[:40]) and sent_lsb == list(want_lsb[:40])
    harness.record("prbs_known_answer", known and same,
                   f"PRBS13 after reset: bits 13 to 28 of measure/prbs.py are 0110110110111100 {known}, "
                   f"first 20 words on the rails equal to measure/prbs.py {same} (first bytes "
                   f"{sent_msb[0]:02x} {sent_lsb[0]:02x}, {sent_msb[1]:02x} {sent_lsb[1]:02x})")


@cocotb.test()
async def gearbox_order(dut):
    await harness.reset(dut)
    await harness.write_register(dut, harness.CONTROL, 0)
    lines, passed = [], True
    for value, first, second in ((0x00000001, (0x01, 0x01), (0x00, 0x00)),
                                 (0x80000000, (0x00, 0x00), (0x00, 0x80))):
        dut.word.value = value
        rails = await settle_rails(dut, 12)
        pairs = set()
        for i in range(4, 12):
            _, _, en = rails[i - 1]
            pairs.add((en, rails[i][:2]))
        # after a word_en cycle the first half is on the rails, then the second
        ok = pairs == {(1, first), (0, second)}
        passed &= ok
        halves = sorted(pairs, reverse=True)
        lines.append(f"word {value:#010x} gives rails " + ", ".join(f"{m:02x} {l:02x}" for _, (m, l) in halves))
    harness.record("gearbox_order", passed, "word port: " + "; ".join(lines))


@cocotb.test()
async def registers_read_and_write(dut):
    await harness.reset(dut)
    failed = []
    for address, value in ((harness.IDENTITY, 0x4E51), (harness.LATENCY, harness.reset_latency()),
                           (harness.DWELL, 2048), (harness.TRIM, 0x1010), (harness.CONTROL, 0x0002),
                           (harness.PRBS_SEED, 0x1FFF)):
        if await harness.read_register(dut, address) != value:
            failed.append(f"reset value of {address:#04x}")
    for address, value, mask in ((harness.TRIM, 0x1A05, 0x1F1F), (harness.OFFSET, 0x2B, 0x3F),
                                 (harness.THRESHOLD, 0x55, 0x7F), (harness.PHASE, 2, 3),
                                 (harness.LATENCY, 0x4321, 0xFFFF), (harness.DWELL, 77, 0xFFFF),
                                 (harness.PRBS_SEED, 0x0ABC, 0x1FFF)):
        await harness.write_register(dut, address, value)
        if await harness.read_register(dut, address) != value & mask:
            failed.append(f"write of {address:#04x}")
    await FallingEdge(dut.clk312)
    await FallingEdge(dut.clk312)
    outputs = (int(dut.trim_msb.value), int(dut.trim_lsb.value), int(dut.ofs_trim.value),
               int(dut.thr_code.value), int(dut.mon_phase.value))
    if outputs != (0x05, 0x1A, 0x2B, 0x55, 2):
        failed.append(f"outputs {outputs}")
    harness.record("registers_read_and_write", not failed,
                   "reset values and write-read of every setting register, settings on the outputs: "
                   + (", ".join(failed) or "all as written"))


@cocotb.test()
async def reset_values(dut):
    await harness.write_register(dut, harness.TRIM, 0x0303)
    await harness.write_register(dut, harness.CONTROL, 0b11)
    for _ in range(40):
        await FallingEdge(dut.clk312)
    await harness.reset(dut)
    await FallingEdge(dut.clk312)
    outputs = (int(dut.trim_msb.value), int(dut.trim_lsb.value), int(dut.thr_code.value),
               int(dut.ofs_trim.value), int(dut.cal_en.value))
    status = await harness.read_register(dut, harness.STATUS)
    passed = outputs == (16, 16, 64, 0, 0) and status == 0
    harness.record("reset_values", passed,
                   f"reset during offset calibration: trims, thr_code, ofs_trim, cal_en {outputs}, status {status:#x}")


class LevelTable:
    """Decisions straight from a level table, the stimulus of the loop cases below.

    It stands for no circuit: no pulse response, channel or noise, only the
    comparison that model/loops.py assumes, so the RTL can be held to its twin.
    """

    def __init__(self, levels, offset_mv, latency=None):
        self.levels = levels
        self.offset_mv = offset_mv
        # phase 0's latency from the package, so the lock step finds its words where the RTL looks
        self.latency = latency or harness.reset_latency() & 0xF
        self.sent = []

    def cycle(self, rail_msb, rail_lsb, trim_msb, trim_lsb, thr_code, ofs_trim, mon_phase, cal_en):
        self.sent.append((rail_msb, rail_lsb))
        if len(self.sent) < self.latency:
            return 0, 0
        msb, lsb = self.sent[-self.latency]
        table = self.levels(trim_msb, trim_lsb)
        flip = threshold_mv(thr_code) + self.offset_mv + trim_mv(ofs_trim)
        decisions = []
        for position in (mon_phase, mon_phase + 4):
            level = 2 * (msb >> position & 1) + (lsb >> position & 1)
            decisions.append(int((0.0 if cal_en else table[level]) > flip))
        del self.sent[:-8]
        return decisions[0], decisions[1]


def threshold_mv(code):
    return 6.25 * (code - 64)


def trim_mv(code):
    return 2.0 * code


def segments(msb_mv, lsb_mv):
    def levels(trim_msb, trim_lsb):
        msb = msb_mv * (1 + 0.01 * (trim_msb - 16))
        lsb = lsb_mv * (1 + 0.01 * (trim_lsb - 16))
        return (-msb - lsb, -msb + lsb, msb - lsb, msb + lsb)
    return levels


@cocotb.test()
async def loops_against_twin(dut):
    from lane import LaneLoop, results, start_selftest
    from model import loops

    levels = segments(186.0, 108.0)
    offset_mv = 15.0
    loop = LaneLoop(dut, LevelTable(levels, offset_mv))
    loop.start()
    await harness.reset(dut)
    await start_selftest(dut, loop, [(harness.DWELL, 1)])
    await loop.finished.wait()
    found = await results(dut)
    loop.stop()

    offset = loops.run_offset_loop(threshold_mv, trim_mv, offset_mv)
    level = loops.run_level_loop(levels, threshold_mv, trim_mv, offset_mv)
    same = (found["ofs_trim"] == offset.ofs_trim and found["flips"] == level.flips
            and (found["trim_msb"], found["trim_lsb"]) == (level.trim_msb, level.trim_lsb))
    harness.record("loops_against_twin", same and found["passed"],
                   f"level table 186 and 108 mV segments, +15 mV offset: RTL ofs_trim {found['ofs_trim']}, trims "
                   f"{found['trim_msb']}/{found['trim_lsb']}, flips {found['flips']}; model/loops.py ofs_trim "
                   f"{offset.ofs_trim}, trims {level.trim_msb}/{level.trim_lsb}, flips {level.flips}; "
                   f"step words {loop.step_words}")


@cocotb.test()
async def offset_flag_with_decisions_low(dut):
    from lane import results
    from model import loops

    await harness.reset(dut)
    dut.mon_dec.value = 0
    await harness.write_register(dut, harness.CONTROL, 0b11)
    for _ in range(2 * (loops.OFFSET_WORDS + 100)):
        await FallingEdge(dut.clk312)
    found = await results(dut)
    passed = (found["finished"] and not found["passed"] and found["flags"]["offset_range"]
              and found["ofs_trim"] == -32 and found["selftest_words"] == loops.OFFSET_WORDS)
    harness.record("offset_flag_with_decisions_low", passed,
                   f"decisions all low in calibration: ofs_trim {found['ofs_trim']}, offset flag "
                   f"{found['flags']['offset_range']}, words {found['selftest_words']}")


@cocotb.test()
async def lock_timeout_with_decisions_low(dut):
    from lane import results
    from model import loops

    words = loops.OFFSET_WORDS + loops.THR_SETTLE_WORDS + loops.HUNT_WORDS

    async def answer():
        # ones below ofs_trim 0 during calibration, then low
        while True:
            await FallingEdge(dut.clk312)
            ofs = int(dut.ofs_trim.value)
            dut.mon_dec.value = 3 if int(dut.cal_en.value) and ofs & 0x20 else 0

    await harness.reset(dut)
    task = cocotb.start_soon(answer())
    await harness.write_register(dut, harness.CONTROL, 0b11)
    for _ in range(2 * (words + 100)):
        await FallingEdge(dut.clk312)
    task.cancel()
    found = await results(dut)
    passed = (found["finished"] and found["flags"]["lock_timeout"] and found["step"] == "lock"
              and found["ofs_trim"] == -1 and found["selftest_words"] == words
              and not any(found["eyes"].values()))
    harness.record("lock_timeout_with_decisions_low", passed,
                   f"flip at ofs_trim 0 in calibration, then decisions low: ofs_trim {found['ofs_trim']}, "
                   f"step {found['step']}, lock time-out {found['flags']['lock_timeout']}, words {found['selftest_words']}")


@cocotb.test()
async def level_flags_on_a_level_table(dut):
    from lane import LaneLoop, results, start_selftest
    from model import loops

    # outer levels squashed to 205 mV, beyond what the trims and the flip search reach
    def squashed(trim_msb, trim_lsb):
        outer = 205.0 * (1 + 0.01 * (trim_msb + trim_lsb - 32) / 2)
        inner = 100.0 * (1 + 0.01 * (trim_msb - trim_lsb))
        return (-outer, -inner, inner, outer)

    lines, passed = [], True
    for levels, flag in ((squashed, "level_order"), (segments(150.0, 75.0), "trim_range")):
        loop = LaneLoop(dut, LevelTable(levels, 0.0))
        loop.start()
        await harness.reset(dut)
        await start_selftest(dut, loop, [(harness.DWELL, 16)])
        await loop.finished.wait()
        found = await results(dut)
        loop.stop()
        twin = loops.run_level_loop(levels, threshold_mv, trim_mv, 0.0)
        passed &= (found["flags"][flag] and found["step"] == "level" and not found["passed"]
                   and (found["trim_msb"], found["trim_lsb"]) == (twin.trim_msb, twin.trim_lsb)
                   and found["flips"] == twin.flips)
        lines.append(f"{flag} {found['flags'][flag]}, RTL trims {found['trim_msb']}/{found['trim_lsb']} "
                     f"flips {found['flips']}, twin {twin.trim_msb}/{twin.trim_lsb} flips {twin.flips}")
    harness.record("level_flags_on_a_level_table", passed, "; ".join(lines))
