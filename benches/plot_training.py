import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from athwart import parameters, training

ROOT = Path(__file__).resolve().parent.parent


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.plot_training",
                                     description="band, fine and offset codes of one training of the logic on the model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pad-offset-mv", type=float, default=12.0)
    parser.add_argument("--picture", default=str(ROOT / "doc" / "training_tt.png"))
    options = parser.parse_args(arguments)

    lane = parameters.load(ROOT / "tests" / "cases" / f"lane_{options.corner}.json")
    with tempfile.TemporaryDirectory(prefix="training_") as folder:
        result = training.train(lane, options.pad_offset_mv * 1e-3, Path(folder))
    trace = result["trace"]
    if len(trace) < 2:
        raise SystemExit("plot_training: the training gave no trace")
    times = [sample[0] for sample in trace]

    # CODES AGAINST TIME
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    for axis, index, label in zip(axes, (1, 2, 3), ("band", "fine code", "offset code")):
        axis.step(times, [sample[index] for sample in trace], where="post", color="C0")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    if result["lock_time_us"] is not None:
        for axis in axes:
            axis.axvline(result["lock_time_us"], color="C3", linestyle="--", linewidth=0.8)
        axes[0].text(result["lock_time_us"], axes[0].get_ylim()[1], " phase lock", color="C3", va="top", fontsize=8)
    axes[-1].set_xlabel("time from reset (us)")
    axes[0].set_title(f"Training of the logic on the model at {options.corner}, "
                      f"{options.pad_offset_mv:+g} mV at the pads (Icarus, behavioural lane)", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.picture, dpi=90)
    print(f"band {result['band']}, fine {result['fine']}, offset {result['offset_code']}, "
          f"lock {result['lock_time_us']} us; wrote {options.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
