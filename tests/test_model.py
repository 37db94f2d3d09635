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
    good = "code index=0 time_ns=94231.7 code=95 long=0 fraction=0.370000000 state=-2.1e-01 count=95"
    assert model.read_codes(good) == [(95, 0.37, pytest.approx(94231.7e-9), -0.21, 95)]
    with pytest.raises(model.ModelError):
        model.read_codes("code index=0 time_ns=94231.7 code=x long=0 fraction=0.37 state=0 count=95")
    with pytest.raises(model.ModelError):
        model.read_codes("code index=0 time_ns=94231.7 code=95 long=0 fraction=0.37 count=95")
    with pytest.raises(model.ModelError):
        model.read_codes("code index=0 time_ns=94231.7 code=95 long=0 fraction=0.37 state=0")


def test_ideal_model_gives_the_ideal_count(tmp_path):
    # 0.37 of the supply over 256 clocks from x = 0 counts 95 ones
    codes = model.run_model(tmp_path, "ideal", {"VDDA": 3.0}, 8, 2, 0.37)
    assert [entry[0] for entry in codes] == [95, 95]
    codes = model.run_model(tmp_path, "ideal", {"VDDA": 3.0}, 10, 1, 0.37)
    assert codes[0][0] == 379


# Known answers of the model's equations
# Runs start from x0 = RESET_STATE = RELEASE_STATE. With an ideal OTA the resolved
# code is exactly M (vin + Vos) / vdda + x0 / (a vdda), one clock too many or too
# few would move it by up to 1 LSB.

VDDA = 3.0
RATIO = 0.25


def conversion(folder, bits, fraction, x0=0.0, **parameters):
    defines = {"VDDA": VDDA, "RESET_STATE": x0, "RELEASE_STATE": x0, **parameters}
    code, _, _, state, count = model.run_model(folder, "known", defines, bits, 1, fraction)[0]
    assert code == min(count, (1 << bits) - 1)
    return code, state


@pytest.mark.parametrize("fraction", [0.1, 0.37, 0.5, 0.9])
def test_resolved_code_of_the_ideal_model(tmp_path, fraction):
    code, state = conversion(tmp_path, 8, fraction, x0=2e-3)
    resolved = model.residue_lsb(code, code, state, VDDA, RATIO, 8)
    assert resolved == pytest.approx(256 * fraction + 2e-3 / (RATIO * VDDA), abs=1e-6)


# At full scale the transistors counted 255 with the integrator a step up, and the
# model 256, saturated to 255, with the integrator near zero (vdda 3.3 V, a = 1/4).
FULL_SCALE_HIGH_STATE = 0.995 * RATIO * 3.3
FULL_SCALE_LOW_STATE = 0.008 * RATIO * 3.3


@pytest.mark.parametrize("transistors, model_side", [
    ((255, 255, FULL_SCALE_HIGH_STATE), (255, 256, FULL_SCALE_LOW_STATE)),
    ((255, 256, FULL_SCALE_LOW_STATE), (255, 255, FULL_SCALE_HIGH_STATE)),
])
def test_saturated_count_is_resolved_from_the_count(transistors, model_side):
    resolved = [model.residue_lsb(code, count, state, 3.3, RATIO, 8)
                for code, count, state in (transistors, model_side)]
    assert sorted(resolved) == [pytest.approx(255.995), pytest.approx(256.008)]
    assert abs(resolved[0] - resolved[1]) == pytest.approx(0.013, abs=1e-9)


@pytest.mark.parametrize("code, count, bits", [(255, 254, 8), (255, 257, 8), (254, 256, 8), (1023, 255, 10),
                                               (0, -1, 8)])
def test_code_that_does_not_follow_from_its_count_fails(code, count, bits):
    with pytest.raises(model.ModelError):
        model.residue_lsb(code, count, 0.0, 3.3, RATIO, bits)


def test_full_count_reaches_the_printout(tmp_path):
    # From a state above the threshold every bit at the top of the range is 1, so 256
    # ones load as code 255, and from one below it the first bit is 0
    high = {"VDDA": 3.0, "RESET_STATE": 1e-3, "RELEASE_STATE": 1e-3}
    low = {"VDDA": 3.0, "RESET_STATE": -1e-3, "RELEASE_STATE": -1e-3}
    assert model.run_model(tmp_path, "full", high, 8, 1, 1.0)[0][0::4] == (255, 256)
    assert model.run_model(tmp_path, "short", low, 8, 1, 1.0)[0][0::4] == (255, 255)


@pytest.mark.parametrize("offset, code", [(20e-3, 518), (-20e-3, 506)])
def test_ota_offset_adds_to_the_input(tmp_path, offset, code):
    # +20 mV at 10-bit mid-scale raises the code by 1024 x 20 mV / 3.3 V = 6.2 LSB
    found, state = model.run_model(tmp_path, "offset", {"VDDA": 3.3, "OTA_OFFSET": offset},
                                   10, 1, 0.5)[0][0::3]
    assert found == code
    assert model.residue_lsb(found, found, state, 3.3, RATIO, 10) == pytest.approx(
        512 + 1024 * offset / 3.3, abs=1e-6)


@pytest.mark.parametrize("fraction, x0", [(0.0, -0.1), (1.0, 0.1)])
def test_ota_gain_leaks_the_state(tmp_path, fraction, x0):
    # Every bit equals the input, so no charge moves and the state only leaks by
    # (1 + 1/A) / (1 + (1 + a)/A) a clock, towards vcm from either side.
    gain = 1000.0
    code, state = conversion(tmp_path, 8, fraction, x0=x0, OTA_GAIN=gain)
    leak = (1 + 1 / gain) / (1 + (1 + RATIO) / gain)
    assert code == (0 if x0 < 0 else 255)
    assert state == pytest.approx(x0 * leak ** 256, rel=1e-6)
    assert abs(state) < 0.95 * abs(x0)


def single_step(fraction):
    """x0 and the ideal target of the one step that moves charge: down from +0.1 V at
    zero input (bit 1), or up from -0.1 V at full input (bit 0)."""
    if fraction == 0.0:
        return 0.1, 0.1 - RATIO * VDDA, VDDA
    return -0.1, -0.1 + RATIO * VDDA, -VDDA


@pytest.mark.parametrize("fraction", [0.0, 1.0])
@pytest.mark.parametrize("kick", [0.1, -0.1])
def test_kick_sets_the_slewing_distance(tmp_path, fraction, kick):
    # Slewing at 1 V/us for 170 ns covers 0.17 V of the distance from the kicked
    # output to the target, and Ci keeps a/(1 + a) of the rest.
    x0, target, bottom_step = single_step(fraction)
    _, state = conversion(tmp_path, 8, fraction, x0=x0, KICK=kick, SLEW_UP=1e6, SLEW_DOWN=1e6,
                          SETTLING_TAU=1e-12, PHASE2_TIME=170e-9)
    distance = target - (x0 + kick * bottom_step)
    shortfall = distance - math.copysign(0.17, distance)
    assert state == pytest.approx(target - RATIO / (1 + RATIO) * shortfall, abs=1e-9)


@pytest.mark.parametrize("fraction", [0.0, 1.0])
def test_carry_of_the_linear_shortfall(tmp_path, fraction):
    # Two time constants of linear settling leave exp(-2) of the step, and Ci keeps
    # a/(1 + a) of it, so the state stops short of the target in both directions.
    x0, target, _ = single_step(fraction)
    _, state = conversion(tmp_path, 8, fraction, x0=x0, SETTLING_TAU=85e-9, PHASE2_TIME=170e-9)
    shortfall = (target - x0) * math.exp(-2)
    assert state == pytest.approx(target - RATIO / (1 + RATIO) * shortfall, abs=1e-9)


def test_step_gain_scales_the_step(tmp_path):
    x0, target, _ = single_step(0.0)
    _, state = conversion(tmp_path, 8, 0.0, x0=x0, STEP_GAIN=0.99)
    assert state == pytest.approx(x0 + 0.99 * (target - x0), abs=1e-9)


# Transition search

def ideal_transition(code, x0, bits=8):
    """Lowest input fraction for code, ideal model, threshold at vcm: the code is
    ceil((M - 1) vin / vdda + x0 / (a vdda))."""
    size = 1 << bits
    return (code - 1 - x0 / (RATIO * VDDA)) / (size - 1)


def search(folder, planted=None):
    x0 = 1e-3
    extra = {}
    if planted is not None:
        code, shift = planted
        level = ideal_transition(code, x0)
        extra = {"PLANTED_LOW": level - 0.5 / 256, "PLANTED_HIGH": level + 0.5 / 256,
                 "PLANTED_SHIFT": shift / 256}
    defines = {"VDDA": VDDA, "RESET_STATE": x0, "RELEASE_STATE": x0}
    bottom, levels = model.search_transitions(folder, "search", defines, 8,
                                              start=ideal_transition(95.5, x0),
                                              stop=0.5, last_code=104, extra=extra)
    expected = np.array([ideal_transition(code, x0) for code in range(bottom + 1, 105)])
    return bottom, (levels[bottom + 1:105] - expected) * 256


# Each level is the middle of a bracket no wider than the resolution.
HALF_BRACKET = model.TRANSITION_RESOLUTION_LSB / 2 + 1e-9


def test_search_finds_the_ideal_transitions(tmp_path):
    bottom, errors = search(tmp_path)
    assert bottom == 95
    assert np.max(np.abs(errors)) <= HALF_BRACKET


def test_search_resolves_a_planted_sixteenth(tmp_path):
    # transition 100 moved up by 1/16 LSB, the others in place
    bottom, errors = search(tmp_path, planted=(100, 1 / 16))
    planted = 100 - bottom - 1
    assert errors[planted] == pytest.approx(1 / 16, abs=HALF_BRACKET)
    others = np.delete(errors, planted)
    assert np.max(np.abs(others)) <= HALF_BRACKET


def test_search_at_a_coarse_resolution_misses_by_more(tmp_path):
    # the same search to 1/4 LSB cannot place every level within 1/64 LSB
    x0 = 1e-3
    defines = {"VDDA": VDDA, "RESET_STATE": x0, "RELEASE_STATE": x0}
    bottom, levels = model.search_transitions(tmp_path, "coarse", defines, 8,
                                              start=ideal_transition(95.5, x0), stop=0.5,
                                              last_code=104, resolution=0.25)
    expected = np.array([ideal_transition(code, x0) for code in range(bottom + 1, 105)])
    errors = np.abs(levels[bottom + 1:105] - expected) * 256
    assert np.max(errors) <= 0.125 + 1e-9
    assert np.max(errors) > 1 / 64


def test_read_transitions_refuses_a_garbled_or_failed_search():
    good = "bottom code=1 level=-0.01\ntransition code=2 level=0.000977\n"
    bottom, levels = model.read_transitions(good, 8)
    assert bottom == 1 and levels[2] == pytest.approx(0.000977)
    for bad in ["bottom code=1 level=-0.01\ntransition code=2 level=x\n",
                "transition code=2 level=0.000977\n",
                good + "transition code=2 level=0.001\n",
                good + "search stopped below code 3 at 1.01\n"]:
        with pytest.raises(model.ModelError):
            model.read_transitions(bad, 8)


# Capacitors

def test_capacitors_from_the_circuit_files():
    sampling, ratio = model.capacitors()
    unit = 12.86 ** 2 * 1.5e-15 + 4 * 12.86 * 40e-18
    assert sampling == pytest.approx(2 * unit, rel=1e-9)
    assert ratio == pytest.approx(0.25, rel=1e-9)


def test_capacitor_units_need_a_unit(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("xc1 a b cap_cmim w=10u l=10u\nxc2 a c cap_cmim w=10u l=10u\n")
    assert model.capacitor_units(deck, ("b", "a")) == pytest.approx(150e-15 + 40 * 40e-18)
    with pytest.raises(model.ModelError):
        model.capacitor_units(deck, ("a", "d"))


def test_model_parameters_reach_the_codes(tmp_path):
    # A reset state above the threshold makes the first bit 1, so zero input reads 1.
    low = model.run_model(tmp_path, "low", {"VDDA": 3.0, "RESET_STATE": -1e-3}, 8, 1, 0.0)
    high = model.run_model(tmp_path, "high", {"VDDA": 3.0, "RESET_STATE": 1e-3}, 8, 1, 0.0)
    assert (low[0][0], high[0][0]) == (0, 1)

    # a slew rate far too low for phase 2 moves the mid-scale code
    slow = model.run_model(tmp_path, "slow", {"VDDA": 3.0, "SLEW_UP": 1e6, "SLEW_DOWN": 1e6,
                                              "SETTLING_TAU": 50e-9, "KICK": 0.15}, 8, 1, 0.3)
    assert abs(slow[0][0] - 77) > 2
