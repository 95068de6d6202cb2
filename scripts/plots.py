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
from tutrix import ramp, wake  # noqa: E402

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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    transfer(folder)
    wakeup(folder)
