"""Runs the whole-ADC slice as the bench has it and with tight settings, and compares them."""

import argparse
import os
import pathlib
import sys

import numpy as np

from analysis import adc, spice

REFERENCE_OPTIONS = ".option reltol=1e-4 xtrtol=1"
REFERENCE_MAX_STEP = 1e-9
THRESHOLD_MARGIN = 1e-4
RESIDUE_TOLERANCE = 1e-4
# The rising strobe kicks out by about 1 mV through the comparator, starting about
# 2 ns ahead of its midpoint, so the residue is read 5 ns ahead of it.
RESIDUE_LEAD = 5e-9
# Strobes within 1.5 clocks of the supply ramp are not compared, because the
# integrator is still slewing from the ramp there.
SETTLE_CLOCKS = 1.5
PROBES = ["v(xmodulator.strobe)", "v(xmodulator.bit)", "v(xmodulator.out)", "v(vcm)",
          "v(integrator_reset_mod)"]


class CompareError(RuntimeError):
    pass


def rising_crossings(time, signal, level):
    """Times at which signal rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise CompareError("time and signal must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise CompareError("waveform holds a value that is not a number")
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobe_samples(time, strobe, bit, residue, vdd, period, lead=RESIDUE_LEAD):
    """Residue lead ahead of each rising strobe edge, and the decision held half a clock later."""
    edges = rising_crossings(time, strobe, vdd / 2)
    edges = edges[(edges + period / 2 <= time[-1]) & (edges - lead >= time[0])]
    if len(edges) == 0:
        raise CompareError("no strobe edge in the run")
    residues = np.interp(edges - lead, time, residue)
    decisions = np.interp(edges + period / 2, time, bit) > vdd / 2
    return edges, residues, decisions


def trip_band(residues, decisions):
    """Where the comparator's threshold can lie: between the largest residue decided 0
    and the smallest decided 1 (in either order), or 0 V if every decision is alike."""
    residues = np.asarray(residues, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.all() or not decisions.any():
        return 0.0, 0.0
    largest_zero = residues[~decisions].max()
    smallest_one = residues[decisions].min()
    return min(largest_zero, smallest_one), max(largest_zero, smallest_one)


def compare(candidate, reference, margin=THRESHOLD_MARGIN, resets=None):
    """Strobe by strobe, while both runs have counted the same number of ones.

    A decision that differs where the reference sits within margin of the comparator's
    threshold (of the band that the reference's own decisions leave for it) is
    allowed. It leaves the two integrators one DAC step apart until the next differing
    decision evens the counts, so those strobes are not compared. A strobe taken while
    the integrator is held in reset (resets) starts both counts afresh."""
    candidate_residues, candidate_decisions = candidate
    reference_residues, reference_decisions = reference
    if len(candidate_residues) != len(reference_residues):
        raise CompareError(f"{len(candidate_residues)} strobes against {len(reference_residues)}")
    candidate_residues = np.asarray(candidate_residues, dtype=float)
    reference_residues = np.asarray(reference_residues, dtype=float)
    if not (np.all(np.isfinite(candidate_residues)) and np.all(np.isfinite(reference_residues))):
        raise CompareError("residue is not a number")
    low, high = trip_band(reference_residues, reference_decisions)
    near = (reference_residues > low - margin) & (reference_residues < high + margin)
    result = {"strobes": len(reference_residues), "compared": 0, "near_threshold_flips": 0,
              "decision_mismatches": 0, "residue_difference_v": 0.0, "count_difference": 0}
    candidate_count = reference_count = 0
    if resets is None:
        resets = np.zeros(len(reference_residues), dtype=bool)
    if len(resets) != len(reference_residues):
        raise CompareError("reset flags do not match the strobes")
    for index in range(len(reference_residues)):
        if resets[index]:
            candidate_count = reference_count = 0
        candidate_bit = bool(candidate_decisions[index])
        reference_bit = bool(reference_decisions[index])
        if candidate_count == reference_count:
            result["compared"] += 1
            difference = abs(candidate_residues[index] - reference_residues[index])
            result["residue_difference_v"] = max(result["residue_difference_v"], difference)
            if candidate_bit != reference_bit:
                if near[index]:
                    result["near_threshold_flips"] += 1
                else:
                    result["decision_mismatches"] += 1
        candidate_count += candidate_bit
        reference_count += reference_bit
    result["count_difference"] = candidate_count - reference_count
    return result


def probed(deck, extra=()):
    """The deck with the probes saved and written, its run figures printed, and extra lines last."""
    lines = deck.splitlines()
    output = []
    for line in lines:
        if line.strip().lower() == ".end":
            output.extend(extra)
        if line.strip().lower() == ".endc":
            output.append("rusage all")
        output.append(line)
        if line.strip().lower() == ".control":
            output.append("save " + " ".join(PROBES))
        if line.strip().startswith("tran "):
            output.append("wrdata probes.txt " + " ".join(PROBES))
    text = "\n".join(output) + "\n"
    if "wrdata probes.txt" not in text or "rusage all" not in text:
        raise CompareError("the bench deck has no tran line inside a .control block")
    return text


def run_one(folder, deck, retry):
    """The candidate is rerun after a stall as the bench reruns it, the reference never."""
    if retry:
        returncode, text, _ = adc.simulate_with_retries(folder, deck)
    else:
        returncode, text = spice.simulate(folder, deck(None), "ngspice.log")
    spice.check_log(folder, returncode, text, markers=("Timestep too small",))
    data = spice.read_wrdata(folder / "probes.txt", ["strobe", "bit", "out", "vcm", "reset"])
    return data, adc.slice_counts(text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--clocks", type=int, default=20, help="counting clocks after reset")
    parser.add_argument("--vin-fraction", type=float)
    args = parser.parse_args(argv)

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    vin_fraction = args.vin_fraction
    if vin_fraction is None:
        vin_fraction = float(os.environ["SIGNOFF_VIN_FRACTION"])
    seed = int(os.environ.get("SIGNOFF_SEED") or adc.DEFAULT_SEED)
    clocks = (1 + adc.RESET_CLOCKS + 1.25 + adc.SYNCHRONISER_CLOCKS
              + adc.CONVERSION_RESET_CLOCKS + args.clocks)
    stop = adc.RAMP + clocks * adc.PERIOD

    results = {}
    for name, max_step, extra in (("candidate", None, ()),
                                  ("reference", REFERENCE_MAX_STEP, (REFERENCE_OPTIONS,))):
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)

        def deck(retry_step, run_folder=run_folder, max_step=max_step, extra=extra):
            text = adc.write_run(run_folder, 8, vin_fraction, vdd, vdd_logic, seed, stop=stop,
                                 max_step=retry_step or max_step)
            return probed(text, extra)

        results[name] = run_one(run_folder, deck, retry=(name == "candidate"))

    samples = {}
    for name, (data, counts) in results.items():
        edges, residues, decisions = strobe_samples(data["time"], data["strobe"], data["bit"],
                                                    data["out"] - data["vcm"], vdd, adc.PERIOD)
        settled = edges > adc.RAMP + SETTLE_CLOCKS * adc.PERIOD
        samples[name] = (residues[settled], decisions[settled])
        resets = np.interp(edges[settled], data["time"], data["reset"]) > vdd_logic / 2
        print(f"{name}_accepted_timepoints = {counts['Accepted timepoints']}")
        print(f"{name}_rejected_timepoints = {counts['Rejected timepoints']}")
        print(f"{name}_iterations = {counts['Transient iterations']}")

    result = compare(samples["candidate"], samples["reference"], resets=resets)
    low, high = trip_band(*samples["reference"])
    print(f"threshold_band_mv = {low * 1e3:.4f} {high * 1e3:.4f}")
    for key in ("strobes", "compared", "near_threshold_flips", "decision_mismatches",
                "count_difference"):
        print(f"{key} = {result[key]}")
    print(f"residue_difference_mv = {result['residue_difference_v'] * 1e3:.4f}")
    if (result["decision_mismatches"] or abs(result["count_difference"]) > result["near_threshold_flips"]
            or result["residue_difference_v"] > RESIDUE_TOLERANCE):
        print("slice_reference: the candidate departs from the reference", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CompareError, adc.BenchError, spice.SpiceError, KeyError, ValueError) as error:
        print(f"slice_reference: {error}", file=sys.stderr)
        sys.exit(1)
