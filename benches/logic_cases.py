import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from athwart import plant, training
from athwart.training import HALT, OFFSET, TRACK, Bench

OUTPUTS = ("band", "fine", "os", "locked", "alarm")
REGISTERS = 16
STOP_US = 20                     # word clock stops during the band search
SEARCH_LIMIT_US = 400
IDLE_US = 80                     # about nine decision times of PRBS
IDLE_SETTLE_US = 0.032           # four words, the word sent lagging the samples by one
IDLE_BOUNDARY = 4                # the rising edge after the idle word's longest run
RESET_AFTER_LOCK_US = 20
LOOPBACK_WORDS = 64

# REGISTER VALUES
# The settings read their reset values, then values unlike them, then the reset values again.
DEFAULTS = {0: 0x0084, 1: 0x8010, 2: 0x0000, 3: 0x1400, 4: 0xB847, 5: 0x2009, 6: 0x0C08, 7: 0x9008, 8: 0x0048,
            9: 0x8040}
WRITTEN = {1: 0x7F15, 2: 0x002A, 3: 0x2400, 4: 0xC040, 5: 0x1807, 6: 0x0A06, 7: 0x6006, 8: 0x0030, 9: 0x6030}


async def unknown_outputs(bench, seen):
    """Add every output bit that is x or z now to seen, registers read at every address."""
    dut = bench.dut
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        seen.update((name, bit) for bit, digit in enumerate(reversed(text)) if training.unknown_bits(digit))
    for address in range(REGISTERS):
        dut.reg_address.value = address
        await Timer(1, unit="ns")
        text = str(dut.reg_read_data.value)
        seen.update((f"register {address}", bit) for bit, digit in enumerate(reversed(text))
                    if training.unknown_bits(digit))


async def word_clocks(dut, count):
    for _ in range(count):
        dut.clk_word.value = 1
        await Timer(4, unit="ns")
        dut.clk_word.value = 0
        await Timer(4, unit="ns")


@cocotb.test()
async def reset_outputs(dut):
    """Outputs known through and after reset, with the word unknown and its clock stopped, then running."""
    settings = training.case()
    bench = Bench(dut, plant.Lane(settings["lane"], 0.0))
    bench.running = False
    dut.rst_n.value = 0
    dut.clk_word.value = 0
    dut.word.value = LogicArray("X" * plant.WORD_WIDTH)
    dut.reg_address.value = 0
    dut.reg_write.value = 0
    dut.reg_write_data.value = 0
    Clock(dut.clk_ref, training.REFERENCE_NS, unit="ns", impl="gpi").start()
    seen, samples = set(), 0
    await Timer(5 * training.REFERENCE_NS, unit="ns")
    await unknown_outputs(bench, seen)
    samples += 1
    dut.rst_n.value = 1
    for _ in range(4):
        await Timer(250, unit="ns")
        await unknown_outputs(bench, seen)
        samples += 1

    # word clock running on unknown words
    await word_clocks(dut, 200)
    await unknown_outputs(bench, seen)
    samples += 1

    # register read-back
    wrong = []
    for number, values in enumerate((DEFAULTS, WRITTEN, {address: DEFAULTS[address] for address in WRITTEN})):
        if number:
            for address, value in values.items():
                await bench.write(address, value)
        for address, value in values.items():
            try:
                read = f"{await bench.read(address):#06x}"
            except ValueError:
                read = str(dut.reg_read_data.value)
            if read != f"{value:#06x}":
                wrong.append(f"register {address} reads {read}, not {value:#06x}")
    # generator into checker
    loopback = {}
    for order, control in ((31, 0x8C), (7, 0x88)):
        await bench.write(0, control)
        await word_clocks(dut, LOOPBACK_WORDS)
        loopback[order] = await bench.read(training.ERRORS)
        await bench.write(0, DEFAULTS[0])
        await word_clocks(dut, 8)
    training.finish({"unknown_outputs": len(seen), "unknown": sorted(f"{name}[{bit}]" for name, bit in seen),
                     "samples": samples, "read_back": wrong, "loopback_errors": loopback})


@cocotb.test()
async def stopped_clock(dut):
    """The word clock stops during the band search."""
    settings = training.case()
    bench = Bench(dut, training.lane_of(settings))
    await bench.start()
    await bench.wait_us(STOP_US)
    bench.running = False
    await bench.until_step((HALT, TRACK), SEARCH_LIMIT_US)
    training.finish(await bench.result())


@cocotb.test()
async def dropping_divider(dut):
    """A divider that drops every other edge from reset on."""
    settings = training.case()
    lane = training.lane_of(settings)
    lane.dropping = True
    bench = Bench(dut, lane)
    await bench.start()
    await bench.until_step((HALT, TRACK), SEARCH_LIMIT_US)
    training.finish(await bench.result())


@cocotb.test()
async def idle_word(dut):
    """Training on PRBS31, then a repeating idle word in tracking."""
    settings = training.case()
    lane = training.lane_of(settings)
    bench = Bench(dut, lane)
    await bench.start()
    await bench.until_step((TRACK, HALT), training.TRAINING_LIMIT_US)
    await bench.wait_us(training.TRACKING_US)
    before = await bench.result()

    lane.switch("idle", boundary=IDLE_BOUNDARY)

    # The word that carries the switch still holds PRBS bits, so the idle
    # transitions are counted from the second word after it.
    await bench.wait_us(IDLE_SETTLE_US)
    counts = dict(lane.edge_counts)
    await bench.wait_us(IDLE_US)
    after = await bench.result()
    after["before"] = {key: before[key] for key in ("offset_code", "decisions", "flags", "step", "band", "fine")}
    after["idle_rising"] = lane.edge_counts[1] - counts[1]
    after["idle_falling"] = lane.edge_counts[-1] - counts[-1]
    training.finish(after)


@cocotb.test()
async def search_only(dut):
    """Reset to phase lock, for the band search cases."""
    settings = training.case()
    bench = Bench(dut, training.lane_of(settings))
    await bench.start()
    await bench.until_step((OFFSET, TRACK, HALT), SEARCH_LIMIT_US)
    training.finish(await bench.result())


@cocotb.test()
async def reset_in_training(dut):
    """A reset 20 us into offset cancellation, then training again from the start."""
    settings = training.case()
    bench = Bench(dut, training.lane_of(settings))
    await bench.start()
    await bench.until_step((OFFSET, TRACK, HALT), SEARCH_LIMIT_US)
    await bench.wait_us(RESET_AFTER_LOCK_US)
    interrupted = training.STEPS[bench.step()]

    dut.rst_n.value = 0
    await Timer(training.RESET_NS // 2, unit="ns")
    during = {name: str(getattr(dut, name).value) for name in OUTPUTS}
    await Timer(training.RESET_NS // 2, unit="ns")
    dut.rst_n.value = 1
    bench.reset_us = bench.now_us()
    bench.lock_us = None

    await bench.until_step((TRACK, HALT), training.TRAINING_LIMIT_US)
    await bench.wait_us(training.TRACKING_US)
    result = await bench.result()
    result["interrupted"] = interrupted
    result["during_reset"] = during
    training.finish(result)


@cocotb.test()
async def warm_drift(dut):
    """Training on the cold table, then the die warms in tracking and stays warm."""
    settings = training.case()
    warming = settings["warming"]
    lane = training.lane_of(settings)
    bench = Bench(dut, lane)
    await bench.start()
    await bench.until_step((TRACK, HALT), training.TRAINING_LIMIT_US)
    await bench.wait_us(training.TRACKING_US)
    before = await bench.result()

    lane.warm(warming["temperatures_c"], warming["changes"], warming["duration_us"] * 1e-6)
    await bench.wait_us(warming["duration_us"] + warming["hold_us"])
    after = await bench.result()
    band, fine, _ = bench.codes()
    after["before"] = {key: before[key] for key in ("band", "fine", "step", "flags", "prbs_errors", "offset_code")}
    after["temperature_c"] = lane.temperature(lane.time)
    after["drift"] = lane.drift(lane.time)
    after["ring_hz"] = lane.held_hz(band, fine, lane.time)
    training.finish(after)
