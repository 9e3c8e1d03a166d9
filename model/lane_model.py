import json
import math
from pathlib import Path

import numpy as np

SYMBOLS_PER_CYCLE = 8
THRESHOLD_CODES = 128
THRESHOLD_ZERO = 64
CODES_PER_LEVEL = 16
TRIM_CODES = 32
OFFSET_TRIM_RANGE = (-32, 31)
LEVELS = (-3, -1, 1, 3)
NOISE_BLOCK = 1 << 16
HISTORY = 1 << 14

REQUIRED = {
    "corner": str,
    "ui_ps": float,
    "step_dt_ps": float,
    "step_start_ps": float,
    "msb_step_mv": list,
    "lsb_step_mv": list,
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
}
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
    for key in ("msb_step_mv", "lsb_step_mv", "channel_impulse", "threshold_dac_mv",
                "offset_trim_codes", "offset_trim_threshold_mv"):
        checked[key] = number_array(params[key], f"{name}: {key}", 1)
    for key in ("dc_levels_msb_trim_mv", "dc_levels_lsb_trim_mv"):
        checked[key] = number_array(params[key], f"{name}: {key}", 2)
        if checked[key].shape != (TRIM_CODES, 4):
            raise ParamsError(f"{name}: {key} must be 32 trim codes by 4 symbols")
    if checked["msb_step_mv"].size != checked["lsb_step_mv"].size or checked["msb_step_mv"].size < 4:
        raise ParamsError(f"{name}: the two step responses must have the same length, at least 4 points")
    if checked["threshold_dac_mv"].size != THRESHOLD_CODES:
        raise ParamsError(f"{name}: threshold_dac_mv must hold 128 codes")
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


def pulse(step, per_ui):
    """Pulse response u(t) - u(t - T) of a step response, one UI longer than the step."""
    step = np.asarray(step, dtype=float)
    held = np.concatenate((step, np.full(per_ui, step[-1])))
    delayed = np.concatenate((np.zeros(per_ui), held[:-per_ui]))
    return held - delayed


def taps_at(response, start_index, instant_index, per_ui):
    """Samples of a pulse response at instant + k T, for every k that falls on the response.

    Returns the samples and the k of the first one; k = 0 is the main cursor.
    """
    response = np.asarray(response, dtype=float)
    position = start_index + instant_index
    first = -(position // per_ui)
    indices = position + per_ui * np.arange(first, (response.size - 1 - position) // per_ui + 1)
    return response[indices], int(first)


def log10_q(x):
    """log10 of the Gaussian tail probability Q(x)."""
    if x < 25:
        return math.log10(max(0.5 * math.erfc(x / math.sqrt(2)), 1e-320))
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi))) / math.log(10)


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
        self.trim_nominal = int(params["trim_nominal"])

        # level table, each trim moving its own segment
        nominal = params["dc_levels_msb_trim_mv"][self.trim_nominal]
        self.dc_nominal = nominal
        self.dc_msb = params["dc_levels_msb_trim_mv"]
        self.dc_lsb = params["dc_levels_lsb_trim_mv"]

        # pad pulse responses, normalised to the segment's dc step at the nominal trim
        _, msb_dc, lsb_dc, _ = segment_amplitudes(nominal)
        if abs(msb_dc) < 1 or abs(lsb_dc) < 1:
            raise ParamsError("a segment's dc step is below 1 mV, so its step response cannot be normalised")
        self.start_index = int(round(-params["step_start_ps"] / self.dt_ps))
        shapes = {"msb": params["msb_step_mv"] / (2 * msb_dc), "lsb": params["lsb_step_mv"] / (2 * lsb_dc)}
        shapes["product"] = (shapes["msb"] + shapes["lsb"]) / 2
        self.pad_pulse = {name: pulse(shape, self.per_ui) for name, shape in shapes.items()}
        self.channel = params["channel_impulse"]
        self.far_pulse = {name: np.convolve(response, self.channel) for name, response in self.pad_pulse.items()}
        self.channel_dc_gain = float(params["channel_dc_gain"])

        # taps at the sampling instant, from the ui centre
        self.instant_index = int(round((self.ui_ps / 2 + params["sample_instant_ps"]) / self.dt_ps))
        if not 0 <= self.start_index + self.instant_index < self.pad_pulse["msb"].size:
            raise ParamsError("the sampling instant falls outside the step response")
        self.pad_taps = {}
        for name, response in self.pad_pulse.items():
            self.pad_taps[name], first = taps_at(response, self.start_index, self.instant_index, self.per_ui)
        self.first_tap = first
        if self.first_tap > 0:
            raise ParamsError("the step response starts after the sampling instant")

        # sampler
        # threshold against trim code, straight between the measured codes and past the end ones
        self.offset_codes = params["offset_trim_codes"]
        self.offset_thresholds = params["offset_trim_threshold_mv"]
        measured_offset = self._trim_curve(0) - float(self.dac_mv[THRESHOLD_ZERO])
        self.offset_mv = float(self.faults.get("sampler_offset_mv", measured_offset))
        self.trim_zero = self._trim_curve(0)

        # cycle state
        self.rng = np.random.default_rng(seed)
        self.noise = self.rng.standard_normal(NOISE_BLOCK)
        self.noise_next = 0
        self.bits = ((np.arange(256)[:, None] >> np.arange(SYMBOLS_PER_CYCLE)) & 1).astype(float) * 2 - 1
        self.reach = self.pad_taps["msb"].size
        if -self.first_tap >= SYMBOLS_PER_CYCLE:
            raise ParamsError("precursors reach past one cycle")
        # rows are symbols (msb, lsb, product), starting from the idle state of both rails low
        self.history = np.tile([-1.0, -1.0, 1.0], (HISTORY, 1))
        self.start = self.reach + 2 * SYMBOLS_PER_CYCLE
        self.written = self.start
        self.previous = (np.full(SYMBOLS_PER_CYCLE, -1.0), np.full(SYMBOLS_PER_CYCLE, -1.0))
        self.calls = 0
        self.decided = [(0, 0)] * 16
        self.weights = {}
        self.thresholds = {}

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

    def levels_mv(self, trim_msb, trim_lsb):
        """Levels -3, -1, +1, +3 at the sampling instant with the isi removed."""
        offset, msb, lsb, product = self.amplitudes(trim_msb, trim_lsb)
        main = {name: taps[-self.first_tap] for name, taps in self.pad_taps.items()}
        levels = []
        for level in LEVELS:
            m, l = control_signs(level)
            levels.append(offset + m * msb * main["msb"] + l * lsb * main["lsb"] + m * l * product * main["product"])
        return np.array(levels)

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
            offset, msb, lsb, product = self.amplitudes(trim_msb, trim_lsb)
            stacked = np.stack((msb * self.pad_taps["msb"], lsb * self.pad_taps["lsb"],
                                product * self.pad_taps["product"]), axis=1)
            self.weights[key] = (offset, np.ascontiguousarray(stacked[::-1]).ravel())
        return self.weights[key]

    def _threshold(self, thr_code, ofs_trim):
        key = (thr_code, ofs_trim)
        if key not in self.thresholds:
            self.thresholds[key] = self.decision_threshold_mv(thr_code, ofs_trim)
        return self.thresholds[key]

    def _symbols(self, rail_msb, rail_lsb):
        msb = self.bits[rail_msb]
        lsb = self.bits[rail_lsb]
        faults = self.faults
        if faults:
            msb = msb.copy()
            lsb = lsb.copy()
            if "position_stuck" in faults:
                rail, i, value = faults["position_stuck"]
                (msb if rail == "msb" else lsb)[i] = 2.0 * value - 1
            if "slot_swap" in faults:
                i, j = faults["slot_swap"]
                msb[[i, j]] = msb[[j, i]]
                lsb[[i, j]] = lsb[[j, i]]
            if "slot_late" in faults:
                i = faults["slot_late"]
                late = (msb[i], lsb[i])
                msb[i], lsb[i] = self.previous[0][i], self.previous[1][i]
                self.previous[0][i], self.previous[1][i] = late
        return msb, lsb

    def cycle(self, rail_msb, rail_lsb, trim_msb, trim_lsb, thr_code, ofs_trim, mon_phase, cal_en):
        if not (0 <= rail_msb <= 255 and 0 <= rail_lsb <= 255 and 0 <= mon_phase <= 3):
            raise ValueError(f"rail bytes or mon_phase out of range: {rail_msb}, {rail_lsb}, {mon_phase}")
        msb, lsb = self._symbols(rail_msb, rail_lsb)

        history = self.history
        if self.written + SYMBOLS_PER_CYCLE > HISTORY:
            history[:self.start] = history[self.written - self.start:self.written]
            self.written = self.start
        at = self.written
        rows = history[at:at + SYMBOLS_PER_CYCLE]
        rows[:, 0] = msb
        rows[:, 1] = lsb
        rows[:, 2] = msb * lsb
        self.written += SYMBOLS_PER_CYCLE

        # decisions of the byte before, whose precursors are now known
        call = self.calls
        self.calls += 1
        if call >= 1:
            if cal_en:
                first = second = 0.0
            else:
                offset, weights = self._weights(trim_msb, trim_lsb)
                # symbol j's window runs from j - (first + reach - 1) to j - first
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
            threshold = self._threshold(thr_code, ofs_trim)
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
        """Samples of every symbol at one point of the pulse responses (index on the step grid)."""
        levels = check_levels(levels)
        msb, lsb = controls_of_levels(levels)
        offset, a_msb, a_lsb, a_product = self.amplitudes(trim_msb, trim_lsb)
        pulses = self.pad_pulse if where == "pad" else self.far_pulse
        if where == "far":
            offset *= self.channel_dc_gain
        total = np.full(levels.size, offset)
        for name, amplitude, signs in (("msb", a_msb, msb), ("lsb", a_lsb, lsb), ("product", a_product, msb * lsb)):
            taps, first = taps_at(pulses[name], self.start_index, index, self.per_ui)
            total += amplitude * apply_taps(signs, taps, first, periodic)
        return total

    def pad_samples(self, levels, trim_msb=None, trim_lsb=None, periodic=False):
        trim_msb, trim_lsb = self._trims(trim_msb, trim_lsb)
        return self._train(levels, "pad", self.instant_index, trim_msb, trim_lsb, periodic)

    def pad_eye(self, levels, segment=None, trim_msb=None, trim_lsb=None, periodic=False):
        """Upper, middle and lower pad eye heights at the sampling instant, no noise."""
        samples = self.pad_samples(levels, trim_msb, trim_lsb, periodic)
        begin, end = segment or (0, len(levels))
        return eye_heights(samples[begin:end], np.asarray(levels)[begin:end])

    def far_eye(self, levels, segment=None, trim_msb=None, trim_lsb=None, periodic=False):
        """Far-end eye heights at the phase whose smallest eye is largest, no noise.

        Returns (upper, mid, lower) and the phase in ps from the far-end main cursor's peak.
        """
        trim_msb, trim_lsb = self._trims(trim_msb, trim_lsb)
        levels = check_levels(levels)
        begin, end = segment or (0, levels.size)
        peak = int(np.argmax(self.far_pulse["msb"])) - self.start_index
        best = None
        for shift in range(-self.per_ui // 2, self.per_ui // 2):
            samples = self._train(levels, "far", peak + shift, trim_msb, trim_lsb, periodic)
            heights = eye_heights(samples[begin:end], levels[begin:end])
            if best is None or min(heights) > min(best[0]):
                best = (heights, shift * self.dt_ps)
        return best

    def error_rate(self, levels, noise_mv, jitter_ps, trim_msb=None, trim_lsb=None, periodic=True):
        """Estimated log10 bit error rate at the far end at best phase, Gaussian noise and jitter.

        Each symbol's distance to the slicing thresholds between the level means is taken
        against the noise and the jitter times the waveform's slope at that instant.
        """
        if not (noise_mv > 0 and jitter_ps >= 0):
            raise ValueError("the estimate needs noise above 0 and jitter of at least 0")
        trim_msb, trim_lsb = self._trims(trim_msb, trim_lsb)
        levels = check_levels(levels)
        _, phase_ps = self.far_eye(levels, trim_msb=trim_msb, trim_lsb=trim_lsb, periodic=periodic)
        peak = int(np.argmax(self.far_pulse["msb"])) - self.start_index
        index = peak + int(round(phase_ps / self.dt_ps))
        samples = self._train(levels, "far", index, trim_msb, trim_lsb, periodic)
        slope = (self._train(levels, "far", index + 1, trim_msb, trim_lsb, periodic)
                 - self._train(levels, "far", index - 1, trim_msb, trim_lsb, periodic)) / (2 * self.dt_ps)
        means = np.array([samples[levels == level].mean() for level in LEVELS])
        thresholds = (means[:-1] + means[1:]) / 2
        sigma = np.sqrt(noise_mv ** 2 + (slope * jitter_ps) ** 2)
        rank = np.searchsorted(LEVELS, levels)
        worst = []
        for n in range(levels.size):
            terms = []
            if rank[n] > 0:
                terms.append(log10_q((samples[n] - thresholds[rank[n] - 1]) / sigma[n]))
            if rank[n] < 3:
                terms.append(log10_q((thresholds[rank[n]] - samples[n]) / sigma[n]))
            worst.append(np.log10(np.sum(np.power(10.0, terms))) if max(terms) > -300 else max(terms))
        worst = np.array(worst)
        # gray coding makes a symbol error one bit error in two bits
        top = worst.max()
        return float(top + np.log10(np.mean(np.power(10.0, worst - top))) - np.log10(2))

    def scan(self, levels, trim_msb=None, trim_lsb=None, ofs_trim=0, periodic=False, segment=None):
        """Errors at every threshold code against the decision the symbol's level calls for.

        A symbol of level L is expected above the threshold when its nominal code
        64 + 16 L lies above the code, as the checker predicts it.
        """
        levels = check_levels(levels)
        samples = self.pad_samples(levels, trim_msb, trim_lsb, periodic)
        begin, end = segment or (0, levels.size)
        samples, levels = samples[begin:end], levels[begin:end]
        thresholds = np.array([self.decision_threshold_mv(code, ofs_trim) for code in range(THRESHOLD_CODES)])
        decided = samples[None, :] > thresholds[:, None]
        expected = (THRESHOLD_ZERO + CODES_PER_LEVEL * levels)[None, :] > np.arange(THRESHOLD_CODES)[:, None]
        errors = np.sum(decided != expected, axis=1)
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


def apply_taps(signs, taps, first, periodic):
    """y[n] = sum over k of taps[k - first] * signs[n - k]; before the start the signs hold -1."""
    signs = np.asarray(signs, dtype=float)
    count = signs.size
    if periodic:
        total = np.zeros(count)
        for index, tap in enumerate(taps):
            total += tap * np.roll(signs, first + index)
        return total
    padded = np.concatenate((np.full(taps.size, -1.0), signs, np.full(max(-first, 0), signs[-1])))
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


def scan_openings(errors, dac_mv):
    """Upper, middle and lower openings of a 128-code scan: the longest clean run of codes
    within each eye, times the mean code step there."""
    errors = np.asarray(errors)
    dac_mv = np.asarray(dac_mv, dtype=float)
    if errors.shape != (THRESHOLD_CODES,) or dac_mv.shape != (THRESHOLD_CODES,):
        raise ValueError("scan: needs 128 error counts and 128 thresholds")
    if not np.all(np.isfinite(dac_mv)) or np.any(errors < 0):
        raise ValueError("scan: error counts must not be negative and thresholds must be finite")
    openings = []
    for low_level, high_level in ((1, 3), (-1, 1), (-3, -1)):
        # codes at which the lower level is expected below and the upper level above
        low = THRESHOLD_ZERO + CODES_PER_LEVEL * low_level
        high = THRESHOLD_ZERO + CODES_PER_LEVEL * high_level
        clean = errors[low:high] == 0
        run = best = 0
        for value in clean:
            run = run + 1 if value else 0
            best = max(best, run)
        step = (dac_mv[high] - dac_mv[low]) / (high - low)
        openings.append(float(best * step))
    return tuple(openings)
