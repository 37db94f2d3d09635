import numpy as np
import pytest

from analysis import measure

SAMPLES_PER_CODE = 64
SAMPLE_RATE = 11e3
RECORD = 16384
TONE = 0.0377777 * SAMPLE_RATE


def ideal_edges(bits):
    """Lower edges of codes 1 .. top, one LSB apart."""
    return np.arange(1, 1 << bits, dtype=float)


def ramp_codes(edges, samples_per_code=SAMPLES_PER_CODE):
    """Codes of a uniform ramp from 2 LSB below the first edge to 2 LSB above the last."""
    count = int(round((edges[-1] - edges[0] + 4) * samples_per_code))
    ramp = edges[0] - 2 + (np.arange(count) + 0.5) / samples_per_code
    return np.searchsorted(edges, ramp, side="right")


def quantised_sine(bits, amplitude, frequency=TONE, record=RECORD):
    time = np.arange(record) / SAMPLE_RATE
    middle = 1 << (bits - 1)
    return np.floor(middle + amplitude * np.sin(2 * np.pi * frequency * time + 0.3))


def ideal_sndr(bits):
    return 6.02 * bits + 1.76


# Linearity

def test_ideal_quantiser_on_a_fine_ramp():
    for bits in (8, 10):
        top = (1 << bits) - 1
        ramp = np.linspace(-1.3, top + 1.7, 37 * (top + 1) + 11)
        result = measure.linearity(np.clip(np.floor(ramp), 0, top).astype(int), bits)
        assert np.nanmax(np.abs(result.dnl)) < 0.05
        assert np.nanmax(np.abs(result.inl)) < 0.05
        assert result.dnl.size == result.inl.size == top + 1
        assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[top]) and np.isnan(result.inl[0])
        assert result.inl[1] == pytest.approx(0, abs=1e-9)
        assert result.inl[top] == pytest.approx(0, abs=1e-9)


def test_exact_uniform_ramp_reads_zero():
    result = measure.linearity(ramp_codes(ideal_edges(8)), 8)
    assert np.all(result.dnl[1:-1] == 0)
    assert np.allclose(result.inl[1:], 0, atol=1e-12)
    assert result.counts[1] == SAMPLES_PER_CODE
    assert result.counts[0] == result.counts[255] == 2 * SAMPLES_PER_CODE


def test_missing_code_and_its_split_neighbours():
    for code in (3, 100, 800):
        edges = ideal_edges(10)
        edges[code - 1] = edges[code] = code + 0.5
        result = measure.linearity(ramp_codes(edges), 10)
        assert result.counts[code] == 0
        assert result.dnl[code] == pytest.approx(-1, abs=1e-12)
        assert result.dnl[code - 1] == pytest.approx(0.5, abs=0.02)
        assert result.dnl[code + 1] == pytest.approx(0.5, abs=0.02)
        assert result.inl[code] == pytest.approx(0.5, abs=0.02)
        assert result.inl[code + 1] == pytest.approx(-0.5, abs=0.02)
        assert result.worst_dnl == pytest.approx(-1, abs=1e-12)
        assert result.worst_dnl_code == code


def test_bottom_end_code_of_one():
    codes = np.maximum(ramp_codes(ideal_edges(8)), 1)
    with pytest.raises(ValueError):
        measure.linearity(codes, 8)
    result = measure.linearity(codes, 8, low_code=1)
    assert np.isnan(result.dnl[1]) and np.isnan(result.inl[1])
    assert np.all(result.dnl[2:-1] == 0)
    assert np.allclose(result.inl[2:], 0, atol=1e-12)

    # a missing code 5 is still found above the shifted end
    edges = ideal_edges(8)
    edges[4] = edges[5] = 5.5
    result = measure.linearity(np.maximum(ramp_codes(edges), 1), 8, low_code=1)
    assert result.worst_dnl == pytest.approx(-1, abs=1e-12)
    assert result.worst_dnl_code == 5

    with pytest.raises(ValueError):
        measure.linearity(ramp_codes(ideal_edges(8)), 8, low_code=1)
    with pytest.raises(ValueError):
        measure.linearity(codes, 8, low_code=2)


def test_double_width_code():
    edges = ideal_edges(8)
    edges[99] -= 0.5
    edges[100] += 0.5
    result = measure.linearity(ramp_codes(edges), 8)
    assert result.dnl[100] == pytest.approx(1, abs=0.02)
    assert result.dnl[99] == pytest.approx(-0.5, abs=0.02)
    assert result.dnl[101] == pytest.approx(-0.5, abs=0.02)
    assert result.inl[100] == pytest.approx(-0.5, abs=0.02)
    assert result.inl[101] == pytest.approx(0.5, abs=0.02)
    assert result.worst_dnl_code == 100


def test_worst_dnl_at_a_low_or_a_high_code():
    for wide, narrow, worst, code in ((0.8, 0.5, 0.8, 30), (0.5, 0.8, -0.8, 220)):
        edges = ideal_edges(8)
        edges[29] -= wide / 2
        edges[30] += wide / 2
        edges[219] += narrow / 2
        edges[220] -= narrow / 2
        result = measure.linearity(ramp_codes(edges), 8)
        assert result.dnl[30] == pytest.approx(wide, abs=0.02)
        assert result.dnl[220] == pytest.approx(-narrow, abs=0.02)
        assert result.worst_dnl == pytest.approx(worst, abs=0.02)
        assert result.worst_dnl_code == code


def test_worst_inl_at_a_low_or_a_high_edge():
    for low, high, worst, code in ((0.45, -0.3, 0.45, 40), (0.3, -0.45, -0.45, 200)):
        edges = ideal_edges(8)
        edges[39] += low
        edges[199] += high
        result = measure.linearity(ramp_codes(edges), 8)
        assert result.inl[40] == pytest.approx(low, abs=0.02)
        assert result.inl[200] == pytest.approx(high, abs=0.02)
        assert abs(result.inl[39]) < 0.02 and abs(result.inl[41]) < 0.02
        assert result.worst_inl == pytest.approx(worst, abs=0.02)
        assert result.worst_inl_code == code


def test_bow_gives_inl_of_its_own_sign():
    bits = 8
    size = 1 << bits
    codes = np.arange(1, size)
    shape = 4 * (codes - 1) * (size - 1 - codes) / (size - 2) ** 2
    for peak in (2.0, -2.0):
        result = measure.linearity(ramp_codes(codes + peak * shape), bits)
        assert result.worst_inl == pytest.approx(peak, rel=0.02)
        assert abs(result.worst_inl_code - size // 2) < size // 16
        assert result.inl[size // 4] == pytest.approx(0.75 * peak, rel=0.03)


def test_gain_error_leaves_no_endpoint_inl():
    result = measure.linearity(ramp_codes(1.1 * ideal_edges(8) + 0.3), 8)
    assert np.nanmax(np.abs(result.inl)) < 0.03
    assert np.nanmax(np.abs(result.dnl)) < 0.03


def test_linearity_refuses_garbled_codes():
    good = ramp_codes(ideal_edges(8))
    with pytest.raises(ValueError):
        measure.linearity([], 8)
    with pytest.raises(ValueError):
        measure.linearity(np.append(good, np.nan), 8)
    with pytest.raises(ValueError):
        measure.linearity(np.append(good, 12.5), 8)
    with pytest.raises(ValueError):
        measure.linearity(np.append(good, 256), 8)
    with pytest.raises(ValueError):
        measure.linearity(np.append(good, -1), 8)
    with pytest.raises(ValueError):
        measure.linearity([str(code) for code in good], 8)
    with pytest.raises(ValueError):
        measure.linearity(good, 7.5)
    with pytest.raises(ValueError):
        measure.linearity(good, 0)
    with pytest.raises(ValueError):
        measure.linearity(good, True)


def test_linearity_refuses_a_thin_or_short_ramp():
    with pytest.raises(ValueError):
        measure.linearity(ramp_codes(ideal_edges(8), samples_per_code=3), 8)
    assert measure.linearity(ramp_codes(ideal_edges(8), samples_per_code=4), 8).worst_dnl == 0
    codes = ramp_codes(ideal_edges(8))
    with pytest.raises(ValueError):
        measure.linearity(codes[codes > 0], 8)
    with pytest.raises(ValueError):
        measure.linearity(codes[codes < 255], 8)


# Linearity of a ramp inside the range

def inner_ramp(edges, start, stop, samples_per_code=SAMPLES_PER_CODE):
    """Codes of a uniform ramp from input start to stop, in LSB, over the given lower edges."""
    count = int(round((stop - start) * samples_per_code))
    ramp = start + (np.arange(count) + 0.5) / samples_per_code
    return np.searchsorted(edges, ramp, side="right")


def test_inner_ramp_with_a_wide_code():
    # 12 bits, ramp from 409.5 to 3686.5 LSB, code 2000 planted 1/2 LSB wide
    edges = ideal_edges(12)
    edges[2000:] += 0.5
    codes = inner_ramp(edges, 409.5, 3687.0, samples_per_code=8)
    result = measure.linearity(codes, 12, low_code=409, high_code=3686)
    inner = np.arange(410, 3686)
    width = (edges[3685] - edges[409]) / (3686 - 410)
    expected_dnl = np.diff(edges)[inner - 1] / width - 1
    assert np.allclose(result.dnl[inner], expected_dnl, atol=0.005)
    assert result.dnl[2000] == pytest.approx(1.5 / width - 1, abs=0.005)
    assert result.worst_dnl_code == 2000
    assert np.isnan(result.dnl[409]) and np.isnan(result.dnl[3686]) and np.isnan(result.inl[409])
    assert np.isnan(result.dnl[:409]).all() and np.isnan(result.inl[3687:]).all()

    # endpoint line from the lower edge of 410 to the lower edge of 3686
    line = edges[409] + (inner - 410) * width
    expected_inl = (edges[inner - 1] - line) / width
    assert np.allclose(result.inl[inner], expected_inl, atol=0.005)
    assert result.inl[410] == pytest.approx(0, abs=1e-9)
    assert result.inl[3686] == pytest.approx(0, abs=1e-9)
    assert result.worst_inl_code == 2001
    assert result.worst_inl == pytest.approx(0.5 * (1 - (2001 - 410) / (3686 - 410)), abs=0.005)


def test_inner_ramp_ends_off_by_one_read_wrong():
    # The same ramp judged with an end code one too far in fails, and one too far out
    # reads a code that never occurs.
    codes = inner_ramp(ideal_edges(12), 409.5, 3687.0)
    assert measure.linearity(codes, 12, low_code=409, high_code=3686).worst_inl == pytest.approx(
        0, abs=0.02)
    for low, high in [(410, 3686), (409, 3685), (408, 3686), (409, 3687)]:
        with pytest.raises(ValueError):
            measure.linearity(codes, 12, low_code=low, high_code=high)


def test_inner_ramp_refuses_a_thin_record():
    edges = ideal_edges(12)
    codes = inner_ramp(edges, 409.5, 3687.0, samples_per_code=8)
    result = measure.linearity(codes, 12, low_code=409, high_code=3686)
    assert np.nanmax(np.abs(result.dnl)) < 0.02
    halved = inner_ramp(edges, 409.5, 3687.0, samples_per_code=3)
    with pytest.raises(ValueError):
        measure.linearity(halved, 12, low_code=409, high_code=3686)


def test_inner_ramp_refuses_missing_or_garbled_ends():
    codes = inner_ramp(ideal_edges(10), 100.5, 900.5)
    assert measure.linearity(codes, 10, low_code=100, high_code=900).worst_dnl == pytest.approx(0, abs=1e-9)
    for low, high in [(100, None), (None, 900), (100.0, 900), (100, "900"), (True, 900),
                      (100, 1024), (-1, 900), (100, 102), (900, 100)]:
        with pytest.raises((ValueError, TypeError)):
            if low is None:
                measure.linearity(codes, 10, high_code=high)
            else:
                measure.linearity(codes, 10, low_code=low, high_code=high)
    with pytest.raises(ValueError):
        measure.linearity(codes[codes > 100], 10, low_code=100, high_code=900)
    with pytest.raises(ValueError):
        measure.linearity(np.append(codes, 99), 10, low_code=100, high_code=900)
    with pytest.raises(ValueError):
        measure.linearity(np.append(codes, 500.5), 10, low_code=100, high_code=900)


# Linearity from transition levels

def transition_levels(bits, low_code=0, shifts=()):
    """Ideal levels in LSB, levels[k] = k, with (code, shift) pairs planted."""
    levels = np.arange(1 << bits, dtype=float)
    levels[:low_code + 1] = np.nan
    for code, shift in shifts:
        levels[code] += shift
    return levels


def test_ideal_transitions_read_zero():
    result = measure.transition_linearity(transition_levels(10), 10)
    assert result.counts is None
    assert np.allclose(result.dnl[1:-1], 0, atol=1e-12)
    assert np.allclose(result.inl[1:], 0, atol=1e-12)
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[1023]) and np.isnan(result.inl[0])


def test_planted_sixteenth_of_an_lsb():
    # transition 300 raised by 1/16 LSB widens code 299 and narrows code 300
    result = measure.transition_linearity(transition_levels(10, shifts=[(300, 1 / 16)]), 10)
    assert result.dnl[299] == pytest.approx(1 / 16, abs=1e-12)
    assert result.dnl[300] == pytest.approx(-1 / 16, abs=1e-12)
    assert result.inl[300] == pytest.approx(1 / 16, abs=1e-12)
    assert np.allclose(np.delete(result.dnl[1:-1], [298, 299]), 0, atol=1e-12)
    assert abs(result.worst_dnl) == pytest.approx(1 / 16)


def test_transitions_agree_with_the_histogram():
    edges = ideal_edges(8)
    edges[99] += 0.25
    edges[200] -= 0.5
    histogram = measure.linearity(ramp_codes(edges), 8)
    levels = np.concatenate(([np.nan], edges))
    result = measure.transition_linearity(levels, 8)
    assert np.allclose(result.dnl[1:-1], histogram.dnl[1:-1], atol=0.02)
    assert np.allclose(result.inl[1:], histogram.inl[1:], atol=0.02)


def test_transitions_worst_in_both_orders():
    small, large = (40, -0.1), (200, 0.3)
    for shifts in ([small, large], [large, small]):
        result = measure.transition_linearity(transition_levels(8, shifts=shifts), 8)
        assert result.worst_dnl == pytest.approx(0.3) and result.worst_dnl_code == 199
        assert result.worst_inl == pytest.approx(0.3) and result.worst_inl_code == 200
    shifts = [(40, 0.3), (200, -0.1)]
    result = measure.transition_linearity(transition_levels(8, shifts=shifts), 8)
    assert result.worst_dnl == pytest.approx(0.3) and result.worst_dnl_code == 39


def test_transitions_above_a_bottom_code_of_one():
    levels = transition_levels(8, low_code=1)
    result = measure.transition_linearity(levels, 8, low_code=1)
    assert np.isnan(result.dnl[1]) and np.isnan(result.inl[1])
    assert np.allclose(result.dnl[2:-1], 0, atol=1e-12)
    with pytest.raises(ValueError):
        measure.transition_linearity(levels, 8, low_code=0)


def test_transition_linearity_refuses_garbled_levels():
    levels = transition_levels(8)
    gap = levels.copy()
    gap[17] = np.nan
    falling = levels.copy()
    falling[17] = 15.5
    flat = np.where(np.isnan(levels), np.nan, 3.0)
    for bad in (gap, falling, flat, levels[:-1], levels.reshape(16, 16)):
        with pytest.raises(ValueError):
            measure.transition_linearity(bad, 8)
    with pytest.raises(ValueError):
        measure.transition_linearity(levels, 8, low_code=2)
    with pytest.raises(ValueError):
        measure.transition_linearity(levels, 1)


# SNDR

def test_full_scale_sine_through_ideal_quantisers():
    for bits in (8, 10, 12):
        amplitude = (1 << (bits - 1)) * (1 - 1e-9)
        full = measure.sndr(quantised_sine(bits, amplitude), SAMPLE_RATE)
        assert full.sndr == pytest.approx(ideal_sndr(bits), abs=0.5)
        assert full.frequency == pytest.approx(TONE, rel=1e-5)
        assert full.amplitude == pytest.approx(amplitude, rel=0.005)

        lower = measure.sndr(quantised_sine(bits, amplitude * 10 ** (-3 / 20)), SAMPLE_RATE)
        assert lower.sndr == pytest.approx(ideal_sndr(bits) - 3, abs=0.5)
        assert full.sndr - lower.sndr == pytest.approx(3, abs=0.5)

        half = measure.sndr(quantised_sine(bits, amplitude / 2), SAMPLE_RATE)
        assert full.sndr - half.sndr == pytest.approx(6.02, abs=0.5)
        assert half.amplitude == pytest.approx(amplitude / 2, rel=0.005)


def test_third_harmonic_at_minus_40_dbc():
    time = np.arange(4096) / SAMPLE_RATE
    frequency = 0.0712345 * SAMPLE_RATE
    tone = 1.5 * np.sin(2 * np.pi * frequency * time)
    samples = 2.0 + tone + 0.015 * np.sin(2 * np.pi * 3 * frequency * time + 1)
    for given in (None, frequency):
        result = measure.sndr(samples, SAMPLE_RATE, frequency=given)
        assert result.sndr == pytest.approx(40, abs=0.5)
        assert result.frequency == pytest.approx(frequency, rel=1e-5)
        assert result.amplitude == pytest.approx(1.5, rel=0.005)


def test_given_frequency_picks_the_smaller_tone():
    time = np.arange(4096) / SAMPLE_RATE
    large, small = 0.05 * SAMPLE_RATE, 0.21 * SAMPLE_RATE
    samples = np.sin(2 * np.pi * large * time) + 0.1 * np.sin(2 * np.pi * small * time)
    assert measure.sndr(samples, SAMPLE_RATE).sndr == pytest.approx(20, abs=0.1)
    result = measure.sndr(samples, SAMPLE_RATE, frequency=small)
    assert result.sndr == pytest.approx(-20, abs=0.1)
    assert result.amplitude == pytest.approx(0.1, rel=0.005)


def test_sndr_refuses_garbled_records():
    time = np.arange(4096) / SAMPLE_RATE
    samples = np.sin(2 * np.pi * 0.1 * SAMPLE_RATE * time)
    with pytest.raises(ValueError):
        measure.sndr([], SAMPLE_RATE)
    with pytest.raises(ValueError):
        measure.sndr(samples[:63], SAMPLE_RATE)
    with pytest.raises(ValueError):
        measure.sndr(np.where(time > time[100], samples, np.nan), SAMPLE_RATE)
    with pytest.raises(ValueError):
        measure.sndr(np.append(samples, np.inf), SAMPLE_RATE)
    for given in (None, 0.1 * SAMPLE_RATE):
        with pytest.raises(ValueError, match="constant"):
            measure.sndr(np.full(4096, 128.0), SAMPLE_RATE, frequency=given)
    with pytest.raises(ValueError):
        measure.sndr(samples, float("nan"))
    with pytest.raises(ValueError):
        measure.sndr(samples, SAMPLE_RATE, frequency=0.6 * SAMPLE_RATE)


def test_sndr_refuses_a_tone_near_dc_or_nyquist():
    time = np.arange(4096) / SAMPLE_RATE
    for frequency in (8 / 4096 * SAMPLE_RATE, (2048 - 3) / 4096 * SAMPLE_RATE):
        with pytest.raises(ValueError):
            measure.sndr(np.sin(2 * np.pi * frequency * time), SAMPLE_RATE)
    assert measure.sndr(np.sin(2 * np.pi * 12 / 4096 * SAMPLE_RATE * time), SAMPLE_RATE).sndr > 100


def test_drift_inside_the_dc_lobe_is_left_out():
    time = np.arange(4096) / SAMPLE_RATE
    drift = 0.5 * np.cos(2 * np.pi * SAMPLE_RATE / 4096 * time)
    samples = np.sin(2 * np.pi * 0.1 * SAMPLE_RATE * time)
    assert measure.sndr(samples + drift, SAMPLE_RATE).sndr > 80


# Spectrum

def test_spectrum_reads_a_tone_on_a_bin_at_its_level():
    time = np.arange(4096) / SAMPLE_RATE
    frequency = 300 / 4096 * SAMPLE_RATE
    samples = 64 * np.sin(2 * np.pi * frequency * time)
    frequencies, level = measure.spectrum(samples, SAMPLE_RATE, full_scale=128)
    assert frequencies.size == level.size == 2049
    assert frequencies[np.argmax(level)] == pytest.approx(frequency)
    assert level.max() == pytest.approx(-6.02, abs=0.01)
    _, relative = measure.spectrum(samples, SAMPLE_RATE)
    assert relative.max() == pytest.approx(0, abs=0.01)
    with pytest.raises(ValueError):
        measure.spectrum(samples, SAMPLE_RATE, full_scale=0)
