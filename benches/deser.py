import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from athwart import deser

STOP = 64e-9            # six words after the shift registers fill
PARALLEL = 4


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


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

    # SLICES
    jobs = [("data", index) for index in range(deser.DATA_SLICES)] + [("edge", deser.DATA_SLICES)]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(deser.run_slice, kind, index, folder / f"{kind}{index}", header, netlist, STOP, vdd)
                   for kind, index in jobs]
        results = [future.result() for future in futures]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    # REPORT
    for result in results:
        print(f"slice {result['kind']} {result['index']}: {result['errors']} errors in {result['bits']} bits, "
              f"setup {result['setup_s'] * 1e12:.0f} ps and hold {result['hold_s'] * 1e12:.0f} ps at ck1g, "
              f"{result['flop_setup_s'] * 1e12:.0f} ps and {result['flop_hold_s'] * 1e12:.0f} ps at the shift clock, "
              f"clk_word to word {result['clock_to_output_s'] * 1e12:.0f} ps, "
              f"{result['analysis_s']:.0f} s of analysis")
    watts, blocks = deser.deserialiser_power([(r["kind"], r["streams"], r["currents"]) for r in results], vcc, vdd)
    for name, amperes in blocks.items():
        print(f"{name.replace('_', ' ')}: {amperes * 1e3:.3f} mA")
    print(f"power scaled from {len(results)} slices to 4 demux14, 20 shifters, 19 deser18 and the divider "
          f"at corner {corner}; wall {time.monotonic() - started:.0f} s")
    print(f"errors = {sum(r['errors'] for r in results)}")
    print(f"bits = {sum(r['bits'] for r in results)}")
    print(f"power_mw = {watts * 1e3:.3f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as problem:
        print(f"deser bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
