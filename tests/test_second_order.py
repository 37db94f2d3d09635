import numpy as np
import pytest

from analysis import second_order as loop2


def test_coi2_sum_known_answers():
    assert loop2.coi2_sum([1, 0, 0, 0]) == 3
    assert loop2.coi2_sum([0, 0, 0, 1]) == 0
    assert loop2.coi2_sum([1, 1, 1, 1]) == loop2.full_sum(4) == 6
    assert loop2.coi2_sum([0, 1, 1, 0]) == 3
    columns = np.array([[1, 0], [0, 0], [0, 1]])
    assert list(loop2.coi2_sum(columns)) == [2, 0]


def test_coi2_identity_holds_for_the_ideal_loop():
    # sum (M-1-k) bit[k] = M(M-1)/2 vin/vdda - x2[M] / (a1 a2 vdda)
    fractions = np.array([0.13, 0.5, 0.771])
    for clocks in (128, 512):
        result = loop2.run(loop2.Loop(), fractions, clocks, 3.3)
        expected = loop2.full_sum(clocks) * fractions - result.x2[-1] / (0.25 * 0.125 * 3.3)
        assert np.allclose(loop2.coi2_sum(result.bits), expected, atol=1e-9)


def test_identity_is_ratiometric():
    low = loop2.run(loop2.Loop(), [1 / np.pi], 128, 3.0)
    high = loop2.run(loop2.Loop(), [1 / np.pi], 128, 3.6)
    assert np.array_equal(low.bits, high.bits)


def test_rounding_and_saturation():
    assert loop2.code(loop2.full_sum(128) // 2, 128, 10) == 512
    assert loop2.code(loop2.full_sum(512) // 2, 512, 12) == 2048
    assert loop2.code(loop2.full_sum(128), 128, 10) == 1023
    assert loop2.code(loop2.full_sum(512), 512, 12) == 4095
    # 15.5 LSB rounds up, 15.4 down
    assert loop2.code(15.5 * 8128 / 1024, 128, 10) == 16
    assert loop2.code(15.4 * 8128 / 1024, 128, 10) == 15


def test_ideal_loop_residue_is_bounded_by_the_second_state():
    summary = loop2.summarise(loop2.Loop(), 128, 10, 3.0)
    bound = summary.x2_peak / (0.25 * 0.125 * 3.0 * loop2.full_sum(128)) * 1024
    assert summary.worst_residue_lsb <= bound
    assert 0.2 < summary.worst_residue_lsb < 0.35
    assert 0.6 < summary.x1_peak < 0.75
    assert 0.35 < summary.x2_peak < 0.5
    longer = loop2.summarise(loop2.Loop(), 512, 12, 3.0)
    assert 0.04 < longer.worst_residue_lsb < 0.12


def test_swapped_transfer_gates_invert_the_path():
    held = 0.3
    normal = loop2.run(loop2.Loop(reset_state1=held), [1.0], 1, 3.3)
    swapped = loop2.run(loop2.Loop(reset_state1=held, swapped_transfer=True), [1.0], 1, 3.3)
    assert normal.x1[1, 0] == pytest.approx(held)
    assert normal.x2[1, 0] == pytest.approx(0.125 * held)
    assert swapped.x2[1, 0] == pytest.approx(-0.125 * held)
    runaway = loop2.summarise(loop2.Loop(swapped_transfer=True), 128, 10, 3.0)
    assert runaway.worst_code_error_lsb > 100


def test_finite_gain_terms():
    assert loop2.integrator_terms(0.25, np.inf) == (1.0, 1.0)
    pole, gain = loop2.integrator_terms(0.25, 60)
    assert pole == pytest.approx(1.001 / 1.00125)
    assert gain == pytest.approx(1 / 1.00125)


def test_report_holds_every_case_and_mode():
    text = loop2.report()
    for name in loop2.CASES:
        assert sum(line.startswith(name + " ") for line in text.splitlines()) == 4
    assert "161 inputs" in text
