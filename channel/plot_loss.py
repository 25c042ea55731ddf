import pathlib
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRACE = ROOT / "channel" / "trace.sp"
FIGURE = ROOT / "doc" / "channel_loss.png"
MARKS = (4e9, 8e9, 16e9)

DECK = """trace insertion loss
.include {trace}
vp srcp 0 dc 0 ac 0.5
vn srcn 0 dc 0 ac -0.5
rp srcp inp 50
rn srcn inn 50
x1 inp inn outp outn trace
rlp outp 0 50
rln outn 0 50
.ac dec 100 10meg 20g
.control
set num_threads=1
set wr_singlescale
run
wrdata loss.txt v(outp) v(outn)
.endc
.end
"""


def sweep():
    """Differential insertion loss in dB from an ngspice AC sweep of the trace."""
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "loss.sp"
        deck.write_text(DECK.format(trace=TRACE))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise RuntimeError(result.stdout + result.stderr)
        data = np.loadtxt(pathlib.Path(folder) / "loss.txt", ndmin=2)
    if data.shape[1] != 5 or len(data) < 100:
        raise ValueError("unexpected AC output")
    frequency = data[:, 0]
    differential = (data[:, 1] + 1j * data[:, 2]) - (data[:, 3] + 1j * data[:, 4])
    return frequency, -20 * np.log10(np.abs(differential / 0.5))


def main():
    frequency, loss = sweep()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency / 1e9, -loss, color="tab:blue")
    for mark in MARKS:
        value = np.interp(mark, frequency, loss)
        axes.plot(mark / 1e9, -value, "o", color="tab:red", markersize=4)
        axes.annotate(f"{-value:.1f} dB", (mark / 1e9, -value), textcoords="offset points", xytext=(-58, -4), fontsize=8)
    axes.set_xlim(0.01, 20)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title("Board trace, differential insertion loss")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    figure.tight_layout()
    FIGURE.parent.mkdir(exist_ok=True)
    figure.savefig(FIGURE, metadata={"Software": "channel/plot_loss.py"})
    print(f"wrote {FIGURE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
