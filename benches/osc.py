import math
import os
import re
import resource
import sys
import time
from pathlib import Path

from athwart import limits, ngspice, ring

WINDOW = (7.5e9, 8.5e9)
TARGET = 8.0e9
FIT_BANDS = (0, 1, 2, 4, 8, 16, 31)
VCC_STEP = 0.05          # supply pushing is taken over +-50 mV
WINDOW_PASSES = 3
SETTLE = 0.2e-9          # the kicked ring is periodic from its second rising edge
FIT_STOP = 1.15e-9       # four periods after settling down to 4.2 GHz
NEAR_STOP = 0.75e-9      # four periods after settling down to 7.3 GHz
PERIODS = 4.5            # after settling, for a band whose frequency the fit gives
LEAST_CYCLES = 3         # whole periods averaged for a frequency
STEP = 1.5e-12           # 6 ps at most, 0.02% from 4 ps at band 31

# drift at held codes
DRIFT_TEMPS = (-40.0, 27.0, 105.0)
VCC_RANGE = (2.375, 2.625)
VDD_RANGE = (1.14, 1.26)

# device limits
LIMIT_CODES = ((0, 255), (31, 0))    # fastest and slowest ring
LIMIT_RAMP = 4e-9
LIMIT_STEPS = 1600                   # 2.5 ps; at 10 ps the ramp stopped with "timestep too small" at ff_cold
KICK = "ikick rip rin pulse(0 40u 3n 10p 10p 50p)"    # 10 mV starts the ring once vcc is near full


class Corner:
    """The run's conditions, as signoff sets them."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VCC")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"osc: {', '.join(missing)} not set; run it through signoff sim")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if not netlist.is_file():
            raise SystemExit(f"osc: no netlist {netlist}")
        self.netlist = netlist.read_text(errors="replace")


def device_limits(corner, text):
    """Least margins to the device limits through a supply ramp, at both code extremes.

    athwart.limits runs the operating point and a ramp of vcc, vdd and the
    code lines from 0, and a current pulse then starts the ring, so that the
    check also sees the ring running at full supply. Returns the worst
    npn13G2 stress and the worst sg13_lv stress (athwart.limits.Stress).
    RuntimeError comes from a ring that did not run after the ramp.
    """
    found_all = []
    codes = [f"v{name}{k}" for name, width in (("band", 5), ("fine", 8)) for k in range(width)]
    for index, (band, fine) in enumerate(LIMIT_CODES):
        folder = corner.folder / f"osc_limits{index}"
        lines = [f".include {Path(path).resolve()}" for path in corner.includes]
        lines += ring.code_sources(band, fine) + [text, KICK]
        found = limits.stresses("\n".join(lines) + "\n", folder, "vcc", "vdd", codes, ramp=LIMIT_RAMP, steps=LIMIT_STEPS)
        data = ngspice.read_wrdata(folder / "limits_tran.txt", ["rip", "rin"])
        try:
            ring.frequency(data["time"], data["rip"] - data["rin"], settle=LIMIT_RAMP, least_cycles=3)
        except ValueError as problem:
            raise RuntimeError(f"the ring at band {band}, fine {fine} did not run after the supply ramp: {problem}") from None
        found_all += found
    return least_margins(found_all)


def least_margins(found):
    """The npn13G2 stress and the sg13_lv stress nearest their limits (or furthest over)."""
    worst = {}
    for stress in found:
        model = "npn13G2" if stress.model == "npn13G2" else "sg13_lv"
        if model not in worst or stress.excess > worst[model].excess:
            worst[model] = stress
    if set(worst) != {"npn13G2", "sg13_lv"}:
        raise RuntimeError(f"the device-limit check found only {sorted(worst) or 'no devices'}")
    return worst["npn13G2"], worst["sg13_lv"]


def supply_currents(corner, text):
    """Operating point currents of each block in mA at band 16, mid fine."""
    deck = corner.folder / "osc_supply.sp"
    body = ["* oscillator supply currents"] + [f".include {Path(path).resolve()}" for path in corner.includes]
    body += ring.code_sources(16, ring.FINE_MID) + [text]
    body += [".control", "op",
             "print i(vring_cc)", "print i(vdac_dd)", "print i(vpd_cc)",
             ".endc", ".end", ""]
    deck.write_text("\n".join(body))
    log = ngspice.run(deck, corner.folder / "osc_supply.log")
    values = {}
    for name in ("i(vring_cc)", "i(vdac_dd)", "i(vpd_cc)"):
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*({ngspice.NUMBER})", log)
        if not match:
            raise RuntimeError(f"osc: the operating point printed no {name}")
        values[name] = float(match[1]) * 1e3
    return values["i(vring_cc)"], values["i(vdac_dd)"], values["i(vpd_cc)"]


def ring_runs(corner, text, runs, name):
    """ring.simulate on the fragment with the bench's start, step and cycle count."""
    return ring.simulate(text, runs, corner.folder, corner.includes, name=name, settle=SETTLE, least_cycles=LEAST_CYCLES,
                         probes=ring.FRAGMENT_PROBES, initial=ring.KICK_START, step=STEP)


def band_ends(corner, text, bands, table, name, stops):
    """Add the fine-end frequencies of bands to table (one deck for all); stops holds (fine 0, last fine) of each."""
    runs = [dict(band=band, fine=fine, stop=stops[band][end])
            for band in bands for end, fine in enumerate((0, ring.FINE_CODES - 1))]
    results = ring_runs(corner, text, runs, name)
    for band in bands:
        low, high = (run["f_hz"] for run in results if run["band"] == band)
        table[band] = (low, high)
    return results


def main():
    start = time.process_time()
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    clock_loads = ring.measure_clock_loads(corner.folder / "osc_loads", *corner.includes)
    text = ring.fragment(corner.netlist, clock_loads)
    simulated = {}

    # BAND MODEL
    # The period is affine in the switched capacitance, so band 0, each single
    # bit and band 31 give the whole table; bands near 8 GHz are then simulated.
    band_ends(corner, text, FIT_BANDS, simulated, "osc_fit", {band: (FIT_STOP, FIT_STOP) for band in FIT_BANDS})
    model = {}
    worst_fit = 0.0
    for end in (0, 1):
        predict, worst = ring.fit_bands({band: simulated[band][end] for band in FIT_BANDS})
        worst_fit = max(worst_fit, worst)
        for band in range(ring.BANDS):
            model.setdefault(band, [0.0, 0.0])[end] = predict(band)

    # BANDS NEAR 8 GHZ
    for attempt in range(WINDOW_PASSES):
        table = {band: tuple(model[band]) for band in model}
        table.update(simulated)
        pairs = ring.overlaps(table, WINDOW)
        wanted = sorted({band for pair in pairs for band in (pair, pair + 1)} - set(simulated))
        if not wanted:
            break
        stops = {band: tuple(math.ceil((SETTLE + PERIODS / f_hz) / 10e-12) * 10e-12 for f_hz in table[band])
                 for band in wanted}
        band_ends(corner, text, wanted, simulated, f"osc_window{attempt}", stops)
    else:
        raise RuntimeError("osc: the bands near 8 GHz kept moving between passes")
    table = {band: tuple(model[band]) for band in model}
    table.update(simulated)
    pairs = ring.overlaps(table, WINDOW)
    steps = ring.band_steps(table)
    spans = {band: 100.0 * ring.fine_range(table, band) / (0.5 * sum(table[band])) for band in table}

    # CODES FOR 8 GHZ
    holding = [band for band in simulated if simulated[band][0] <= TARGET <= simulated[band][1]]
    if not holding:
        raise RuntimeError("osc: no simulated band holds 8 GHz")
    band = min(holding, key=lambda code: abs(TARGET - 0.5 * sum(simulated[code])))
    low, high = simulated[band]
    fine = min(ring.FINE_CODES - 1, max(0, round((TARGET - low) / (high - low) * (ring.FINE_CODES - 1))))
    settings = [{}, dict(pd_state=1), dict(pd_state=-1), dict(vcc=corner.vcc - VCC_STEP), dict(vcc=corner.vcc + VCC_STEP)]
    runs = [dict(band=band, fine=fine, stop=NEAR_STOP, **setting) for setting in settings]
    nominal, late, early, below, above = ring_runs(corner, text, runs, "osc_codes")
    kvcc = (above["f_hz"] - below["f_hz"]) / (2 * VCC_STEP) / 1e6

    # DRIFT AT HELD CODES
    grid = [dict(band=band, fine=fine, stop=NEAR_STOP, temp=temp, vcc=vcc, vdd=vdd)
            for temp in DRIFT_TEMPS for vcc in VCC_RANGE for vdd in VDD_RANGE]
    drifted = ring_runs(corner, text, grid, "osc_drift")
    drifts = ring.drift({(run["temp"], run["vcc"], run["vdd"]): run["f_hz"] for run in drifted})
    missing = [code for code in (band - 1, band + 1) if 0 <= code < ring.BANDS and code not in simulated]
    if missing:
        raise RuntimeError(f"osc: band {missing[0]} beside the held band {band} was not simulated")
    step_hz = ring.band_step(simulated, band)
    margin_hz, first_code, last_code = ring.window(low, high, step_hz, drifts["total"])

    ring_ma, dac_ma, pd_ma = supply_currents(corner, text)
    hbt, mos = device_limits(corner, text)

    # FIGURES
    share = 100.0 / nominal["f_hz"]
    figures = {
        "fmin_ghz": table[ring.BANDS - 1][0] / 1e9,
        "fmax_ghz": table[0][1] / 1e9,
        "overlap_min_pct": min(pairs.values()),
        "kvcc_mhz_per_v": kvcc,
        "band_step_max_pct": max(steps.values()),
        "fine_range_min_pct": min(spans.values()),
        "band_fit_error_pct": 100.0 * worst_fit,
        "code_band": band,
        "code_fine": fine,
        "f_codes_ghz": nominal["f_hz"] / 1e9,
        "fine_range_pct": (high - low) * share,
        "band_step_pct": step_hz * share,
        "drift_pct": drifts["total"] * share,
        "drift_temp_pct": drifts["temp"] * share,
        "drift_vcc_pct": drifts["vcc"] * share,
        "drift_vdd_pct": drifts["vdd"] * share,
        "window_margin_pct": margin_hz * share,
        "window_first_code": first_code,
        "window_last_code": last_code,
        "pd_step_late_mhz": (late["f_hz"] - nominal["f_hz"]) / 1e6,
        "pd_step_early_mhz": (early["f_hz"] - nominal["f_hz"]) / 1e6,
        "quadrature_lag_deg": nominal["lag_deg"],
        "ring_swing_mvppd": nominal["swing_v"] * 1e3,
        "ring_vcc_ma": ring_ma,
        "dac_vdd_ma": dac_ma,
        "bbpd_vcc_ma": pd_ma,
        "hbt_vce_max_v": hbt.volts,
        "mos_terminal_max_v": mos.volts,
    }
    print(f"osc at {corner.name}, ring core extracted, other blocks schematic; bands {', '.join(map(str, sorted(simulated)))} simulated, "
          f"the others from the period fit")
    latches = ", ".join(f"{unit} units {farads * 1e15:.2f} fF" for unit, farads in clock_loads["latch"].items())
    print(f"clock inputs at {ring.CLOCK_HZ / 1e9:g} GHz, measured: latch {latches}, divider {clock_loads['divider'] * 1e15:.2f} fF")
    print("band  fine 0 GHz  fine 255 GHz  fine range %  step to next %  source")
    for code in range(ring.BANDS):
        step = f"{steps[code]:14.1f}" if code in steps else " " * 14
        source = "simulated" if code in simulated else "fitted"
        print(f"{code:4d}  {table[code][0] / 1e9:10.3f}  {table[code][1] / 1e9:12.3f}  {spans[code]:12.2f}  {step}  {source}")
    print(f"drift at band {band}, fine {fine}")
    print("temp C  vcc V  vdd V   GHz    from codes %")
    for run in drifted:
        print(f"{run['temp']:6.0f}  {run['vcc']:5.3f}  {run['vdd']:5.2f}  {run['f_hz'] / 1e9:6.3f}  "
              f"{(run['f_hz'] - nominal['f_hz']) * share:+12.2f}")
    print(f"least margin of npn13G2: {hbt}")
    print(f"least margin of sg13_lv: {mos}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"retries = {ring.retries()}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")
    for stress in (hbt, mos):
        if stress.violated:
            raise RuntimeError(f"device limit violated: {stress}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as problem:
        print(f"osc: {problem}", file=sys.stderr)
        sys.exit(1)
