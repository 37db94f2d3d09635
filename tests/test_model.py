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


def assert_pwl_times_rise(text):
    for line in text.splitlines():
        if "pwl(" not in line:
            continue
        values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
        times = values[0::2]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), line


def test_stimulus_times_rise():
    text = model.stimulus(3.0, 1.08)
    assert_pwl_times_rise(text)
    assert "stop_time=" in text


GOOD_LINES = [
    "code index=0 time_ns=94231.7 code=95 long=0 order=1 fraction=0.370000000 state=-2.1e-01 "
    "state2=0.0e+00 count=95",
    "code index=1 time_ns=49476.5 code=379 long=0 order=2 fraction=0.370000000 state=2.7e-01 "
    "state2=-6.0e-02 count=3008",
]


def test_read_codes_reads_both_orders():
    first, second = model.read_codes("\n".join(GOOD_LINES))
    assert first == (95, 0.37, pytest.approx(94231.7e-9), -0.21, 95, 1, 0.0)
    assert second == (379, 0.37, pytest.approx(49476.5e-9), 0.27, 3008, 2, -0.06)
    assert (second.count, second.order, second.state2) == (3008, 2, -0.06)


@pytest.mark.parametrize("old, new", [("code=379", "code=x"), (" state2=-6.0e-02", ""),
                                      (" count=3008", ""), ("order=2", "order=3"),
                                      ("order=2 ", ""), ("state2=-6.0e-02", "state2=nan"),
                                      ("count=3008", "count=3008 extra")])
def test_read_codes_refuses_a_garbled_line(old, new):
    garbled = GOOD_LINES[1].replace(old, new)
    assert garbled != GOOD_LINES[1]
    with pytest.raises(model.ModelError):
        model.read_codes(garbled)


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
    entry = model.run_model(folder, "known", defines, bits, 1, fraction)[0]
    assert entry.code == min(entry.count, (1 << bits) - 1)
    return entry.code, entry.state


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
    full = model.run_model(tmp_path, "full", high, 8, 1, 1.0)[0]
    short = model.run_model(tmp_path, "short", low, 8, 1, 1.0)[0]
    assert (full.code, full.count) == (255, 256)
    assert (short.code, short.count) == (255, 255)


@pytest.mark.parametrize("offset, code", [(20e-3, 518), (-20e-3, 506)])
def test_ota_offset_adds_to_the_input(tmp_path, offset, code):
    # +20 mV at 10-bit mid-scale raises the code by 1024 x 20 mV / 3.3 V = 6.2 LSB
    entry = model.run_model(tmp_path, "offset", {"VDDA": 3.3, "OTA_OFFSET": offset}, 10, 1, 0.5)[0]
    found, state = entry.code, entry.state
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


# Second order
# From x1 = x2 = 0 with ideal stages, S + x2[M] / (a1 a2 vdda) is exactly
# M (M - 1) / 2 (vin + Vos1) / vdda + M Vos2 / (a1 vdda), whatever the bits were.

STAGE2_RATIO = 0.125
ORDER2_CLOCKS = {10: 128, 12: 512}


def order2_conversion(folder, bits, fraction, x1=0.0, x2=0.0, conversions=2, **parameters):
    """The last of a few conversions, so that the first strobe after reset already
    sees the second-order mode."""
    defines = {"VDDA": VDDA, "RESET_STATE": x1, "RELEASE_STATE": x1,
               "STAGE2_RESET_STATE": x2, "STAGE2_RELEASE_STATE": x2, **parameters}
    entries = model.run_model(folder, "order2", defines, bits, conversions, fraction, order=2)
    assert all(entry.order == 2 for entry in entries)
    return entries[-1]


def order2_resolved(entry, bits, ratio=RATIO, stage2_ratio=STAGE2_RATIO):
    return model.residue_lsb(entry.code, entry.count, entry.state2, VDDA, ratio, bits, order=2,
                             stage2_ratio=stage2_ratio)


@pytest.mark.parametrize("bits", [10, 12])
@pytest.mark.parametrize("fraction", [0.1, 0.37, 0.5, 0.9])
def test_resolved_value_of_the_ideal_second_order_loop(tmp_path, bits, fraction):
    entry = order2_conversion(tmp_path, bits, fraction)
    clocks = ORDER2_CLOCKS[bits]
    total = clocks * (clocks - 1) // 2
    assert entry.code == min(round(entry.count * (1 << bits) / total), (1 << bits) - 1)
    assert order2_resolved(entry, bits) == pytest.approx((1 << bits) * fraction, abs=1e-6)
    assert abs(entry.code - (1 << bits) * fraction) <= 1


def test_first_order_modes_park_stage2(tmp_path):
    entry = model.run_model(tmp_path, "parked", {"VDDA": VDDA, "STAGE2_RESET_STATE": 0.1,
                                                 "STAGE2_RELEASE_STATE": 0.1}, 8, 2, 0.37)[-1]
    assert (entry.code, entry.order, entry.state2) == (95, 1, 0.0)


@pytest.mark.parametrize("offset", [20e-3, -20e-3])
def test_stage2_offset_is_divided_by_a1_m(tmp_path, offset):
    # +20 mV at 10 bits moves the value by 2^11 Vos2 / (a1 (M - 1) vdda) = 0.43 LSB
    entry = order2_conversion(tmp_path, 10, 0.5, STAGE2_OTA_OFFSET=offset)
    shift = 2048 * offset / (RATIO * 127 * VDDA)
    assert order2_resolved(entry, 10) == pytest.approx(512 + shift, abs=1e-6)


@pytest.mark.parametrize("offset", [20e-3, -20e-3])
def test_stage1_offset_adds_to_the_input_in_the_second_order(tmp_path, offset):
    entry = order2_conversion(tmp_path, 10, 0.5, OTA_OFFSET=offset)
    assert order2_resolved(entry, 10) == pytest.approx(512 + 1024 * offset / VDDA, abs=1e-6)


# With x1 held at -/+0.1 V by an input of 0 or vdda and every bit equal to it, stage 1
# never moves, and stage 2 takes the same step a2 x1 in every one of the M clocks.

def held_x1(fraction):
    return -0.1 if fraction == 0.0 else 0.1


@pytest.mark.parametrize("fraction", [0.0, 1.0])
@pytest.mark.parametrize("kick", [0.1, -0.1])
def test_stage2_kick_sets_the_slewing_distance(tmp_path, fraction, kick):
    # Slewing at 0.1 V/us for 170 ns covers 17 mV of the distance from the kicked
    # output to the target, and Ci2 keeps a2/(1 + a2) of the rest.
    x1 = held_x1(fraction)
    entry = order2_conversion(tmp_path, 10, fraction, x1=x1, STAGE2_KICK=kick, STAGE2_SLEW_UP=0.1e6,
                              STAGE2_SLEW_DOWN=0.1e6, STAGE2_SETTLING_TAU=1e-12)
    distance = STAGE2_RATIO * x1 + kick * x1
    shortfall = math.copysign(max(abs(distance) - 0.017, 0.0), distance)
    step = STAGE2_RATIO * x1 - STAGE2_RATIO / (1 + STAGE2_RATIO) * shortfall
    assert entry.count == (0 if fraction == 0.0 else 128 * 127 // 2)
    assert entry.state == pytest.approx(x1, abs=1e-12)
    assert entry.state2 == pytest.approx(128 * step, abs=1e-9)


@pytest.mark.parametrize("fraction", [0.0, 1.0])
def test_stage2_carry_of_the_linear_shortfall(tmp_path, fraction):
    x1 = held_x1(fraction)
    entry = order2_conversion(tmp_path, 10, fraction, x1=x1, STAGE2_SETTLING_TAU=85e-9,
                              PHASE2_TIME=170e-9)
    step = STAGE2_RATIO * x1 * (1 - STAGE2_RATIO / (1 + STAGE2_RATIO) * math.exp(-2))
    assert entry.state2 == pytest.approx(128 * step, abs=1e-9)


@pytest.mark.parametrize("fraction", [0.0, 1.0])
@pytest.mark.parametrize("step_gain", [0.98, 1.02])
def test_stage2_step_gain_scales_the_step(tmp_path, fraction, step_gain):
    x1 = held_x1(fraction)
    entry = order2_conversion(tmp_path, 10, fraction, x1=x1, STAGE2_STEP_GAIN=step_gain)
    assert entry.state2 == pytest.approx(128 * step_gain * STAGE2_RATIO * x1, abs=1e-9)


@pytest.mark.parametrize("fraction", [0.0, 1.0])
def test_stage2_gain_leaks_the_state(tmp_path, fraction):
    # x1 held at 0 by bits equal to the input, so stage 2 only leaks from +/-0.1 V
    gain = 1000.0
    x2 = -0.1 if fraction == 0.0 else 0.1
    entry = order2_conversion(tmp_path, 10, fraction, x2=x2, STAGE2_OTA_GAIN=gain)
    leak = (1 + 1 / gain) / (1 + (1 + STAGE2_RATIO) / gain)
    assert entry.state == 0.0
    assert entry.state2 == pytest.approx(x2 * leak ** 128, rel=1e-9)


@pytest.mark.parametrize("ratio", [0.0625, 0.25])
def test_stage2_ratio_sets_the_step(tmp_path, ratio):
    entry = order2_conversion(tmp_path, 10, 0.0, x1=-0.1, STAGE2_RATIO=ratio)
    assert entry.state2 == pytest.approx(-128 * ratio * 0.1, abs=1e-9)
    assert order2_resolved(entry, 10, stage2_ratio=ratio) == pytest.approx(
        2048 * -0.1 / (RATIO * 127 * VDDA), abs=1e-6)


# With vin = 0 and both stages still, every decision is the first one: a 1 moves
# stage 1 and counts, a 0 leaves S at 0.

@pytest.mark.parametrize("x1, x2, weights, offset, ones", [
    (0.0, 3e-3, (1 / 3, 2 / 3), 1.8e-3, True),     # 2 mV at the adder node
    (0.0, 3e-3, (1 / 3, 0.5), 1.8e-3, False),      # 1.5 mV
    (0.0, 3e-3, (1 / 3, 2 / 3), 2.2e-3, False),
    (0.0, -3e-3, (1 / 3, 2 / 3), -2.2e-3, True),   # -2 mV
    (0.0, -3e-3, (1 / 3, 2 / 3), -1.8e-3, False),
    (-3e-3, 0.0, (1 / 3, 2 / 3), -1.2e-3, True),   # -1 mV
    (-3e-3, 0.0, (1 / 3, 2 / 3), -0.8e-3, False),
    (-3e-3, 0.0, (0.2, 2 / 3), -0.8e-3, True),     # -0.6 mV
])
def test_comparator_decides_on_the_adder_node(tmp_path, x1, x2, weights, offset, ones):
    entry = order2_conversion(tmp_path, 10, 0.0, x1=x1, x2=x2, COMPARATOR_OFFSET=offset,
                              ADDER_OUT1_WEIGHT=weights[0], ADDER_OUT2_WEIGHT=weights[1])
    assert (entry.count > 0) == ones


def test_inverted_adder_weight_is_caught(tmp_path):
    # x2 fed to the comparator with the wrong sign makes the loop run away
    entry = order2_conversion(tmp_path, 10, 0.5, ADDER_OUT2_WEIGHT=-2 / 3)
    assert abs(entry.code - 512) > 50


# Residue of the second order

def test_second_order_residue_known_answer():
    # 0.37 of 3.0 V at 10 bits: S = 3008 with x2 = -60 mV resolves to 378.88 exactly
    assert model.residue_lsb(379, 3008, -0.06, 3.0, RATIO, 10, order=2,
                             stage2_ratio=STAGE2_RATIO) == pytest.approx(378.88, abs=1e-9)
    wrong = [model.residue_lsb(379, 3008, -0.06, 3.0, RATIO, 10, order=2, stage2_ratio=ratio)
             for ratio in (2 * STAGE2_RATIO, STAGE2_RATIO / 2)]
    wrong.append(model.residue_lsb(379, 3008, 0.06, 3.0, RATIO, 10, order=2,
                                   stage2_ratio=STAGE2_RATIO))
    assert all(abs(value - 378.88) > 0.03 for value in wrong)


# At 12 bits T = 130816, S = 130801 rounds to 4096 and saturates to 4095, and
# S = 130800 rounds to 4095. One unit of S is a1 a2 vdda of x2.
SATURATED = (4095, 130801, 0.01)
UNSATURATED = (4095, 130800, 0.01 + RATIO * STAGE2_RATIO * 3.3)


@pytest.mark.parametrize("transistors, model_side", [(UNSATURATED, SATURATED),
                                                      (SATURATED, UNSATURATED)])
def test_saturated_sum_is_resolved_from_the_sum(transistors, model_side):
    resolved = [model.residue_lsb(code, count, state, 3.3, RATIO, 12, order=2,
                                  stage2_ratio=STAGE2_RATIO)
                for code, count, state in (transistors, model_side)]
    expected = (130801 + 0.01 / (RATIO * STAGE2_RATIO * 3.3)) * 4096 / 130816
    assert resolved == [pytest.approx(expected, abs=1e-9)] * 2


@pytest.mark.parametrize("code, count, bits", [(4095, 130760, 12), (4094, 130801, 12),
                                               (4095, 130817, 12), (0, -1, 12), (1023, 8129, 10),
                                               (379, 3000, 10), (380, 3008, 10)])
def test_code_that_does_not_follow_from_its_sum_fails(code, count, bits):
    with pytest.raises(model.ModelError):
        model.residue_lsb(code, count, 0.0, 3.3, RATIO, bits, order=2, stage2_ratio=STAGE2_RATIO)


@pytest.mark.parametrize("bits, order", [(8, 2), (12, 1), (10, 3)])
def test_residue_of_a_mode_that_does_not_exist_fails(bits, order):
    with pytest.raises(model.ModelError):
        model.residue_lsb(0, 0, 0.0, 3.3, RATIO, bits, order=order, stage2_ratio=STAGE2_RATIO)


def test_second_order_residue_needs_stage2_ratio():
    with pytest.raises(model.ModelError):
        model.residue_lsb(379, 3008, -0.06, 3.0, RATIO, 10, order=2)


def test_second_order_code_rounds_like_the_logic():
    # 50% of a 12-bit conversion is S = T/2 = 65408, which must give 2048 and not 2047
    assert model.second_order_code(65408, 12) == 2048
    assert model.second_order_code(4064, 10) == 512
    assert model.second_order_code(130816, 12) == 4096


def test_run_model_refuses_a_mode_that_does_not_exist(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, "none", {"VDDA": VDDA}, 8, 1, 0.5, order=2)


# Stage 2's bench and capacitors

def test_stage2_stimulus_times_rise():
    text = model.stage2_stimulus(3.0, 1.08)
    assert_pwl_times_rise(text)
    levels = re.search(r"v_out1 .*pwl\((.*)\)", text).group(1).split()[1::2]
    assert sorted({float(level) for level in levels}) == [-0.75, 0.0, 0.75]


def test_stage2_step_reads_a_linear_step_as_linear():
    # A step of 0.1 V that never slews reads a peak slope of its distance over tau,
    # so the model's linear span covers it.
    time, out, sum_node = synthetic_step(0.0, 0.1, -0.75, 1e9, 50e-9, 0.094)
    step = model.step_response(time, out, sum_node, EDGE, END, -0.75, min_distance=0.02,
                               slew="peak")
    distance = abs(step.final - (step.start + step.kick * -0.75))
    assert step.tau == pytest.approx(50e-9, rel=0.03)
    assert step.slew_rate * step.tau == pytest.approx(distance, rel=0.05)


def test_stage2_step_reads_the_slew_rate_of_a_slewing_step():
    time, out, sum_node = synthetic_step(0.0, 0.1, 0.75, 2e6, 40e-9, -0.094)
    step = model.step_response(time, out, sum_node, EDGE, END, 0.75, min_distance=0.02,
                               slew="peak")
    assert step.slew_rate == pytest.approx(2e6, rel=0.03)


def test_stage2_capacitors_need_the_cells(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "integrator.sp").write_text(
        (model.ROOT / "circuits" / "integrator.sp").read_text())
    with pytest.raises(OSError):
        model.stage2_capacitors(tmp_path)


def test_stage2_capacitors_from_the_circuit_files(tmp_path):
    unit = "cap_cmim w=12.86u l=12.86u"
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "integrator.sp").write_text(
        (model.ROOT / "circuits" / "integrator.sp").read_text())
    (tmp_path / "circuits" / "transfer_sampler.sp").write_text(f"xc_transfer top2 bottom2 {unit}\n")
    (tmp_path / "circuits" / "adder.sp").write_text(
        f"xc_out1 sum plate1 {unit}\nxc_out2a sum plate2 {unit}\nxc_out2b sum plate2 {unit}\n"
        "c_wire_sum sum vss 15f\nc_wire_plate1 plate1 vss 20f\n")
    found = model.stage2_capacitors(tmp_path)
    capacitance = 12.86 ** 2 * 1.5e-15 + 4 * 12.86 * 40e-18
    total = 3 * capacitance + 15e-15
    assert found["stage2_ratio"] == pytest.approx(0.125, rel=1e-9)
    assert found["adder_out1_weight"] == pytest.approx(capacitance / total, rel=1e-9)
    assert found["adder_out2_weight"] == pytest.approx(2 * capacitance / total, rel=1e-9)
    assert found["adder_attenuation"] == pytest.approx(3 * capacitance / total, rel=1e-9)
