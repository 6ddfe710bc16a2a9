# Generates doc/channel_loss.png. Rerun from the repository top with build/venv/bin/python channel/plot_loss.py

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
INCLUDES = [str(ROOT / "channel" / "chan_section.spice"),
            str(ROOT / "channel" / "chan_10mm.spice")]


def main():
    with tempfile.TemporaryDirectory() as workdir:
        network = measure.simulate_network(workdir, "chan_10mm", PINS, "gnd",
                                           INCLUDES, 10e6, 500)
    frequency = network.f / 1e9
    s = network.s

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency, measure.db(s[:, 1, 0]), label="through (S21)")
    axes.semilogx(frequency, measure.db(s[:, 3, 0]), label="FEXT, one neighbour")
    axes.semilogx(frequency, measure.db(s[:, 2, 0]), label="NEXT, one neighbour")
    axes.set_xlim(0.01, 5)
    axes.set_ylim(-80, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("chan_10mm, 50 ohm ends")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()

    output = ROOT / "doc" / "channel_loss.png"
    output.parent.mkdir(exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
