import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from athwart import measure, ngspice
from benches.lane import UI


def run_record(folder):
    """(corner, compare-from time in s, latch aperture in s) that a lane run wrote beside its waveforms."""
    path = Path(folder) / "lane_figures.json"
    if not path.is_file():
        raise ValueError(f"{path} is missing; give the folder of a lane run that locked")
    record = json.loads(path.read_text())
    figures = record.get("figures", {})
    missing = [name for name in ("compare_from_ns", "data_aperture_ui") if name not in figures]
    if missing or "corner" not in record:
        raise ValueError(f"{path} holds no {', '.join(missing or ['corner'])}")
    return record["corner"], figures["compare_from_ns"] * 1e-9, figures["data_aperture_ui"] * UI


def fold(t, data, clock, start, aperture, span=UI, points=161):
    """Traces of data around every crossing of clock after start, moved by the aperture: (offsets, traces)."""
    instants = measure.crossings(t, clock)
    instants = instants[(instants > start) & (instants + aperture + span < t[-1]) & (instants + aperture - span > t[0])]
    if instants.size < 16:
        raise ValueError(f"only {instants.size} clock crossings after {start:g} s")
    offsets = np.linspace(-span, span, points)
    traces = np.array([np.interp(instant + aperture + offsets, t, data) for instant in instants])
    return offsets, traces


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.plot_eye",
                                     description="eye at the data latch input of a lane run, folded on the recovered I clock")
    parser.add_argument("folder", help="run folder of the lane bench (lane.txt and lane_figures.json)")
    parser.add_argument("picture", help="PNG to write")
    options = parser.parse_args(arguments)

    corner, start, aperture = run_record(options.folder)
    table = ngspice.read_wrdata(Path(options.folder) / "lane.txt", ["xlane.lip", "xlane.lin", "xlane.cip", "xlane.cin"])
    data = table["xlane.lip"] - table["xlane.lin"]
    clock = table["xlane.cip"] - table["xlane.cin"]
    offsets, traces = fold(table["time"], data, clock, start, aperture)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for trace in traces:
        axes.plot(offsets / UI, trace * 1e3, color="tab:blue", alpha=0.08, linewidth=0.8)
    axes.axvline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("time from the data latch's sampling instant (UI)")
    axes.set_ylabel("latch input (mV differential)")
    axes.set_title(f"Latch input at {corner}, lane run (schematic)", fontsize=10)
    axes.grid(alpha=0.3)
    figure.text(0.99, 0.01, f"{len(traces)} sampling instants; written by benches/plot_eye.py", ha="right", fontsize=6,
                color="gray")
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    # 64 colours keep the many translucent traces near 65 kB
    Image.open(buffer).convert("RGB").quantize(colors=64).save(options.picture, optimize=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as problem:
        print(f"plot_eye: {problem}", file=sys.stderr)
        sys.exit(1)
