import contextlib
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_steps, get_sim_time

from athwart import parameters as lane_parameters
from athwart import plant

ROOT = Path(__file__).resolve().parent.parent
TOP = "lane_logic"
CASE_VARIABLE = "ATHWART_CASE"
RESULT_FILE = "result.json"
REFERENCE_NS = 8                 # clk_ref at 125 MHz
RESET_NS = 100

# SEQUENCER STEPS
STEPS = ("reset", "band", "fine", "lock", "offset", "track", "halt", "search")
OFFSET, TRACK, HALT = 4, 5, 6

# REGISTERS READ AT THE END
STATUS, CODES, OFFSET_CODE, COUNT, ERRORS, PLACES = 10, 11, 12, 13, 14, 15
FLAGS = ("dead_clock", "band_timeout", "fine_timeout", "lock_timeout", "offset_timeout", "place_miss")

# RUN LENGTHS
# Every step's time-out in turn (band 8, fine 12 twice, lock 8 three times,
# offset search 144 and offset 144 windows of 8.19 us) ends a training by
# 2818 us, so a run that is still short of tracking or halt at the limit is a
# fault of the logic.
TRAINING_LIMIT_US = 2900
TRACKING_US = 10.0               # kept in tracking before the codes are read, about 80000 edges at transitions
TRACE_WORDS = 64


def signed6(value):
    value = int(value)
    if not 0 <= value < 64:
        raise ValueError(f"offset code {value} is not six bits")
    return value - 64 if value >= 32 else value


def decode_status(value):
    """(step name, {flag: bool}, window_miss, rail, searched) from the STATUS register."""
    value = int(value)
    if not 0 <= value < 1 << 16:
        raise ValueError(f"status {value} is not sixteen bits")
    if value >> 12:
        raise ValueError(f"status {value:#06x} sets unused bits")
    places = {name: 3 + bit for bit, name in enumerate(FLAGS[:-1])}
    places["place_miss"] = 11
    flags = {name: bool(value >> places[name] & 1) for name in FLAGS}
    return STEPS[value & 7], flags, bool(value >> 8 & 1), bool(value >> 9 & 1), bool(value >> 10 & 1)


def decode_places(value):
    """{"even": place, "odd": place, "placed": bool, "misplaced": bool} from the PLACES register."""
    value = int(value)
    if not 0 <= value < 1 << 16:
        raise ValueError(f"places {value} is not sixteen bits")
    if value & 0xC0:
        raise ValueError(f"places {value:#06x} sets unused bits")
    even, odd = value & 63, value >> 8 & 63
    if even >= plant.PLACES or odd >= plant.PLACES:
        raise ValueError(f"places {value:#06x} holds a place beyond {plant.PLACES - 1}")
    return {"even": even, "odd": odd, "placed": bool(value >> 14 & 1), "misplaced": bool(value >> 15 & 1)}


def unknown_bits(text):
    """Number of x or z bits in a value printed as binary digits."""
    if not isinstance(text, str) or not text:
        raise ValueError(f"{text!r} is no printed value")
    bad = set(text.lower()) - set("01xzuwl-h")
    if bad:
        raise ValueError(f"{text!r} holds {''.join(sorted(bad))}, not logic values")
    return sum(1 for digit in text.lower() if digit not in "01")


# CLOSED LOOPS

class Bench:
    """The logic under cocotb with the behavioural lane closing its loops."""

    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.step_handle = dut.control.step
        self.code_handles = (dut.band, dut.fine, dut.os)
        self.running = True
        self.exact_ps = 0.0
        self.reset_us = 0.0
        self.lock_us = None
        self.trace = []
        self.history = []
        self.words = 0
        self.tracking = False
        self.fine_extremes = None        # lowest and highest fine code in tracking
        self.lock_losses = 0
        self.searching_handle = dut.monitor.searching
        self.search_start_us = None
        self.place_search_us = []         # each place search's length

    def now_us(self):
        return get_sim_time() / 1e6      # one step is 1 ps

    def step(self):
        return int(self.step_handle.value)

    def codes(self):
        band, fine, offset = self.code_handles
        return int(band.value), int(fine.value), signed6(offset.value)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_word.value = 0
        dut.word.value = 0
        dut.reg_address.value = 0
        dut.reg_write.value = 0
        dut.reg_write_data.value = 0
        if get_sim_steps(1, "ps") != 1:
            raise RuntimeError("the word clock counts in simulator steps, which must be 1 ps")
        Clock(dut.clk_ref, REFERENCE_NS, unit="ns", impl="gpi").start()
        await Timer(REFERENCE_NS, unit="ns")
        self.exact_ps = get_sim_time("ps")
        cocotb.start_soon(self.word_clock())
        await self.reset()

    async def reset(self):
        """Reset held for RESET_NS; the word clock keeps running through it."""
        self.dut.rst_n.value = 0
        await Timer(RESET_NS, unit="ns")
        self.dut.rst_n.value = 1
        self.reset_us = self.now_us()
        self.lock_us = None

    async def wait_us(self, duration):
        await Timer(max(1, round(duration * 1e6)), unit="ps")

    async def word_clock(self):
        """One word a period: launched on the rising edge, taken by the logic on the falling one.

        The word and its clock are written without delay, so that the
        simulator wakes the bench only at the two edges. The word settles
        half a period before the edge that takes it.
        """
        clock, word_handle = self.dut.clk_word, self.dut.word
        codes = self.codes()
        while True:
            if not self.running:
                clock.set(Immediate(0))
                await Timer(100, unit="ns")
                self.exact_ps = get_sim_time("ps")
                codes = self.codes()
                continue
            word, period = self.lane.word(*codes)
            word_handle.set(Immediate(word))
            clock.set(Immediate(1))
            await self._until(0.5 * period)
            clock.set(Immediate(0))
            await self._until(0.5 * period)
            codes = self.observe(*codes)

    async def _until(self, seconds):
        self.exact_ps += seconds * 1e12
        delay = round(self.exact_ps) - get_sim_time()
        await Timer(max(1, delay))

    def observe(self, band, fine, code):
        """Trace the codes this word was made with; log each change of step or band as it stands now.

        Returns the codes as they stand now, for the next word.
        """
        now = self.now_us()
        step = self.step()
        codes = self.codes()
        current = codes[0]
        if not self.history or self.history[-1][1:3] != [STEPS[step], current]:
            self.history.append([round(now, 3), STEPS[step], current, codes[1]])
        if self.lock_us is None and step in (OFFSET, TRACK):
            self.lock_us = now - self.reset_us
        searching = str(self.searching_handle.value) == "1"
        if searching and self.search_start_us is None:
            self.search_start_us = now
        elif not searching and self.search_start_us is not None:
            self.place_search_us.append(round(now - self.search_start_us, 3))
            self.search_start_us = None
        if step == TRACK and not self.tracking:
            self.lane.clear_counts()
        if step == TRACK:
            low, high = self.fine_extremes or (fine, fine)
            self.fine_extremes = (min(low, fine), max(high, fine))
        elif self.tracking:
            self.lock_losses += 1
        self.tracking = step == TRACK
        if self.words % TRACE_WORDS == 0 or (self.trace and self.trace[-1][1] != band):
            self.trace.append((round(now, 3), band, fine, code))
        self.words += 1
        return codes

    async def write(self, address, value):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        dut.reg_address.value = address
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        await RisingEdge(dut.clk_ref)
        dut.reg_write.value = 0

    async def read(self, address):
        self.dut.reg_address.value = address
        await Timer(1, unit="ns")
        return int(self.dut.reg_read_data.value)

    async def until_step(self, steps, limit_us, poll_us=1.0):
        """Wait until the sequencer reaches one of steps or limit_us passes after reset; True if it did."""
        while self.step() not in steps:
            if self.now_us() - self.reset_us > limit_us:
                return False
            await self.wait_us(poll_us)
        return True

    async def result(self):
        step, flags, window_miss, rail, searched = decode_status(await self.read(STATUS))
        codes = await self.read(CODES)
        offset = await self.read(OFFSET_CODE)
        errors = await self.read(ERRORS)
        count = await self.read(COUNT)
        places = decode_places(await self.read(PLACES))
        return {
            "band": codes & 31,
            "fine": codes >> 8,
            "offset_code": signed6(offset & 63),
            "lock_time_us": self.lock_us,
            "flags": flags,
            "window_miss": window_miss,
            "offset_rail": rail,
            "offset_searched": searched,
            "step": step,
            "decisions": offset >> 8,
            "prbs_errors": errors,
            "count": count,
            "trace": self.trace,
            "history": self.history,
            "lane_bit_errors": self.lane.bit_errors,
            "lane_bits": self.lane.compared_bits,
            "edge_split": {"rising_ones": self.lane.split_ones[1], "rising": self.lane.split_counts[1],
                           "falling_ones": self.lane.split_ones[-1], "falling": self.lane.split_counts[-1]},
            "time_us": self.now_us() - self.reset_us,
            "fine_extremes": self.fine_extremes,
            "lock_losses": self.lock_losses,
            "places": places,
            "true_places": {"even": self.lane.places[0], "odd": self.lane.places[1]},
            "place_search_us": self.place_search_us,
        }


def case():
    """The case a simulation was started with, from the file named by ATHWART_CASE."""
    path = os.environ.get(CASE_VARIABLE)
    if not path or not Path(path).is_file():
        raise RuntimeError(f"{CASE_VARIABLE} names no case file")
    record = json.loads(Path(path).read_text())
    record["lane"] = lane_parameters.load(record["parameters"])
    return record


START_STATES = ("place", "toggle", "divider", "chain")


def lane_of(settings):
    """The behavioural lane of a case, with the edge's place and the dividers' start states where the case gives them."""
    states = {name: settings[name] for name in START_STATES if name in settings}
    return plant.Lane(settings["lane"], settings["pad_offset_v"], settings["seed"], settings.get("pattern", "prbs31"),
                      **states)


def finish(record):
    Path(os.environ[CASE_VARIABLE]).with_name(RESULT_FILE).write_text(json.dumps(record, indent=1) + "\n")


@cocotb.test()
async def training(dut):
    """Reset to tracking on the behavioural lane."""
    settings = case()
    bench = Bench(dut, lane_of(settings))
    await bench.start()
    await bench.until_step((TRACK, HALT), TRAINING_LIMIT_US)
    await bench.wait_us(TRACKING_US)
    finish(await bench.result())


# RUNNER

def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise RuntimeError(f"no RTL in {ROOT / 'rtl'}")
    return found


@contextlib.contextmanager
def _root_on_path():
    """Put the project's root first on sys.path while the runner starts the simulator.

    The cocotb runner hands the simulator its own sys.path as PYTHONPATH and
    drops any PYTHONPATH given to it, and a caller started with python3 -c
    holds only an empty entry there, which the simulator reads as its own
    folder.
    """
    saved = list(sys.path)
    sys.path.insert(0, str(ROOT))
    try:
        yield
    finally:
        sys.path[:] = saved


def simulate(lane, folder, settings, test_module="athwart.training", testcase="training"):
    """Build the RTL in folder, run one cocotb test on it and return its result with cpu_s."""
    from cocotb_tools.runner import get_results, get_runner

    if not isinstance(lane, lane_parameters.LaneParameters):
        raise ValueError(f"{type(lane).__name__} is not LaneParameters")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.process_time()

    lane_parameters.save(lane, folder / "lane.json", "athwart.training")
    case_path = folder / "case.json"
    case_path.write_text(json.dumps({**settings, "parameters": str(folder / "lane.json")}, indent=1) + "\n")
    (folder / RESULT_FILE).unlink(missing_ok=True)

    # An empty file list keeps cocotb from rewriting the asserts of every
    # module it imports. Rewritten and never cached, numpy and scipy took
    # about 4 CPU s to import in each simulation. One BLAS thread keeps the
    # simulation on its one core; idle BLAS threads took a few percent.
    environment = {CASE_VARIABLE: str(case_path), plant.KERNEL_VARIABLE: str(plant.kernel_path()),
                   "COCOTB_RANDOM_SEED": str(settings.get("seed", 1)), "COCOTB_REWRITE_ASSERTION_FILES": "",
                   "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    runner = get_runner("icarus")
    try:
        with _root_on_path():
            runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "build", always=True,
                         timescale=("1ns", "1ps"), log_file=folder / "build.log")
            results = runner.test(test_module=test_module, hdl_toplevel=TOP, testcase=testcase,
                                  build_dir=folder / "build", test_dir=folder, results_xml=str(folder / "results.xml"),
                                  log_file=folder / "sim.log",
                                  extra_env=environment)
        tests, failures = get_results(Path(results))
    except (SystemExit, Exception) as problem:
        raise RuntimeError(f"the logic simulation in {folder} failed: {problem}") from None
    if tests != 1 or failures:
        raise RuntimeError(f"the logic simulation in {folder} ran {tests} tests with {failures} failing; see sim.log")
    path = folder / RESULT_FILE
    if not path.is_file():
        raise RuntimeError(f"the logic simulation in {folder} wrote no {RESULT_FILE}")
    result = json.loads(path.read_text())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (time.process_time() - start + after.ru_utime - before.ru_utime
                       + after.ru_stime - before.ru_stime)
    return result


def train(parameters, pad_offset_v, folder, seed=1, pattern="prbs31", start=None):
    """Train the logic from reset to tracking on the behavioural lane; one simulation on one core.

    Returns band, fine, offset_code (signed), lock_time_us (reset to phase
    lock, None if it never locked), flags (sticky time-outs and the dead
    clock), trace [(time_us, band, fine, offset_code)] and cpu_s, with a few
    more keys for the bench. lane_bit_errors in lane_bits and edge_split are
    counted in tracking only. start may give the edge's place and the
    dividers' start states (START_STATES) for the behavioural lane.
    RuntimeError when the simulation fails or the sequencer has neither
    reached tracking nor halted by TRAINING_LIMIT_US.
    """
    if pattern not in plant.PATTERNS:
        raise ValueError(f"pattern {pattern!r} is not one of {', '.join(plant.PATTERNS)}")
    if not math.isfinite(float(pad_offset_v)):
        raise ValueError(f"pad offset {pad_offset_v} is not finite")
    start = dict(start or {})
    unknown = set(start) - set(START_STATES)
    if unknown:
        raise ValueError(f"start states {', '.join(sorted(unknown))} are not among {', '.join(START_STATES)}")
    result = simulate(parameters, folder, {"pad_offset_v": float(pad_offset_v), "seed": int(seed), "pattern": pattern,
                                           **start})
    if result.get("step") not in ("track", "halt"):
        raise RuntimeError(f"the training in {folder} was still in {result.get('step')} after {TRAINING_LIMIT_US} us")
    return result
