"""Linearity from code density or transition levels, and sine-wave SNDR of the converter's codes."""

import dataclasses

import numpy as np
from scipy.signal import windows

MIN_CODE_DENSITY = 4
MIN_RECORD = 64
LOBE = 5
FLOOR_DB = -300.0


@dataclasses.dataclass(frozen=True)
class Linearity:
    """Histogram linearity in LSB, indexed by code.

    dnl[k] is the width error of code k and inl[k] the error of the lower edge of
    code k against the endpoint line, positive when the edge sits high. The end
    codes hold the over-range, so dnl is NaN at both of them and inl at the bottom
    one, and both are NaN outside the end codes.
    The worst values are signed, taken at the largest magnitude. counts is the
    histogram, or None when the result comes from transition levels.
    """

    counts: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int


@dataclasses.dataclass(frozen=True)
class Tone:
    """SNDR in dB, and the tone's frequency in Hz and peak amplitude in input units."""

    sndr: float
    frequency: float
    amplitude: float


def _check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or not 2 <= bits <= 16:
        raise ValueError(f"bits must be a whole number from 2 to 16, not {bits!r}")
    return int(bits)


def _check_codes(codes, bits):
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("codes must be a flat, non-empty sequence")
    if values.dtype.kind not in "iuf":
        raise ValueError(f"codes must be integers, not {values.dtype}")
    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise ValueError("codes must be integers")
    top = (1 << bits) - 1
    if values.min() < 0 or values.max() > top:
        raise ValueError(f"codes must lie in 0 .. {top}")
    return values.astype(np.int64)


def linearity(codes, bits, low_code=0, high_code=None):
    """DNL and INL from the codes of a slow ramp that over-ranges both end codes.

    low_code and high_code are the end codes, by default 0 and the top code. A
    converter whose first code can never be 0 (ours, when reset leaves the integrator
    above the comparator threshold) gives a low_code of 1, so that code 1 holds the
    bottom over-range and code 0 is left out. A ramp inside the range gives its own
    lowest and highest codes, which it only partly covers, and the endpoint line then
    runs from the top edge of the low end code to the bottom edge of the high one."""
    bits = _check_bits(bits)
    values = _check_codes(codes, bits)
    size = 1 << bits
    high_code = size - 1 if high_code is None else high_code
    for name, end in (("bottom", low_code), ("top", high_code)):
        if isinstance(end, bool) or not isinstance(end, (int, np.integer)) or not 0 <= end < size:
            raise ValueError(f"the {name} end code must be a code, not {end!r}")
    if high_code - low_code < 3:
        raise ValueError(f"end codes {low_code} and {high_code} leave too few codes between them")

    counts = np.bincount(values, minlength=size)
    if counts[:low_code].any() or counts[high_code + 1:].any():
        raise ValueError(f"codes occur outside the end codes {low_code} and {high_code}")
    if counts[low_code] == 0 or counts[high_code] == 0:
        raise ValueError("the ramp must reach both end codes, or the endpoints are undefined")
    first = low_code + 1
    inner = counts[first:high_code]
    density = inner.mean()
    if density < MIN_CODE_DENSITY:
        raise ValueError(f"{density:.2f} samples per code is too few, at least {MIN_CODE_DENSITY} are needed")
    return _from_widths(counts, inner / density, size, first, high_code)


def transition_linearity(levels, bits, low_code=0):
    """DNL and INL from transition levels, levels[k] being the lowest input that gives
    code k or above, in any unit.

    Levels are needed from code low_code + 1 to the top code, and they may not fall.
    Entries below are ignored. The result matches linearity on the same converter,
    with counts left as None."""
    bits = _check_bits(bits)
    size = 1 << bits
    if low_code not in (0, 1):
        raise ValueError(f"the bottom end code must be 0 or 1, not {low_code!r}")
    values = np.asarray(levels, dtype=float)
    if values.shape != (size,):
        raise ValueError(f"levels must hold one entry for each of the {size} codes")
    first = low_code + 1
    used = values[first:]
    if not np.all(np.isfinite(used)):
        raise ValueError("a transition level is missing")
    widths = np.diff(used)
    if np.any(widths < 0):
        raise ValueError("the transition levels fall")
    if widths.sum() <= 0:
        raise ValueError("the transition levels span no range")
    return _from_widths(None, widths / widths.mean(), size, first)


def _from_widths(counts, widths, size, first, last=None):
    """Linearity from the widths of codes first .. last - 1 in LSB, last being the
    top end code."""
    last = size - 1 if last is None else last
    dnl = np.full(size, np.nan)
    dnl[first:last] = widths - 1

    # Lower edges of the codes above the bottom end, endpoint fit
    edges = np.concatenate(([0.0], np.cumsum(widths)))
    line = np.linspace(edges[0], edges[-1], edges.size)
    inl = np.full(size, np.nan)
    inl[first:last + 1] = edges - line

    dnl_code = first + int(np.argmax(np.abs(dnl[first:last])))
    inl_code = first + int(np.argmax(np.abs(inl[first:last + 1])))
    return Linearity(counts, dnl, inl, float(dnl[dnl_code]), dnl_code,
                     float(inl[inl_code]), inl_code)


def _power(samples, sample_rate):
    """One-sided power per bin in mean-square units, so a sine's lobe sums to A^2/2."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < MIN_RECORD:
        raise ValueError(f"a record needs at least {MIN_RECORD} samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds NaN or infinite samples")
    if np.all(values == values[0]):
        raise ValueError("the record is constant")
    if not (np.isfinite(sample_rate) and sample_rate > 0):
        raise ValueError(f"sample rate {sample_rate!r} is not a positive number")

    window = windows.blackmanharris(values.size, sym=False)
    transform = np.fft.rfft((values - values.mean()) * window)
    power = np.abs(transform) ** 2 / (values.size * np.sum(window ** 2))
    power[1:(values.size + 1) // 2] *= 2
    noise_bandwidth = values.size * np.sum(window ** 2) / np.sum(window) ** 2
    return power, values.size, noise_bandwidth


def _signal_bin(power, size, sample_rate, frequency, lobe):
    if frequency is None:
        peak = lobe + 1 + int(np.argmax(power[lobe + 1:]))
    else:
        if not 0 < frequency < sample_rate / 2:
            raise ValueError(f"frequency {frequency!r} is outside 0 .. Nyquist")
        peak = int(round(frequency / sample_rate * size))
    if peak <= 2 * lobe or peak + lobe > power.size - 1:
        raise ValueError(f"the tone at bin {peak} is too close to DC or Nyquist for a {lobe}-bin lobe")
    return peak


def sndr(samples, sample_rate, frequency=None, lobe=LOBE):
    """SNDR of a record holding one sine, with a 4-term Blackman-Harris window.

    The tone is the largest bin away from DC, or the bin nearest frequency when it
    is given. Its power is summed over lobe bins either side, DC and its own lobe
    are left out, and every other bin up to Nyquist counts as noise and distortion.
    """
    power, size, _ = _power(samples, sample_rate)
    peak = _signal_bin(power, size, sample_rate, frequency, lobe)

    bins = np.arange(peak - lobe, peak + lobe + 1)
    signal = power[bins].sum()
    noise = power[lobe + 1:].sum() - signal
    # Frequency and amplitude come from the whole lobe rather than the peak bin, so a tone
    # between bins reads no scalloping loss.
    centre = np.sum(bins * power[bins]) / signal
    return Tone(float(10 * np.log10(signal / noise)), float(centre * sample_rate / size),
                float(np.sqrt(2 * signal)))


def spectrum(samples, sample_rate, full_scale=None, lobe=LOBE):
    """Frequencies and power in dB for a plot, through the same window as sndr.

    Bins are scaled by the window's coherent gain, so a tone on a bin reads its own
    level. The reference is a sine of peak amplitude full_scale (dBFS), or the
    measured tone (dBc) when full_scale is None.
    """
    power, size, noise_bandwidth = _power(samples, sample_rate)
    if full_scale is None:
        peak = _signal_bin(power, size, sample_rate, None, lobe)
        reference = power[peak - lobe:peak + lobe + 1].sum()
    else:
        if not (np.isfinite(full_scale) and full_scale > 0):
            raise ValueError(f"full scale {full_scale!r} is not a positive number")
        reference = full_scale ** 2 / 2

    # Clip at -300 dB so the DC bin that the mean removal empties still plots.
    level = np.maximum(power * noise_bandwidth / reference, 10 ** (FLOOR_DB / 10))
    frequencies = np.fft.rfftfreq(size, 1 / sample_rate)
    return frequencies, 10 * np.log10(level)
