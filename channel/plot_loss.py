# Generates doc/channel_loss.png. Rerun from the repository top with build/venv/bin/python channel/plot_loss.py

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import measure  # noqa: E402

PINS = ["in", "out", "nb1_in", "nb1_out", "nb2_in", "nb2_out", "gnd"]
SECTION = ROOT / "channel" / "chan_section.spice"


def network_of(section):
    includes = [str(Path(section).resolve()), str(ROOT / "channel" / "chan_10mm.spice")]
    with tempfile.TemporaryDirectory() as workdir:
        return measure.simulate_network(workdir, "chan_10mm", PINS, "gnd", includes, 10e6, 500)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "channel_loss.png"))
    parser.add_argument("--compare", help="a second section netlist, drawn dashed")
    arguments = parser.parse_args()

    curves = [(network_of(SECTION), "-", "")]
    if arguments.compare:
        curves.append((network_of(arguments.compare), "--", f", {Path(arguments.compare).stem}"))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for network, style, suffix in curves:
        frequency = network.f / 1e9
        s = network.s
        axes.semilogx(frequency, measure.db(s[:, 1, 0]), style, color="C0",
                      label=f"through (S21){suffix}")
        axes.semilogx(frequency, measure.db(s[:, 3, 0]), style, color="C1",
                      label=f"FEXT, one neighbour{suffix}")
        axes.semilogx(frequency, measure.db(s[:, 2, 0]), style, color="C2",
                      label=f"NEXT, one neighbour{suffix}")
    axes.set_xlim(0.01, 5)
    axes.set_ylim(-80, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("chan_10mm, 50 ohm ends")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
