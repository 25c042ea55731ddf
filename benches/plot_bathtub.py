import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FLOOR = 1e-30


def run_record(folder):
    """(corner, shifts in UI, estimated rates, margin in UI, jitter words) that a model run wrote beside its log."""
    path = Path(folder) / "bathtub.json"
    if not path.is_file():
        raise ValueError(f"{path} is missing; give the folder of a model run")
    record = json.loads(path.read_text())
    missing = [name for name in ("corner", "shifts_ui", "rates", "timing_margin_ui", "jitter") if name not in record]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)}")
    shifts = np.asarray(record["shifts_ui"], dtype=float)
    rates = np.asarray(record["rates"], dtype=float)
    if shifts.ndim != 1 or shifts.shape != rates.shape or shifts.size < 3:
        raise ValueError(f"{path}: shifts and rates must be equal lists of three or more")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(rates)) and np.all(rates >= 0)):
        raise ValueError(f"{path}: shifts and rates must be finite and rates not negative")
    margin = record["timing_margin_ui"]
    if not isinstance(margin, (int, float)) or not np.isfinite(margin):
        raise ValueError(f"{path}: timing_margin_ui must be a number")
    return record["corner"], shifts, rates, float(margin), str(record["jitter"])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.plot_bathtub",
                                     description="estimated error rate against the sampling instant, from a model run")
    parser.add_argument("folder", help="run folder of the model bench (bathtub.json)")
    parser.add_argument("picture", help="PNG to write")
    options = parser.parse_args(arguments)

    corner, shifts, rates, margin, jitter = run_record(options.folder)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(shifts, np.maximum(rates, FLOOR), color="tab:blue")
    axes.axhline(1e-12, color="tab:red", linewidth=0.8)
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("shift from the loop's sampling instant (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(f"Bathtub at {corner}, model estimate, timing margin {margin:.3f} UI at 1e-12", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    figure.text(0.99, 0.01, f"{jitter}; written by benches/plot_bathtub.py", ha="right", fontsize=5, color="gray",
                wrap=True)
    figure.tight_layout()
    figure.savefig(options.picture, format="png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as problem:
        print(f"plot_bathtub: {problem}", file=sys.stderr)
        sys.exit(1)
