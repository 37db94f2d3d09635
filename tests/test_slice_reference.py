import numpy as np
import pytest

from analysis import slice_reference as reference

PERIOD = 350e-9
VDD = 3.3


def strobe_wave(time, first_edge=100e-9):
    """Strobe high for the first half of each clock from first_edge on."""
    phase = np.mod(time - first_edge, PERIOD)
    return np.where((time >= first_edge) & (phase < PERIOD / 2), VDD, 0.0)


def test_rising_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 3.0, 1.0, 3.0])
    assert reference.rising_crossings(time, signal, 2.0) == pytest.approx([1.5, 3.5])


def test_rising_crossings_ignore_falling_edges():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([3.0, 1.0, 0.0])
    assert len(reference.rising_crossings(time, signal, 2.0)) == 0


def test_rising_crossings_refuse_garbled_waveforms():
    with pytest.raises(reference.CompareError):
        reference.rising_crossings(np.array([0.0, 1.0]), np.array([0.0, np.nan]), 1.0)
    with pytest.raises(reference.CompareError):
        reference.rising_crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), 1.0)


def test_strobe_samples_take_the_rising_edge_and_the_held_bit():
    time = np.linspace(0.0, 2e-6, 200001)
    strobe = strobe_wave(time)
    residue = 1e3 * (time - 1e-6)
    bit = np.where(np.mod(time - 100e-9, 2 * PERIOD) < PERIOD, VDD, 0.0)
    edges, residues, decisions = reference.strobe_samples(time, strobe, bit, residue, VDD, PERIOD,
                                                          lead=20e-9)
    expected = 100e-9 + PERIOD * np.arange(len(edges))
    assert edges == pytest.approx(expected, abs=2e-11)
    assert residues == pytest.approx(1e3 * (expected - 20e-9 - 1e-6), abs=2e-8)
    assert list(decisions[:4]) == [True, False, True, False]


def test_strobe_samples_fail_without_a_strobe():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(reference.CompareError):
        reference.strobe_samples(time, np.zeros_like(time), np.zeros_like(time),
                                 np.zeros_like(time), VDD, PERIOD)


def test_compare_allows_a_flip_near_the_threshold_and_skips_the_step_it_leaves():
    # The candidate decides 0 at -50 uV where the reference decides 1, so the next strobe
    # sits a DAC step apart, and the counts are even again after it.
    candidate = ([2e-3, -5e-5, 0.41, 3e-4], [True, False, True, True])
    reference_run = ([2e-3, -5e-5, -0.41, 3.5e-4], [True, True, False, True])
    result = reference.compare(candidate, reference_run)
    assert result["strobes"] == 4
    assert result["compared"] == 3
    assert result["near_threshold_flips"] == 1
    assert result["decision_mismatches"] == 0
    assert result["count_difference"] == 0
    assert result["residue_difference_v"] == pytest.approx(5e-5)


def test_trip_band_lies_between_the_decisions_in_either_order():
    assert reference.trip_band([-1e-3, 1e-4, 3e-4, 2e-3], [False, False, True, True]) == \
        pytest.approx((1e-4, 3e-4))
    assert reference.trip_band([-1e-3, 3e-4, 1e-4, 2e-3], [False, False, True, True]) == \
        pytest.approx((1e-4, 3e-4))
    assert reference.trip_band([1e-3, 2e-3], [True, True]) == (0.0, 0.0)


def test_compare_allows_a_flip_inside_the_threshold_band_only():
    # Decided 0 at 0.1 mV and 1 at 0.36 mV, so 0.3 mV is near the threshold and 0.8 mV is not.
    reference_run = ([1e-4, 3.6e-4, 3e-4, -0.5, 8e-4], [False, True, True, False, True])
    near = ([1e-4, 3.6e-4, 3e-4, 0.41, 8e-4], [False, True, False, True, True])
    far = ([1e-4, 3.6e-4, 3e-4, -0.5, 8e-4], [False, True, True, False, False])
    assert reference.compare(near, reference_run)["near_threshold_flips"] == 1
    assert reference.compare(near, reference_run)["decision_mismatches"] == 0
    assert reference.compare(far, reference_run)["decision_mismatches"] == 1


def test_compare_counts_a_flip_away_from_the_threshold():
    candidate = ([2e-3, 3e-3], [True, False])
    reference_run = ([2e-3, 3e-3], [True, True])
    result = reference.compare(candidate, reference_run)
    assert result["decision_mismatches"] == 1
    assert result["count_difference"] == -1


def test_compare_takes_the_largest_residue_difference_in_both_orders():
    first = ([1e-3, 2e-3, -1e-3], [True, True, False])
    second = ([1.05e-3, 1.8e-3, -1e-3], [True, True, False])
    assert reference.compare(first, second)["residue_difference_v"] == pytest.approx(2e-4)
    assert reference.compare(second, first)["residue_difference_v"] == pytest.approx(2e-4)


def test_compare_refuses_unequal_or_garbled_runs():
    with pytest.raises(reference.CompareError):
        reference.compare(([1e-3], [True]), ([1e-3, 2e-3], [True, True]))
    with pytest.raises(reference.CompareError):
        reference.compare(([float("nan")], [True]), ([1e-3], [True]))


def test_probed_deck_saves_writes_and_puts_extra_lines_last():
    deck = "title\nr1 a 0 1\n.control\ntran 1n 10n\n.endc\n.option reltol=1e-3\n.end\n"
    text = reference.probed(deck, [".option reltol=1e-4"])
    lines = text.splitlines()
    assert lines[lines.index(".control") + 1].startswith("save v(xmodulator.strobe)")
    assert lines[lines.index("tran 1n 10n") + 1].startswith("wrdata probes.txt")
    assert lines.index("rusage all") == lines.index(".endc") - 1
    assert lines[-2:] == [".option reltol=1e-4", ".end"]
    with pytest.raises(reference.CompareError):
        reference.probed("title\n.end\n")



def test_compare_starts_the_counts_afresh_at_a_reset_strobe():
    # A flip at the first strobe would leave the counts uneven, but the next strobe is
    # taken in reset, so the strobes after it are compared again.
    candidate = ([1e-4, 1e-4, 0.3, 2e-3], [True, False, True, True])
    reference_run = ([1e-4, 1e-4, 0.3, 2.05e-3], [False, False, True, True])
    resets = [True, True, False, False]
    result = reference.compare(candidate, reference_run, resets=resets)
    assert result["compared"] == 4
    assert result["near_threshold_flips"] == 1
    assert result["residue_difference_v"] == pytest.approx(5e-5)
    assert reference.compare(candidate, reference_run)["compared"] == 1
    with pytest.raises(reference.CompareError):
        reference.compare(candidate, reference_run, resets=[True])
