"""Model command bench: block simulations at the corner, then the modulator model in Icarus."""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from analysis import logic, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 1 / 2.86e6
RAMP = 1e-6
START = 1.5e-6
RESET_EDGES = 4
STRETCHED_PHASE2 = 1e-6
NOMINAL_SAMPLING_CAPACITANCE = 0.5e-12
CAPACITOR_AREA = 1.5e-15         # F/um2, the kit's nominal cap_cmim
CAPACITOR_PERIMETER = 40e-18     # F/um
SENSOR_RESISTANCE = 2e3
SENSOR_NOISE_DENSITY = 30e-9
STEPS = ({"name": "down", "vin_fraction": 0.1, "bit": 1},
         {"name": "up", "vin_fraction": 0.9, "bit": 0})
WAVE_COLUMNS = ["out", "vcm", "sum", "phase2", "phase2_late", "reset"]

# stage 2 bench: x1 at the ends of stage 1's range, vcm -/+ vdd/4
STAGE2_STEPS = ({"name": "down", "x1_fraction": -0.25}, {"name": "up", "x1_fraction": 0.25})
STAGE2_STRETCHED_PHASE2 = 1e-6
STAGE2_WAVE_COLUMNS = ["out", "vcm", "sum", "out1", "phase2", "phase2_late", "reset"]
MODEL_SOURCES = ["model/modulator.sv", "tb/model_tb.sv"]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CODE_LINE = re.compile(
    rf"^code index=(\d+) time_ns=({NUMBER}) code=(\d+) long=([01]) order=([12]) fraction=({NUMBER}) "
    rf"state=({NUMBER}) state2=({NUMBER}) count=(\d+)\s*$")
TRANSITION_LINE = re.compile(rf"^(bottom|transition) code=(\d+) level=({NUMBER})\s*$")
UNIT_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)
WIRE_LINE = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)

# records of the model bench
RAMP_OVERRANGE = 0.01
RAMP8_PER_CODE = 16
TRANSITION_RESOLUTION_LSB = 1 / 256
SINE_CONVERSIONS = 1024
SINE_FREQUENCY = 200.0
SINE_LEVEL_DBFS = -3.0

# records of the second-order bench
ORDER2_RAMP = (0.1, 0.9)
ORDER2_RAMP_CONVERSIONS = 13824
ORDER2_END_INPUTS = (0.0, 1.0)

# counted clocks of each mode, by order and bits
CLOCKS = {(1, 8): 256, (1, 10): 1024, (2, 10): 128, (2, 12): 512}


class ModelError(RuntimeError):
    pass


# Capacitors of the circuit files

def spice_length(text):
    """A length such as 12.86u, in um."""
    return spice.number(text) * 1e6


def capacitor_units(path, nodes):
    """Capacitance of the cap_cmim units of a circuit file that join the two nodes."""
    total = 0.0
    count = 0
    for line in pathlib.Path(path).read_text().splitlines():
        match = UNIT_LINE.match(line.strip())
        if match and {match.group(1), match.group(2)} == set(nodes):
            width, length = spice_length(match.group(3)), spice_length(match.group(4))
            total += width * length * CAPACITOR_AREA + 2 * (width + length) * CAPACITOR_PERIMETER
            count += 1
    if count == 0:
        raise ModelError(f"no cap_cmim between {nodes[0]} and {nodes[1]} in {path}")
    return total


def capacitors(root=ROOT):
    """Cs and Cs/Ci from the sampler's and the integrator's units."""
    sampling = capacitor_units(root / "circuits" / "sampler.sp", ("top", "bottom"))
    integrating = capacitor_units(root / "circuits" / "integrator.sp", ("sum", "feedback"))
    return sampling, sampling / integrating


def wire_capacitance(path, node):
    """Plain capacitors from node to vss in a circuit file, such as estimated wire loads."""
    total = 0.0
    for line in pathlib.Path(path).read_text().splitlines():
        match = WIRE_LINE.match(line.strip())
        if match and not line.strip().lower().startswith(".") and set(match.group(1, 2)) == {node, "vss"}:
            total += spice.number(match.group(3))
    return total


def stage2_capacitors(root=ROOT):
    """Cx2/Ci2 from the transfer sampler's and the integrator's units, and the adder's
    weights of out1 and out2 at its sum node with the node's wire load."""
    transfer = capacitor_units(root / "circuits" / "transfer_sampler.sp", ("top2", "bottom2"))
    integrating = capacitor_units(root / "circuits" / "integrator.sp", ("sum", "feedback"))
    adder = root / "circuits" / "adder.sp"
    out1 = capacitor_units(adder, ("sum", "plate1"))
    out2 = capacitor_units(adder, ("sum", "plate2"))
    total = out1 + out2 + wire_capacitance(adder, "sum")
    return {"stage2_ratio": transfer / integrating, "adder_out1_weight": out1 / total,
            "adder_out2_weight": out2 / total, "adder_attenuation": (out1 + out2) / total}


def sensor_sigma(density=SENSOR_NOISE_DENSITY, resistance=SENSOR_RESISTANCE,
                 capacitance=NOMINAL_SAMPLING_CAPACITANCE):
    """Noise held on Cs per sample: the density over the RC's noise bandwidth."""
    return density * math.sqrt(1 / (4 * resistance * capacitance))


# Block simulations

def step_times(start=START, period=PERIOD, stretched=STRETCHED_PHASE2):
    """Clock edges of the phase-2 bench: for each step, reset edges, then a long phase 2."""
    times = []
    first = start
    for _ in STEPS:
        release = first + (RESET_EDGES - 1) * period
        stretched_fall = release + period / 2
        times.append({"first": first, "release": release, "fall": stretched_fall,
                      "rise": stretched_fall + stretched})
        first = stretched_fall + stretched
    return times


def pwl(name, node, points):
    text = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def clock_and_reset(times, vdd_logic, period=PERIOD):
    """Clock and integrator_reset points for the step benches, and the stop time."""
    edge = 1e-9
    clock = [(0.0, 0.0)]
    reset = [(0.0, 0.0), (START - period / 4, 0.0), (START - period / 4 + edge, vdd_logic)]
    for index, step in enumerate(times):
        for count in range(RESET_EDGES):
            rise = step["first"] + count * period
            clock += [(rise, 0.0), (rise + edge, vdd_logic)]
            if count < RESET_EDGES - 1:
                fall = rise + period / 2
                clock += [(fall, vdd_logic), (fall + edge, 0.0)]
        if index > 0:
            reset += [(step["first"] + 2e-9, 0.0), (step["first"] + 2e-9 + edge, vdd_logic)]
        reset += [(step["release"] + 2e-9, vdd_logic), (step["release"] + 2e-9 + edge, 0.0)]
        clock += [(step["fall"], vdd_logic), (step["fall"] + edge, 0.0)]
    last = times[-1]["rise"]
    clock += [(last, 0.0), (last + edge, vdd_logic), (last + period / 2, vdd_logic),
              (last + period / 2 + edge, 0.0)]
    return clock, reset, last + period


def held_levels(times, levels, period=PERIOD):
    """A source that takes each step's level early in its first reset clock."""
    edge = 1e-9
    points = [(0.0, 0.0), (RAMP, levels[0])]
    for index in range(1, len(times)):
        change = times[index]["first"] + period / 4
        points += [(change, points[-1][1]), (change + edge, levels[index])]
    return points


def stimulus(vdd, vdd_logic, period=PERIOD):
    """PWL sources for benches/integrator_phase2.sp."""
    times = step_times(period=period)
    clock, reset, stop = clock_and_reset(times, vdd_logic, period)
    sensor = held_levels(times, [step["vin_fraction"] * vdd for step in STEPS], period)
    bit = held_levels(times, [step["bit"] * vdd for step in STEPS], period)
    lines = [pwl("v_clock", "clock_source", clock), pwl("v_reset", "reset_source", reset),
             pwl("v_sensor", "sensor", sensor), pwl("v_bit", "bit_source", bit),
             pwl("v_bit_b", "bit_b_source", [(time, vdd - value if time >= RAMP else 0.0)
                                              for time, value in bit]),
             f".csparam stop_time={stop:.9g}"]
    return "\n".join(lines) + "\n"


def stage2_stimulus(vdd, vdd_logic, period=PERIOD):
    """PWL sources for benches/stage2_phase2.sp, x1 from vcm's own source."""
    times = step_times(period=period, stretched=STAGE2_STRETCHED_PHASE2)
    clock, reset, stop = clock_and_reset(times, vdd_logic, period)
    held = held_levels(times, [step["x1_fraction"] * vdd for step in STAGE2_STEPS], period)
    text = " ".join(f"{time:.9g} {value:.6g}" for time, value in held)
    lines = [pwl("v_clock", "clock_source", clock), pwl("v_reset", "reset_source", reset),
             f"v_out1 out1_source vcm_source pwl({text})", f".csparam stop_time={stop:.9g}"]
    return "\n".join(lines) + "\n"


def crossing(time, signal, level, after, rising):
    """First time after 'after' at which signal crosses level in one direction."""
    above = signal > level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after:.4g} s")


def value_at(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise ModelError(f"{at:.4g} s is outside the record")
    return float(np.interp(at, time, signal))


def last_time_above(time, signal, level, start, stop):
    """Last time in [start, stop] at which |signal| exceeds level, interpolated."""
    window = (time >= start) & (time <= stop)
    indices = np.flatnonzero(window & (np.abs(signal) > level))
    if len(indices) == 0:
        raise ModelError(f"the error never exceeds {level:.3g}")
    index = indices[-1]
    if index + 1 >= len(time) or time[index + 1] > stop:
        raise ModelError(f"the error is still above {level:.3g} at the end of the window")
    first, second = abs(signal[index]), abs(signal[index + 1])
    fraction = (first - level) / (first - second)
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass
class Step:
    start: float         # output above vcm before the DAC edge
    kick: float          # output jump over the bottom-plate step
    slew_rate: float     # V/s, magnitude
    tau: float           # s
    final: float         # settled output above vcm
    sum_offset: float    # summing node above vcm, settled


def peak_slope(time, out, start, stop, direction, smoothing=2e-9):
    """Steepest travel in direction between start and stop, over a smoothing window."""
    grid = np.arange(start + smoothing / 2, stop - smoothing / 2, smoothing / 4)
    if grid.size < 2:
        raise ModelError("no window for the slope")
    ahead = np.interp(grid + smoothing / 2, time, out)
    behind = np.interp(grid - smoothing / 2, time, out)
    return float(np.max(direction * (ahead - behind))) / smoothing


def step_response(time, out, sum_node, dac_edge, end, bottom_step, min_distance=0.1, slew="band"):
    """Kick, slew rate and linear time constant of one phase-2 step.

    out and sum_node are measured from vcm. The slew rate is read between 80% and
    40% of the distance from the kick to the settled value (slew="band"), or as the
    steepest travel after the kick (slew="peak"), and the time constant from the last
    crossings of 30 mV and 3 mV of error.

    A step that never slews reads a peak slope of its distance over τ, so the model's
    linear span SR τ then covers the whole step and it settles linearly, as it did."""
    if bottom_step == 0:
        raise ModelError("a step needs a bottom-plate move")
    start = value_at(time, out, dac_edge - 2e-9)
    final = value_at(time, out, end - 5e-9)
    if abs(final - value_at(time, out, end - 105e-9)) > 1e-3:
        raise ModelError("the step has not settled by the end of the long phase 2")
    window = (time >= dac_edge) & (time <= dac_edge + 20e-9)
    if not window.any():
        raise ModelError("no points after the DAC edge")
    direction = math.copysign(1.0, bottom_step)
    kicked = float(np.max(direction * out[window])) * direction
    distance = final - kicked
    if abs(distance) < min_distance:
        raise ModelError(f"the step travels only {distance:.3f} V after the kick")
    remaining = np.abs(out - final)
    upper = crossing(time, remaining, 0.8 * abs(distance), dac_edge, rising=False)
    lower = crossing(time, remaining, 0.4 * abs(distance), upper, rising=False)
    if slew == "peak":
        kick_time = time[window][int(np.argmax(direction * out[window]))]
        slew_rate = peak_slope(time, out, kick_time, lower, -direction)
    else:
        slew_rate = 0.4 * abs(distance) / (lower - upper)
    error = out - final
    coarse = last_time_above(time, error, 30e-3, lower, end - 5e-9)
    fine = last_time_above(time, error, 3e-3, lower, end - 5e-9)
    if fine <= coarse:
        raise ModelError("the tail does not settle")
    tau = (fine - coarse) / math.log(10)
    return Step(start=start, kick=(kicked - start) / bottom_step, slew_rate=slew_rate, tau=tau,
                final=final, sum_offset=value_at(time, sum_node, end - 5e-9))


def phase2_parameters(wave, vdd, capacitor_ratio, period=PERIOD):
    """Model parameters from the phase-2 bench's waveforms."""
    time = wave["time"]
    out = wave["out"] - wave["vcm"]
    sum_node = wave["sum"] - wave["vcm"]
    half = vdd / 2
    times = step_times(period=period)
    steps = []
    bottom_steps = []
    for step, timing in zip(STEPS, times):
        edge = crossing(time, wave["phase2_late"], half, timing["fall"], rising=True)
        end = crossing(time, wave["phase2"], half, edge, rising=False)
        bottom_step = step["bit"] * vdd - step["vin_fraction"] * vdd
        steps.append(step_response(time, out, sum_node, edge, end, bottom_step))
        bottom_steps.append(bottom_step)

    # phase-2 time of an ordinary clock, in the first reset cycle
    first = times[0]["first"]
    late_rise = crossing(time, wave["phase2_late"], half, first + period / 2, rising=True)
    phase2_fall = crossing(time, wave["phase2"], half, late_rise, rising=False)
    reset_state = value_at(time, out, times[0]["release"] - 3e-9)
    return {**step_parameters(steps, bottom_steps, capacitor_ratio, reset_state),
            "phase2_time_ns": (phase2_fall - late_rise) * 1e9}


def step_parameters(steps, bottom_steps, ratio, reset_state, key=""):
    """One integrator's parameters from its down and up steps, names prefixed by key."""
    down, up = steps
    return {
        f"{key}kick": 0.5 * (down.kick + up.kick),
        f"{key}slew_down_v_per_us": down.slew_rate * 1e-6,
        f"{key}slew_up_v_per_us": up.slew_rate * 1e-6,
        f"{key}settling_tau_ns": max(down.tau, up.tau) * 1e9,
        f"{key}reset_state_mv": reset_state * 1e3,
        f"{key}release_state_mv": down.start * 1e3,
        f"{key}ota_offset_mv": 0.5 * (down.sum_offset + up.sum_offset) * 1e3,
        f"{key}step_gain": float(np.mean([(step.start - step.final) / (ratio * bottom)
                                          for step, bottom in zip(steps, bottom_steps)])),
    }


def stage2_phase2_parameters(wave, vdd, stage2_ratio, period=PERIOD):
    """Stage 2's model parameters from the stage 2 bench's waveforms."""
    time = wave["time"]
    out = wave["out"] - wave["vcm"]
    sum_node = wave["sum"] - wave["vcm"]
    held = wave["out1"] - wave["vcm"]
    half = vdd / 2
    times = step_times(period=period, stretched=STAGE2_STRETCHED_PHASE2)
    steps = []
    bottom_steps = []
    for timing in times:
        edge = crossing(time, wave["phase2_late"], half, timing["fall"], rising=True)
        end = crossing(time, wave["phase2"], half, edge, rising=False)
        bottom_step = -value_at(time, held, edge - 2e-9)
        steps.append(step_response(time, out, sum_node, edge, end, bottom_step,
                                   min_distance=0.02, slew="peak"))
        bottom_steps.append(bottom_step)
    reset_state = value_at(time, out, times[0]["release"] - 3e-9)
    return step_parameters(steps, bottom_steps, stage2_ratio, reset_state, key="stage2_")


def stage2_parameters(folder, vdd, vdd_logic):
    """Stage 2 at its quarter bias, from benches/stage2_phase2.sp at signoff's corner,
    and the transfer sampler's and the adder's capacitors from the circuit files."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameters = stage2_capacitors()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage2_stimulus.inc").write_text(stage2_stimulus(vdd, vdd_logic))
    text = spice.run(folder, spice.corner_deck("benches/stage2_phase2.sp",
                                               {"vdd": vdd, "vdd_logic": vdd_logic}))
    gain = spice.printed_values(text, ["stage2_gain_high_db", "stage2_gain_low_db"])
    wave = spice.read_wrdata(folder / "stage2.txt", STAGE2_WAVE_COLUMNS)
    parameters["stage2_ota_gain_db"] = min(gain.values())
    parameters.update(stage2_phase2_parameters(wave, vdd, parameters["stage2_ratio"]))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameters["stage2_block_cpu_s"] = (used.ru_utime + used.ru_stime
                                        - start.ru_utime - start.ru_stime)
    return parameters


def block_parameters(folder, vdd, vdd_logic, order=1):
    """OTA gain, the phase-2 steps and the comparator, at signoff's corner, and the
    capacitors from the circuit files, with stage 2's for order 2."""
    sampling, ratio = capacitors()
    ota = folder / "ota_ac"
    text = spice.run(ota, spice.corner_deck("benches/ota_ac.sp", {"vdd": vdd}))
    ac = spice.printed_values(text, ["dc_gain_db", "unity_gain_mhz", "dc_gain_high_db",
                                     "dc_gain_low_db"])

    steps = folder / "integrator_phase2"
    steps.mkdir(parents=True, exist_ok=True)
    (steps / "stimulus.inc").write_text(stimulus(vdd, vdd_logic))
    spice.run(steps, spice.corner_deck("benches/integrator_phase2.sp",
                                       {"vdd": vdd, "vdd_logic": vdd_logic}))
    wave = spice.read_wrdata(steps / "phase2.txt", WAVE_COLUMNS)

    text = spice.run(folder / "comparator", spice.corner_deck("benches/comparator.sp", {"vdd": vdd}))
    comparator = spice.printed_values(text, ["delay_ns", "decision_errors"])
    text = spice.run(folder / "comparator_offset",
                     spice.corner_deck("benches/comparator_offset.sp", {"vdd": vdd}))
    offset = spice.printed_values(text, ["offset_mv", "offset_bracketed"])
    if offset["offset_bracketed"] != 1:
        raise ModelError("the comparator's offset lies outside the search's +/-4 mV")

    parameters = {
        "ota_gain_db": min(ac["dc_gain_high_db"], ac["dc_gain_low_db"]),
        "ota_gain_mid_db": ac["dc_gain_db"],
        "ota_unity_gain_mhz": ac["unity_gain_mhz"],
        "sampling_capacitance_pf": sampling * 1e12,
        "capacitor_ratio": ratio,
    }
    parameters.update(phase2_parameters(wave, vdd, ratio))
    parameters["comparator_offset_mv"] = offset["offset_mv"]
    parameters["comparator_delay_ns"] = comparator["delay_ns"]
    if order == 2:
        parameters.update(stage2_parameters(folder / "stage2_phase2", vdd, vdd_logic))
    elif order != 1:
        raise ModelError(f"no loop of order {order}")
    return parameters


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()))


# Model runs

def model_defines(parameters, vdd, temperature, seed):
    """iverilog -D values for tb/model_tb.sv from the block parameters."""
    return {
        "VDDA": vdd,
        "TEMPERATURE": temperature,
        "SAMPLING_CAPACITANCE": parameters["sampling_capacitance_pf"] * 1e-12,
        "CAPACITOR_RATIO": parameters["capacitor_ratio"],
        **stage_defines(parameters, parameters["capacitor_ratio"], "", ""),
        "PHASE2_TIME": parameters["phase2_time_ns"] * 1e-9,
        "COMPARATOR_OFFSET": parameters["comparator_offset_mv"] * 1e-3,
        "DECISION_DELAY_NS": parameters["comparator_delay_ns"],
        "SENSOR_SIGMA": sensor_sigma(capacitance=parameters["sampling_capacitance_pf"] * 1e-12),
        "THERMAL_NOISE": "1'b1",
        "SEED": seed,
    } | (stage2_defines(parameters) if "stage2_ratio" in parameters else {})


def stage_defines(parameters, ratio, key, define):
    """One integrator's -D values. The measured step gain holds the finite-gain error
    that the model adds by itself, so that share is taken out."""
    gain = 10 ** (parameters[f"{key}ota_gain_db"] / 20)
    return {
        f"{define}STEP_GAIN": parameters[f"{key}step_gain"] * (1 + (1 + ratio) / gain),
        f"{define}OTA_GAIN": gain,
        f"{define}OTA_OFFSET": parameters[f"{key}ota_offset_mv"] * 1e-3,
        f"{define}KICK": parameters[f"{key}kick"],
        f"{define}SLEW_UP": parameters[f"{key}slew_up_v_per_us"] * 1e6,
        f"{define}SLEW_DOWN": parameters[f"{key}slew_down_v_per_us"] * 1e6,
        f"{define}SETTLING_TAU": parameters[f"{key}settling_tau_ns"] * 1e-9,
        f"{define}RESET_STATE": parameters[f"{key}reset_state_mv"] * 1e-3,
        f"{define}RELEASE_STATE": parameters[f"{key}release_state_mv"] * 1e-3,
    }


def stage2_defines(parameters):
    """Stage 2's and the adder's -D values."""
    return {
        "STAGE2_RATIO": parameters["stage2_ratio"],
        **stage_defines(parameters, parameters["stage2_ratio"], "stage2_", "STAGE2_"),
        "ADDER_OUT1_WEIGHT": parameters["adder_out1_weight"],
        "ADDER_OUT2_WEIGHT": parameters["adder_out2_weight"],
    }


def noiseless(defines):
    return dict(defines, SENSOR_SIGMA=0.0, THERMAL_NOISE="1'b0")


class Conversion(NamedTuple):
    code: int
    fraction: float       # mean input over the counted clocks
    time: float           # s, code_valid
    state: float          # V, stage 1 output at the load edge
    count: int            # count before saturation, or the CoI2 sum
    order: int
    state2: float         # V, stage 2 output at the load edge


def read_codes(text):
    """One Conversion for each code line of the model testbench."""
    codes = []
    for line in text.splitlines():
        if line.startswith("code "):
            match = CODE_LINE.match(line)
            if not match:
                raise ModelError(f"unparsed line: {line!r}")
            codes.append(Conversion(int(match.group(3)), float(match.group(6)),
                                    float(match.group(2)) * 1e-9, float(match.group(7)),
                                    int(match.group(9)), int(match.group(5)),
                                    float(match.group(8))))
    return codes


def mode_defines(bits, order):
    if (order, bits) not in CLOCKS:
        raise ModelError(f"no {bits}-bit mode of order {order}")
    long = bits == (10 if order == 1 else 12)
    return {"LONG": "1'b1" if long else "1'b0", "SECOND_ORDER": "1'b1" if order == 2 else "1'b0"}


def icarus_arguments(values):
    return [f"-D{key}={value:.12g}" if isinstance(value, float) else f"-D{key}={value}"
            for key, value in values.items()]


def run_model(folder, name, defines, bits, conversions, start, stop=None, amplitude=0.0,
              frequency=SINE_FREQUENCY, order=1):
    """Compiles and runs the model testbench, and returns a Conversion for each code."""
    values = dict(defines, **mode_defines(bits, order), CONVERSIONS=conversions,
                  INPUT_START=start, INPUT_STOP=start if stop is None else stop,
                  SINE_AMPLITUDE=amplitude, SINE_FREQUENCY=frequency)
    stdout = logic.icarus(name, MODEL_SOURCES, folder, icarus_arguments(values))
    codes = read_codes(stdout)
    if len(codes) != conversions:
        raise ModelError(f"{name}: {len(codes)} codes of {conversions}")
    if any(entry.order != order for entry in codes):
        raise ModelError(f"{name}: a code of the wrong order")
    with open(pathlib.Path(folder) / f"{name}.csv", "w") as table:
        table.write("code,fraction,time_s\n")
        for code, fraction, time, *_ in codes:
            table.write(f"{code},{fraction:.9f},{time:.9g}\n")
    return codes


def read_transitions(text, bits):
    """The bottom code and the transition levels (input fractions) of a search."""
    bottom = None
    levels = np.full(1 << bits, np.nan)
    for line in text.splitlines():
        if line.startswith(("bottom ", "transition ")):
            match = TRANSITION_LINE.match(line)
            if not match:
                raise ModelError(f"unparsed line: {line!r}")
            code, level = int(match.group(2)), float(match.group(3))
            if match.group(1) == "bottom":
                bottom = code
            elif not 0 < code < levels.size or not np.isnan(levels[code]):
                raise ModelError(f"transition to code {code} out of place")
            else:
                levels[code] = level
        elif line.startswith("search stopped"):
            raise ModelError(line)
    if bottom is None:
        raise ModelError("the search printed no bottom code")
    return bottom, levels


def search_transitions(folder, name, defines, bits, start=-RAMP_OVERRANGE, stop=1 + RAMP_OVERRANGE,
                       last_code=None, resolution=TRANSITION_RESOLUTION_LSB, extra=None):
    """Transition levels by bisection of a DC input in the model, each to resolution LSB.

    Every conversion starts from reset, so a noiseless model gives the same code for
    the same input and the bisection is exact to its resolution."""
    top = (1 << bits) - 1
    last_code = top if last_code is None else last_code
    values = dict(defines, **mode_defines(bits, 1), CONVERSIONS=40 * (1 << bits),
                  INPUT_START=start, INPUT_STOP=stop, TRANSITIONS="1'b1",
                  TRANSITION_RESOLUTION=float(resolution), LAST_CODE=last_code)
    values.update(extra or {})
    stdout = logic.icarus(name, MODEL_SOURCES, folder, icarus_arguments(values))
    bottom, levels = read_transitions(stdout, bits)
    missing = [code for code in range(bottom + 1, last_code + 1) if np.isnan(levels[code])]
    if missing:
        raise ModelError(f"{name}: no transition found to code {missing[0]}")
    with open(pathlib.Path(folder) / f"{name}.csv", "w") as table:
        table.write("code,level\n")
        for code in range(bottom + 1, last_code + 1):
            table.write(f"{code},{levels[code]:.12f}\n")
    return bottom, levels


def residue_lsb(code, count, state, vdd, capacitor_ratio, bits, order=1, stage2_ratio=None):
    """Count resolved by the integrator output at the load edge, in LSB.

    The code saturates at full code, so a count of 2^N ones is resolved from the
    count and never from the code, which would put it a whole LSB low. In the
    second order count is the CoI2 sum S of M clocks and state is stage 2's output,
    and the value is (S + x2 / (a1 a2 vdda)) 2^N / (M (M - 1) / 2)."""
    if (order, bits) not in CLOCKS:
        raise ModelError(f"no {bits}-bit mode of order {order}")
    if order == 1:
        if not 0 <= count <= 1 << bits or code != min(count, (1 << bits) - 1):
            raise ModelError(f"code {code} does not follow from the count {count} in {bits} bits")
        return count + state / (capacitor_ratio * vdd)
    if stage2_ratio is None:
        raise ModelError("the second-order residue needs Cx2/Ci2")
    clocks = CLOCKS[(order, bits)]
    total = clocks * (clocks - 1) // 2
    if not 0 <= count <= total or code != min(second_order_code(count, bits), (1 << bits) - 1):
        raise ModelError(f"code {code} does not follow from the sum {count} in {bits} bits")
    return (count + state / (capacitor_ratio * stage2_ratio * vdd)) * (1 << bits) / total


def second_order_code(total_sum, bits):
    """round(S 2^N / T) before saturation, in whole numbers, T = M (M - 1) / 2."""
    clocks = CLOCKS[(2, bits)]
    total = clocks * (clocks - 1) // 2
    return (2 * total_sum * (1 << bits) + total) // (2 * total)


def dc_conversion(folder, parameters, vdd, temperature, seed, bits, vin_fraction, order=1):
    """The first code after reset at a DC input, as the transistor bench judges it, its
    count before saturation (the CoI2 sum in the second order), and the output at its
    load edge of the last integrator (stage 2 in the second order)."""
    defines = model_defines(parameters, vdd, temperature, seed)
    entry = run_model(folder, f"dc{bits}" if order == 1 else f"dc{bits}_order2", defines, bits, 1,
                      vin_fraction, order=order)[0]
    return entry.code, entry.count, entry.state if order == 1 else entry.state2


def ramp_linearity(record, bits):
    """Code 0 never occurs when the reset state decides the first bit as 1, and code 1
    then holds the bottom over-range."""
    codes = [entry[0] for entry in record]
    return measure.linearity(codes, bits, low_code=0 if 0 in codes else 1)


def inner_ramp_linearity(record, bits):
    """Linearity of a ramp inside the range, its lowest and highest codes the end codes."""
    codes = [entry[0] for entry in record]
    return measure.linearity(codes, bits, low_code=min(codes), high_code=max(codes))


def sine_record(folder, name, defines, bits, order=1):
    """Codes of the -3 dBFS sine about mid-supply, their rate and their SNDR."""
    amplitude = 0.5 * 10 ** (SINE_LEVEL_DBFS / 20)
    sine = run_model(folder, name, defines, bits, SINE_CONVERSIONS, 0.5, amplitude=amplitude,
                     order=order)
    times = np.array([entry.time for entry in sine])
    rate = 1 / float(np.median(np.diff(times)))
    return measure.sndr(np.array([entry.code for entry in sine], dtype=float), rate,
                        frequency=SINE_FREQUENCY)


def second_order(folder, vdd, vdd_logic, temperature, seed):
    """The second-order rows: block parameters with stage 2, the 12-bit ramp inside
    10 to 90%, the 12-bit sine and the end codes of both second-order modes."""
    parameters = block_parameters(folder / "blocks", vdd, vdd_logic, order=2)
    write_parameters(folder / "parameters.txt", parameters)
    defines = model_defines(parameters, vdd, temperature, seed)

    ramp = run_model(folder, "ramp12", defines, 12, ORDER2_RAMP_CONVERSIONS, *ORDER2_RAMP, order=2)
    linearity = inner_ramp_linearity(ramp, 12)
    tone = sine_record(folder, "sine12", defines, 12, order=2)
    ends = {}
    for bits in (10, 12):
        for fraction in ORDER2_END_INPUTS:
            entry = run_model(folder, f"end{bits}_{round(100 * fraction)}", defines, bits, 1,
                              fraction, order=2)[0]
            ends[bits, fraction] = entry.code

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"order2_inl_lsb = {abs(linearity.worst_inl):.4f}")
    print(f"order2_inl_code = {linearity.worst_inl_code}")
    print(f"order2_dnl_lsb = {abs(linearity.worst_dnl):.4f}")
    print(f"order2_dnl_code = {linearity.worst_dnl_code}")
    codes = [entry.code for entry in ramp]
    print(f"order2_ramp_low_code = {min(codes)}")
    print(f"order2_ramp_high_code = {max(codes)}")
    print(f"order2_ramp_per_code = {len(codes) / (max(codes) - min(codes) + 1):.2f}")
    print(f"order2_histogram_resolution_lsb = {(max(codes) - min(codes) + 1) / len(codes):.3f}")
    print(f"order2_sndr_db = {tone.sndr:.2f}")
    for (bits, fraction), code in ends.items():
        print(f"order2_code{bits}_at_{round(100 * fraction)} = {code}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--order", type=int, choices=(1, 2), default=1)
    args = parser.parse_args(arguments)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    if args.order == 2:
        return second_order(folder, vdd, vdd_logic, temperature, seed)

    parameters = block_parameters(folder / "blocks", vdd, vdd_logic)
    write_parameters(folder / "parameters.txt", parameters)
    defines = model_defines(parameters, vdd, temperature, seed)

    # 8-bit ramp for INL, over-ranged at each end
    span = (-RAMP_OVERRANGE, 1 + RAMP_OVERRANGE)
    ramp8 = run_model(folder, "ramp8", defines, 8,
                      int(256 * (1 + 2 * RAMP_OVERRANGE) * RAMP8_PER_CODE), *span)
    linearity8 = ramp_linearity(ramp8, 8)

    # 10-bit transitions for DNL, noiseless
    bottom, levels = search_transitions(folder, "transitions10", noiseless(defines), 10)
    linearity10 = measure.transition_linearity(levels, 10, low_code=bottom)

    # 10-bit sine
    tone = sine_record(folder, "sine10", defines, 10)

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"inl_lsb = {abs(linearity8.worst_inl):.4f}")
    print(f"inl_code = {linearity8.worst_inl_code}")
    print(f"dnl8_lsb = {abs(linearity8.worst_dnl):.4f}")
    print(f"inl10_lsb = {abs(linearity10.worst_inl):.4f}")
    print(f"dnl_lsb = {abs(linearity10.worst_dnl):.4f}")
    print(f"dnl_code = {linearity10.worst_dnl_code}")
    print(f"dnl_resolution_lsb = {TRANSITION_RESOLUTION_LSB:.4f}")
    print(f"sndr_db = {tone.sndr:.2f}")
    print(f"sine_frequency_hz = {tone.frequency:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, spice.SpiceError, subprocess.CalledProcessError, KeyError,
            ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
