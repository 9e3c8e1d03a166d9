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
    assert "".join(str(b) for b in bits[13:29]) == "0110110110111100"
    want_msb, want_lsb = gearbox(words(bits))
    assert sent_msb == list(want_msb[:40]), (sent_msb[:4], list(want_msb[:4]))
    assert sent_lsb == list(want_lsb[:40])


@cocotb.test()
async def gearbox_order(dut):
    await harness.reset(dut)
    await harness.write_register(dut, harness.CONTROL, 0)
    for value, first, second in ((0x00000001, (0x01, 0x01), (0x00, 0x00)),
                                 (0x80000000, (0x00, 0x00), (0x00, 0x80))):
        dut.word.value = value
        rails = await settle_rails(dut, 12)
        pairs = set()
        for i in range(4, 12):
            _, _, en = rails[i - 1]
            pairs.add((en, rails[i][:2]))
        # after a word_en cycle the first half is on the rails, then the second
        assert pairs == {(1, first), (0, second)}, (hex(value), pairs)


@cocotb.test()
async def registers_read_and_write(dut):
    await harness.reset(dut)
    assert await harness.read_register(dut, harness.IDENTITY) == 0x4E51
    assert await harness.read_register(dut, harness.LATENCY) == 0x3333
    assert await harness.read_register(dut, harness.DWELL) == 2048
    assert await harness.read_register(dut, harness.TRIM) == 0x1010
    for address, value, mask in ((harness.TRIM, 0x1A05, 0x1F1F), (harness.OFFSET, 0x2B, 0x3F),
                                 (harness.THRESHOLD, 0x55, 0x7F), (harness.PHASE, 2, 3),
                                 (harness.LATENCY, 0x4321, 0xFFFF), (harness.DWELL, 77, 0xFFFF)):
        await harness.write_register(dut, address, value)
        assert await harness.read_register(dut, address) == value & mask
    await FallingEdge(dut.clk312)
    await FallingEdge(dut.clk312)
    assert int(dut.trim_msb.value) == 0x05
    assert int(dut.trim_lsb.value) == 0x1A
    assert int(dut.ofs_trim.value) == 0x2B
    assert int(dut.thr_code.value) == 0x55
    assert int(dut.mon_phase.value) == 2


@cocotb.test()
async def reset_values(dut):
    await harness.write_register(dut, harness.TRIM, 0x0303)
    await harness.reset(dut)
    await FallingEdge(dut.clk312)
    assert int(dut.trim_msb.value) == 16
    assert int(dut.thr_code.value) == 64
    assert int(dut.cal_en.value) == 0
    assert await harness.read_register(dut, harness.STATUS) == 0
