import math
import os
import resource
import sys
import time
from pathlib import Path

from athwart import driver, parameters, plant, training

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CASES = Path("tests/cases")
BEYOND_RANGE_V = 0.080           # past the DAC's 60 mV
CODE_TOLERANCE = 2               # codes from the even split; one decision's spread is about 1.4 codes
LOCK_LIMIT_US = 200
MIDWAY_STEP = 0.6                # band step as a share of the fine range, the bound of the band_step row
MIDWAY_BANDS = (15, 16)
TIMEOUTS = ("band_timeout", "fine_timeout", "lock_timeout", "offset_timeout")

# START STATES
# Eight trainings start the divide-by-8 in each of its states and the divider
# chain in each of its states, each once, with the decimator's toggle in both
# states at both parities of the divide-by-8. Two more put E0's place at the
# lowest place and E1's at the highest place of the search, and one puts E0
# just past the highest.
START_STATES = tuple({"divider": divider, "chain": (3 * divider + 5) % plant.CHAIN_STATES,
                      "toggle": divider // 2 % 2} for divider in range(plant.DIVIDER_STATES))
PLACE_ENDS = (0, plant.PLACES - 2)
PLACE_OUTSIDE = plant.PLACES

# WARMING IN TRACKING
# The ring's change at held codes from -40 C at the corner's own supplies,
# from the drift table of osc on the extracted ring core: band 3, fine 98 at
# ss_cold (2.375 V, 1.14 V) and band 25, fine 135 at ff_cold (2.625 V,
# 1.26 V). The slow ring slows as it warms and the fast one speeds up. A die
# in its package takes milliseconds or more to warm by 145 K, so 40 us asks
# the integral path to follow far faster than it must in use.
WARM_TEMPERATURES_C = (-40.0, 27.0, 105.0)
WARM_CHANGES = {"ss_cold": (0.0, -0.0103, -0.0307), "ff_cold": (0.0, 0.0176, 0.0260)}
WARM_US = 40
WARM_HOLD_US = 10                # held at 105 C before the codes are read


# JUDGEMENT
# Each returns a list of misses, empty when the case passed.

def _require(result, keys):
    if not isinstance(result, dict):
        raise ValueError(f"result {result!r} is not a record")
    missing = [key for key in keys if key not in result]
    if missing:
        raise ValueError(f"result lacks {', '.join(missing)}")


def judge_training(result, even):
    """A training from reset that must end in tracking with clear flags and the codes at the even split."""
    _require(result, ("step", "flags", "window_miss", "offset_code", "lock_time_us", "fine", "prbs_errors",
                      "lane_bit_errors"))
    misses = []
    if result["step"] != "track":
        misses.append(f"ended in {result['step']}")
    raised = [name for name, value in result["flags"].items() if value]
    if raised or result["window_miss"]:
        misses.append(f"flags {', '.join(raised + ['window_miss'] * bool(result['window_miss']))}")
    if abs(result["offset_code"] - even) > CODE_TOLERANCE:
        misses.append(f"offset code {result['offset_code']} against {even} at the even split")
    lock = result["lock_time_us"]
    if lock is None or not lock <= LOCK_LIMIT_US:
        misses.append(f"lock time {lock} us")
    if not 0 < result["fine"] < 255:
        misses.append(f"fine code {result['fine']} on a rail")
    if result["prbs_errors"]:
        misses.append(f"{result['prbs_errors']} PRBS errors in tracking")
    if result["lane_bit_errors"]:
        misses.append(f"{result['lane_bit_errors']} bits sampled wrong in tracking")
    return misses


def judge_places(result):
    """The last place search ended, with a plausible place for each parity, and found the lane's places."""
    _require(result, ("places", "true_places"))
    found, true = result["places"], result["true_places"]
    misses = []
    if not found["placed"] or found["misplaced"]:
        misses.append(f"place search {'missed' if found['misplaced'] else 'never ended'}")
    wrong = [f"{parity} slots at {found[parity]}, not {true[parity]}" for parity in ("even", "odd")
             if found[parity] != true[parity]]
    if wrong:
        misses.append(f"places of the {' and '.join(wrong)}")
    return misses


def judge_outside(result):
    """Edges beyond the search's places must halt with the place miss flagged, after the offset search."""
    _require(result, ("step", "flags", "offset_searched", "places"))
    misses = []
    if result["step"] != "halt":
        misses.append(f"ended in {result['step']}")
    if not result["flags"].get("place_miss"):
        misses.append("no place miss flagged")
    others = [name for name, value in result["flags"].items() if value and name != "place_miss"]
    if others:
        misses.append(f"also {', '.join(others)}")
    if not result["offset_searched"]:
        misses.append("no offset search before the second place search")
    if not result["places"]["misplaced"]:
        misses.append("the last place search found a plausible place")
    return misses


def judge_beyond_range(result):
    """An offset the DAC cannot reach must end in the offset time-out with the code on the rail that leans toward it."""
    _require(result, ("step", "flags", "offset_code"))
    misses = []
    if not result["flags"].get("offset_timeout"):
        misses.append("no offset time-out")
    others = [name for name, value in result["flags"].items() if value and name != "offset_timeout"]
    if others:
        misses.append(f"also {', '.join(others)}")
    if result["offset_code"] != -32:
        misses.append(f"offset code {result['offset_code']}, not -32")
    if result["step"] != "track":
        misses.append(f"ended in {result['step']}")
    return misses


def judge_reversed(result):
    """A DAC of the wrong sign must end in the offset time-out with the code on a rail and tracking."""
    _require(result, ("step", "flags", "offset_code", "offset_rail"))
    misses = []
    if not result["flags"].get("offset_timeout"):
        misses.append("no offset time-out")
    others = [name for name, value in result["flags"].items() if value and name != "offset_timeout"]
    if others:
        misses.append(f"also {', '.join(others)}")
    if result["offset_code"] not in (-32, 31) or not result["offset_rail"]:
        misses.append(f"offset code {result['offset_code']} with the rail {'set' if result['offset_rail'] else 'clear'}")
    if result["step"] != "track":
        misses.append(f"ended in {result['step']}")
    return misses


def judge_dead_clock(result, dead_flag_needed):
    """A word clock that stops or drops edges must end halted with a time-out flagged."""
    _require(result, ("step", "flags"))
    misses = []
    if result["step"] != "halt":
        misses.append(f"ended in {result['step']}")
    if not any(result["flags"].get(name) for name in TIMEOUTS):
        misses.append("no time-out flagged")
    if dead_flag_needed and not result["flags"].get("dead_clock"):
        misses.append("dead clock not flagged")
    return misses


def judge_idle(result):
    """A repeating idle word in tracking must leave the offset code and its decision count alone."""
    _require(result, ("before", "offset_code", "decisions", "flags", "step", "idle_rising", "idle_falling"))
    before = result["before"]
    misses = []
    if before["step"] != "track":
        misses.append(f"training ended in {before['step']}")
    if result["offset_code"] != before["offset_code"]:
        misses.append(f"offset code moved from {before['offset_code']} to {result['offset_code']}")
    if result["decisions"] != before["decisions"]:
        misses.append(f"decisions went from {before['decisions']} to {result['decisions']}")
    if result["flags"]["offset_timeout"] or result["step"] != "track":
        misses.append(f"ended in {result['step']} with offset time-out {result['flags']['offset_timeout']}")
    seen = (result["idle_rising"], result["idle_falling"])
    if min(seen) != 0 or max(seen) < 2048:
        misses.append(f"the decimator saw {seen[0]} rising and {seen[1]} falling idle transitions")
    return misses


def fine_searches(history):
    """Bands at which the fine search ran, in order, from the recorded history."""
    bands = []
    for _, step, band, _ in history:
        if step == "fine" and (not bands or bands[-1] != band):
            bands.append(band)
    return bands


def window_miss(fine, low=71, high=184):
    return fine - high if fine > high else low - fine if fine < low else 0


def judge_midway(result, lane):
    """8 GHz midway between two bands whose step exceeds the window: one move, no return, the better kept."""
    _require(result, ("history", "step", "flags", "window_miss", "band", "fine", "lock_time_us"))
    misses = []
    bands = fine_searches(result["history"])
    if len(bands) != 2 or abs(bands[0] - bands[1]) != 1:
        misses.append(f"fine searches at bands {bands}")
    if result["step"] not in ("offset", "track"):
        misses.append(f"ended in {result['step']}")
    raised = [name for name, value in result["flags"].items() if value]
    if raised:
        misses.append(f"flags {', '.join(raised)}")
    if not result.get("window_miss"):
        misses.append("both bands missed the window, yet window_miss is clear")
    if len(bands) == 2 and result["band"] in bands:
        other = bands[0] if result["band"] == bands[1] else bands[1]
        best = min(range(256), key=lambda code: abs(lane.ring_frequency(other, code) - plant.TARGET_HZ))
        if window_miss(result["fine"]) > window_miss(best) + 2:
            misses.append(f"kept band {result['band']} fine {result['fine']} over band {other} fine {best}")
    else:
        misses.append(f"ended at band {result['band']}, not one of {bands}")
    lock = result["lock_time_us"]
    if lock is None or not lock <= LOCK_LIMIT_US:
        misses.append(f"lock time {lock} us")
    return misses


def judge_reset(result, even):
    """A reset in training puts the codes back at once and training starts again."""
    _require(result, ("during_reset", "interrupted"))
    misses = []
    expected = {"band": "10000", "fine": "10000000", "os": "000000", "locked": "0"}
    wrong = {name: result["during_reset"].get(name) for name, value in expected.items()
             if result["during_reset"].get(name) != value}
    if wrong:
        shown = ", ".join(f"{name} = {value}" for name, value in wrong.items())
        misses.append(f"during reset {shown}")
    if result["interrupted"] != "offset":
        misses.append(f"the reset came in {result['interrupted']}, not in offset cancellation")
    return misses + judge_training(result, even)


def judge_warm(result, final_change, reach_hz):
    """Tracking through the warming: still locked, no flag or error, the fine code off its rails and the ring held."""
    _require(result, ("step", "flags", "window_miss", "lock_losses", "prbs_errors", "lane_bit_errors", "lane_bits",
                      "fine_extremes", "drift", "ring_hz"))
    misses = []
    if result["step"] != "track" or result["lock_losses"]:
        misses.append(f"ended in {result['step']} after {result['lock_losses']} losses of lock")
    raised = [name for name, value in result["flags"].items() if value]
    if raised or result["window_miss"]:
        misses.append(f"flags {', '.join(raised + ['window_miss'] * bool(result['window_miss']))}")
    if result["prbs_errors"]:
        misses.append(f"{result['prbs_errors']} PRBS errors in tracking")
    if result["lane_bit_errors"] or not result["lane_bits"]:
        misses.append(f"{result['lane_bit_errors']} bits sampled wrong in {result['lane_bits']}")
    extremes = result["fine_extremes"]
    if not extremes or len(extremes) != 2:
        raise ValueError(f"fine extremes {extremes!r} are not a lowest and a highest code")
    if not 0 < extremes[0] <= extremes[1] < 255:
        misses.append(f"fine code from {extremes[0]} to {extremes[1]} in tracking, on a rail")
    if not math.isclose(result["drift"], final_change, abs_tol=1e-6):
        misses.append(f"the warming ended at a change of {result['drift']:+.4f}, not {final_change:+.4f}")
    if not abs(result["ring_hz"] - plant.TARGET_HZ) <= reach_hz:
        misses.append(f"ring at {result['ring_hz'] / 1e9:.4f} GHz at the last codes")
    return misses


# CASES

def midway_lane(lane):
    """The lane with its bands moved so that 8 GHz sits midway between two band centres, 0.6 of the fine range apart."""
    ratio = sum(row[-1] / row[0] for row in lane.ring_hz) / len(lane.ring_hz)
    points = lane.ring_fine_codes
    table = []
    for band in range(parameters.BANDS):
        centre = plant.TARGET_HZ * ratio ** (-MIDWAY_STEP * (band - 0.5 * sum(MIDWAY_BANDS)))
        low = centre / math.sqrt(ratio)
        table.append([low * ratio ** (code / points[-1]) for code in points])
    record = {field: getattr(lane, field) for field in lane.__dataclass_fields__}
    record.update(ring_hz=table, source=f"{lane.source}; bands moved for the midway case")
    return parameters.LaneParameters(**record)


def reversed_lane(lane):
    """The lane with its DAC's sign reversed, as a DAC with crossed cascodes would give it."""
    record = {field: getattr(lane, field) for field in lane.__dataclass_fields__}
    record.update(dac_v=[-value for value in lane.dac_v], source=f"{lane.source}; DAC sign reversed")
    return parameters.LaneParameters(**record)


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.failures = 0
        self.lines = []

    def record(self, name, misses, result):
        status = "pass" if not misses else "MISS " + "; ".join(misses)
        if misses:
            self.failures += 1
        details = [status]
        if "band" in result:
            lock = result["lock_time_us"]
            flags = [flag for flag, value in result["flags"].items() if value]
            details += [f"band {result['band']} fine {result['fine']} offset {result['offset_code']}",
                        f"lock {lock:.1f} us" if lock is not None else "no lock",
                        f"decisions {result['decisions']}", f"flags {', '.join(flags) or 'none'}"]
            places = result.get("places")
            if places:
                searches = ", ".join(f"{value:.2f}" for value in result.get("place_search_us", [])) or "none"
                details.append(f"places {places['even']} and {places['odd']} (searches of {searches} us)")
            split = result.get("edge_split")
            if result["step"] == "track" and split and split["rising"] and split["falling"]:
                details.append(f"{result['lane_bit_errors']} errors in {result['lane_bits']} bits and edge ones "
                               f"{split['rising_ones'] / split['rising']:.3f} rising, "
                               f"{split['falling_ones'] / split['falling']:.3f} falling in tracking")
            details.append(f"{result['cpu_s']:.1f} CPU s")
        print(f"case {name}: {'; '.join(details)}", flush=True)

    def run(self, name, lane, settings, testcase):
        return training.simulate(lane, self.folder / name, settings, "benches.logic_cases", testcase)


def main():
    start = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lanes = {corner: parameters.load(CASES / f"lane_{corner}.json") for corner in CORNERS}
    typical = lanes["tt"]
    bench = Bench(folder)
    default = {"pad_offset_v": driver.PADS_OFFSET, "seed": 1, "pattern": "prbs31"}

    # RESET TEST
    result = bench.run("reset", typical, default, "reset_outputs")
    unknown = result["unknown_outputs"]
    print(f"reset test: {unknown} unknown output bits over {result['samples']} samples "
          f"{', '.join(result['unknown'][:8])}; {result['cpu_s']:.1f} CPU s", flush=True)
    bench.record("register write and read-back", result["read_back"], {})
    errors = result["loopback_errors"]
    bench.record(f"PRBS31 and PRBS7 generator into the checker ({errors['31']} and {errors['7']} errors)",
                 [f"{count} errors in PRBS{order} loopback" for order, count in errors.items() if count], {})

    # TRAINING AT EVERY ESTIMATE
    print(f"estimates: {typical.source}", flush=True)
    for corner, lane in lanes.items():
        for pad in (driver.PADS_OFFSET, -driver.PADS_OFFSET):
            even = plant.even_code(lane, pad)
            result = training.train(lane, pad, folder / f"training_{corner}_{round(pad * 1e3):+d}mV")
            bench.record(f"training {corner} {pad * 1e3:+.0f} mV (even split at code {even})",
                         judge_training(result, even) + judge_places(result), result)

    # DIVIDERS AND TOGGLE IN EACH START STATE
    even = plant.even_code(typical, driver.PADS_OFFSET)
    for states in START_STATES:
        name = f"divider {states['divider']} chain {states['chain']} toggle {states['toggle']}"
        result = training.train(typical, driver.PADS_OFFSET, folder / f"start_{'_'.join(map(str, states.values()))}",
                                start=states)
        bench.record(f"training tt {driver.PADS_OFFSET * 1e3:+.0f} mV, {name}",
                     judge_training(result, even) + judge_places(result), result)

    # PLACES AT THE ENDS OF THE SEARCH
    for place in PLACE_ENDS:
        result = training.train(typical, driver.PADS_OFFSET, folder / f"place_{place}", start={"place": place})
        bench.record(f"training tt {driver.PADS_OFFSET * 1e3:+.0f} mV, E0 at place {place} and E1 at {place + 1}",
                     judge_training(result, even) + judge_places(result), result)

    result = training.train(typical, driver.PADS_OFFSET, folder / f"place_{PLACE_OUTSIDE}",
                            start={"place": PLACE_OUTSIDE})
    bench.record(f"training tt {driver.PADS_OFFSET * 1e3:+.0f} mV, E0 at place {PLACE_OUTSIDE} beyond the search",
                 judge_outside(result), result)

    # CALIBRATION THAT CANNOT SUCCEED
    result = training.train(typical, BEYOND_RANGE_V, folder / "beyond_range")
    bench.record(f"offset {BEYOND_RANGE_V * 1e3:.0f} mV beyond the DAC", judge_beyond_range(result), result)
    result = training.train(reversed_lane(typical), driver.PADS_OFFSET, folder / "reversed_dac")
    bench.record(f"DAC sign reversed, {driver.PADS_OFFSET * 1e3:+.0f} mV", judge_reversed(result), result)

    # WORD CLOCK FAULTS
    result = bench.run("stopped_clock", typical, default, "stopped_clock")
    bench.record("word clock stopped in the band search", judge_dead_clock(result, True), result)
    result = bench.run("dropping_divider", typical, default, "dropping_divider")
    bench.record("divider dropping every other word clock", judge_dead_clock(result, False), result)

    # REPEATING IDLE WORD
    result = bench.run("idle_word", typical, default, "idle_word")
    bench.record(f"idle word in tracking (code {result['before']['offset_code']} before, "
                 f"{result['idle_rising']} rising and {result['idle_falling']} falling idle transitions)",
                 judge_idle(result), result)

    # 8 GHZ MIDWAY BETWEEN TWO BANDS
    midway = midway_lane(typical)
    result = bench.run("midway", midway, default, "search_only")
    bench.record(f"8 GHz midway between bands {MIDWAY_BANDS} (fine searches at {fine_searches(result['history'])})",
                 judge_midway(result, midway), result)

    # WARMING IN TRACKING
    for corner, changes in WARM_CHANGES.items():
        lane = lanes[corner]
        warming = {"temperatures_c": WARM_TEMPERATURES_C, "changes": changes, "duration_us": WARM_US,
                   "hold_us": WARM_HOLD_US}
        result = bench.run(f"warm_{corner}", lane, {**default, "warming": warming}, "warm_drift")
        reach = plant.LOCK_REACH * max(lane.proportional_late_hz, -lane.proportional_early_hz)
        low, high = result["fine_extremes"] or (None, None)
        before = result["before"]
        bench.record(f"{corner} warming from {WARM_TEMPERATURES_C[0]:.0f} to {WARM_TEMPERATURES_C[-1]:.0f} C in "
                     f"{WARM_US} us (ring {changes[-1] * 100:+.2f}% at held codes; band {before['band']} fine "
                     f"{before['fine']} before, fine {low} to {high} in tracking)",
                     judge_warm(result, changes[-1], reach), result)

    # RESET IN TRAINING
    result = bench.run("reset_in_training", typical, default, "reset_in_training")
    bench.record("reset in offset cancellation", judge_reset(result, plant.even_code(typical, driver.PADS_OFFSET)), result)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {bench.failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        sys.exit(1)
