import json
import math
from pathlib import Path

import numpy as np

from model.bathtub import JITTER_REACH, bathtub, best_phase

SYMBOLS_PER_CYCLE = 8
THRESHOLD_CODES = 128
THRESHOLD_ZERO = 64
CODES_PER_LEVEL = 16
TRIM_CODES = 32
OFFSET_TRIM_RANGE = (-32, 31)
LEVELS = (-3, -1, 1, 3)
NOISE_BLOCK = 1 << 16
HISTORY = 1 << 14
CYCLE_PS = 3200.0

REQUIRED = {
    "corner": str,
    "ui_ps": float,
    "step_dt_ps": float,
    "step_start_ps": float,
    "msb_outer_step_mv": list,
    "msb_inner_step_mv": list,
    "lsb_outer_step_mv": list,
    "lsb_inner_step_mv": list,
    "joint_outer_step_mv": list,
    "joint_inner_step_mv": list,
    "sample_instant_ps": float,
    "trim_nominal": int,
    "dc_levels_msb_trim_mv": list,
    "dc_levels_lsb_trim_mv": list,
    "channel_impulse": list,
    "channel_dc_gain": float,
    "threshold_dac_mv": list,
    "offset_trim_codes": list,
    "offset_trim_threshold_mv": list,
    "latency": list,
    "threshold_step_up": list,
    "threshold_step_down": list,
    "threshold_step_cycle_ps": float,
}
KINDS = ("msb_outer", "msb_inner", "lsb_outer", "lsb_inner", "joint_outer", "joint_inner")
STEP_KEYS = tuple(f"{kind}_step_mv" for kind in KINDS)
# history columns: transitions of one segment alone into an outer and into an inner level, of both
# together (signed as the msb), then the settled segment signs and the product of the signs
COLUMNS = KINDS + ("msb", "lsb", "product")
TRANSITIONS = len(KINDS)
IDLE = np.array([0.0] * TRANSITIONS + [-1.0, -1.0, 1.0])
FAULTS = {"slot_swap", "slot_late", "position_stuck", "mon_dec_stuck", "sampler_offset_mv"}


class ParamsError(ValueError):
    pass


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"parameter file {path} does not exist")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"parameter file {path} is not JSON: {error}") from None
    return check_params(params, str(path))


def check_params(params, name="parameters"):
    if not isinstance(params, dict):
        raise ParamsError(f"{name}: expected a JSON object")
    if "msb_step_mv" in params or "lsb_step_mv" in params:
        params = segment_steps(params, name)
    for key, kind in REQUIRED.items():
        if key not in params:
            raise ParamsError(f"{name}: no {key}")
        value = params[key]
        if kind is float and isinstance(value, (int, float)) and not isinstance(value, bool):
            if not math.isfinite(value):
                raise ParamsError(f"{name}: {key} is not finite")
            continue
        if kind is list and isinstance(value, np.ndarray):
            continue
        if not isinstance(value, kind) or isinstance(value, bool):
            raise ParamsError(f"{name}: {key} should be {kind.__name__}")

    checked = dict(params)
    for key in STEP_KEYS + ("channel_impulse", "threshold_dac_mv", "offset_trim_codes", "offset_trim_threshold_mv",
                            "threshold_step_up", "threshold_step_down"):
        checked[key] = number_array(params[key], f"{name}: {key}", 1)
    for key in ("dc_levels_msb_trim_mv", "dc_levels_lsb_trim_mv"):
        checked[key] = number_array(params[key], f"{name}: {key}", 2)
        if checked[key].shape != (TRIM_CODES, 4):
            raise ParamsError(f"{name}: {key} must be 32 trim codes by 4 symbols")
    if len({checked[key].size for key in STEP_KEYS}) != 1 or checked[STEP_KEYS[0]].size < 4:
        raise ParamsError(f"{name}: the six step responses must have the same length, at least 4 points")
    if checked["threshold_dac_mv"].size != THRESHOLD_CODES:
        raise ParamsError(f"{name}: threshold_dac_mv must hold 128 codes")
    if abs(params["threshold_step_cycle_ps"] - CYCLE_PS) > 1e-3:
        raise ParamsError(f"{name}: threshold_step_cycle_ps must be the clk312 cycle, {CYCLE_PS:g} ps")
    for key in ("threshold_step_up", "threshold_step_down"):
        response = checked[key]
        # the response is taken as 1 past its end, so it must end there
        if response.size < 2 or abs(response[-1] - 1) > 0.01:
            raise ParamsError(f"{name}: {key} must hold at least two cycles and end within 1 % of 1")
    codes = checked["offset_trim_codes"]
    if codes.size != checked["offset_trim_threshold_mv"].size or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise ParamsError(f"{name}: offset trim needs at least two rising codes, each with a threshold")
    latency = params["latency"]
    if len(latency) != 4 or not all(isinstance(value, int) and not isinstance(value, bool) and value >= 2
                                    for value in latency):
        raise ParamsError(f"{name}: latency must be four whole numbers of at least 2")
    if params["ui_ps"] <= 0 or params["step_dt_ps"] <= 0:
        raise ParamsError(f"{name}: ui_ps and step_dt_ps must be positive")
    per_ui = params["ui_ps"] / params["step_dt_ps"]
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise ParamsError(f"{name}: the step grid must divide the UI")
    if not 0 <= params["trim_nominal"] < TRIM_CODES:
        raise ParamsError(f"{name}: trim_nominal must be a trim code")
    return checked


def segment_steps(params, name="parameters"):
    """Parameters whose two segment steps (msb_step_mv, lsb_step_mv) stand for every target level.

    These keys, where given, replace the six measured steps: a joint step is then the sum or
    the difference of the two.
    """
    if "msb_step_mv" not in params or "lsb_step_mv" not in params:
        raise ParamsError(f"{name}: msb_step_mv and lsb_step_mv go together")
    msb = number_array(params["msb_step_mv"], f"{name}: msb_step_mv", 1)
    lsb = number_array(params["lsb_step_mv"], f"{name}: lsb_step_mv", 1)
    if msb.size != lsb.size:
        raise ParamsError(f"{name}: msb_step_mv and lsb_step_mv differ in length")
    params = {key: value for key, value in params.items() if key not in ("msb_step_mv", "lsb_step_mv")}
    params.update({"msb_outer_step_mv": msb, "msb_inner_step_mv": msb, "lsb_outer_step_mv": lsb,
                   "lsb_inner_step_mv": lsb, "joint_outer_step_mv": msb + lsb, "joint_inner_step_mv": msb - lsb})
    return params


def number_array(values, name, dimensions):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"{name} holds something that is not a number") from None
    if array.ndim != dimensions or array.size == 0:
        raise ParamsError(f"{name} must be a non-empty {dimensions}-d array")
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"{name} holds nan or inf")
    return array


def segment_amplitudes(levels):
    """Offset, msb, lsb and product amplitudes of the four levels of (msb, lsb) = 00, 01, 10, 11."""
    l00, l01, l10, l11 = np.asarray(levels, dtype=float)
    offset = (l00 + l01 + l10 + l11) / 4
    msb = (l10 + l11 - l00 - l01) / 4
    lsb = (l01 + l11 - l00 - l10) / 4
    product = (l00 + l11 - l01 - l10) / 4
    return offset, msb, lsb, product


def step_taps(step, start_index, index, per_ui):
    """Samples of a step response at index + k T for every k from the first that falls on it.

    The step holds its last value past its end. Returns the samples, the k of the first one
    and the end value; k = 0 is the symbol's own transition.
    """
    step = np.asarray(step, dtype=float)
    position = start_index + index
    first = -(position // per_ui)
    last = (step.size - 1 - position) // per_ui
    taps = step[position + per_ui * np.arange(first, last + 1)]
    return taps, int(first), float(step[-1])


def swap_bits(value, i, j):
    if (value >> i & 1) != (value >> j & 1):
        value ^= 1 << i | 1 << j
    return value


def transition_row(msb, lsb, msb_before, lsb_before):
    """History row of a symbol (segment signs) after the one before it."""
    row = np.zeros(len(COLUMNS))
    msb_step, lsb_step = msb - msb_before, lsb - lsb_before
    outer = msb == lsb
    if msb_step and lsb_step:
        row[4 if outer else 5] = msb_step
    elif msb_step:
        row[0 if outer else 1] = msb_step
    elif lsb_step:
        row[2 if outer else 3] = lsb_step
    row[6:] = msb, lsb, msb * lsb
    return row


def case_rows():
    """History row of each case 8 msb + 4 lsb + 2 msb before + lsb before (bits)."""
    return np.array([transition_row(2 * (case >> 3 & 1) - 1, 2 * (case >> 2 & 1) - 1,
                                    2 * (case >> 1 & 1) - 1, 2 * (case & 1) - 1) for case in range(16)])


def streams(levels, periodic):
    """History columns of a level sequence; before it the lane idles at -3."""
    levels = check_levels(levels)
    msb, lsb = controls_of_levels(levels)
    if periodic:
        msb_before, lsb_before = np.roll(msb, 1), np.roll(lsb, 1)
    else:
        msb_before = np.concatenate(([-1.0], msb[:-1]))
        lsb_before = np.concatenate(([-1.0], lsb[:-1]))
    case = 8 * (msb > 0) + 4 * (lsb > 0) + 2 * (msb_before > 0) + (lsb_before > 0)
    return case_rows()[case].T


class LaneModel:
    def __init__(self, params, noise_mv=2.0, seed=1, faults=None):
        if isinstance(params, (str, Path)):
            params = load_params(params)
        else:
            params = check_params(params)
        if not noise_mv >= 0:
            raise ValueError(f"noise_mv must not be negative, got {noise_mv}")
        self.params = params
        self.noise_mv = float(noise_mv)
        self.faults = self._check_faults(faults or {})
        self.ui_ps = float(params["ui_ps"])
        self.dt_ps = float(params["step_dt_ps"])
        self.per_ui = int(round(self.ui_ps / self.dt_ps))
        self.latency = [int(value) for value in params["latency"]]
        self.dac_mv = params["threshold_dac_mv"]
        self.dac_steps = {True: params["threshold_step_up"], False: params["threshold_step_down"]}
        self.trim_nominal = int(params["trim_nominal"])

        # level table, each trim moving its own segment
        self.dc_nominal = params["dc_levels_msb_trim_mv"][self.trim_nominal]
        self.dc_msb = params["dc_levels_msb_trim_mv"]
        self.dc_lsb = params["dc_levels_lsb_trim_mv"]

        # pad step responses, normalised to the segment's dc step at the nominal trim
        _, msb_dc, lsb_dc, _ = segment_amplitudes(self.dc_nominal)
        if abs(msb_dc) < 1 or abs(lsb_dc) < 1:
            raise ParamsError("a segment's dc step is below 1 mV, so its step response cannot be normalised")
        self.start_index = int(round(-params["step_start_ps"] / self.dt_ps))
        full = {"msb": 2 * msb_dc, "lsb": 2 * lsb_dc, "joint": 2 * (msb_dc + lsb_dc)}
        if abs(msb_dc - lsb_dc) < 1:
            raise ParamsError("the segments' dc steps are equal, so the joint step into an inner level has no swing")
        swing = {f"{name}_outer": value for name, value in full.items()}
        swing.update({f"{name}_inner": value for name, value in full.items()})
        swing["joint_inner"] = 2 * (msb_dc - lsb_dc)
        steps = {kind: params[f"{kind}_step_mv"] / swing[kind] for kind in KINDS}
        # The step before each measured one is still settling, so the steps end a few per cent
        # apart. All are brought to their mean end value after their first ui, because a
        # difference would add up over the transitions of a long pattern.
        size = steps["msb_outer"].size
        blend = np.clip((np.arange(size) - self.start_index - self.per_ui) / (size - 1 - self.start_index - self.per_ui),
                        0, 1)
        self.end = float(np.mean([step[-1] for step in steps.values()]))
        self.pad_steps = {kind: step + (self.end - step[-1]) * blend for kind, step in steps.items()}

        # far-end steps through the channel, which holds each step's last value to its own end
        channel = params["channel_impulse"]
        self.channel_dc_gain = float(params["channel_dc_gain"])
        self.far_steps = {}
        for name, step in self.pad_steps.items():
            held = np.concatenate((step, np.full(channel.size, step[-1])))
            size = held.size + channel.size
            spectrum = np.fft.rfft(held, size) * np.fft.rfft(channel, size)
            self.far_steps[name] = np.fft.irfft(spectrum, size)[:held.size]

        # taps at the sampling instant, from the ui start
        self.instant_index = int(round((self.ui_ps / 2 + params["sample_instant_ps"]) / self.dt_ps))
        if not 0 <= self.start_index + self.instant_index < self.pad_steps["msb_outer"].size:
            raise ParamsError("the sampling instant falls outside the step response")
        self.first_tap = step_taps(self.pad_steps["msb_outer"], self.start_index, self.instant_index, self.per_ui)[1]
        if not -SYMBOLS_PER_CYCLE < self.first_tap <= 0:
            raise ParamsError("the step response must start before the sampling instant and within a cycle")

        # sampler, threshold against trim code straight between the measured codes and past the end ones
        self.offset_codes = params["offset_trim_codes"]
        self.offset_thresholds = params["offset_trim_threshold_mv"]
        self.trim_zero = self._trim_curve(0)
        measured_offset = self.trim_zero - float(self.dac_mv[THRESHOLD_ZERO])
        self.offset_mv = float(self.faults.get("sampler_offset_mv", measured_offset))

        # cycle state
        self.rng = np.random.default_rng(seed)
        self.noise = self.rng.standard_normal(NOISE_BLOCK)
        self.noise_next = 0
        self.window = self._window(self.pad_steps, self.instant_index, "msb_outer")[0]
        self.reach = self.window.shape[0]
        # rows are symbols, starting from the idle state with both rails low
        self.history = np.tile(IDLE, (HISTORY, 1))
        self.start = self.reach + 2 * SYMBOLS_PER_CYCLE
        self.written = self.start
        self.last = (0, 0)
        self.previous = (0, 0)
        self.calls = 0
        self.code_before = None
        self.changes = []
        self.dac_lacking_mv = 0.0
        self.decided = [(0, 0)] * 16
        self.weights = {}
        self.thresholds = {}
        self.level_cache = {}
        self.cases = case_rows()
        bit = ((np.arange(256)[:, None] >> np.arange(SYMBOLS_PER_CYCLE)) & 1).astype(np.uint8)
        self.msb_code = 8 * bit[:, None, :] + 2 * bit[None, :, :]
        self.lsb_code = 4 * bit[:, None, :] + bit[None, :, :]

    @staticmethod
    def _check_faults(faults):
        if not isinstance(faults, dict):
            raise ValueError("faults must be a dict")
        unknown = set(faults) - FAULTS
        if unknown:
            raise ValueError(f"unknown faults: {', '.join(sorted(unknown))}")
        if "slot_swap" in faults:
            i, j = faults["slot_swap"]
            if not (0 <= i < 8 and 0 <= j < 8 and i != j):
                raise ValueError("slot_swap needs two different positions 0..7")
        if "slot_late" in faults and not 0 <= faults["slot_late"] < 8:
            raise ValueError("slot_late needs a position 0..7")
        if "position_stuck" in faults:
            rail, i, value = faults["position_stuck"]
            if rail not in ("msb", "lsb") or not 0 <= i < 8 or value not in (0, 1):
                raise ValueError("position_stuck needs ('msb' or 'lsb', position 0..7, 0 or 1)")
        if "mon_dec_stuck" in faults and faults["mon_dec_stuck"] not in (0, 1):
            raise ValueError("mon_dec_stuck must be 0 or 1")
        return dict(faults)

    # transfers

    def dc_levels_mv(self, trim_msb, trim_lsb):
        check_code(trim_msb, 0, TRIM_CODES - 1, "trim_msb")
        check_code(trim_lsb, 0, TRIM_CODES - 1, "trim_lsb")
        return self.dc_msb[trim_msb] + self.dc_lsb[trim_lsb] - self.dc_nominal

    def amplitudes(self, trim_msb, trim_lsb):
        return segment_amplitudes(self.dc_levels_mv(trim_msb, trim_lsb))

    def _window(self, steps, index, reference):
        """Taps of every history column for one sampled symbol, oldest row first.

        Row r holds symbol j - k with k = last + 1 - r: the transitions of k = first .. last
        through their step responses, then, one row older, the settled signs at the steps'
        end value. Amplitudes are applied by _scale.
        """
        taps = {kind: step_taps(step, self.start_index, index, self.per_ui) for kind, step in steps.items()}
        first = taps[reference][1]
        last = first + taps[reference][0].size - 1
        rows = last - first + 2
        window = np.zeros((rows, len(COLUMNS)))
        for column, kind in enumerate(KINDS):
            values, start, _ = taps[kind]
            if start != first or values.size != last - first + 1:
                raise ParamsError("the step responses do not share one grid")
            window[1:, column] = values[::-1]
        window[0, TRANSITIONS:TRANSITIONS + 2] = np.mean([end for _, _, end in taps.values()])
        window[rows - 1 + first, TRANSITIONS + 2] = 1.0
        return window, first

    def _scale(self, trim_msb, trim_lsb):
        """Offset and the amplitude of every history column at the trims."""
        offset, a_msb, a_lsb, product = self.amplitudes(trim_msb, trim_lsb)
        return offset, np.array([a_msb, a_msb, a_lsb, a_lsb, a_msb + a_lsb, a_msb - a_lsb, a_msb, a_lsb, product])

    def levels_mv(self, trim_msb, trim_lsb):
        """Levels -3, -1, +1, +3 at the sampling instant with the isi removed.

        Each is the mean of its level's samples over independent, equally likely neighbours.
        Only the symbol's own transition (k = 0) and the one that leaves it (k = -1) depend
        on it; every other term averages to zero.
        """
        key = (trim_msb, trim_lsb)
        if key not in self.level_cache:
            offset, scale = self._scale(trim_msb, trim_lsb)
            weights = self.window * scale
            own = self.reach - 1 + self.first_tap
            levels = []
            for level in LEVELS:
                msb, lsb = control_signs(level)
                total = offset + scale[-1] * msb * lsb
                for other in LEVELS:
                    before = transition_row(msb, lsb, *control_signs(other))
                    total += before[:TRANSITIONS] @ weights[own, :TRANSITIONS] / 4
                    if own + 1 < self.reach:
                        after = transition_row(*control_signs(other), msb, lsb)
                        total += after[:TRANSITIONS] @ weights[own + 1, :TRANSITIONS] / 4
                levels.append(total)
            self.level_cache[key] = np.array(levels)
        return self.level_cache[key].copy()

    def threshold_mv(self, code):
        check_code(code, 0, THRESHOLD_CODES - 1, "thr_code")
        return float(self.dac_mv[code])

    def _trim_curve(self, code):
        codes, values = self.offset_codes, self.offset_thresholds
        if code < codes[0]:
            return float(values[0] + (code - codes[0]) * (values[1] - values[0]) / (codes[1] - codes[0]))
        if code > codes[-1]:
            return float(values[-1] + (code - codes[-1]) * (values[-1] - values[-2]) / (codes[-1] - codes[-2]))
        return float(np.interp(code, codes, values))

    def offset_trim_mv(self, code):
        """Threshold shift of an offset trim code from code 0."""
        check_code(code, *OFFSET_TRIM_RANGE, "ofs_trim")
        return self._trim_curve(code) - self.trim_zero

    def decision_threshold_mv(self, thr_code, ofs_trim):
        return self.threshold_mv(thr_code) + self.offset_mv + self.offset_trim_mv(ofs_trim)

    # per-cycle model

    def _weights(self, trim_msb, trim_lsb):
        """Offset and the flattened weights of a window of history rows, oldest symbol first."""
        key = (trim_msb, trim_lsb)
        if key not in self.weights:
            offset, scale = self._scale(trim_msb, trim_lsb)
            self.weights[key] = (offset, np.ascontiguousarray(self.window * scale).ravel())
        return self.weights[key]

    def _threshold(self, thr_code, ofs_trim):
        key = (thr_code, ofs_trim)
        if key not in self.thresholds:
            self.thresholds[key] = self.decision_threshold_mv(thr_code, ofs_trim)
        return self.thresholds[key]

    def _bytes(self, rail_msb, rail_lsb):
        """Rail bytes as the serializer sends them under the faults."""
        faults = self.faults
        if "position_stuck" in faults:
            rail, i, value = faults["position_stuck"]
            if rail == "msb":
                rail_msb = rail_msb | 1 << i if value else rail_msb & ~(1 << i)
            else:
                rail_lsb = rail_lsb | 1 << i if value else rail_lsb & ~(1 << i)
        if "slot_swap" in faults:
            i, j = faults["slot_swap"]
            rail_msb, rail_lsb = swap_bits(rail_msb, i, j), swap_bits(rail_lsb, i, j)
        if "slot_late" in faults:
            i = faults["slot_late"]
            late = (rail_msb >> i & 1, rail_lsb >> i & 1)
            rail_msb = rail_msb & ~(1 << i) | self.previous[0] << i
            rail_lsb = rail_lsb & ~(1 << i) | self.previous[1] << i
            self.previous = late
        return rail_msb, rail_lsb

    def _lacking(self, thr_code, call):
        """What the DAC output still lacks of its code's DC value in this cycle.

        The sum, over recent changes of thr_code, of each change's DC step times one minus the
        measured response (up or down) at the cycles since the change; a response is 1 past its
        end. Cycle 0 of a change is the first cycle that sees the new code.
        """
        if thr_code != self.code_before:
            if self.code_before is not None:
                check_code(thr_code, 0, THRESHOLD_CODES - 1, "thr_code")
                step = self.dac_mv[thr_code] - self.dac_mv[self.code_before]
                self.changes.append((call, step, self.dac_steps[thr_code > self.code_before]))
            self.code_before = thr_code
        if not self.changes:
            return 0.0
        lacking = sum(step * (1 - response[call - since]) for since, step, response in self.changes)
        self.changes = [change for change in self.changes if call + 1 - change[0] < change[2].size]
        return float(lacking)

    def cycle(self, rail_msb, rail_lsb, trim_msb, trim_lsb, thr_code, ofs_trim, mon_phase, cal_en):
        if not (0 <= rail_msb <= 255 and 0 <= rail_lsb <= 255 and 0 <= mon_phase <= 3):
            raise ValueError(f"rail bytes or mon_phase out of range: {rail_msb}, {rail_lsb}, {mon_phase}")
        if self.faults:
            rail_msb, rail_lsb = self._bytes(rail_msb, rail_lsb)

        history = self.history
        if self.written + SYMBOLS_PER_CYCLE > HISTORY:
            history[:self.start] = history[self.written - self.start:self.written]
            self.written = self.start
        at = self.written
        # each row from the symbol and the one before it, through the table of the 16 cases
        before_msb = (rail_msb << 1 | self.last[0]) & 0xFF
        before_lsb = (rail_lsb << 1 | self.last[1]) & 0xFF
        history[at:at + SYMBOLS_PER_CYCLE] = self.cases[self.msb_code[rail_msb, before_msb]
                                                        + self.lsb_code[rail_lsb, before_lsb]]
        self.last = (rail_msb >> 7, rail_lsb >> 7)
        self.written += SYMBOLS_PER_CYCLE

        # decisions of the byte before, whose precursors are now known
        call = self.calls
        self.calls += 1
        self.dac_lacking_mv = self._lacking(thr_code, call)
        if call >= 1:
            if cal_en:
                first = second = 0.0
            else:
                offset, weights = self._weights(trim_msb, trim_lsb)
                # symbol j's window runs from row j - (reach - 1 + first) to row j - first
                oldest = at - SYMBOLS_PER_CYCLE + mon_phase - self.first_tap - self.reach + 1
                first = offset + history[oldest:oldest + self.reach].ravel() @ weights
                second = offset + history[oldest + 4:oldest + 4 + self.reach].ravel() @ weights
            if self.noise_mv:
                if self.noise_next + 2 > NOISE_BLOCK:
                    self.noise = self.rng.standard_normal(NOISE_BLOCK)
                    self.noise_next = 0
                first += self.noise_mv * self.noise[self.noise_next]
                second += self.noise_mv * self.noise[self.noise_next + 1]
                self.noise_next += 2
            threshold = self._threshold(thr_code, ofs_trim) - self.dac_lacking_mv
            self.decided[(call - 1) % 16] = (int(first > threshold), int(second > threshold))

        if "mon_dec_stuck" in self.faults:
            value = self.faults["mon_dec_stuck"]
            return value, value
        byte = call + 1 - self.latency[mon_phase]
        if byte < 0 or byte > call - 1:
            return 0, 0
        return self.decided[byte % 16]

    # eyes on whole symbol sequences

    def _train(self, levels, where, index, trim_msb, trim_lsb, periodic):
        """Samples of every symbol at one point of the step responses (index on the step grid from the ui start)."""
        steps = self.pad_steps if where == "pad" else self.far_steps
        window, first = self._window(steps, index, "msb_outer")
        offset, scale = self._scale(trim_msb, trim_lsb)
        if where == "far":
            offset *= self.channel_dc_gain
        columns = streams(levels, periodic)
        # idle rows before the sequence, and the last symbol held after it
        before = IDLE
        after = np.concatenate((np.zeros(TRANSITIONS), columns[TRANSITIONS:, -1]))
        total = np.full(columns.shape[1], offset)
        for column in range(len(COLUMNS)):
            taps = window[::-1, column] * scale[column]
            if np.any(taps):
                total += apply_taps(columns[column], taps, first, periodic, before[column], after[column])
        return total

    def pad_samples(self, levels, trim_msb=None, trim_lsb=None, periodic=False):
        trim_msb, trim_lsb = self._trims(trim_msb, trim_lsb)
        return self._train(levels, "pad", self.instant_index, trim_msb, trim_lsb, periodic)

    def pad_eye(self, levels, segment=None, trim_msb=None, trim_lsb=None, periodic=False):
        """Upper, middle and lower pad eye heights at the sampling instant, no noise."""
        samples = self.pad_samples(levels, trim_msb, trim_lsb, periodic)
        begin, end = segment or (0, len(levels))
        return eye_heights(samples[begin:end], np.asarray(levels)[begin:end])

    def _far_boundary(self):
        """Step-grid index of the far-end msb step's 50 % point, the far-end symbol boundary."""
        step = self.far_steps["msb_outer"]
        return int(np.argmax(step >= step[-1] / 2)) - self.start_index

    def _far_centre(self):
        return self._far_boundary() + self.per_ui // 2

    def far_eye(self, levels, segment=None, trim_msb=None, trim_lsb=None, periodic=False):
        """Far-end eye heights at the phase whose smallest eye is largest, no noise.

        Returns (upper, mid, lower) and the phase in ps from half a ui after the far-end
        msb step's 50 % point.
        """
        trim_msb, trim_lsb = self._trims(trim_msb, trim_lsb)
        levels = check_levels(levels)
        begin, end = segment or (0, levels.size)
        centre = self._far_centre()
        best = None
        for shift in range(-self.per_ui // 2, self.per_ui // 2):
            samples = self._train(levels, "far", centre + shift, trim_msb, trim_lsb, periodic)
            heights = eye_heights(samples[begin:end], levels[begin:end])
            if best is None or min(heights) > min(best[0]):
                best = (heights, shift * self.dt_ps)
        return best

    def bathtub(self, levels, noise_mv, jitter_ps, trim_msb=None, trim_lsb=None, periodic=True):
        """Estimated log10 bit error rate at the far end against sampling phase across one UI.

        The phases run from the far-end symbol boundary (the far-end msb step's 50 % point) to one
        UI after it on the step grid. The noise and the jitter are Gaussian and rms, independent of
        each other and from symbol to symbol, and no other impairment is taken.
        Returns the phases in ps and the estimate at each.
        """
        trim_msb, trim_lsb = self._trims(trim_msb, trim_lsb)
        levels = check_levels(levels)
        # waveform past either end by half a ui and the jitter's first reach, so the jitter can go past an edge
        reach = math.ceil((self.ui_ps / 2 + JITTER_REACH * jitter_ps) / self.dt_ps) + 1
        boundary = self._far_boundary()
        indices = np.arange(boundary - reach, boundary + self.per_ui + reach + 1)
        samples = np.array([self._train(levels, "far", index, trim_msb, trim_lsb, periodic) for index in indices])
        phases = np.arange(reach, reach + self.per_ui + 1)
        estimate = bathtub(samples, levels, self.dt_ps, noise_mv, jitter_ps, phases)
        return (indices[phases] - boundary) * self.dt_ps, estimate

    def error_rate(self, levels, noise_mv, jitter_ps, trim_msb=None, trim_lsb=None, periodic=True):
        """Estimated log10 bit error rate at the far end at the bathtub's best phase, and that phase."""
        phases, estimate = self.bathtub(levels, noise_mv, jitter_ps, trim_msb, trim_lsb, periodic)
        phase, value = best_phase(phases, estimate)
        return value, phase

    def scan(self, levels, trim_msb=None, trim_lsb=None, ofs_trim=0, periodic=False, segment=None):
        """Mismatches at every threshold code under each eye's expectation, and the three openings.

        As in the logic's scan, a decision is expected high for the upper eye when the symbol
        is +3, for the middle eye when it is above -1 and for the lower eye when it is above -3.
        Returns the mismatches (upper, middle, lower by 128 codes) and the openings in mV.
        """
        levels = check_levels(levels)
        samples = self.pad_samples(levels, trim_msb, trim_lsb, periodic)
        begin, end = segment or (0, levels.size)
        thresholds = np.array([self.decision_threshold_mv(code, ofs_trim) for code in range(THRESHOLD_CODES)])
        errors = eye_mismatches(samples[begin:end], levels[begin:end], thresholds)
        return errors, scan_openings(errors, self.dac_mv)

    def _trims(self, trim_msb, trim_lsb):
        return (self.trim_nominal if trim_msb is None else trim_msb,
                self.trim_nominal if trim_lsb is None else trim_lsb)


def check_code(value, low, high, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, got {value!r}")


def check_levels(levels):
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError("levels: expected a non-empty 1-d sequence")
    if not np.all(np.isin(levels, LEVELS)):
        raise ValueError("levels must be -3, -1, +1 or +3")
    return levels.astype(int)


def control_signs(level):
    """Segment signs (+1 or -1) of a level: level = 2 msb + lsb."""
    msb = 1 if level > 0 else -1
    return msb, level - 2 * msb


def controls_of_levels(levels):
    msb = np.where(levels > 0, 1.0, -1.0)
    return msb, levels - 2 * msb


def apply_taps(signs, taps, first, periodic, before=-1.0, after=None):
    """y[n] = sum over k of taps[k - first] * signs[n - k].

    Past the start of a sequence the signs hold before, past its end after (the last value
    if None); a periodic sequence wraps instead.
    """
    signs = np.asarray(signs, dtype=float)
    count = signs.size
    if periodic:
        # A PRBS13 period is prime, so an fft of its length is slow. The sequence is wrapped
        # ahead of itself instead, and a plain convolution then sees it as periodic.
        lead = taps.size - 1 + max(first, 0)
        wrapped = signs[(np.arange(lead + count - first) - lead) % count]
        full = np.convolve(wrapped, taps)
        # full[m] = sum taps[i] wrapped[m - i]; symbol n sits at wrapped index lead + n - first
        return full[lead + np.arange(count) - first]
    after = signs[-1] if after is None else after
    padded = np.concatenate((np.full(taps.size, before), signs, np.full(max(-first, 0), after)))
    full = np.convolve(padded, taps)
    # full[m] = sum taps[i] padded[m - i]; symbol n sits at padded index n + taps.size
    return full[taps.size + np.arange(count) - first]


def eye_heights(samples, levels):
    samples = np.asarray(samples, dtype=float)
    levels = check_levels(levels)
    if samples.shape != levels.shape:
        raise ValueError(f"eye: {samples.size} samples against {levels.size} levels")
    missing = [level for level in LEVELS if not np.any(levels == level)]
    if missing:
        raise ValueError(f"eye: the symbols hold no level {missing}")
    group = {level: samples[levels == level] for level in LEVELS}
    return (float(group[3].min() - group[1].max()), float(group[1].min() - group[-1].max()),
            float(group[-1].min() - group[-3].max()))


def eye_mismatches(samples, levels, thresholds):
    """Decisions at each threshold that disagree with the upper, middle and lower eye's expectation."""
    samples = np.asarray(samples, dtype=float)
    levels = check_levels(levels)
    thresholds = np.asarray(thresholds, dtype=float)
    if samples.shape != levels.shape or not np.all(np.isfinite(samples)) or not np.all(np.isfinite(thresholds)):
        raise ValueError("scan: samples and levels differ, or a value is not finite")
    decided = samples[None, :] > thresholds[:, None]
    return np.array([np.sum(decided != (levels > below)[None, :], axis=1) for below in (1, -1, -3)])


def scan_openings(errors, dac_mv):
    """Upper, middle and lower openings of a 128-code scan.

    Each is the span from the eye's first to its last clean code, one code included, in mV of
    the DAC's mean step; an eye with no clean code is 0.
    """
    errors = np.asarray(errors)
    dac_mv = np.asarray(dac_mv, dtype=float)
    if errors.shape != (3, THRESHOLD_CODES) or dac_mv.shape != (THRESHOLD_CODES,):
        raise ValueError("scan: needs three eyes of 128 mismatch counts and 128 thresholds")
    if not np.all(np.isfinite(dac_mv)) or np.any(errors < 0):
        raise ValueError("scan: mismatch counts must not be negative and thresholds must be finite")
    step = (dac_mv[-1] - dac_mv[0]) / (THRESHOLD_CODES - 1)
    openings = []
    for eye in errors:
        clean = np.flatnonzero(eye == 0)
        openings.append(float((clean[-1] - clean[0] + 1) * step) if clean.size else 0.0)
    return tuple(openings)
