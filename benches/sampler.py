import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import sampler as measure  # noqa: E402
from sampler_deck import (PHASE_PERIOD, WINDOW_OPEN, BenchError, circuit, control,  # noqa: E402
                          edge_time, environment, read, run, steps, transistor_check)

UNTRIMMED_MV = [32, 16, 8, 4, 2]
RESIDUAL_MV = [8, 4, 2, 1, 0.5]
# offset loop: 6-step binary search of ofs_trim over -32..31 from code 0, the last step
# only keeps the code or lowers it by one
TRIM_UP = [16, 8, 4, 2, 1, 0]
TRIM_DOWN = [16, 8, 4, 2, 1, 1]
WAVES = ["xsmp.dq", "acc", "rest", "code", "cal_en", "xsmp.gip", "xsmp.gin", "inp", "inn", "of0", "of5", "xsmp.sclk"]


def plan():
    """Sample index of every window; one sample passes unused around each switch of cal_en."""
    untrimmed = list(range(1, 1 + len(UNTRIMMED_MV)))
    trim = list(range(untrimmed[-1] + 2, untrimmed[-1] + 2 + len(TRIM_UP)))
    residual = list(range(trim[-1] + 2, trim[-1] + 2 + len(RESIDUAL_MV)))
    return untrimmed, trim, residual


def opening(n):
    return edge_time(0, n) + WINDOW_OPEN


def main():
    env = environment()
    transistor_check(env["SIGNOFF_NETLIST"])
    vdd = env["vdd"]
    untrimmed, trim, residual = plan()

    # cal_en switches at the start of the window of the unused sample, one sample ahead of its search
    cal_on = opening(untrimmed[-1] + 1)
    cal_off = opening(trim[-1] + 1)
    cal = steps([0.0, vdd, 0.0], [0.0, cal_on, cal_off])
    done = [opening(n) + PHASE_PERIOD for n in (untrimmed[-1], trim[-1], residual[-1])]
    sar = [("acc", [opening(n) for n in untrimmed], UNTRIMMED_MV, UNTRIMMED_MV, (0.0, cal_on)),
           ("rest", [opening(n) for n in residual], RESIDUAL_MV, RESIDUAL_MV, (cal_off, done[2] + 1e-9))]
    trim_search = ([opening(n) for n in trim], TRIM_UP, TRIM_DOWN)

    # only ph0 runs, because the retiming chain plays no part in the offset and its clocks
    # would add time steps
    lines = circuit(env, [(0.0, 0.0)], [(0.0, 0.0)], cal, [(0.0, 0.0)], sar=sar, trim=trim_search, clocks="ph0")
    tstop = done[2] + 0.1e-9
    lines += control(tstop, "offset.dat", WAVES)
    cpu = run(env, "offset", lines, "sampler offset bench, offset loop at code 64 inside one run")
    time, waves = read(os.path.join(env["SIGNOFF_DIR"], "offset.dat"), WAVES + ["i_smp", "i_dac"])

    untrimmed_mv = measure.search_result(time, waves["acc"], done[0]) * 1e3
    code = measure.search_result(time, waves["code"], done[1])
    residual_mv = measure.search_result(time, waves["rest"], done[2]) * 1e3
    if abs(code - round(code)) > 0.05:
        raise BenchError(f"the trim search ended between codes ({code:.3f})")
    limit = sum(RESIDUAL_MV)
    figures = {
        "offset_untrimmed_mv": abs(untrimmed_mv),
        "offset_untrimmed_signed_mv": untrimmed_mv,
        "trim_code": round(code),
        "trim_at_end": int(round(code) in (-32, 31)),
        "residual_offset_mv": abs(residual_mv),
        "residual_signed_mv": residual_mv,
    }
    print(f"sampler: schematic transistors at corner {env['SIGNOFF_CORNER']}, mismatch seed "
          f"{os.environ.get('SIGNOFF_SEED', 'none')}, one ngspice run of {tstop * 1e9:.0f} ns, cpu {cpu:.0f} s; "
          f"ph0 clocks the sampler and its other clock inputs are held low, because the retiming chain "
          f"plays no part in the offset")
    print(f"offsets are the pad differential input at which the latch flips, found by binary search to "
          f"{UNTRIMMED_MV[-1]} and {RESIDUAL_MV[-1]} mV; a residual of {limit} mV or more is the end of its range")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)
