import os
import resource
import sys
from pathlib import Path

from athwart import deser

ROOT = Path(__file__).resolve().parent.parent


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def picoseconds(pair):
    return " and ".join(f"{value * 1e12:.0f} ps" for value in pair)


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    vcc = float(environment("SIGNOFF_VCC"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"no file {path}")

    # WORD ORDER
    misplaced, checked = deser.word_order((ROOT / "circuits" / "deser_top.sp").read_text())
    print(f"word order of deser_top: {misplaced} of {checked} word bits misplaced")

    # INPUT LOADS
    table = deser.measure_loads(folder / "loads", header, netlist)
    for name, frequency, positive, negative in table.table():
        print(f"input load: {name} at {frequency / 1e9:g} GHz, {positive * 1e15:.2f} fF and {negative * 1e15:.2f} fF")
    measured, wires, unmeasured = deser.net_loads(table)
    for net in measured:
        print(f"load on {net}: {measured[net] * 1e15:.1f} fF of inputs and {wires[net] * 1e15:.1f} fF of wire")
    for leaf in unmeasured:
        print(f"not loaded (no measured input): {leaf}")

    # SLICE
    result = deser.run_slice(folder / "slice", header, netlist, (measured, wires, unmeasured), deser.STOP, vdd)
    stream_errors, stream_bits = result["streams"]
    word_errors, word_bits = result["words"]
    print(f"streams at the shift clock: {stream_errors} errors in {stream_bits} bits")
    print(f"words of deser18: {word_errors} errors in {word_bits} bits")
    print(f"setup and hold: demux14 input at k2 {picoseconds(result['input_margins_s'])}, "
          f"shifted pairs at the CMOS 1:2 {picoseconds(result['split_margins_s'])}, "
          f"shifted streams at ck1g {picoseconds(result['shift_margins_s'])} "
          f"and at the shift clock {picoseconds(result['flop_margins_s'])}, "
          f"shift register state at the word clock {picoseconds(result['word_margins_s'])}")
    print(f"retiming latch output edges (20 to 80%): {result['slave_edge_s'] * 1e12:.1f} ps")
    edge, high, low = result["pair_edges"]
    print(f"shifted 2 Gb/s pairs: slowest edge (20 to 80%) {edge * 1e12:.1f} ps, "
          f"shortest high {high * 1e12:.0f} ps and shortest low {low * 1e12:.0f} ps of a {deser.PAIR_BIT * 1e12:.0f} ps bit")
    print(f"slice run: {result['analysis_s']:.0f} s of analysis")

    # DEVICE LIMITS
    stresses, ramp, limit_retries = deser.device_stresses(folder / "limits", header, netlist,
                                                          (measured, wires, unmeasured))
    print(f"device limits through a vcc ramp of {ramp * 1e9:g} ns")
    violations = [stress for stress in stresses if stress.violated]
    for stress in violations:
        print(f"device limit violated: {stress}")
    hbt = [stress for stress in stresses if stress.model == "npn13G2"]
    mos = [stress for stress in stresses if stress.model != "npn13G2"]
    if not hbt or not mos:
        raise RuntimeError("the device-limit check found no npn13G2 or no sg13_lv device")
    print(f"least margin of npn13G2: {hbt[0]}")
    print(f"least margin of sg13_lv: {mos[0]}")

    # POWER
    watts, blocks = deser.deserialiser_power(result["currents"], vcc, vdd)
    for name, amperes in blocks.items():
        print(f"{name.replace('_', ' ')}: {amperes * 1e3:.3f} mA")
    print(f"divider chain, retiming latch and demux12 (not counted): {result['currents']['chain'] * 1e3:.3f} mA")
    print(f"power scaled to {deser.DEMUX14_COUNT} demux14, {deser.SHIFTER_COUNT} shifters, "
          f"{deser.SPLIT_COUNT} CMOS 1:2, {deser.SLICE_COUNT} deser18 and the word clock at corner {corner}")

    # FIGURES
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"errors = {misplaced + stream_errors + word_errors}")
    print(f"bits = {stream_bits + word_bits}")
    print(f"input_setup_ps = {result['input_margins_s'][0] * 1e12:.1f}")
    print(f"input_hold_ps = {result['input_margins_s'][1] * 1e12:.1f}")
    print(f"split_setup_ps = {result['split_margins_s'][0] * 1e12:.1f}")
    print(f"split_hold_ps = {result['split_margins_s'][1] * 1e12:.1f}")
    print(f"pair_edge_ps = {edge * 1e12:.1f}")
    print(f"pair_high_ps = {high * 1e12:.1f}")
    print(f"pair_low_ps = {low * 1e12:.1f}")
    print(f"shift_setup_ps = {result['flop_margins_s'][0] * 1e12:.1f}")
    print(f"shift_hold_ps = {result['flop_margins_s'][1] * 1e12:.1f}")
    print(f"word_setup_ps = {result['word_margins_s'][0] * 1e12:.1f}")
    print(f"word_hold_ps = {result['word_margins_s'][1] * 1e12:.1f}")
    print(f"clock_to_output_ps = {result['clock_to_output_s'] * 1e12:.1f}")
    print(f"slave_edge_ps = {result['slave_edge_s'] * 1e12:.1f}")
    print(f"limit_violations = {len(violations)}")
    print(f"hbt_vce_max_v = {hbt[0].volts:.3f}")
    print(f"mos_max_v = {mos[0].volts:.3f}")
    print(f"power_mw = {watts * 1e3:.3f}")
    print(f"retries = {result['retries'] + limit_retries}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    if violations:
        raise RuntimeError(f"{len(violations)} device limits violated")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as problem:
        print(f"deser bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
