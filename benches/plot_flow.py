#!/usr/bin/env python3
"""Routed controller from a flow run: plot_flow.py FLOW_WORK OUTPUT.png (generates the committed
doc/controller_layout.png from the stock flow's own picture of the top, scaled down, with a title)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

PICTURE = "reports/sky130hd/span_ctrl/base/final_all.webp.png"
DIE_UM = (780, 1760)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_flow.py FLOW_WORK OUTPUT.png")
    source = pathlib.Path(argv[1]) / PICTURE
    if not source.is_file():
        raise SystemExit(f"no picture of the routed top at {source}")
    image = mpimg.imread(source)
    figure, axes = plt.subplots(figsize=(3.2, 6.6), dpi=72)
    axes.imshow(image, interpolation="nearest")
    axes.set_axis_off()
    axes.set_title(f"span_ctrl routed by the stock flow, {DIE_UM[0]} x {DIE_UM[1]} um:\n"
                   "16 span_lane_unit macros, controller logic between", fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]} from {source}")


if __name__ == "__main__":
    main(sys.argv)
