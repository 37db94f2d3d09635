"""Datasheet plots from signoff sim run folders."""

import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from analysis import measure, model, phase_margin


def loop_gain_plot(folder, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for state in phase_margin.STATES:
        frequency, gain = phase_margin.loop_gain(folder, state)
        margin, crossover = phase_margin.phase_margin(frequency, gain)
        label = f"{state.replace('phase', 'phase ')}: {margin:.1f} deg at {crossover / 1e6:.1f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        angle = np.degrees(np.unwrap(np.angle(gain)))
        angle -= 360 * np.round(angle[0] / 360)
        phase.semilogx(frequency, angle)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=8)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.grid(True, which="both", linewidth=0.3)
    phase.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def read_record(folder, name):
    path = os.path.join(folder, f"{name}.csv")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or len(data) == 0:
        raise ValueError(f"{path}: expected code, fraction and time columns")
    return data[:, 0].astype(int), data[:, 1], data[:, 2]


def record_linearity(folder, name, bits):
    codes, fractions, times = read_record(folder, name)
    return fractions, codes, model.ramp_linearity(list(zip(codes, fractions, times)), bits)


def transfer_plot(folder, output):
    fractions, codes, result = record_linearity(folder, "ramp8", 8)
    figure, (transfer, inl) = plt.subplots(2, 1, figsize=(6, 5))
    transfer.plot(fractions * 256, codes, linewidth=0.6)
    transfer.plot([0, 256], [0, 256], color="grey", linewidth=0.4, linestyle="--")
    transfer.set_xlabel("input (LSB of 8 bits)")
    transfer.set_ylabel("code")
    transfer.grid(True, linewidth=0.3)
    code_axis = np.arange(result.inl.size)
    inl.plot(code_axis, result.inl, drawstyle="steps-mid", linewidth=0.7)
    inl.set_xlabel("code")
    inl.set_ylabel("INL (LSB)")
    inl.set_title(f"worst {result.worst_inl:+.3f} LSB at code {result.worst_inl_code}", fontsize=9)
    inl.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def read_transitions(folder, name, bits):
    """The bottom code and the transition levels that the model bench wrote."""
    path = os.path.join(folder, f"{name}.csv")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 2 or len(data) == 0:
        raise ValueError(f"{path}: expected code and level columns")
    codes = data[:, 0].astype(int)
    if np.any(np.diff(codes) != 1) or codes[-1] != (1 << bits) - 1:
        raise ValueError(f"{path}: codes are not consecutive up to the top code")
    levels = np.full(1 << bits, np.nan)
    levels[codes] = data[:, 1]
    return int(codes[0]) - 1, levels


def dnl_plot(folder, output):
    bottom, levels = read_transitions(folder, "transitions10", 10)
    result = measure.transition_linearity(levels, 10, low_code=bottom)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(np.arange(result.dnl.size), result.dnl, drawstyle="steps-mid", linewidth=0.5)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title(f"worst {result.worst_dnl:+.3f} LSB at code {result.worst_dnl_code}, "
                   f"transitions to 1/{round(1 / model.TRANSITION_RESOLUTION_LSB)} LSB", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def inner_ramp_plot(folder, output, name="ramp12", bits=12):
    """INL and DNL of a ramp inside the range, its lowest and highest codes the end codes."""
    codes, fractions, times = read_record(folder, name)
    result = model.inner_ramp_linearity(list(zip(codes, fractions, times)), bits)
    low, high = int(codes.min()), int(codes.max())
    figure, (inl, dnl) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    code_axis = np.arange(result.inl.size)
    inl.plot(code_axis, result.inl, drawstyle="steps-mid", linewidth=0.5)
    inl.set_ylabel("INL (LSB)")
    inl.set_title(f"{bits} bits, codes {low} to {high}, {len(codes) / (high - low + 1):.1f} "
                  f"conversions a code\nworst INL {result.worst_inl:+.3f} LSB at code "
                  f"{result.worst_inl_code}", fontsize=9)
    dnl.plot(code_axis, result.dnl, drawstyle="steps-mid", linewidth=0.3)
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_xlabel("code")
    dnl.set_xlim(low, high)
    for axis in (inl, dnl):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def spectrum_plot(folder, output, name="sine10", bits=10):
    codes, _, times = read_record(folder, name)
    rate = 1 / float(np.median(np.diff(times)))
    samples = codes.astype(float)
    tone = measure.sndr(samples, rate, frequency=model.SINE_FREQUENCY)
    frequency, level = measure.spectrum(samples, rate, full_scale=float(1 << (bits - 1)))
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(frequency, level, linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"{bits} bits, {len(samples)} codes at {rate:.0f} S/s, SNDR {tone.sndr:.1f} dB",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", help="run folder of integrator_loop")
    parser.add_argument("--model", help="run folder of the model bench")
    parser.add_argument("--model2", help="run folder of the model_order2 bench")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    if args.loop is None and args.model is None and args.model2 is None:
        parser.error("no run folder given")
    if args.loop is not None:
        loop_gain_plot(args.loop, os.path.join(args.out, "loop_gain.png"))
    if args.model is not None:
        transfer_plot(args.model, os.path.join(args.out, "transfer_inl8.png"))
        dnl_plot(args.model, os.path.join(args.out, "dnl10.png"))
        spectrum_plot(args.model, os.path.join(args.out, "spectrum10.png"))
    if args.model2 is not None:
        inner_ramp_plot(args.model2, os.path.join(args.out, "inl12_order2.png"))
        spectrum_plot(args.model2, os.path.join(args.out, "spectrum12_order2.png"), "sine12", 12)


if __name__ == "__main__":
    main()
