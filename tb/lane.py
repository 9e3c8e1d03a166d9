import cocotb
from cocotb.triggers import Event, FallingEdge

import harness


class LaneLoop:
    """Closes the logic around the lane model, one model cycle a clk312 cycle.

    Outputs are read on the falling edge, where they hold what the rising edge
    launched, and mon_dec is driven there for the next rising edge.
    """

    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.cycles = 0
        self.start_cycle = None
        self.trace = []
        self.steps = []
        self.step_words = {}
        self.finished = Event()
        self.force_low_from_step = None
        self.running = False

    def start(self):
        self.running = True
        self.task = cocotb.start_soon(self.loop())

    def stop(self):
        self.running = False

    def mark_start(self):
        self.start_cycle = self.cycles
        self.trace = []
        self.steps = []
        self.step_words = {}
        self.finished = Event()

    def word_clock(self):
        return (self.cycles - (self.start_cycle or 0)) // 2

    async def loop(self):
        dut = self.dut
        probe = dut.probe
        mon = dut.mon_dec
        edge = FallingEdge(dut.clk312)
        cycle = self.lane.cycle
        last_codes = None
        last_step = None
        busy_before = 0
        counted = 0
        while self.running:
            await edge
            value = int(probe.value)
            cal_en = value & 1
            mon_phase = (value >> 1) & 3
            ofs = (value >> 3) & 0x3F
            ofs_trim = ofs - 64 if ofs & 0x20 else ofs
            thr_code = (value >> 9) & 0x7F
            trim_lsb = (value >> 16) & 0x1F
            trim_msb = (value >> 21) & 0x1F
            rail_lsb = (value >> 26) & 0xFF
            rail_msb = (value >> 34) & 0xFF
            busy = (value >> 42) & 1
            step = (value >> 43) & 7
            words_in_step = value >> 46

            mon0, mon1 = cycle(rail_msb, rail_lsb, trim_msb, trim_lsb, thr_code, ofs_trim, mon_phase, cal_en)
            if self.force_low_from_step is not None and busy and step >= self.force_low_from_step:
                mon0 = mon1 = 0
            mon.value = (int(mon1) << 1) | int(mon0)

            self.cycles += 1
            codes = value & ((1 << 26) - 1)
            if self.start_cycle is not None and (codes != last_codes or (busy, step) != last_step):
                words = (self.cycles - 1 - self.start_cycle) // 2
                self.trace.append((words, step if busy else 0, trim_msb, trim_lsb, ofs_trim, thr_code,
                                   mon_phase, cal_en))
                if (busy, step) != last_step:
                    self.steps.append((words, step if busy else 0))
                    # the step's own word count, as the sequencer held it a cycle before
                    if last_step and last_step[0]:
                        self.step_words[harness.STEP_NAMES[last_step[1]]] = counted
                last_codes = codes
                last_step = (busy, step)
            if busy_before and not busy:
                self.finished.set()
            busy_before = busy
            counted = words_in_step


async def start_selftest(dut, loop, settings=()):
    """Write the settings, then start the self-test with PRBS as the mission source."""
    for address, value in settings:
        await harness.write_register(dut, address, value)
    await FallingEdge(dut.clk312)
    loop.mark_start()
    await harness.write_register(dut, harness.CONTROL, 0b11)


async def results(dut):
    read = harness.read_register
    status = await read(dut, harness.STATUS)
    flags = await read(dut, harness.FLAGS)
    trim = await read(dut, harness.TRIM)
    ofs = await read(dut, harness.OFFSET)
    low = await read(dut, harness.WORDS_LOW)
    high = await read(dut, harness.WORDS_HIGH)
    eyes = {}
    for name, address in (("lower", harness.EYE_LOWER), ("middle", harness.EYE_MIDDLE),
                          ("upper", harness.EYE_UPPER)):
        value = await read(dut, address)
        eyes[name] = (value & 0x7F, (value >> 8) & 0x7F) if value >> 15 else None
    outer = await read(dut, harness.FLIPS_OUTER)
    inner = await read(dut, harness.FLIPS_INNER)
    phase = await read(dut, harness.PHASE)
    return {
        "busy": bool(status & 1),
        "finished": bool(status & 2),
        "passed": bool(status & 4),
        "step": harness.STEP_NAMES[(status >> 4) & 7],
        "lock_phase": (status >> 8) & 3,
        "flags": {name: bool(flags >> bit & 1) for bit, name in enumerate(harness.FLAG_NAMES)},
        "trim_msb": trim & 0x1F,
        "trim_lsb": (trim >> 8) & 0x1F,
        "ofs_trim": harness.signed6(ofs & 0x3F),
        "mon_phase": phase & 3,
        "selftest_words": (high << 16) | low,
        "eyes": eyes,
        "flips": {3: harness.signed6(outer & 0x3F), -3: harness.signed6((outer >> 8) & 0x3F),
                  1: harness.signed6(inner & 0x3F), -1: harness.signed6((inner >> 8) & 0x3F)},
    }
