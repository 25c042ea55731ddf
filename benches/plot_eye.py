import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from athwart import cdr, measure, ngspice
from benches.lane import IDLE, SETTLE_UI, UI


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.plot_eye",
                                     description="eye at the data latch input of a lane run, folded on the recovered I clock")
    parser.add_argument("waveforms", help="lane.txt written by the lane bench in its run folder")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--title", default="Latch input at tt, lane run (schematic)")
    options = parser.parse_args(arguments)

    table = ngspice.read_wrdata(Path(options.waveforms), ["xlane.lip", "xlane.lin", "xlane.cip", "xlane.cin"])
    t = table["time"]
    data = table["xlane.lip"] - table["xlane.lin"]
    clock = table["xlane.cip"] - table["xlane.cin"]

    # FOLD ON THE RECOVERED CLOCK
    settled = cdr.arrival(t, data, IDLE) + SETTLE_UI * UI
    instants = measure.crossings(t, clock)
    instants = instants[(instants > settled) & (instants < t[-1] - UI)]
    if instants.size < 16:
        raise SystemExit("plot_eye: too few clock edges after settling")
    offsets = np.linspace(-UI, UI, 161)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for instant in instants:
        axes.plot(offsets / UI, np.interp(instant + offsets, t, data) * 1e3, color="tab:blue", alpha=0.08, linewidth=0.8)
    axes.axvline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("time from the data sampling instant (UI)")
    axes.set_ylabel("latch input (mV differential)")
    axes.set_title(options.title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.text(0.99, 0.01, f"{instants.size} sampling instants; written by benches/plot_eye.py", ha="right", fontsize=6,
                color="gray")
    figure.tight_layout()
    figure.savefig(options.picture, metadata={"Software": "benches/plot_eye.py"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
