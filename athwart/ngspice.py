import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error\b|fatal\b)(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such vector|no such command|unable to open input file|^too (few|many) parameters for subcircuit|"
                   r"^undefined parameter|is not a valid .* line, ignored|warning from checkvalid|is not available|"
                   r"no such variable|can't evaluate|ic on non-existent node", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*failed!)", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# KLU solved the lane in about two thirds of the default sparse solver's time
# and gave the same ring frequency to 1e-10 on an osc run.
KLU = ".options klu"
# A 1 Tohm shunt on every node helps an operating point converge and draws a
# few picoamperes.
SHUNT = ".option rshunt=1e12"


def run(deck_path, log_path, minutes=30, measures=(), may_fail=()):
    """Run ngspice -b on a deck in the deck's folder and return the log text.

    The log (stdout and stderr) is written to log_path. The environment is
    passed on as it is, so SPICE_USERINIT_DIR picks the .spiceinit, which must
    set num_threads=1; OpenMP is held to one thread as well. RuntimeError is
    raised on a non-zero exit, on a run longer than minutes, and on any log
    line that shows an error. A measure that fails is an error unless its
    name is in may_fail, because ngspice keeps the old value of a failed
    measure. Every name in measures must also be printed with a number.
    """
    deck = Path(deck_path).resolve()
    log = Path(log_path)
    if not deck.is_file():
        raise RuntimeError(f"no deck {deck}")
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

    # stdbuf keeps stderr messages from landing inside a printed number
    with open(log, "w") as out:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                  stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"ngspice ran longer than {minutes} minutes on {deck}; see {log}") from None
    text = log.read_text(errors="replace")

    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    problems = log_errors(text, may_fail)
    values = measured(text)
    problems += [f"measure {name} printed no value" for name in measures if name.lower() not in values]
    if problems:
        raise RuntimeError(f"ngspice on {deck}: {problems[0]}; see {log}")
    return text


def failed_measures(text):
    """Names (in lower case) of the measures that a log shows as failed."""
    names = []
    for line in text.split("\n"):
        match = FAILED_MEASURE.match(line)
        if match:
            names.append((match[1] or match[2]).lower())
    names += [name.lower() for name in re.findall(r"(?m)^\s*(\w+)\s*=\s*failed\s*$", text)]
    return list(dict.fromkeys(names))


def log_errors(text, may_fail=()):
    """Log lines that show an error, with failed measures other than may_fail."""
    allowed = {name.lower() for name in may_fail}
    problems = []
    for line in text.split("\n"):
        match = FAILED_MEASURE.match(line)
        if match:
            if (match[1] or match[2]).lower() not in allowed:
                problems.append(line.strip())
        elif ERROR.search(line):
            problems.append(line.strip())
    problems += [f"measure {name} failed" for name in failed_measures(text) if name not in allowed]
    return list(dict.fromkeys(problems))


def measured(text):
    """{name in lower case: value} of the 'name = number' lines of a log."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", text):
        found[name.lower()] = float(value)
    return found


def _column_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match[1] if match else name


def read_wrdata(path, names):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns {name: numpy array}, the scale (time, frequency, or the first
    vector of an op plot) first under its own name, then each of names in
    the order given. v(node) is read as the column node. Raises ValueError
    on a missing file, an empty file, a missing column or a garbled line.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")
    header = [_column_name(word) for word in lines[0].split()]

    # a column named twice is read from its first place
    where = {}
    for index, word in enumerate(header):
        where.setdefault(word, index)
    missing = [name for name in names if _column_name(name) not in where]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)} (it has {' '.join(header[:20])})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise ValueError(f"{path} line {number} is garbled: {line[:120]}")
        rows.append([float(word) for word in words])
    table = np.array(rows)

    result = {header[0]: table[:, 0]}
    for name in names:
        result.setdefault(name, table[:, where[_column_name(name)]])
    return result
