#!/usr/bin/env python3
"""Datasheet plots from a finished sign-off run (python3 scripts/plots.py RUN_FOLDER).

RUN_FOLDER holds the bench folders of the run, for example build/signoff/tutrix/spec. The plots are
written to doc/ and committed with this script.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from tutrix import measure, model, ramp, supply, wake  # noqa: E402
from tutrix.records import read_columns  # noqa: E402

DOC = Path(__file__).resolve().parents[1] / "doc"


def transfer(run, corner="tt", vdd=1.8):
    columns = ramp.read_ramp(run / "ramp" / corner / "ramp.dat")
    inputs, codes, ready = ramp.ramp_words(columns, vdd)
    ideal = ramp.ideal_code(inputs)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    axis.step(inputs[ready], ideal[ready], where="post", color="0.7", label="ideal")
    axis.step(inputs[ready], codes[ready], where="post", color="C0", label="transistors, tt")
    axis.set_xlabel("VIN at the sampling edge (V)")
    axis.set_ylabel("D")
    axis.set_title("Ramp at typical, words with READY high")
    axis.legend(loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "ramp_tt.png")


def wakeup(run, corner="tt"):
    columns = wake.read_wake(run / "wake" / corner / "wake.dat")
    time = columns["time"] * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 4.2), dpi=90, sharex=True)
    axes[0].plot(time, columns["pd"], label="PD")
    axes[0].plot(time, columns["ready"], label="READY")
    axes[0].legend(loc="upper left", fontsize=8)
    code = sum((columns[f"d{bit}"] > 0.9).astype(int) << bit for bit in range(4))
    axes[1].plot(time, code, color="C2")
    axes[1].set_ylabel("D")
    axes[2].plot(time, columns["vin"], color="C3")
    axes[2].set_ylabel("VIN (V)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title("Two wakes from PD at typical")
    figure.tight_layout()
    figure.savefig(DOC / "wake_tt.png")


def supply_steps(run, corner="ss"):
    columns = supply.read_supply(run / "supply" / corner / "supply.dat")
    time = columns["time"] * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 4.2), dpi=90, sharex=True)
    axes[0].plot(time, columns["supply"], color="C1")
    axes[0].axhline(1.558, color="0.6", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("VDD (V)")
    axes[1].plot(time, columns["ready"], color="C0")
    axes[1].set_ylabel("READY (V)")
    code = sum((columns[f"d{bit}"] > columns["supply"] / 2).astype(int) << bit for bit in range(4))
    axes[2].plot(time, np.where(columns["supply"] > 1.0, code, np.nan), color="C2")
    axes[2].set_ylabel("D")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(f"Supply steps and a dip, transistors at {corner}")
    figure.tight_layout()
    figure.savefig(DOC / f"supply_{corner}.png")


def printed(folder):
    return dict(line.split(" = ") for line in (folder / "command.log").read_text().splitlines() if " = " in line)


def worst_model_corner(run):
    """The corner whose mismatch draws give the largest median of the worst DNL, over both samples."""
    medians = {}
    for corner in ("tt", "ss", "ff"):
        samples = [printed(run / "model" / f"{corner}_sample_{index}") for index in (1, 2)]
        medians[corner] = np.mean([float(sample["dnl_median_lsb"]) for sample in samples])
    return max(medians, key=medians.get)


def linearity(run):
    """DNL and INL of the model at its worst corner, with the spread of the 1000 mismatch draws of
    that corner's first sample."""
    corner = worst_model_corner(run)
    nominal = model.read_draws(run / "model" / corner / "nominal.dat", 1)[0]
    draws = model.read_draws(run / "model" / f"{corner}_sample_1" / "yield.dat", model.DRAWS)
    dnl = np.array([measure.dnl(draws[draw], model.blocks.LSB) for draw in range(model.DRAWS)])
    inl = np.array([measure.inl(draws[draw], 0.8, model.blocks.LSB) for draw in range(model.DRAWS)])
    figure, axes = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=90, sharex=False)
    for axis, values, center, label, codes in (
            (axes[0], dnl, measure.dnl(nominal, model.blocks.LSB), "DNL (LSB)", np.arange(1, 15)),
            (axes[1], inl, measure.inl(nominal, 0.8, model.blocks.LSB), "INL (LSB)", np.arange(1, 16))):
        low, high = np.nanpercentile(values, [0.5, 99.5], axis=0)
        axis.fill_between(codes, low, high, step="mid", color="C0", alpha=0.25, label="99% of 1000 draws")
        axis.step(codes, center, where="mid", color="C0", label="systematic offsets")
        axis.axhline(0.5, color="0.6", linestyle="--", linewidth=0.8)
        axis.axhline(-0.5, color="0.6", linestyle="--", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].set_xlabel("code")
    axes[1].set_xlabel("transition")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[0].set_title(f"Model at {corner}, slow ramp")
    figure.tight_layout()
    figure.savefig(DOC / "model_linearity.png")
    return corner


def spectrum(run, corner="tt"):
    words = read_columns(run / "model" / corner / "long.dat", ("time", "vin", "code"), min_rows=model.LONG_WORDS)
    codes = words["code"][-model.LONG_WORDS:]
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-12)
    frequency = np.arange(power.size) / model.LONG_WORDS * 200
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axis.plot(frequency[1:], power_db[1:], color="C0", linewidth=0.8)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB to the signal")
    axis.set_title(f"Model, {corner}: {model.LONG_HZ / 1e6:.2f} MHz, -0.5 dBFS, "
                   f"SNDR {measure.sndr_db(codes):.1f} dB")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_spectrum.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    transfer(folder)
    wakeup(folder)
    supply_steps(folder)
    print("model linearity at", linearity(folder))
    spectrum(folder)
