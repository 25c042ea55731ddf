import ctypes
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from athwart import ami_compare

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "ami"))
import make_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
AMI = ROOT / "ami"
UI = 62.5e-12
STEP = UI / 32
FRONT = json.loads((AMI / "front_tt.json").read_text())


# BUILD

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("g++") is None:
        pytest.fail("g++ is not on PATH, so the receiver model cannot be built")
    folder = tmp_path_factory.mktemp("ami")
    subprocess.run([sys.executable, str(AMI / "make_table.py"), str(folder / "athwart_rx_table.h")], check=True)
    subprocess.run(["g++", "-std=c++17", "-O2", "-fPIC", "-shared", "-Wall", "-Wextra", "-Werror", f"-I{folder}",
                    "-o", str(folder / ami_compare.LIBRARY), str(AMI / "athwart_rx.cpp")], check=True)
    shutil.copy(AMI / "athwart_rx.ami", folder)
    return folder


@pytest.fixture(scope="module")
def library(built):
    handle = ctypes.CDLL(str(built / ami_compare.LIBRARY))
    handle.AMI_Init.restype = ctypes.c_long
    handle.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                                ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                                ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    handle.AMI_GetWave.restype = ctypes.c_long
    handle.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
                                   ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    handle.AMI_Close.restype = ctypes.c_long
    handle.AMI_Close.argtypes = [ctypes.c_void_p]
    return handle


class Model:
    """One AMI_Init of the built library, closed when the test ends."""

    def __init__(self, library, rows, parameters="(athwart_rx)", step=STEP, bit_time=UI):
        rows = np.atleast_2d(np.asarray(rows, dtype=float))
        self.library = library
        self.matrix = (ctypes.c_double * rows.size)(*rows.reshape(-1))
        self.out = ctypes.c_char_p()
        self.handle = ctypes.c_void_p()
        self.message = ctypes.c_char_p()
        self.result = library.AMI_Init(self.matrix, rows.shape[1], rows.shape[0] - 1, step, bit_time,
                                       parameters.encode(), ctypes.byref(self.out), ctypes.byref(self.handle),
                                       ctypes.byref(self.message))
        self.rows = np.array(self.matrix[:]).reshape(rows.shape)
        self.text = (self.message.value or b"").decode()

    def wave(self, samples, per_ui=32):
        """(GetWave output, clock times up to the -1) for samples in one call."""
        count = len(samples)
        wave = (ctypes.c_double * count)(*samples)
        clocks = (ctypes.c_double * (count // per_ui + 8))()
        assert self.library.AMI_GetWave(wave, count, clocks, ctypes.byref(self.out), self.handle) == 1
        times = np.array(clocks[:])
        return np.array(wave[:]), times[:int(np.argmax(times < 0))]

    def parameters_out(self):
        return (self.out.value or b"").decode()

    def close(self):
        if self.handle.value:
            self.library.AMI_Close(self.handle)


@pytest.fixture
def open_model(library):
    opened = []

    def make(*arguments, **settings):
        model = Model(library, *arguments, **settings)
        opened.append(model)
        return model

    yield make
    for model in opened:
        model.close()


def expected_taps(step):
    """The table's CTLE on a grid of step, delayed by the buffer's output pole delay, from its step response."""
    sums = np.cumsum(FRONT["taps"])
    times = np.arange(sums.size) * FRONT["sample_interval_s"] + FRONT["pole_delay_s"]
    count = math.ceil((sums.size * FRONT["sample_interval_s"] + max(FRONT["pole_delay_s"], 0)) / step)
    response = np.interp(np.arange(count) * step, times, sums, left=0.0)
    return np.diff(response, prepend=0.0)


# INIT

def test_a_unit_impulse_gives_the_ctle_back(open_model):
    impulse = np.zeros(3000)
    impulse[0] = 1.0
    model = open_model(impulse)
    assert model.result == 1
    taps = expected_taps(STEP)
    assert np.allclose(model.rows[0, :taps.size], taps, atol=1e-9)
    assert abs(model.rows[0].sum() - sum(FRONT["taps"])) < 1e-6
    assert 0.5 < model.rows[0].sum() < 1.2          # pads to buffer input at DC, about 0.8
    assert model.rows[0].max() > 0.3                # the boost's spike in the first few samples


def test_a_delayed_impulse_gives_it_delayed(open_model):
    first = np.zeros(3000)
    first[0] = 1.0
    later = np.zeros(3000)
    later[37] = 2.0
    reference = open_model(first).rows[0]
    delayed = open_model(later).rows[0]
    assert np.allclose(delayed[:37], 0.0)
    assert np.allclose(delayed[37:], 2.0 * reference[:-37], atol=1e-9)


def test_every_row_is_filtered(open_model):
    rows = np.zeros((2, 3000))
    rows[0, 0] = 1.0
    rows[1, 100] = -1.0
    model = open_model(rows)
    assert model.result == 1
    assert np.allclose(model.rows[1, 100:], -model.rows[0, :-100], atol=1e-9)


def test_a_coarser_sample_interval_keeps_the_dc_gain(open_model):
    impulse = np.zeros(800)
    impulse[0] = 1.0
    model = open_model(impulse, step=UI / 8)
    assert model.result == 1
    assert np.allclose(model.rows[0, :expected_taps(UI / 8).size], expected_taps(UI / 8), atol=1e-9)
    assert abs(model.rows[0].sum() - sum(FRONT["taps"])) < 1e-3


# BAD INPUT TO INIT

@pytest.mark.parametrize("parameters, cause", [
    ("(athwart_rx (loop_bandwidth 3))", "unknown parameter loop_bandwidth"),
    ("(athwart_rx (proportional_late_hz 2e9))", "proportional_late_hz = 2e+09 lies outside"),
    ("(athwart_rx (proportional_early_hz 5e7))", "proportional_early_hz = 5e+07 lies outside"),
    ("(athwart_rx (integral_votes 12.5))", "integral_votes must be a whole number"),
    ("(athwart_rx (detector_latency_ui three))", "not a number"),
    ("(athwart_rx (initial_phase_ui 0.2)", "never closed"),
    ("(athwart_rx (initial_phase_ui 0.2 0.3))", "(name value)"),
    ("(athwart_rx) (more)", "more than one expression"),
])
def test_bad_parameters_fail_init_with_a_message(open_model, parameters, cause):
    impulse = np.zeros(100)
    impulse[0] = 1.0
    model = open_model(impulse, parameters)
    assert model.result == 0
    assert model.handle.value is None
    assert cause in model.text


@pytest.mark.parametrize("step, bit_time, cause", [
    (UI / 7.5, UI, "whole samples"),
    (UI / 4, UI, "whole samples"),
    (UI / 128, UI, "whole samples"),
    (-STEP, UI, "whole samples"),
    (100e-12 / 32, 100e-12, "built for"),
])
def test_an_unsupported_timing_fails_init(open_model, step, bit_time, cause):
    impulse = np.zeros(100)
    impulse[0] = 1.0
    model = open_model(impulse, step=step, bit_time=bit_time)
    assert model.result == 0
    assert cause in model.text


def test_good_parameters_are_taken(open_model):
    impulse = np.zeros(100)
    impulse[0] = 1.0
    model = open_model(impulse, "(athwart_rx (initial_phase_ui 0.25) (integral_votes 64))")
    assert model.result == 1
    assert model.parameters_out() == "(athwart_rx (fine_steps 0))"


# CLOCK RECOVERY

def nrz(bits, swing=0.3, rise=20e-12, per_ui=32):
    """Clean NRZ at the pads, +-swing with linear edges centred on the boundaries."""
    levels = np.repeat(np.where(np.asarray(bits) > 0, swing, -swing), per_ui).astype(float)
    width = max(int(round(rise / (UI / per_ui))), 1)
    return np.convolve(levels, np.ones(width) / width)[:levels.size]


def prbs7(count, seed=0x5A):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def eye_centre(output, step):
    """Phase in UI of the middle between the median crossing and the next, on a clean wave."""
    above = output > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    index = index[index > 200 * 32]
    times = (index + output[index] / (output[index] - output[index + 1])) * step
    phase = np.angle(np.mean(np.exp(2j * np.pi * times / UI))) / (2 * np.pi)
    return (phase + 0.5) % 1.0


@pytest.mark.parametrize("step", [-0.4, 0.25, 0.45])
def test_the_clock_settles_at_the_eye_centre_after_a_phase_step(open_model, step):
    bits = prbs7(1200)
    wave = nrz(bits)
    output, _ = open_model(np.r_[1.0, np.zeros(99)]).wave(wave)
    centre = eye_centre(output, STEP)
    start = (centre - 0.5 + step) % 1.0
    model = open_model(np.r_[1.0, np.zeros(99)], f"(athwart_rx (initial_phase_ui {start:.4f}))")
    _, clocks = model.wave(wave)
    error = (((clocks + UI / 2) / UI - centre + 0.5) % 1.0) - 0.5
    assert np.mean(error[:4]) == pytest.approx(step, abs=0.03)
    settled = np.nonzero(np.abs(error) < 0.1)[0]
    assert settled.size and settled[0] < 300           # pulled in within 300 UI
    assert np.all(np.abs(error[400:]) < 0.1)
    assert abs(np.mean(error[400:])) < 0.05


def test_one_clock_a_ui_in_several_calls(open_model):
    bits = prbs7(600)
    whole = open_model(np.r_[1.0, np.zeros(99)])
    parts = open_model(np.r_[1.0, np.zeros(99)])
    wave = nrz(bits)
    output, clocks = whole.wave(wave)
    pieces = [parts.wave(wave[start:start + 3200]) for start in range(0, wave.size, 3200)]
    assert np.allclose(np.concatenate([piece[0] for piece in pieces]), output)
    assert np.allclose(np.concatenate([piece[1] for piece in pieces]), clocks)
    assert np.allclose(np.diff(clocks), UI, rtol=0.02)


@pytest.mark.parametrize("error_hz, sign", [(12e6, -1), (-12e6, 1)])
def test_the_integral_path_takes_out_a_frequency_error(open_model, error_hz, sign):
    bits = prbs7(40000)
    model = open_model(np.r_[1.0, np.zeros(24)], f"(athwart_rx (frequency_error_hz {error_hz:g}))", step=UI / 8)
    model.wave(nrz(bits, per_ui=8), per_ui=8)
    steps = int(re.search(r"fine_steps (-?\d+)", model.parameters_out())[1])
    wanted = -error_hz / 4426694.26
    assert sign * steps > 0
    assert abs(steps - wanted) <= 1.5


# PARAMETER FILE

def test_the_parameter_file_reads_and_its_defaults_come_from_the_lane(built):
    from pyibisami.ami.parser import parse_ami_file_contents

    errors, warnings, root, _, reserved, specific = parse_ami_file_contents((AMI / "athwart_rx.ami").read_text())
    assert (errors, warnings, root) == ([], [], "athwart_rx")
    assert reserved["Init_Returns_Impulse"].pvalue and reserved["GetWave_Exists"].pvalue
    lane_tt = json.loads((ROOT / "tests" / "cases" / "lane_tt.json").read_text())
    table = lane_tt["ring_hz"]
    middle = lane_tt["ring_fine_codes"].index(128)
    band = min(range(len(table)), key=lambda number: abs(table[number][middle] - 8e9))
    fine_step = (table[band][-1] - table[band][0]) / (lane_tt["ring_fine_codes"][-1] - lane_tt["ring_fine_codes"][0])
    fraction = int(re.search(r"FRACTION = (\d+)", (ROOT / "rtl" / "cdr_integral.sv").read_text())[1])
    gain = int(re.search(r"integral_gain\s*<= 4'd(\d+);", (ROOT / "rtl" / "regs.sv").read_text())[1])
    wanted = {"proportional_late_hz": lane_tt["proportional_late_hz"],
              "proportional_early_hz": lane_tt["proportional_early_hz"],
              "quadrature_error_ui": lane_tt["quadrature_error_ui"],
              "detector_latency_ui": lane_tt["detector_latency_ui"],
              "fine_step_hz": fine_step, "frequency_error_hz": fine_step / 2,
              "integral_votes": 2 ** (fraction - gain)}
    for name, value in wanted.items():
        assert specific[name].pvalue == pytest.approx(value, rel=1e-6), name


def test_the_table_generator_refuses_garbled_data(tmp_path):
    broken = dict(FRONT, latch_v=list(reversed(FRONT["latch_v"])))
    (tmp_path / "front.json").write_text(json.dumps(broken))
    done = subprocess.run([sys.executable, str(AMI / "make_table.py"), str(tmp_path / "table.h"),
                           "--front", str(tmp_path / "front.json")], capture_output=True, text=True)
    assert done.returncode == 1 and "must rise" in done.stderr
    (tmp_path / "front.json").write_text(json.dumps({key: value for key, value in FRONT.items() if key != "taps"}))
    done = subprocess.run([sys.executable, str(AMI / "make_table.py"), str(tmp_path / "table.h"),
                           "--front", str(tmp_path / "front.json")], capture_output=True, text=True)
    assert done.returncode == 1 and "taps" in done.stderr
    assert not (tmp_path / "table.h").exists()


def make_ami(tmp_path, lane):
    (tmp_path / "lane.json").write_text(json.dumps(lane))
    return subprocess.run([sys.executable, str(AMI / "make_ami.py"), str(tmp_path / "out.ami"), "--lane",
                           str(tmp_path / "lane.json")], capture_output=True, text=True)


def test_the_committed_parameter_file_is_the_generated_one(tmp_path):
    done = subprocess.run([sys.executable, str(AMI / "make_ami.py"), str(tmp_path / "out.ami")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out.ami").read_text() == (AMI / "athwart_rx.ami").read_text()
    assert (AMI / "athwart_rx.ami").read_text().startswith("| Generated by ami/make_ami.py")


def test_the_parameter_file_follows_the_lane(tmp_path):
    lane = json.loads((ROOT / "tests" / "cases" / "lane_tt.json").read_text())
    middle = lane["ring_fine_codes"].index(128)
    band = min(range(len(lane["ring_hz"])), key=lambda number: abs(lane["ring_hz"][number][middle] - 8e9))
    lane["ring_hz"][band] = [value * 1.01 for value in lane["ring_hz"][band]]
    lane["proportional_late_hz"] = 7.5e7
    lane["detector_latency_ui"] = 2.25
    assert make_ami(tmp_path, lane).returncode == 0
    specific = dict((name, default) for name, default, *_ in make_table.settings((tmp_path / "out.ami").read_text()))
    codes = lane["ring_fine_codes"]
    fine = (lane["ring_hz"][band][-1] - lane["ring_hz"][band][0]) / (codes[-1] - codes[0])
    assert specific["proportional_late_hz"] == 7.5e7 and specific["detector_latency_ui"] == 2.25
    assert specific["fine_step_hz"] == pytest.approx(fine, rel=1e-12)
    assert specific["frequency_error_hz"] == pytest.approx(fine / 2, rel=1e-12)


@pytest.mark.parametrize("change, cause", [
    (lambda lane: lane.pop("quadrature_error_ui"), "quadrature_error_ui"),
    (lambda lane: lane.update(ring_fine_codes=[0, 100, 255]), "middle code"),
    (lambda lane: lane.update(proportional_early_hz="fast"), "could not convert"),
    (lambda lane: lane.update(detector_latency_ui=float("nan")), "not finite"),
])
def test_the_parameter_generator_refuses_garbled_lanes(tmp_path, change, cause):
    lane = json.loads((ROOT / "tests" / "cases" / "lane_tt.json").read_text())
    change(lane)
    done = make_ami(tmp_path, lane)
    assert done.returncode == 1 and cause in done.stderr
    assert not (tmp_path / "out.ami").exists()


# THROUGH PYIBIS-AMI

def test_the_lane_bench_runs_the_model_through_pyibis_ami(built):
    channel = np.zeros(400)
    channel[50] = 1.0
    bits = prbs7(900)
    wave = ami_compare.wave(channel, bits)
    init, output, clocks, message = ami_compare.run(built, channel, wave, UI, STEP)
    assert "CTLE of" in message
    assert np.allclose(init[50:50 + 100], expected_taps(STEP)[:100], atol=1e-9)
    assert output.size == wave.size
    height = ami_compare.eye(STEP, output, clocks, bits, UI, delay=52 * STEP, first=500, count=300)
    assert 0.05 < height < 1.0


def test_a_missing_library_fails_the_lane_bench(tmp_path):
    shutil.copy(AMI / "athwart_rx.ami", tmp_path)
    with pytest.raises(RuntimeError, match="make ami"):
        ami_compare.run(tmp_path, np.r_[1.0, np.zeros(9)], np.zeros(640), UI, STEP)


def test_a_failed_init_fails_the_lane_bench(built, tmp_path):
    shutil.copy(built / ami_compare.LIBRARY, tmp_path)
    text = (AMI / "athwart_rx.ami").read_text().replace("(Range 1.465152820522894 0.5 32)", "(Range 40 0.5 64)")
    (tmp_path / ami_compare.PARAMETERS).write_text(text)
    with pytest.raises(RuntimeError, match="AMI_Init failed: athwart_rx: parameter detector_latency_ui = 40"):
        ami_compare.run(tmp_path, np.r_[1.0, np.zeros(9)], np.zeros(640), UI, STEP)


def test_a_lane_without_an_eye_is_not_compared(tmp_path):
    figures = {"eye_height_mv": 400.0}
    problem = ami_compare.compare(tmp_path, "* unused\n", 0.9, 0.0, np.zeros(8, dtype=int), figures)
    assert problem == "the lane gave no eye to compare with"
    assert "ami_eye_error_pct" not in figures


def test_a_missing_front_end_pulse_is_a_problem(tmp_path, monkeypatch):
    monkeypatch.setattr(ami_compare, "channel", lambda folder, head, vtcm: np.r_[1.0, np.zeros(9)])
    figures = {"eye_height_mv": 400.0, "eye_bits": (10, 100)}
    problem = ami_compare.compare(tmp_path, "* unused\n", 0.9, 0.0, np.zeros(200, dtype=int), figures)
    assert problem and "front_pulse.txt" in problem
    assert "ami_eye_error_pct" not in figures


# EYE AT THE CLOCK TIMES

def staircase(bits, per_ui=32, delay=0):
    """A wave that holds +-(0.2 + 0.01 k) over bit k, shifted by delay samples."""
    values = np.where(np.asarray(bits) > 0, 1.0, -1.0) * (0.2 + 0.01 * np.arange(len(bits)))
    return np.r_[np.full(delay, values[0]), np.repeat(values, per_ui)][:len(bits) * per_ui]


def test_the_eye_is_the_least_one_less_the_greatest_zero():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1])
    wave = staircase(bits, delay=8)
    clocks = np.arange(10) * UI + 8 * STEP          # data samples in the middle of each bit
    clocks = np.r_[clocks, -1.0, 0.0, 0.0]
    height = ami_compare.eye(STEP, wave, clocks, bits, UI, delay=8 * STEP, first=2, count=7)
    # bits 2 to 8: least one is bit 2 (0.22), greatest zero is bit 3 (-0.23)
    assert height == pytest.approx(0.22 + 0.23)


def test_the_eye_picks_the_worst_whichever_bit_holds_it():
    bits = np.array([0, 1, 0, 1, 0, 1, 0, 1])
    low_one = staircase(bits)
    low_one[3 * 32:4 * 32] = 0.05
    low_zero = staircase(bits)
    low_zero[4 * 32:5 * 32] = -0.02
    clocks = np.arange(8) * UI
    assert ami_compare.eye(STEP, low_one, clocks, bits, UI, 0.0, 1, 6) == pytest.approx(0.05 + 0.22)
    assert ami_compare.eye(STEP, low_zero, clocks, bits, UI, 0.0, 1, 6) == pytest.approx(0.21 + 0.02)


def test_a_shut_eye_is_negative():
    bits = np.array([0, 1, 0, 1, 0, 1])
    wave = staircase(bits)
    wave[2 * 32:3 * 32] = 0.3                       # a zero sampled above the least one
    assert ami_compare.eye(STEP, wave, np.arange(6) * UI, bits, UI, 0.0, 0, 6) < 0


@pytest.mark.parametrize("clocks, cause", [
    (np.array([0.0, 2 * UI, UI, 3 * UI]), "must rise"),
    (np.array([0.0, UI, 3 * UI, 4 * UI, 5 * UI]), "not one each"),          # bit 2 has no sample
    (np.array([0.0, UI, 1.5 * UI, 2 * UI, 3 * UI, 4 * UI, 5 * UI]), "not one each"),   # bit 1 has two
    (np.array([0.0, np.nan, 2 * UI]), "finite"),
    (np.array([-1.0]), "must rise"),
])
def test_garbled_clock_times_raise(clocks, cause):
    bits = np.array([0, 1, 0, 1, 0, 1])
    with pytest.raises(ValueError, match=cause):
        ami_compare.eye(STEP, staircase(bits), clocks, bits, UI, 0.0, 0, 6)


def test_garbled_waves_and_bits_raise():
    bits = np.array([0, 1, 0, 1, 0, 1])
    clocks = np.arange(6) * UI
    wave = staircase(bits)
    wave[40] = np.nan
    with pytest.raises(ValueError, match="finite waveform"):
        ami_compare.eye(STEP, wave, clocks, bits, UI, 0.0, 0, 6)
    with pytest.raises(ValueError, match="0 and 1"):
        ami_compare.eye(STEP, staircase(bits), clocks, np.array([0, 1, 2, 1, 0, 1]), UI, 0.0, 0, 6)
    with pytest.raises(ValueError, match="cannot be compared"):
        ami_compare.eye(STEP, staircase(bits), clocks, bits, UI, 0.0, 3, 6)
    with pytest.raises(ValueError, match="both ones and zeros"):
        ami_compare.eye(STEP, staircase(np.ones(6)), clocks, np.ones(6, dtype=int), UI, 0.0, 0, 6)
