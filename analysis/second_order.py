"""Loop equations of the second-order mode, swept over the input range.

    x1[n+1] = p1 x1[n] + g1 a1 (vin - bit[n] vdda + offset1)
    x2[n+1] = p2 x2[n] + g2 a2 (x1[n] + offset2)
    bit[n]  = (attenuation (x1[n] + 2 x2[n]) / 3 > comparator_offset)

p and g are the pole and gain of a switched-capacitor integrator whose OTA has a
finite gain A, p = (1 + 1/A) / (1 + (1 + a)/A) and g = 1 / (1 + (1 + a)/A). With the
transfer gates' phases swapped, Cx2 charges from out1 while its top plate sits on
the summing node, so stage 2 takes -a2 x1[n+1] in place of +a2 x1[n].
"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SWEEP_INPUTS = np.linspace(0.1, 0.9, 161)
SUPPLIES = (3.0, 3.6)
MODES = ((128, 10), (512, 12))


@dataclasses.dataclass(frozen=True)
class Loop:
    a1: float = 0.25
    a2: float = 0.125
    attenuation: float = 1.0
    comparator_offset: float = 0.0      # V at the adder node
    gain1_db: float = np.inf
    gain2_db: float = np.inf
    offset1: float = 0.0                # V, stage 1's OTA, adds to the input
    offset2: float = 0.0                # V, stage 2's OTA, adds to x1
    reset_state1: float = 0.0           # V, x1 as the reset gate opens
    reset_state2: float = 0.0
    swapped_transfer: bool = False


def integrator_terms(ratio, gain_db):
    """Pole and gain of a switched-capacitor integrator around an OTA of finite gain."""
    if np.isinf(gain_db):
        return 1.0, 1.0
    gain = 10 ** (gain_db / 20)
    pole = (1 + 1 / gain) / (1 + (1 + ratio) / gain)
    return pole, 1 / (1 + (1 + ratio) / gain)


@dataclasses.dataclass
class Run:
    bits: np.ndarray     # decisions, clock by clock (clocks, inputs)
    x1: np.ndarray       # states before each clock, and after the last (clocks + 1, inputs)
    x2: np.ndarray


def run(loop, fractions, clocks, vdd):
    """Steps the loop equations for every input at once."""
    fractions = np.atleast_1d(np.asarray(fractions, dtype=float))
    pole1, gain1 = integrator_terms(loop.a1, loop.gain1_db)
    pole2, gain2 = integrator_terms(loop.a2, loop.gain2_db)
    x1 = np.full(fractions.shape, loop.reset_state1)
    x2 = np.full(fractions.shape, loop.reset_state2)
    bits = np.zeros((clocks,) + fractions.shape, dtype=int)
    x1_trace = [x1]
    x2_trace = [x2]
    for clock in range(clocks):
        decision = loop.attenuation * (x1 + 2 * x2) / 3 > loop.comparator_offset
        bits[clock] = decision
        x1_next = pole1 * x1 + gain1 * loop.a1 * (fractions * vdd - decision * vdd + loop.offset1)
        taken = -x1_next if loop.swapped_transfer else x1
        x2 = pole2 * x2 + gain2 * loop.a2 * (taken + loop.offset2)
        x1 = x1_next
        x1_trace.append(x1)
        x2_trace.append(x2)
    return Run(bits, np.array(x1_trace), np.array(x2_trace))


def coi2_sum(bits):
    """Sum of (M - 1 - k) bit[k] over the M decisions along the first axis."""
    bits = np.asarray(bits)
    clocks = bits.shape[0]
    weights = np.arange(clocks - 1, -1, -1).reshape((clocks,) + (1,) * (bits.ndim - 1))
    return (weights * bits).sum(axis=0)


def full_sum(clocks):
    return clocks * (clocks - 1) // 2


def scaled(total, clocks, bits):
    """The CoI2 sum in LSB of the mode, before rounding."""
    return np.asarray(total) * (1 << bits) / full_sum(clocks)


def code(total, clocks, bits):
    """Rounded and saturated code of a CoI2 sum."""
    return np.minimum(np.floor(scaled(total, clocks, bits) + 0.5).astype(int), (1 << bits) - 1)


def residue_lsb(run_result, fractions, clocks, bits):
    """Scaled sum minus the ideal code, signed, in LSB of the mode."""
    return scaled(coi2_sum(run_result.bits), clocks, bits) - np.asarray(fractions) * (1 << bits)


@dataclasses.dataclass
class Summary:
    worst_residue_lsb: float
    worst_code_error_lsb: float
    x1_peak: float
    x2_peak: float


def summarise(loop, clocks, bits, vdd, fractions=SWEEP_INPUTS):
    result = run(loop, fractions, clocks, vdd)
    residue = residue_lsb(result, fractions, clocks, bits)
    error = code(coi2_sum(result.bits), clocks, bits) - fractions * (1 << bits)
    return Summary(float(np.max(np.abs(residue))), float(np.max(np.abs(error))),
                   float(np.max(np.abs(result.x1))), float(np.max(np.abs(result.x2))))


CASES = {
    "ideal": Loop(),
    "adder attenuation 0.85": Loop(attenuation=0.85),
    "comparator offset +10 mV": Loop(comparator_offset=10e-3, attenuation=0.85),
    "comparator offset -10 mV": Loop(comparator_offset=-10e-3, attenuation=0.85),
    "both OTAs 46 dB": Loop(gain1_db=46, gain2_db=46),
    "stage 1 offset +8 mV, input offset": Loop(offset1=8e-3),
    "stage 2 offset +7 mV": Loop(offset2=7e-3),
    "stage 2 offset -7 mV": Loop(offset2=-7e-3),
    "reset state +5 mV": Loop(reset_state1=5e-3, reset_state2=5e-3),
    "reset state -5 mV": Loop(reset_state1=-5e-3, reset_state2=-5e-3),
    "all of them": Loop(attenuation=0.85, comparator_offset=10e-3, gain1_db=46, gain2_db=46,
                        offset2=7e-3, reset_state1=5e-3, reset_state2=5e-3),
    "transfer gates' phases swapped": Loop(swapped_transfer=True),
}


def report():
    lines = ["# Generated by analysis/second_order.py (make sweep), do not edit.",
             f"# {len(SWEEP_INPUTS)} inputs from 10 to 90% of supply. Residue is the scaled",
             "# CoI2 sum minus the ideal code, code error the rounded code minus the ideal code,",
             "# both in LSB of the mode, and the peaks are the largest |x1| and |x2| in volts.",
             "",
             f"{'case':34} {'M':>4} {'bits':>4} {'vdda':>5} {'residue':>9} {'code error':>11}"
             f" {'|x1|':>7} {'|x2|':>7}"]
    for name, loop in CASES.items():
        for clocks, bits in MODES:
            for vdd in SUPPLIES:
                result = summarise(loop, clocks, bits, vdd)
                lines.append(f"{name:34} {clocks:4d} {bits:4d} {vdd:5.2f} "
                             f"{result.worst_residue_lsb:9.3f} {result.worst_code_error_lsb:11.2f} "
                             f"{result.x1_peak:7.3f} {result.x2_peak:7.3f}")
    lines += ["", "# codes at the ends of the supply, reset leaving x1 1 mV above the threshold",
              f"{'M':>4} {'bits':>4} {'code at 0%':>11} {'code at 100%':>13}"]
    for clocks, bits in MODES:
        ends = run(Loop(reset_state1=1e-3), [0.0, 1.0], clocks, 3.3)
        low, high = code(coi2_sum(ends.bits), clocks, bits)
        lines.append(f"{clocks:4d} {bits:4d} {low:11d} {high:13d}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, help="file for the table, else stdout")
    args = parser.parse_args(argv)
    text = report()
    if args.out:
        args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
