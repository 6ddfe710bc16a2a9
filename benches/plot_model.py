#!/usr/bin/env python3
"""Bathtub and training trace of the model bench, from one run's folder."""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def plot_bathtub(run, corner, output):
    data = np.load(run / "bathtub.npz")
    rate = np.maximum(data["error_rate"], 1e-30)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.semilogy(data["phase_ui"], rate, color="tab:blue")
    axes.axhline(1e-12, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-20, 1)
    axes.set_xlim(0, 1)
    guard = float(data["guard_ui"])
    for phase, name, colour in zip(data["instants_ui"], "AB", ("tab:red", "tab:green")):
        axes.axvline(phase, color=colour, linewidth=1.0, label=f"slicer {name} at its trained instant")
        axes.axvspan(phase - guard, phase + guard, color=colour, alpha=0.12)
    duty = float(data["duty_ui"])
    for sign in (-1, 1):
        axes.axvline(data["instants_ui"][1] + sign * duty, color="tab:green", linewidth=0.8, linestyle=":",
                     label="slicer B moved by the duty error" if sign < 0 else None)
    axes.legend(loc="lower center", fontsize=7)
    axes.set_xlabel("sampling phase from the mean crossing (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"Model lane at {corner}, 2 Gb/s: margin {float(data['margin_ui']):.3f} UI at the trained "
                   f"instants\n(eye {float(data['width_ui']):.3f} UI wide at 1e-12); "
                   f"{float(data['jitter_rms_s']) * 1e12:.0f} ps rms jitter, {float(data['noise_rms_v']) * 1e3:.1f} mV rms "
                   "noise, both neighbours (statistical)", fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


def plot_training(run, corner, output):
    training = json.loads((run / "training.json").read_text())
    trace = training["lane0_errors_per_code"]
    figure, rows = plt.subplots(2, 1, figsize=(7, 4.2), sharey=True)
    for axes, rate in zip(rows, ("full", "half")):
        errors = np.asarray(trace[rate], dtype=float)
        chosen = training["lanes"][0][f"dly_{rate}"]
        axes.step(np.arange(errors.size), errors, where="mid", color="tab:red", linewidth=0.8)
        axes.axvline(chosen, color="tab:green", linewidth=1.2)
        axes.set_ylabel("errors")
        axes.set_title(f"{'2' if rate == 'full' else '1'} Gb/s: trained code {chosen}", fontsize=9)
    rows[-1].set_xlabel("delay code")
    figure.suptitle(f"Delay search of lane 0 on the model at {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


def main():
    if len(sys.argv) != 2:
        print("usage: plot_model.py RUN_FOLDER", file=sys.stderr)
        return 2
    run = pathlib.Path(sys.argv[1])
    corner = json.loads((run / "link_parameters.json").read_text())["corner"]
    plot_bathtub(run, corner, ROOT / "doc" / f"bathtub_{corner}.png")
    plot_training(run, corner, ROOT / "doc" / "training_trace.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
