import math

import numpy as np
import pytest

from analysis import adc, model

PERIOD = adc.PERIOD


def test_stop_time_leaves_the_first_code_inside_the_run():
    for bits, counted in ((8, 256), (10, 1024)):
        code_time = adc.RAMP + (10 + counted) * PERIOD
        margin = adc.stop_time(bits) - code_time
        assert 2 * PERIOD < margin < 4 * PERIOD


def test_stop_time_grows_by_the_extra_counted_clocks():
    assert adc.stop_time(10) - adc.stop_time(8) == pytest.approx(768 * PERIOD, rel=1e-9)
    assert adc.stop_time(8) == pytest.approx(95.1e-6, abs=0.1e-6)


def test_stop_time_refuses_other_lengths():
    with pytest.raises(ValueError):
        adc.stop_time(9)
    with pytest.raises(ValueError):
        adc.stop_time(12, order=1)
    with pytest.raises(ValueError):
        adc.stop_time(8, order=2)


def test_second_order_modes_and_their_pins():
    assert adc.stop_time(12, order=2) - adc.stop_time(10, order=2) == pytest.approx(384 * PERIOD, rel=1e-9)
    assert adc.stop_time(8) - adc.stop_time(10, order=2) == pytest.approx(128 * PERIOD, rel=1e-9)
    pins = {(order, bits): adc.long_conversion(bits, order) for order, bits in adc.MODES}
    assert pins == {(1, 8): 0, (1, 10): 1, (2, 10): 0, (2, 12): 1}


def test_code_error_known_answers():
    assert adc.code_error_lsb(26, 0.1, 8) == pytest.approx(0.4)
    assert adc.code_error_lsb(25, 0.1, 8) == pytest.approx(0.6)
    assert adc.code_error_lsb(102, 0.1, 10) == pytest.approx(0.4)
    assert adc.code_error_lsb(128, 0.5, 8) == 0.0
    assert adc.code_error_lsb(232, 0.9, 8) == pytest.approx(1.6)


def test_code_error_refuses_impossible_inputs():
    with pytest.raises(ValueError):
        adc.code_error_lsb(256, 0.5, 8)
    with pytest.raises(ValueError):
        adc.code_error_lsb(-1, 0.5, 8)
    with pytest.raises(ValueError):
        adc.code_error_lsb(10, 1.2, 8)


def test_power_counts_both_supplies_and_the_bias():
    power = adc.modulator_power(-100e-6, -10e-6, 3.3, 1.2)
    assert power == pytest.approx(330e-6 + 12e-6 + 33e-6)
    assert adc.modulator_power(-100e-6, 0.0, 3.3, 1.2, bias_current=0.0) == pytest.approx(330e-6)
    assert adc.modulator_power(0.0, -10e-6, 3.3, 1.2, bias_current=0.0) == pytest.approx(12e-6)


def test_power_refuses_a_missing_current():
    with pytest.raises(ValueError):
        adc.modulator_power(float("nan"), -10e-6, 3.3, 1.2)


def test_sensor_sigma_known_answer():
    assert model.sensor_sigma() == pytest.approx(30e-9 * math.sqrt(2.5e8), rel=1e-9)
    assert model.sensor_sigma() == pytest.approx(0.474e-3, rel=1e-3)


def test_sensor_pwl_steps_in_phase_two_and_repeats_with_its_seed():
    points = adc.sensor_pwl(1.65, 2000, seed=3)
    assert points == adc.sensor_pwl(1.65, 2000, seed=3)
    assert points != adc.sensor_pwl(1.65, 2000, seed=4)
    times = np.array([time for time, _ in points])
    assert np.all(np.diff(times) > 0)
    steps = times[2::2] - adc.RAMP - PERIOD
    phase = np.mod(steps, PERIOD) / PERIOD
    assert np.allclose(phase, 0.75, atol=1e-3)
    values = np.array([value for _, value in points[3::2]]) - 1.65
    assert abs(values.mean()) < 0.1 * model.sensor_sigma()
    assert values.std() == pytest.approx(model.sensor_sigma(), rel=0.05)


LOG = """\
Circuit: Vasil-count whole ADC
code_valid                                   0
code_valid time_ns=95755.120 code=128 code_long=0 code_order=0 count=128
adc_code_time_s = 9.575512e-05
adc_vdda_current_a = -1.2e-04
adc_vddd_current_a = -5e-06
"""


def test_read_log_known_answer():
    codes, values = adc.read_log(LOG)
    assert codes == [(pytest.approx(95.75512e-6), 128, 0, 0, 128)]
    assert values["adc_vdda_current_a"] == -1.2e-4
    assert adc.first_code(codes, 8) == (pytest.approx(95.75512e-6), 128, 128)


def test_read_log_refuses_garbled_lines():
    with pytest.raises(adc.BenchError):
        adc.read_log(LOG.replace("code=128", "code=12x8"))
    with pytest.raises(adc.BenchError):
        adc.read_log(LOG.replace("time_ns=95755.120", "time_ns=soon"))
    with pytest.raises(adc.BenchError):
        adc.read_log(LOG.replace("-1.2e-04", "$&vdda_current"))
    with pytest.raises(adc.BenchError):
        adc.read_log(LOG.replace(" count=128", ""))
    with pytest.raises(adc.BenchError):
        adc.read_log(LOG.replace(" code_order=0", ""))


def test_first_code_needs_a_code_of_the_right_length():
    codes, _ = adc.read_log(LOG)
    with pytest.raises(adc.BenchError):
        adc.first_code([], 8)
    with pytest.raises(adc.BenchError):
        adc.first_code(codes, 10)
    with pytest.raises(adc.BenchError):
        adc.first_code(codes, 10, order=2)
    second, _ = adc.read_log(LOG.replace("code_order=0", "code_order=1"))
    assert adc.first_code(second, 10, order=2)[1] == 128
    with pytest.raises(adc.BenchError):
        adc.first_code(second, 8)


def test_slice_counts_read_rusage_and_refuse_a_short_printout():
    text = ("Transient iterations = 50603\nTransient timepoints = 13047\n"
            "Accepted timepoints = 10161\nRejected timepoints = 2886\n")
    counts = adc.slice_counts(text)
    assert counts["Accepted timepoints"] == 10161
    assert counts["Rejected timepoints"] == 2886
    assert counts["Transient iterations"] == 50603
    with pytest.raises(adc.BenchError):
        adc.slice_counts("Accepted timepoints = 10161\n")
