import math
import re

import numpy as np
import pytest

from analysis import model

EDGE = 100e-9
END = 2.0e-6


def synthetic_step(start, kick, bottom_step, slew_rate, tau, final, step=0.1e-9):
    """Kick within 1 ns of the edge, slewing until the error is slew_rate * tau, then
    an exponential tail."""
    time = np.arange(0, END + 20e-9, step)
    kicked = start + kick * bottom_step
    direction = math.copysign(1.0, final - kicked)
    linear_span = slew_rate * tau
    slew_time = max(0.0, (abs(final - kicked) - linear_span) / slew_rate)
    out = np.full(time.size, start)
    rising = (time >= EDGE) & (time < EDGE + 1e-9)
    out[rising] = start + (kicked - start) * (time[rising] - EDGE) / 1e-9
    slewing = (time >= EDGE + 1e-9) & (time < EDGE + 1e-9 + slew_time)
    out[slewing] = kicked + direction * slew_rate * (time[slewing] - EDGE - 1e-9)
    tail = time >= EDGE + 1e-9 + slew_time
    span = min(linear_span, abs(final - kicked))
    out[tail] = final - direction * span * np.exp(-(time[tail] - EDGE - 1e-9 - slew_time) / tau)
    return time, out, np.full(time.size, 0.2e-3)


@pytest.mark.parametrize("bottom_step, final", [(2.7, -0.675), (-2.7, 0.675)])
def test_step_response_known_answer(bottom_step, final):
    time, out, sum_node = synthetic_step(0.5e-3, 0.15, bottom_step, 14e6, 18e-9, final)
    step = model.step_response(time, out, sum_node, EDGE, END, bottom_step)
    assert step.start == pytest.approx(0.5e-3, abs=1e-6)
    assert step.kick == pytest.approx(0.15, rel=0.02)
    assert step.slew_rate == pytest.approx(14e6, rel=0.03)
    assert step.tau == pytest.approx(18e-9, rel=0.03)
    assert step.final == pytest.approx(final, abs=1e-6)
    assert step.sum_offset == pytest.approx(0.2e-3)


def test_step_response_tells_slow_from_fast():
    slow = model.step_response(*synthetic_step(0.0, 0.15, 2.7, 3.5e6, 46e-9, -0.675)[:3],
                               EDGE, END, 2.7)
    fast = model.step_response(*synthetic_step(0.0, 0.15, 2.7, 7e6, 23e-9, -0.675)[:3],
                               EDGE, END, 2.7)
    assert fast.slew_rate / slow.slew_rate == pytest.approx(2, rel=0.05)
    assert slow.tau / fast.tau == pytest.approx(2, rel=0.05)


def test_step_response_with_the_wrong_sign_misreads_the_kick():
    time, out, sum_node = synthetic_step(0.0, 0.15, 2.7, 14e6, 18e-9, -0.675)
    step = model.step_response(time, out, sum_node, EDGE, END, -2.7)
    assert abs(step.kick - 0.15) > 0.1


def test_step_response_refuses_an_unsettled_or_short_record():
    time, out, sum_node = synthetic_step(0.0, 0.15, 2.7, 0.3e6, 18e-9, -0.675)
    with pytest.raises(model.ModelError):
        model.step_response(time, out, sum_node, EDGE, END, 2.7)
    time, out, sum_node = synthetic_step(0.0, 0.15, 2.7, 14e6, 18e-9, -0.675)
    short = time < 1.0e-6
    with pytest.raises(model.ModelError):
        model.step_response(time[short], out[short], sum_node[short], EDGE, END, 2.7)
    with pytest.raises(model.ModelError):
        model.step_response(time, out, sum_node, EDGE, END, 0.0)


def test_stimulus_times_rise():
    text = model.stimulus(3.0, 1.08)
    for line in text.splitlines():
        if "pwl(" not in line:
            continue
        values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
        times = values[0::2]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), line
    assert "stop_time=" in text


def test_read_codes_refuses_a_garbled_line():
    good = "code index=0 time_ns=94231.7 code=95 long=0 fraction=0.370000000"
    assert model.read_codes(good) == [(95, 0.37, pytest.approx(94231.7e-9))]
    with pytest.raises(model.ModelError):
        model.read_codes("code index=0 time_ns=94231.7 code=x long=0 fraction=0.37")


def test_ideal_model_gives_the_ideal_count(tmp_path):
    # 0.37 of the supply over 256 clocks from x = 0 counts 95 ones
    codes = model.run_model(tmp_path, "ideal", {"VDDA": 3.0}, 8, 2, 0.37)
    assert [code for code, _, _ in codes] == [95, 95]
    codes = model.run_model(tmp_path, "ideal", {"VDDA": 3.0}, 10, 1, 0.37)
    assert codes[0][0] == 379


def test_model_parameters_reach_the_codes(tmp_path):
    # A reset state above the threshold makes the first bit 1, so zero input reads 1.
    low = model.run_model(tmp_path, "low", {"VDDA": 3.0, "RESET_STATE": -1e-3}, 8, 1, 0.0)
    high = model.run_model(tmp_path, "high", {"VDDA": 3.0, "RESET_STATE": 1e-3}, 8, 1, 0.0)
    assert (low[0][0], high[0][0]) == (0, 1)

    # a slew rate far too low for phase 2 moves the mid-scale code
    slow = model.run_model(tmp_path, "slow", {"VDDA": 3.0, "SLEW_UP": 1e6, "SLEW_DOWN": 1e6,
                                              "SETTLING_TAU": 50e-9, "KICK": 0.15}, 8, 1, 0.3)
    assert abs(slow[0][0] - 77) > 2
