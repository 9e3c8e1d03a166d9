"""Channel figures from an S21 sweep and a transient pulse response."""

import numpy as np

from measure.waveform import trace


def _sweep(freq, s21):
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape:
        raise ValueError(f"frequency and S21 must be 1-D of equal length, got {freq.shape} and {s21.shape}")
    if freq.size < 2:
        raise ValueError("the sweep needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise ValueError("the sweep contains NaN or infinite values")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be non-negative and strictly increasing")
    return freq, s21


def insertion_loss_db(freq, s21, at):
    """Insertion loss in positive dB at frequency `at`, interpolated in magnitude."""
    freq, s21 = _sweep(freq, s21)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = np.interp(at, freq, np.abs(s21))
    if magnitude <= 0:
        raise ValueError(f"S21 is zero at {at:g} Hz")
    return float(-20 * np.log10(magnitude))


def delay(freq, s21, floor_db=-6.0):
    """Delay in seconds from a straight-line fit of the unwrapped phase.

    Only points down to `floor_db` below the DC magnitude take part, because the phase of a
    heavily attenuated tail is noise.
    """
    freq, s21 = _sweep(freq, s21)
    magnitude = np.abs(s21)
    keep = magnitude >= magnitude[0] * 10 ** (floor_db / 20)
    keep &= np.cumprod(keep).astype(bool)
    if np.count_nonzero(keep) < 3:
        raise ValueError("too few points above the magnitude floor to fit a delay")
    phase = np.unwrap(np.angle(s21[keep]))
    if np.any(np.abs(np.diff(phase)) > np.pi / 2):
        raise ValueError("phase steps more than 90 degrees between points, the sweep is too coarse")
    omega = 2 * np.pi * freq[keep]
    slope, _ = np.polyfit(omega, phase, 1)
    return float(-slope)


def pulse_response(freq, s21, pulse, step, tail=1e-3):
    """Response of S21 to `pulse`, sampled every `step` seconds from t = 0.

    S21 is taken as zero above the last swept frequency, and the band limit is refused when
    the input spectrum times |S21| there is still above `tail` of the input's peak. The delay
    is taken out before S21 is interpolated onto the FFT grid and put back after, and the
    record is padded to twice its length, so the response does not wrap around.
    """
    freq, s21 = _sweep(freq, s21)
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 4 or not np.all(np.isfinite(pulse)):
        raise ValueError("the pulse must be a finite 1-D record of at least four samples")
    if not step > 0:
        raise ValueError("the sample step must be positive")

    count = 2 * pulse.size
    grid = np.fft.rfftfreq(count, step)
    if freq[0] > grid[1]:
        raise ValueError(f"the sweep starts at {freq[0]:g} Hz, above the first FFT bin {grid[1]:g} Hz")
    spectrum = np.fft.rfft(pulse, count)

    # take the delay out so the residue interpolates smoothly
    tau = delay(freq, s21)
    residue = s21 * np.exp(2j * np.pi * freq * tau)
    if freq[0] > 0:
        freq = np.concatenate([[0.0], freq])
        residue = np.concatenate([[residue[0].real], residue])

    inside = grid <= freq[-1]
    response = np.zeros_like(spectrum)
    response[inside] = np.interp(grid[inside], freq, residue.real) + 1j * np.interp(grid[inside], freq, residue.imag)
    response *= np.exp(-2j * np.pi * grid * tau)

    # band limit
    peak = np.max(np.abs(spectrum))
    if peak == 0:
        raise ValueError("the pulse is all zero")
    top = max(3, np.count_nonzero(inside) // 50)
    edge = np.abs(residue[-1]) * np.max(np.abs(spectrum[inside][-top:])) / peak
    if edge > tail:
        raise ValueError(f"the sweep stops at {freq[-1]:g} Hz where the response is still {edge:.2g} of the input peak")

    return np.fft.irfft(spectrum * response, count)[: pulse.size]


def pulse_error_pct(reference_time, reference, test_time, test):
    """Largest difference of `test` from `reference`, in percent of the reference peak.

    The test waveform is interpolated onto the reference times, which must lie inside it.
    """
    reference_time, reference = trace(reference_time, reference, "reference")
    test_time, test = trace(test_time, test, "test")
    if reference_time[0] < test_time[0] or reference_time[-1] > test_time[-1]:
        raise ValueError("the test waveform does not cover the reference times")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the reference waveform is all zero")
    difference = np.interp(reference_time, test_time, test) - reference
    return float(100 * np.max(np.abs(difference)) / peak)


def tail_pct(time, values, window):
    """Largest magnitude over the last `window` seconds of a record, in percent of its peak."""
    time, values = trace(time, values, "pulse")
    if not 0 < window < time[-1] - time[0]:
        raise ValueError(f"a window of {window:g} s does not fit in the record of {time[-1] - time[0]:g} s")
    peak = np.max(np.abs(values))
    if peak == 0:
        raise ValueError("the pulse is all zero")
    return float(100 * np.max(np.abs(values[time >= time[-1] - window])) / peak)
