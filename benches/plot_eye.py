#!/usr/bin/env python3
"""Eye at the LA output from a lane run: plot_eye.py RUN_FOLDER OUTPUT.png (generates the committed doc/eye_*.png)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def folded_traces(time_s, v_diff, ui_s, t_start_s, t_stop_s, points_per_ui=100):
    """Two-UI traces of the waveform, resampled on a uniform grid."""
    step = ui_s / points_per_ui
    grid = np.arange(t_start_s, t_stop_s, step)
    v = np.interp(grid, time_s, v_diff)
    span = 2 * points_per_ui
    count = len(v) // points_per_ui - 2
    return [v[k * points_per_ui:k * points_per_ui + span] for k in range(count)], np.arange(span) / points_per_ui


def mark_positions_ui(data):
    """Each slicer's sampling instant on the plot's axis, which starts at the comparison's start."""
    ui_s = float(data["ui_s"])
    return [float(((t - float(data["t_start_s"])) / ui_s) % 1.0) for t in data["sampling_s"]]


def title_sources(sources):
    """The netlist's sources, the extracted blocks first, short enough for a title."""
    extracted, _, schematic = sources.partition("; ")
    count = len(schematic.removeprefix("schematic ").split(", ")) if schematic else 0
    return f"{extracted}; {count} blocks from their schematics" if schematic else sources


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_eye.py RUN_FOLDER OUTPUT.png")
    data = np.load(pathlib.Path(argv[1]) / "la_output.npz")
    traces, phase = folded_traces(data["time_s"], data["v_diff"], float(data["ui_s"]),
                                  float(data["t_start_s"]), float(data["t_stop_s"]))
    figure, axes = plt.subplots(figsize=(6, 4.4), dpi=100)
    for trace in traces:
        axes.plot(phase, trace * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)
    for position, name, colour in zip(mark_positions_ui(data), "AB", ("tab:red", "tab:green")):
        for x in (position, position + 1):
            axes.axvline(x, color=colour, linewidth=1.0, linestyle="--",
                         label=f"slicer {name}, {str(data['sampling_marks'])}" if x == position else None)
    axes.legend(loc="lower right", fontsize=7)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("LA output, differential (mV)")
    axes.set_title(f"{str(data['corner'])}, transistor lane, {len(traces)} UI\n{title_sources(str(data['sources']))}",
                   fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
