import importlib.util
import pathlib
import shutil
import subprocess

import numpy as np
import pytest
import skrf

from athwart import driver

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRACE = ROOT / "channel" / "trace.sp"
FIT = ROOT / "channel" / "fit_trace.py"

UI = 62.5e-12
RISE = 20e-12  # 0 to 100 percent
SWING = 1.6  # open-circuit differential pulse height
START = 100e-12  # pulse leaves its base line here
STEP = 50e6  # AC grid, so the pulse window is 20 ns
TOP = 50e9
SPAN = 6e-9  # compared part of the pulse response
TOLERANCE = 0.01  # of the main cursor
PORTS = ("inp", "inn", "outp", "outn")


# NGSPICE
def run_ngspice(deck, folder):
    """Run a deck in batch mode and return its output. Raises on a missing tool or any error."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found")
    path = pathlib.Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in output.lower() or "could not find" in output.lower():
        raise RuntimeError(f"ngspice failed:\n{output[-3000:]}")
    return output


def read_columns(path, columns):
    """Read a wrdata file with exactly `columns` numeric columns and at least two rows."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is not {columns} finite columns")
    return data


# S-PARAMETERS FROM AN AC SWEEP
def s_parameters(trace, folder):
    """Four-port S-parameters of the trace subcircuit (ports inp inn outp outn) in 50 ohm.

    Each copy of the trace has one port driven by 1 V behind 50 ohm and the
    others terminated, so Sij = 2 Vi - (i == j).
    """
    trace = pathlib.Path(trace)
    if not trace.is_file():
        raise FileNotFoundError(trace)
    count = int(round(TOP / STEP))
    lines = ["trace s-parameters", f".include {trace}"]
    for j in range(4):
        nodes = [f"{port}_{j}" for port in PORTS]
        lines.append(f"x{j} {' '.join(nodes)} trace")
        for i, node in enumerate(nodes):
            if i == j:
                lines.append(f"v{j} src_{j} 0 dc 0 ac 1")
                lines.append(f"r{j}_{i} src_{j} {node} 50")
            else:
                lines.append(f"r{j}_{i} {node} 0 50")
    probes = " ".join(f"v({port}_{j})" for j in range(4) for port in PORTS)
    lines += [f".ac lin {count + 1} 0 {TOP:g}", ".control", "set num_threads=1", "set wr_singlescale",
              "run", f"wrdata ac.txt {probes}", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder)

    data = read_columns(pathlib.Path(folder) / "ac.txt", 1 + 2 * 16)
    frequency = data[:, 0]
    if len(frequency) != count + 1 or not np.allclose(frequency, STEP * np.arange(count + 1), rtol=0, atol=1.0):
        raise ValueError("AC sweep is not on the expected grid")
    voltage = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 4, 4)  # [f, driven, port]
    s = 2 * np.transpose(voltage, (0, 2, 1)) - np.eye(4)[None, :, :]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    network.se2gmm(p=2)
    return network


# PULSE RESPONSES
def pulse_reference(network):
    """Differential pulse at the far end from Sdd21 and the pulse's own spectrum."""
    frequency = network.f
    sdd21 = network.s[:, 1, 0]
    centre = START + (UI + RISE) / 2
    spectrum = SWING * UI * np.sinc(frequency * UI) * np.sinc(frequency * RISE) * np.exp(-2j * np.pi * frequency * centre)
    points = int(round(1 / (STEP * 1e-12)))  # 1 ps samples
    voltage = np.fft.irfft(sdd21 * spectrum / 2, n=points) * points * STEP
    time = np.arange(points) * 1e-12
    return time, voltage


def pulse_transient(trace, folder):
    """Differential far-end pulse of the trace from an ngspice transient, 50 ohm a side at both ends."""
    trace = pathlib.Path(trace)
    if not trace.is_file():
        raise FileNotFoundError(trace)
    width = UI - RISE
    deck = f"""trace pulse
.include {trace}
vp srcp 0 pulse(0 {SWING / 2:g} {START:g} {RISE:g} {RISE:g} {width:g} 1)
vn srcn 0 pulse(0 {-SWING / 2:g} {START:g} {RISE:g} {RISE:g} {width:g} 1)
rp srcp inp 50
rn srcn inn 50
x1 inp inn outp outn trace
rlp outp 0 50
rln outn 0 50
.tran 1p {SPAN:g} 0 1p
.control
set num_threads=1
set wr_singlescale
run
wrdata tran.txt v(outp) v(outn)
.endc
.end
"""
    run_ngspice(deck, folder)
    data = read_columns(pathlib.Path(folder) / "tran.txt", 3)
    return data[:, 0], data[:, 1] - data[:, 2]


def pulse_error(time, voltage, reference_time, reference):
    """Largest difference over SPAN, as a fraction of the reference's main cursor."""
    arrays = [np.asarray(value, dtype=float) for value in (time, voltage, reference_time, reference)]
    time, voltage, reference_time, reference = arrays
    if len(time) != len(voltage) or len(reference_time) != len(reference) or len(time) < 100 or len(reference) < 100:
        raise ValueError("pulse arrays are empty or of unequal length")
    if not all(np.all(np.isfinite(value)) for value in arrays):
        raise ValueError("pulse arrays are not finite")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(reference_time) <= 0):
        raise ValueError("time is not increasing")
    if time[-1] < SPAN * 0.99 or reference_time[-1] < SPAN:
        raise ValueError("pulse is shorter than the compared span")
    grid = np.arange(0, SPAN, 1e-12)
    simulated = np.interp(grid, time, voltage)
    expected = np.interp(grid, reference_time, reference)
    peak = np.max(np.abs(expected))
    if peak <= 0:
        raise ValueError("reference pulse is zero")
    return float(np.max(np.abs(simulated - expected)) / peak)


def cursors(time, voltage, before=1, after=3):
    """Pulse samples at UI spacing around its peak, pre-cursors first."""
    index = int(np.argmax(voltage))
    offsets = np.arange(-before, after + 1) * UI
    return time[index], np.interp(time[index] + offsets, time, voltage)


def load_fit():
    spec = importlib.util.spec_from_file_location("fit_trace", FIT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# FIXTURES
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("channel")


@pytest.fixture(scope="module")
def network(folder):
    work = folder / "ac"
    work.mkdir()
    return s_parameters(TRACE, work)


@pytest.fixture(scope="module")
def transient(folder):
    work = folder / "tran"
    work.mkdir()
    return pulse_transient(TRACE, work)


def variant(folder, name, loss=1.0, delay=0.0):
    """S-parameters of a trace refitted with its loss scaled or its bulk delay moved."""
    fit = load_fit()
    skin, dielectric, branches = fit.fit()
    work = folder / name
    work.mkdir()
    path = work / "trace.sp"
    fit.write_deck(skin * loss, dielectric * loss, branches, path=path, bulk_delay=fit.BULK_DELAY + delay)
    return s_parameters(path, work)


# LOSS
def test_loss_at_8ghz(network):
    index = int(np.argmin(np.abs(network.f - 8e9)))
    assert network.f[index] == pytest.approx(8e9)
    loss = -20 * np.log10(np.abs(network.s[index, 1, 0]))
    assert loss == pytest.approx(14.0, abs=0.3)


def test_legs_are_uncoupled_and_matched_at_dc(network):
    assert np.max(np.abs(network.s[:, 1, 2])) < 1e-6  # differential to common mode
    dc_loss = -20 * np.log10(np.abs(network.s[0, 1, 0]))
    assert dc_loss == pytest.approx(driver.dc_loss_db(), abs=0.005)


# PULSE AGAINST S21
def test_pulse_matches_s21(network, transient):
    reference_time, reference = pulse_reference(network)
    assert pulse_error(*transient, reference_time, reference) < TOLERANCE

    peak_time, samples = cursors(*transient)
    assert 1.0e-9 < peak_time - START < 1.2e-9
    assert 0.1 < samples[1] < 0.8 * SWING / 2


def test_comparison_catches_double_loss(folder, transient):
    reference_time, reference = pulse_reference(variant(folder, "double_loss", loss=2.0))
    assert pulse_error(*transient, reference_time, reference) > 5 * TOLERANCE


def test_comparison_catches_wrong_delay(folder, transient):
    reference_time, reference = pulse_reference(variant(folder, "late", delay=10e-12))
    assert pulse_error(*transient, reference_time, reference) > 5 * TOLERANCE


# BAD INPUT
def test_pulse_error_rejects_bad_arrays(network):
    reference_time, reference = pulse_reference(network)
    time = np.arange(0, SPAN, 1e-12)
    voltage = np.interp(time, reference_time, reference)
    assert pulse_error(time, voltage, reference_time, reference) < 1e-9
    with pytest.raises(ValueError):
        pulse_error([], [], reference_time, reference)
    with pytest.raises(ValueError):
        pulse_error(time, np.where(time > 1e-9, np.nan, voltage), reference_time, reference)
    with pytest.raises(ValueError):
        pulse_error(time[: len(time) // 2], voltage[: len(time) // 2], reference_time, reference)
    with pytest.raises(ValueError):
        pulse_error(time, voltage[:-1], reference_time, reference)


def test_garbled_or_missing_trace_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pulse_transient(tmp_path / "absent.sp", tmp_path)
    with pytest.raises(FileNotFoundError):
        s_parameters(tmp_path / "absent.sp", tmp_path)

    garbled = tmp_path / "garbled.sp"
    text = TRACE.read_text().splitlines()
    text.insert(5, "rbroken inp")
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(RuntimeError):
        pulse_transient(garbled, tmp_path)

    output = tmp_path / "short.txt"
    output.write_text("1e-12 0.1\n2e-12 0.2 0.3\n")
    with pytest.raises(ValueError):
        read_columns(output, 3)
