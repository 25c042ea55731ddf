import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"

# CROSSINGS
# Corners that the specification's ranges allow and the locked four leave out.
CROSSINGS = {
    "ff_hot_low": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.14, vcc=2.375, temp=105),
    "slow_hbt_fast_passives": dict(process="tt", res="bcs", cap="bcs", hbt="wcs", vdd=1.2, vcc=2.5, temp=27),
    "fast_hbt_slow_passives": dict(process="tt", res="wcs", cap="wcs", hbt="bcs", vdd=1.2, vcc=2.5, temp=27),
    "ss_cold_high": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.26, vcc=2.625, temp=-40),
    "ss_hot_high": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.26, vcc=2.625, temp=105),
}

# each block's shortest bench
BENCHES = ("ctle", "return_loss", "sampler", "divider", "osc", "detector", "deser")


def corner_table(name, corner):
    return (f'\n[[corner]]\nname = "{name}"\nprocess = "{corner["process"]}"\nres = "{corner["res"]}"\n'
            f'cap = "{corner["cap"]}"\nhbt = "{corner["hbt"]}"\nvdd = {corner["vdd"]}\ntemp = {corner["temp"]}\n'
            f'params = {{vcc = {corner["vcc"]}}}\n')


def configuration():
    """A scratch configuration in build/ holding the project's benches and the locked corners plus the crossings."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    limits = (ROOT / "signoff" / "athwart_lane.limits.toml").read_text()
    limits += "".join(corner_table(name, corner) for name, corner in CROSSINGS.items())
    (FOLDER / "crossings.limits.toml").write_text(limits)
    project = (ROOT / "signoff" / "athwart_lane.toml").read_text()
    project, count = re.subn(r'(?m)^include = ".*"$', 'include = "build/crossings/crossings.limits.toml"', project)
    if count != 1:
        raise SystemExit("crossings: signoff/athwart_lane.toml has no single include line")
    path = FOLDER / "crossings.toml"
    path.write_text(project)
    return path


def main(benches, cores=None, corners=None):
    corners = corners or list(CROSSINGS)
    unknown = [name for name in corners if name not in CROSSINGS]
    if unknown:
        raise SystemExit(f"crossings: no crossing {', '.join(unknown)}; known are {', '.join(CROSSINGS)}")
    config = configuration()
    known = set(re.findall(r'(?m)^name = "(\w+)"', config.read_text()))
    missing = [bench for bench in benches if bench not in known]
    if missing:
        raise SystemExit(f"crossings: no bench {', '.join(missing)} in the configuration")
    failed = []
    with open(FOLDER / "summary.txt", "w") as summary:
        for bench in benches:
            out = FOLDER / bench
            done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", ",".join(corners),
                                   "--samples", "0", "--out", str(out.relative_to(ROOT))] + (["-j", str(cores)] if cores else []),
                                  cwd=ROOT, capture_output=True, text=True)
            text = done.stdout + done.stderr
            summary.write(f"# {bench} (exit {done.returncode})\n{text}\n")
            print(f"# {bench} (exit {done.returncode})\n{text}", flush=True)
            if done.returncode != 0 or re.search(r"(?m)^row .*(missed|failed|not met)", text):
                failed.append(bench)
    print(f"crossings: {len(benches) - len(failed)} of {len(benches)} benches met every row; "
          f"failed: {', '.join(failed) or 'none'}; summary in {FOLDER / 'summary.txt'}")
    return 1 if failed else 0


def options(arguments):
    """(benches, cores, corners) from a command line of -j N, --corner A,B and bench names."""
    parser = argparse.ArgumentParser(prog="python3 -m benches.crossings")
    parser.add_argument("-j", dest="cores", type=int, help="cores for each signoff sim")
    parser.add_argument("--corner", help="these crossings, with commas between them, in place of all")
    parser.add_argument("benches", nargs="*", help="benches to run (default: each block's shortest)")
    parsed = parser.parse_args(arguments)
    corners = [name for name in parsed.corner.split(",") if name] if parsed.corner is not None else None
    if corners is not None and not corners:
        parser.error("--corner names no crossing")
    return parsed.benches or list(BENCHES), parsed.cores, corners


if __name__ == "__main__":
    sys.exit(main(*options(sys.argv[1:])))
