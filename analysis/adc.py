"""Whole-ADC command bench: runs benches/adc.sp on transistors at one corner."""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from analysis import model, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 1 / 2.86e6
RAMP = 1e-6
RESET_CLOCKS = 3
SYNCHRONISER_CLOCKS = 2
CONVERSION_RESET_CLOCKS = 4
TRAILING_CLOCKS = 2
BIAS_CURRENT = 10e-6
DEFAULT_SEED = 1
RETRY_MAX_STEPS = (3e-9, 1e-9)
VVP = ROOT / "build" / "rtl" / "adc_logic_cosim.vvp"


class BenchError(RuntimeError):
    pass


# counted clocks of each mode, by loop order and bits
MODES = {(1, 8): 256, (1, 10): 1024, (2, 10): 128, (2, 12): 512}


def counted_clocks(bits, order=1):
    if (order, bits) not in MODES:
        raise ValueError(f"no {bits}-bit mode of order {order}")
    return MODES[order, bits]


def long_conversion(bits, order=1):
    """The long_conversion pin of a mode: the longer of the two lengths of its order."""
    counted_clocks(bits, order)
    return int(bits == (10 if order == 1 else 12))


def conversion_clocks(bits, order=1):
    return counted_clocks(bits, order) + CONVERSION_RESET_CLOCKS


def stop_time(bits, period=PERIOD, order=1):
    """Supply ramp, reset_n, synchroniser, one whole conversion and a margin."""
    clocks = (1 + RESET_CLOCKS + 1.25 + SYNCHRONISER_CLOCKS + conversion_clocks(bits, order)
              + TRAILING_CLOCKS)
    return RAMP + clocks * period


def code_error_lsb(code, vin_fraction, bits):
    if not 0 <= code < (1 << bits):
        raise ValueError(f"code {code} outside {bits} bits")
    if not 0.0 <= vin_fraction <= 1.0:
        raise ValueError(f"input fraction {vin_fraction} outside the supply")
    return abs(code - vin_fraction * (1 << bits))


def modulator_power(vdda_current, vddd_current, vdda, vddd, bias_current=BIAS_CURRENT):
    """Average power into the modulator. Source currents are negative when they deliver."""
    for value in (vdda_current, vddd_current):
        if not math.isfinite(value):
            raise ValueError("current is not a number")
    return -vdda_current * vdda - vddd_current * vddd + bias_current * vdda


def sensor_pwl(level, clocks, seed, period=PERIOD, start=RAMP, sigma=None):
    """One noise value per clock, stepped in the middle of phase 2 while the sampler is open."""
    sigma = model.sensor_sigma() if sigma is None else sigma
    noise = np.random.default_rng(seed).normal(0.0, sigma, clocks)
    points = [(0.0, 0.0), (start, level)]
    first = start + period
    for index, value in enumerate(noise):
        edge = first + (index + 0.75) * period
        points.append((edge, points[-1][1]))
        points.append((edge + 1e-9, level + value))
    return points


CODE_LINE = re.compile(
    r"^code_valid time_ns=([0-9]+\.[0-9]+) code=(\d+) code_long=([01]) code_order=([01]) count=(\d+)\s*$")
VALUE_LINE = re.compile(r"^(adc_\w+) = (\S+)\s*$")


def read_log(text):
    """Codes printed by the logic and values echoed by the deck."""
    codes = []
    values = {}
    for line in text.splitlines():
        if line.startswith("code_valid time_ns"):
            match = CODE_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            codes.append((float(match.group(1)) * 1e-9, int(match.group(2)), int(match.group(3)),
                          int(match.group(4)), int(match.group(5))))
        elif line.startswith("adc_"):
            match = VALUE_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed value: {line!r}") from None
    return codes, values


SLICE_COUNT_LINE = re.compile(
    r"^(Accepted timepoints|Rejected timepoints|Transient timepoints|Transient iterations) = (\d+)\s*$")


def slice_counts(text):
    """Timepoints and Newton iterations from ngspice's rusage printout."""
    counts = {}
    for line in text.splitlines():
        match = SLICE_COUNT_LINE.match(line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
    if len(counts) != 4 or counts["Transient timepoints"] == 0:
        raise BenchError("rusage figures missing from the log")
    return counts


def first_code(codes, bits, order=1):
    if not codes:
        raise BenchError("no code_valid arrived")
    time, code, long_flag, order_flag, count = codes[0]
    if long_flag != long_conversion(bits, order):
        raise BenchError(f"code_long is {long_flag} in the {bits}-bit mode of order {order}")
    if order_flag != order - 1:
        raise BenchError(f"code_order is {order_flag} in the {bits}-bit mode of order {order}")
    return time, code, count


def spice_number(value):
    return f"{value:.9g}"


def write_run(folder, bits, vin_fraction, vdd, vdd_logic, seed, stop=None, max_step=None, order=1):
    if not VVP.is_file():
        raise BenchError(f"{VVP.relative_to(ROOT)} is missing: run make rtl first")

    # ngspice lowers the case of sim_args paths, so the logic is linked under a plain name.
    link = folder / "adc_logic_cosim"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(VVP)

    points = sensor_pwl(vin_fraction * vdd, conversion_clocks(bits, order) + 20, seed)
    with open(folder / "sensor.inc", "w") as sensor:
        sensor.write("vsensor sensor_open 0 pwl(\n")
        for time, value in points:
            sensor.write(f"+ {spice_number(time)} {spice_number(value)}\n")
        sensor.write("+ )\n")

    parameters = {"vdd": vdd, "vdd_logic": vdd_logic, "vin_fraction": vin_fraction,
                  "reset_clocks": RESET_CLOCKS, "long": long_conversion(bits, order), "order": order - 1,
                  "conversion_clocks": conversion_clocks(bits, order),
                  "stop_time": stop or stop_time(bits, order=order)}
    if max_step:
        parameters["max_step"] = max_step
    return spice.corner_deck("benches/adc.sp", parameters,
                             includes=[ROOT / "circuits" / "modulator.sp"])


def simulate_with_retries(folder, deck):
    """Runs deck(None), and after a stall deck(3 ns) and then deck(1 ns), keeping every log.

    A run now and then stalls while the comparator regenerates, at a point set by the
    step history, and another maximum step passes it."""
    returncode, text = spice.simulate(folder, deck(None), "ngspice.log")
    retries = 0
    for max_step in RETRY_MAX_STEPS:
        if returncode == 0 or "Timestep too small" not in text:
            break
        retries += 1
        returncode, text = spice.simulate(folder, deck(max_step), f"ngspice_retry{retries}.log")
    return returncode, text, retries


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bits", type=int, choices=(8, 10, 12), required=True)
    parser.add_argument("--order", type=int, choices=(1, 2), default=1,
                        help="loop order of the mode (second_order pin high for 2)")
    parser.add_argument("--slice", type=int, metavar="CLOCKS",
                        help="time this many clocks after reset instead of judging a conversion")
    parser.add_argument("--vin-fraction", type=float,
                        help="input as a fraction of vdda, in place of SIGNOFF_VIN_FRACTION")
    parser.add_argument("--model", action="store_true",
                        help="also run the model at this corner and input, from block simulations")
    args = parser.parse_args(argv)

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    vin_fraction = args.vin_fraction
    if vin_fraction is None:
        vin_fraction = float(os.environ["SIGNOFF_VIN_FRACTION"])
    seed = int(os.environ.get("SIGNOFF_SEED") or DEFAULT_SEED)

    clocks = None
    if args.slice:
        clocks = 1 + RESET_CLOCKS + 1.25 + SYNCHRONISER_CLOCKS + CONVERSION_RESET_CLOCKS + args.slice
    stop = clocks and RAMP + clocks * PERIOD

    def deck(max_step):
        text = write_run(folder, args.bits, vin_fraction, vdd, vdd_logic, seed, stop=stop,
                         max_step=max_step, order=args.order)
        return text.replace("\n.endc\n", "\nrusage all\n.endc\n") if args.slice else text

    returncode, text, retries = simulate_with_retries(folder, deck)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.check_log(folder, returncode, text, markers=())
    if args.slice:
        if "adc_code_time_s" not in text:
            raise BenchError("the slice did not reach its measures")
        cpu = usage.ru_utime + usage.ru_stime
        print(f"slice_clocks = {clocks:.2f}")
        print(f"slice_cpu_s = {cpu:.1f}")
        print(f"cpu_s_per_clock = {cpu / clocks:.3f}")
        print(f"timestep_retries = {retries}")
        counts = slice_counts(text)
        print(f"accepted_per_clock = {counts['Accepted timepoints'] / clocks:.1f}")
        print(f"rejected_per_clock = {counts['Rejected timepoints'] / clocks:.1f}")
        print(f"iterations_per_timepoint = {counts['Transient iterations'] / counts['Transient timepoints']:.2f}")
        return 0
    spice.check_log(folder, returncode, text, markers=spice.STOP_MARKERS)

    codes, values = read_log(text)
    counted_clocks(args.bits, args.order)
    time, code, count = first_code(codes, args.bits, args.order)
    for name in ("adc_code_time_s", "adc_vdda_current_a", "adc_vddd_current_a"):
        if name not in values:
            raise BenchError(f"{name} missing from the log")
    if abs(values["adc_code_time_s"] - time) > 10e-9:
        raise BenchError("the deck's code_valid edge disagrees with the logic's")

    power = modulator_power(values["adc_vdda_current_a"], values["adc_vddd_current_a"], vdd, vdd_logic)
    print(f"code = {code}")
    print(f"code_time_us = {time * 1e6:.3f}")
    print(f"code_error_lsb = {code_error_lsb(code, vin_fraction, args.bits):.4f}")
    print(f"modulator_power_mw = {power * 1e3:.5f}")
    print(f"timestep_retries = {retries}")

    if args.model:
        # The residue is stage 1's output in the first order and stage 2's in the second.
        state_name = "adc_load_state_v" if args.order == 1 else "adc_load_state2_v"
        if state_name not in values:
            raise BenchError(f"{state_name} missing from the log")
        state = values[state_name]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        parameters = model.block_parameters(folder / "blocks", vdd, vdd_logic, order=args.order)
        blocks = resource.getrusage(resource.RUSAGE_CHILDREN)
        model.write_parameters(folder / "parameters.txt", parameters)
        model_code, model_count, model_state = model.dc_conversion(
            folder / "model", parameters, vdd, temperature, seed, args.bits, vin_fraction,
            order=args.order)
        ratio = parameters["capacitor_ratio"]
        stage2_ratio = parameters.get("stage2_ratio")
        residue = model.residue_lsb(code, count, state, vdd, ratio, args.bits, order=args.order,
                                    stage2_ratio=stage2_ratio)
        model_residue = model.residue_lsb(model_code, model_count, model_state, vdd, ratio, args.bits,
                                          order=args.order, stage2_ratio=stage2_ratio)
        if args.order == 1:
            saturated = count > code
            model_saturated = model_count > model_code
        else:
            saturated = model.second_order_code(count, args.bits) > code
            model_saturated = model.second_order_code(model_count, args.bits) > model_code
        print(f"block_cpu_s = {blocks.ru_utime + blocks.ru_stime - start.ru_utime - start.ru_stime:.1f}")
        print(f"load_state_mv = {state * 1e3:.4f}")
        print(f"count = {count}")
        print(f"code_saturated = {int(saturated)}")
        print(f"residue_lsb = {residue:.4f}")
        print(f"model_code = {model_code}")
        print(f"model_load_state_mv = {model_state * 1e3:.4f}")
        print(f"model_count = {model_count}")
        print(f"model_code_saturated = {int(model_saturated)}")
        print(f"model_residue_lsb = {model_residue:.4f}")
        print(f"model_difference_lsb = {abs(model_code - code)}")
        print(f"model_residue_difference_lsb = {abs(model_residue - residue):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, spice.SpiceError, subprocess.CalledProcessError,
            KeyError, ValueError) as error:
        print(f"adc: {error}", file=sys.stderr)
        sys.exit(1)
