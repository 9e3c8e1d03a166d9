#!/usr/bin/env python3
import json
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.prbs import PERIOD, levels as prbs_levels, prbs13  # noqa: E402
from model import blocks  # noqa: E402
from model.bathtub import best_phase, rate_at, width, write_bathtub  # noqa: E402
from model.compare import write_scan  # noqa: E402
from model.lane_model import LaneModel, ParamsError  # noqa: E402

NOISE_MV = 2.0
JITTER_PS = 5.0
SEED = 1
PREAMBLE = 64
SEGMENT = 128
TAIL = 16
EYES = ("upper", "mid", "lower")


class BenchError(RuntimeError):
    pass


def lane_sequence():
    """The lane bench's symbols: preamble, compared segment and tail of PRBS13 from its seed."""
    return prbs_levels(prbs13(2 * (PREAMBLE + SEGMENT + TAIL))), (PREAMBLE, PREAMBLE + SEGMENT)


def whole_prbs():
    return prbs_levels(prbs13(2 * PERIOD))


def selftest(params_path, folder, corner):
    sys.path.insert(0, str(ROOT / "tb"))
    try:
        from runs import LogicRunError, run_selftest
    except ImportError as error:
        raise BenchError(f"the logic's self-test runner cannot be imported: {error}") from None
    try:
        found = run_selftest(params_path, folder, corner)
    except LogicRunError as error:
        raise BenchError(str(error)) from None
    for key in ("trim_msb", "trim_lsb", "ofs_trim", "selftest_words", "eyes", "flags", "passed"):
        if key not in found:
            raise BenchError(f"the self-test result has no {key}")
    return found


def rtl_openings(eyes, lane):
    """Openings of the RTL's scan from its first and last clean code of each eye, in mV of the DAC's mean step."""
    step = (lane.threshold_mv(127) - lane.threshold_mv(0)) / 127
    openings = {}
    for name, key in (("upper", "upper"), ("mid", "middle"), ("lower", "lower")):
        if key not in eyes:
            raise BenchError(f"the self-test result has no {key} eye")
        first, last = eyes[key] or (1, 0)
        openings[name] = (last - first + 1) * step
    return openings


def figures_of(lane, found):
    trims = {"trim_msb": int(found["trim_msb"]), "trim_lsb": int(found["trim_lsb"])}
    ofs_trim = int(found["ofs_trim"])
    figures = {"selftest_word_clocks": int(found["selftest_words"]), "selftest_passed": int(bool(found["passed"])),
               "flags_raised": sum(bool(value) for value in found["flags"].values()),
               "trim_msb": trims["trim_msb"], "trim_lsb": trims["trim_lsb"], "ofs_trim": ofs_trim}

    whole = whole_prbs()
    heights, phase = lane.far_eye(whole, periodic=True, **trims)
    figures["eye_min_mv"] = min(heights)
    for name, value in zip(EYES, heights):
        figures[f"eye_{name}_mv"] = value
    figures["eye_phase_ps"] = phase

    sent, segment = lane_sequence()
    far, _ = lane.far_eye(sent, segment=segment, **trims)
    pad = lane.pad_eye(sent, segment=segment, **trims)
    for name, value in zip(EYES, far):
        figures[f"segment_far_{name}_mv"] = value
    for name, value in zip(EYES, pad):
        figures[f"segment_pad_{name}_mv"] = value
    for level, value in zip((-3, -1, 1, 3), lane.levels_mv(**trims)):
        figures[f"level_{'m' if level < 0 else 'p'}{abs(level)}_mv"] = value

    phases, estimate = lane.bathtub(whole, NOISE_MV, JITTER_PS, periodic=True, **trims)
    figures["ber_phase_ps"], figures["ber_log10_estimate"] = best_phase(phases, estimate)
    figures["ber_log10_at_eye_phase"] = rate_at(phases, estimate, eye_phase_from_boundary(lane, phase))
    figures["bathtub_width_ps"] = width(phases, estimate)

    errors, openings = lane.scan(sent, ofs_trim=ofs_trim, segment=segment, **trims)
    for name, value in zip(EYES, openings):
        figures[f"scan_{name}_mv"] = value
    for name, value in rtl_openings(found["eyes"], lane).items():
        figures[f"rtl_scan_{name}_mv"] = value
    return figures, errors, openings, (phases, estimate)


def eye_phase_from_boundary(lane, phase_ps):
    """Phase of the far-end eye, given from half a UI after the far-end boundary, from the boundary itself."""
    return phase_ps + lane.per_ui // 2 * lane.dt_ps


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model bench failed: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = os.environ["SIGNOFF_CORNER"]
    started = time.process_time()
    try:
        params = blocks.block_runs(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder / "blocks",
                                   corner)
        params_path = folder / "params.json"
        params_path.write_text(json.dumps(params, indent=1) + "\n")
        view = ngspice.views(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        print(f"block runs on transistors ({view}) at corner {corner}: {params['block_run_cpu_s']} s of ngspice cpu, "
              f"latency from {params['latency_source']}")
        if os.environ.get("NELQUO_PARAMS_OUT"):
            shutil.copy(params_path, os.environ["NELQUO_PARAMS_OUT"])
            print(f"parameters copied to {os.environ['NELQUO_PARAMS_OUT']}; the model and the self-test were not run")
            return 0

        lane = LaneModel(params, noise_mv=NOISE_MV, seed=SEED)
        found = selftest(params_path, folder / "selftest", corner)
        figures, errors, openings, (phases, estimate) = figures_of(lane, found)
        codes_mv = [lane.decision_threshold_mv(code, figures["ofs_trim"]) for code in range(128)]
        write_scan(folder / "scan_model.json", codes_mv, errors, openings, f"model at {corner}, lane segment")
        write_bathtub(folder / "bathtub.json", phases, estimate, NOISE_MV, JITTER_PS,
                      f"model at {corner}, far end, whole PRBS13")
    except (blocks.BlockError, ParamsError, BenchError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"model at {corner}: far-end eyes at best phase without noise, over the whole PRBS13 "
          f"({PERIOD} symbols) and over the lane's {SEGMENT}-symbol segment after its {PREAMBLE}-symbol preamble; "
          f"the self-test ran the RTL under cocotb with {NOISE_MV} mV rms of Gaussian noise at the sampler")
    print(f"error rate estimate at the far end over the whole PRBS13: Gaussian noise {NOISE_MV} mV rms and Gaussian "
          f"jitter {JITTER_PS} ps rms, independent of each other and from symbol to symbol, no other impairment, "
          f"the jitter integrated over the waveform")
    print(f"bathtub phases in ps from the far-end symbol boundary (the far-end msb step's 50 % point), width at "
          f"1e-12, bathtub written to {folder / 'bathtub.json'}")
    print(f"the largest no-noise eye lies {eye_phase_from_boundary(lane, figures['eye_phase_ps']):g} ps from that "
          f"boundary, and ber_log10_at_eye_phase is the estimate there")
    raised = [name for name, value in found["flags"].items() if value]
    if found["passed"]:
        print("the self-test passed with no flag")
    else:
        print(f"the self-test did not pass: it ended in step {found.get('step', 'unknown')} with flags "
              f"{', '.join(raised) or 'none'}, and the eyes below are at the codes it left")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"model bench python cpu {time.process_time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
