import json
import math
import os
import resource
import sys
import time
from pathlib import Path

# The bench has one core. OpenBLAS otherwise starts a thread for every core of
# the machine, and on a loaded machine they spin for ten times the CPU time.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

from athwart import blocks, detector, driver, model, parameters, prbs, ring  # noqa: E402

UI = model.UI
CROSSING_BITS = 6
CROSSING_AFTER = 1
PATTERN_BITS = 8192
LOOP_BITS = 65536
SETTLE_BITS = 4096
PRBS_SEED = 0x2B3C4D5E
SHIFTS = np.arange(-0.7, 0.7005, 0.005)
JTOL_HZ = 5e6
JTOL_HIGHEST_UIPP = 8.0
JTOL_STEPS = 12
PULSE_TAPS = 40
PRECURSORS = 4
STEP_TRIES = 3

# ASSUMPTIONS
# Each of these stands where no simulation gives the figure yet, and is printed with every result.
INTEGRAL_VOTES = 32          # decimated net votes for one fine step, estimated
LATCH_SENSITIVITY_V = 5e-3   # latch-referred, estimated
SUPPLY_NOISE_V = 0.0         # differential, the schematic is symmetric


class Corner:
    """The run's conditions, as signoff sets them."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_VCC") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"model: {', '.join(missing)} not set; run it through signoff sim")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])


def detector_figures(corner, runner):
    """Offset, latency and the rest of the detector's short run at the corner (athwart.detector)."""
    start = blocks._children_cpu() + time.process_time()
    try:
        return detector.short_characteristic(runner.folder / "detector", corner.header, corner.netlist, corner.vcc)
    finally:
        runner.cpu["detector"] = runner.cpu.get("detector", 0.0) + blocks._children_cpu() + time.process_time() - start


def jitter_figures(runner, band, fine, edges):
    """Random jitter at each sampling instant and the ring's phase walk, from the ring noise run and the edges."""
    frequency, core, clock, imbalance = blocks.ring_noise(runner, band, fine, edges["core_amplitude"])
    core_v = blocks.integrated_noise(frequency, core)
    clock_v = blocks.integrated_noise(frequency, clock)
    jitter = blocks.ring_jitter(core_v, edges["core_slope"], clock_v, edges["clock_slope"], edges["period"])
    return dict(jitter, core_v=core_v, clock_v=clock_v, imbalance=imbalance)


def nearest_codes(table, bands, target=blocks.TARGET_HZ, count=None):
    """(band, fine) among bands that comes nearest to target, fine on the table's points.

    With count, a list of the count nearest pairs, nearest first.
    """
    if not bands:
        raise ValueError("no band to choose codes from")
    pairs = sorted(((band, index) for band in bands for index in range(len(blocks.FINE_POINTS))),
                   key=lambda pair: abs(table[pair[0]][pair[1]] - target))
    chosen = [(band, blocks.FINE_POINTS[index]) for band, index in pairs]
    return chosen[0] if count is None else chosen[:count]


# IBIS-AMI FRONT END

def save_ami_front(corner, taps, sweep, tau, pole_delay):
    """The front end's taps, buffer curve and output pole as ami_front.json in the run folder (make ami-data)."""
    record = {
        "generated_by": f"make ami-data (signoff sim signoff/athwart_lane.toml model --corner {corner.name})",
        "corner": corner.name,
        "source": f"front-end AC run, DC sweep and output-pole fit at {corner.name} (benches.model)",
        "sample_interval_s": blocks.AMI_STEP, "bit_time_s": UI,
        "taps": [float(value) for value in taps],
        "buffer_input_v": [float(value) for value in sweep[:, 1]],
        "latch_v": [float(value) for value in sweep[:, 2]],
        "pole_tau_s": float(tau), "pole_delay_s": float(pole_delay)}
    (Path(corner.folder) / "ami_front.json").write_text(json.dumps(record, indent=1) + "\n")


# BLOCK SIMULATIONS AND THE MODEL

def build(corner):
    """Block simulations at the corner, then the model built from them."""
    runner = blocks.Runner(corner, Path(corner.folder) / "model")
    clock = time.process_time()

    # FRONT END
    vtcm = blocks.common_mode(runner)
    sweep, code_rows = blocks.front_dc(runner, vtcm)
    pulse_bits = blocks.pulse_bits()
    pulse = blocks.front_pulse(runner, vtcm, pulse_bits)
    pads_to_buffer = model.Curve(sweep[:, 0], sweep[:, 1])
    buffer_curve = model.Curve(sweep[:, 1], sweep[:, 2])
    buffer_gain = pads_to_buffer.slope(0.0)
    zero = buffer_curve.inverse(0.0)
    front_gain = buffer_gain * buffer_curve.slope(zero)
    dac_v = [float((row[1] - zero) / buffer_gain) for row in code_rows]
    # taps before the response arrives are fitted once, then held at zero
    first, _, _ = model.pulse_response(pulse["time"], pulse["buffer"], pulse_bits, PULSE_TAPS)
    arrival = max(int(np.unravel_index(np.argmax(first), first.shape)[0]) - PRECURSORS, 0)
    p, level, pulse_rms = model.pulse_response(pulse["time"], pulse["buffer"], pulse_bits, PULSE_TAPS - arrival + 4,
                                               skip=arrival)
    settled = (blocks.PULSE_IDLE_BITS + 4) * UI
    tau, pole_delay, pole_rms = model.fit_output_pole(pulse["time"], pulse["buffer"], pulse["latch"], buffer_curve,
                                                      settled, UI / model.PER_UI)
    front = model.FrontEnd(p, level, buffer_gain, buffer_curve, tau, pole_delay, dac_v)
    save_ami_front(corner, blocks.front_response(runner, vtcm), sweep, tau, pole_delay)
    check = pulse["time"] > settled
    agreement = front.latch_input(pulse_bits, pulse["time"][check], 0, 0.0) - pulse["latch"][check]

    # CROSSINGS
    bits = prbs.sequence(31, PATTERN_BITS, PRBS_SEED)
    times, latch = front.waveform(bits, 0.0)
    peak = np.unravel_index(np.argmax(p), p.shape)
    delay = (peak[0] + peak[1] / model.PER_UI - 0.5) * UI
    offsets, _ = model.boundary_crossings(times, latch, bits, delay)
    delay += float(np.nanmedian(offsets)) * UI
    offsets, slopes = model.boundary_crossings(times, latch, bits, delay)
    crossing_ui, slope_v_per_ui = model.crossing_table(offsets, slopes, bits, CROSSING_BITS, CROSSING_AFTER, front_gain)

    # RING
    ring = blocks.ring_table(runner, vtcm)
    table, lag_deg = ring["table"], ring["lag_deg"]
    band, fine = nearest_codes(table, [ring["chosen"]])
    kvcc, edges = blocks.supply_pushing(runner, vtcm, ring["initial"], band, fine,
                                        1 / table[band][blocks.FINE_POINTS.index(fine)])
    jitter = jitter_figures(runner, band, fine, edges)
    die_ripple = blocks.die_ripple(runner, ring["fragment"])
    # the osc bench's fragment lost its operating point at one code of ss_hot, so nearby codes are tried in turn
    for attempt, (step_band, step_fine) in enumerate(nearest_codes(table, [ring["chosen"]], count=STEP_TRIES)):
        if attempt:
            runner.retries += 1
        try:
            late, early, balanced = blocks.proportional_step(
                runner, step_band, step_fine, 1 / table[step_band][blocks.FINE_POINTS.index(step_fine)])
            break
        except RuntimeError as problem:
            print(f"model: proportional step at band {step_band} fine {step_fine}: {problem}", file=sys.stderr)
            failure = problem
    else:
        raise failure
    ring_hz = table[band][blocks.FINE_POINTS.index(fine)]
    scale = table[step_band][blocks.FINE_POINTS.index(step_fine)] / balanced
    found = detector_figures(corner, runner)
    jitter_source = (f"simulated at {corner.name}: .noise of a schematic ring stage held at its crossing with its clock "
                     f"buffer, {jitter['core_v'] * 1e6:.0f} uV rms at the core and {jitter['clock_v'] * 1e6:.0f} uV at "
                     f"the buffer over {blocks.NOISE_START_HZ / 1e6:.0f} MHz to {blocks.NOISE_STOP_HZ / 1e12:.0f} THz, "
                     f"over the extracted core's edges ({edges['core_slope'] * 1e-9:.1f} and "
                     f"{edges['clock_slope'] * 1e-9:.1f} mV/ps)")

    lane = parameters.LaneParameters(
        corner=corner.name, source=f"block simulations at {corner.name}, ring core extracted, other blocks schematic (benches.model)",
        ring_fine_codes=list(blocks.FINE_POINTS), ring_hz=table,
        proportional_late_hz=float(late * scale), proportional_early_hz=float(early * scale),
        kvcc_hz_per_v=float(kvcc), die_ripple_vpp=float(die_ripple), ripple_hz=blocks.RIPPLE_HZ,
        dac_v=dac_v, front_gain=float(front_gain), data_offset_v=0.0, edge_offset_v=0.0,
        crossing_bits=CROSSING_BITS, crossing_after=CROSSING_AFTER, crossing_ui=crossing_ui,
        slope_v_per_ui=slope_v_per_ui, random_jitter_ui=float(jitter["sample_ui"]), jitter_source=jitter_source,
        detector_offset_ui=float(found["offset"]), detector_latency_ui=float(found["latency"]),
        quadrature_error_ui=float(lag_deg / 180.0 - 0.5), ring_walk_ui=float(jitter["walk_ui"]))
    fine_step = (table[band][-1] - table[band][0]) / (blocks.FINE_POINTS[-1] - blocks.FINE_POINTS[0])
    loop_settings = dict(ring_hz=ring_hz, late_hz=lane.proportional_late_hz, early_hz=lane.proportional_early_hz,
                         latency_ui=lane.detector_latency_ui, detector_offset_ui=lane.detector_offset_ui,
                         quadrature_error_ui=lane.quadrature_error_ui, random_jitter_ui=lane.random_jitter_ui,
                         fine_step_hz=fine_step, integral_votes=INTEGRAL_VOTES, frequency_error_hz=fine_step / 2,
                         kvcc_hz_per_v=lane.kvcc_hz_per_v, die_ripple_vpp=lane.die_ripple_vpp,
                         ripple_hz=lane.ripple_hz, ring_walk_ui=lane.ring_walk_ui)
    built = model.Model(front, lane, delay, loop_settings)
    last = int((pulse["time"][-1] - delay) / UI) - 2
    index = np.arange(blocks.PULSE_IDLE_BITS + 8, last)
    instants = index * UI + delay + built.sampling_phase() * UI
    transistor_eye = model.inner_eye(np.interp(instants, pulse["time"], pulse["latch"]), pulse_bits[index])
    model_eye = built.eye_height(pulse_bits, instants, 0, 0.0)
    notes = dict(vtcm=vtcm, same_bits=(index.size, transistor_eye, model_eye), buffer_gain=buffer_gain,
                 pulse_rms=pulse_rms, tau=tau, pole_delay=pole_delay, pole_rms=pole_rms, agreement_rms=float(np.sqrt(np.mean(agreement ** 2))),
                 crossing_spread=(float(np.nanmin(offsets)), float(np.nanmax(offsets))), simulated=ring["simulated"],
                 near=ring["near"], chosen=ring["chosen"], fitted=ring["fitted"], worst_fit=ring["worst_fit"],
                 codes=(band, fine),
                 step_codes=(step_band, step_fine),
                 balanced=balanced, late=late, early=early,
                 detector=found, jitter=jitter, edges=edges, cpu=runner.cpu, retries=runner.retries,
                 model_cpu=time.process_time() - clock,
                 buffer_range=(float(sweep[0, 2]), float(sweep[-1, 2])), lag_deg=lag_deg)
    built.notes = notes
    return built


# TIMING

def timing(built, offset_code, pad_offset_v, seed=1):
    """(margin in UI, shifts, rates, instants) of the loop at the given codes, under the die ripple."""
    bits = prbs.sequence(31, LOOP_BITS, PRBS_SEED ^ seed)
    data, edge = built.edges(bits, offset_code, pad_offset_v)
    loop = built.loop()
    theta = loop.run(edge, seed=seed)
    instants = loop.data_instants(theta)[SETTLE_BITS:]
    rates = model.bathtub(instants, data[SETTLE_BITS:], loop.sigma, SHIFTS)
    return model.margin_from_bathtub(SHIFTS, rates), rates, instants


def jitter_tolerance(built, offset_code, pad_offset_v, hertz=JTOL_HZ, seed=1):
    """Largest sinusoidal jitter in UIpp at hertz that keeps the estimated rate at the loop's instant under 1e-12.

    Returns (UIpp, whether the search reached its top without failing).
    """
    bits = prbs.sequence(31, LOOP_BITS, PRBS_SEED ^ seed)
    data, edge = built.edges(bits, offset_code, pad_offset_v)
    loop = built.loop()
    phase = 2 * math.pi * hertz * UI * np.arange(bits.size)

    def passes(amplitude):
        moves = amplitude / 2 * np.sin(phase)
        theta = loop.run(edge, jitter_ui=moves, seed=seed)
        instants = loop.data_instants(theta)[SETTLE_BITS:]
        rate = model.bathtub(instants, data[SETTLE_BITS:], loop.sigma, [0.0], moves[SETTLE_BITS:])[0]
        return rate <= model.TARGET_BER

    if not passes(0.0):
        return 0.0, False
    if passes(JTOL_HIGHEST_UIPP):
        return JTOL_HIGHEST_UIPP, True
    low, high = 0.0, JTOL_HIGHEST_UIPP
    for _ in range(JTOL_STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if passes(middle) else (low, middle)
    return low, False


def best_code(lane, pad_offset_v):
    return min(range(-32, 32), key=lambda code: abs(pad_offset_v + lane.dac(code)))


# REPORT

def main():
    start = time.process_time()
    corner = Corner()
    built = build(corner)
    lane = built.parameters
    notes = built.notes
    print(f"model at {corner.name}, parameters from block simulations, ring core extracted, other blocks schematic")
    parameters.save(lane, Path(corner.folder) / "lane_parameters.json",
                    f"make lane-parameters (signoff sim signoff/athwart_lane.toml model --corner {corner.name})")

    # FRONT END
    print(f"front end: vtcm {notes['vtcm']:.4f} V, pads to buffer input {notes['buffer_gain']:.3f}, "
          f"pads to latch {lane.front_gain:.3f}, latch input {notes['buffer_range'][0] * 1e3:.0f} to "
          f"{notes['buffer_range'][1] * 1e3:.0f} mV")
    print(f"buffer output pole {notes['tau'] * 1e12:.1f} ps, delay {notes['pole_delay'] * 1e12:.1f} ps; "
          f"pulse fit residual {notes['pulse_rms'] * 1e3:.1f} mV rms at the buffer input; "
          f"model against the front-end transient {notes['agreement_rms'] * 1e3:.1f} mV rms at the latch")
    count, transistor_eye, model_eye = notes["same_bits"]
    print(f"eye at the loop's sampling instant on the front-end transient's {count} bits: transistor "
          f"{transistor_eye * 1e3:.1f} mVppd, model {model_eye * 1e3:.1f} mVppd "
          f"({(model_eye / transistor_eye - 1) * 100:+.1f}%)")
    spread = notes["crossing_spread"]
    print(f"latch crossings {built.delay * 1e9:.4f} ns after the driver's boundary (median), "
          f"spread {spread[0] * UI * 1e12:+.1f} to {spread[1] * UI * 1e12:+.1f} ps over {PATTERN_BITS} PRBS31 bits")
    print("offset DAC, code and mV at the pads")
    for code in range(-32, 32, 8):
        print("  " + "  ".join(f"{c:+3d} {lane.dac(c) * 1e3:+7.2f}" for c in range(code, code + 8)))

    # RING
    band, fine = notes["codes"]
    chosen = notes["chosen"]
    points = [point for point in blocks.FINE_POINTS if (chosen, point) in notes["simulated"]]
    print(f"ring table on the lane's clocking, samplers, decap and package (GHz); bands {notes['near']} simulated "
          f"at fine {blocks.MIDDLE}, band {chosen} at fine {', '.join(map(str, points))}, the others from a fit "
          f"on bands {notes['fitted']} (worst fit error {notes['worst_fit'] * 100:.2f}%)")
    print("band  " + "  ".join(f"fine {code:3d}" for code in blocks.FINE_POINTS))
    for code, row in enumerate(lane.ring_hz):
        marks = "".join("*" if (code, point) in notes["simulated"] else " " for point in blocks.FINE_POINTS)
        print(f"{code:4d}  " + "  ".join(f"{value / 1e9:8.4f}" for value in row) + f"  {marks}")
    print("(* simulated point by point)")
    step_band, step_fine = notes["step_codes"]
    print(f"proportional step at band {step_band} fine {step_fine}: {notes['late'] / 1e6:+.1f} / "
          f"{notes['early'] / 1e6:+.1f} MHz around {notes['balanced'] / 1e9:.4f} GHz on the osc bench's fragment, "
          f"scaled to the lane's {lane.ring_frequency(step_band, step_fine) / 1e9:.4f} GHz")
    print(f"quadrature: Q lags I by {notes['lag_deg']:.2f} degrees at the clock buffers")
    jitter, found = notes["jitter"], notes["detector"]
    print(f"jitter: {lane.jitter_source}")
    print(f"jitter: {jitter['core_crossing_s'] * 1e15:.1f} fs rms at each crossing of the core, "
          f"{jitter['cycle_s'] * 1e15:.1f} fs a period, a phase walk of {lane.ring_walk_ui:.5f} UI rms a UI that the "
          f"loop tracks, and {lane.random_jitter_ui:.5f} UI rms ({lane.random_jitter_ui * UI * 1e15:.1f} fs) at each "
          f"sampling instant; stage {jitter['imbalance'] * 1e3:+.3f} mV off its crossing in the noise run")
    delays = found["delays"]
    print(f"detector at {corner.name} from its short run on the CML buffer alone (schematic, "
          f"{found['transitions']} edge samples at transitions): offset {lane.detector_offset_ui:+.4f} UI, gain "
          f"{found['gain'] * 1e3:.2f} mA/UI, {found['balance'] * 1e6:+.1f} uA at balance, aperture "
          f"{found['aperture']:+.3f} UI, latency "
          f"{lane.detector_latency_ui:.2f} UI (slaves {delays['d0'] * 1e12:.1f} and {delays['d1'] * 1e12:.1f} ps after "
          f"their clocks, detector {delays['response'] * 1e12:.1f} ps after its slaves)")

    # EYE
    phases, ones, zeros = built.pda_eye()
    height_best, phase_best, width = model.eye_opening(ones, zeros, phases)
    instant = built.sampling_phase()
    ones_here, zeros_here = model.peak_distortion(built.front, [built.delay / UI + instant])
    height = float(ones_here[0] - zeros_here[0])

    # TRAINING
    try:
        from athwart import training
    except ImportError:
        training = None
    trained = {}
    if training is not None:
        for sign, name in ((1, "plus"), (-1, "minus")):
            folder = Path(corner.folder) / f"training_{name}"
            folder.mkdir(parents=True, exist_ok=True)
            trained[name] = training.train(lane, sign * driver.PADS_OFFSET, folder)
    code_plus = trained["plus"]["offset_code"] if trained else best_code(lane, driver.PADS_OFFSET)
    code_minus = trained["minus"]["offset_code"] if trained else best_code(lane, -driver.PADS_OFFSET)

    # BUDGETS
    clock = time.process_time()
    loop = built.loop()
    margin, rates, instants = timing(built, code_plus, driver.PADS_OFFSET)
    tolerance, capped = jitter_tolerance(built, code_plus, driver.PADS_OFFSET)
    budget_cpu = time.process_time() - clock
    residual_plus = driver.PADS_OFFSET + lane.dac(code_plus) + lane.data_offset_v
    residual_minus = -driver.PADS_OFFSET + lane.dac(code_minus) + lane.data_offset_v
    residual_latch = max(abs(residual_plus), abs(residual_minus)) * lane.front_gain
    voltage_margin = height - 2 * residual_latch - LATCH_SENSITIVITY_V - SUPPLY_NOISE_V
    print(f"eye by peak distortion at zero offset: {height * 1e3:.1f} mVppd at the loop's sampling instant "
          f"({instant:.3f} UI after the median crossing), {height_best * 1e3:.1f} mVppd at best "
          f"({phase_best:.3f} UI), width {width:.3f} UI")
    print(f"voltage budget: eye {height * 1e3:.1f} less twice the residual {residual_latch * 1e3:.1f}, "
          f"latch sensitivity {LATCH_SENSITIVITY_V * 1e3:.0f} (estimated) and supply noise "
          f"{SUPPLY_NOISE_V * 1e3:.0f} mV (the schematic is symmetric)")
    print(f"timing budget terms: random jitter 14.1 sigma = {14.1 * loop.sigma:.3f} UI, dither "
          f"{loop.dither_ui():.4f} UI, quadrature error {lane.quadrature_error_ui:+.4f} UI, supply pushing "
          f"{loop.supply_jitter_uipp():.4f} UIpp ({lane.kvcc_hz_per_v / 1e6:+.0f} MHz/V, "
          f"{lane.die_ripple_vpp * 1e3:.1f} mVpp on the die)")
    print(f"rates below are estimates over {LOOP_BITS - SETTLE_BITS} simulated bits of PRBS31 with the loop closed, "
          f"the die ripple, the residual offset at code {code_plus:+d} for +12 mV, and Gaussian random jitter "
          f"of {loop.sigma:.5f} UI rms at each instant over a phase walk of {loop.walk:.5f} UI rms a UI (simulated)")
    print("bathtub, shift from the loop's sampling instant (UI) and estimated error rate")
    for shift, rate in zip(SHIFTS[::20], rates[::20]):
        print(f"  {shift:+.2f}  {rate:.2e}")
    jitter_words = (f"random jitter {loop.sigma:.5f} UI rms, phase walk {loop.walk:.5f} UI rms a UI (simulated), "
                    f"die ripple {lane.die_ripple_vpp * 1e3:.1f} mVpp, {LOOP_BITS - SETTLE_BITS} bits of PRBS31")
    (Path(corner.folder) / "bathtub.json").write_text(json.dumps(
        {"corner": corner.name, "shifts_ui": SHIFTS.tolist(), "rates": [float(rate) for rate in rates],
         "timing_margin_ui": float(margin), "jitter": jitter_words}) + "\n")
    if trained:
        for name, result in trained.items():
            lock = "no lock" if result["lock_time_us"] is None else f"lock {result['lock_time_us']:.1f} us"
            print(f"training {name} ({name == 'plus' and '+' or '-'}12 mV at the pads): band {result['band']} "
                  f"fine {result['fine']} offset {result['offset_code']:+d}, {lock}, flags {result['flags']}, "
                  f"cpu {result['cpu_s']:.0f} s")

    # FIGURES
    figures = {
        "timing_margin_ui": margin,
        "jtol_5mhz_uipp": tolerance,
        "eye_height_mv": height * 1e3,
        "eye_height_best_mv": height_best * 1e3,
        "eye_width_ui": width,
        "voltage_margin_mv": voltage_margin * 1e3,
        "front_eye_error_pct": (notes["same_bits"][2] / notes["same_bits"][1] - 1) * 100,
        "residual_plus_mv": residual_plus * 1e3,
        "residual_minus_mv": residual_minus * 1e3,
        "residual_worst_mv": max(abs(residual_plus), abs(residual_minus)) * 1e3,
        "front_gain": lane.front_gain,
        "dac_range_mv": (lane.dac(31) - lane.dac(-32)) / 2 * 1e3,
        "dac_step_mv": (lane.dac(31) - lane.dac(-32)) / 63 * 1e3,
        "kvcc_mhz_per_v": lane.kvcc_hz_per_v / 1e6,
        "die_ripple_mvpp": lane.die_ripple_vpp * 1e3,
        "proportional_late_mhz": lane.proportional_late_hz / 1e6,
        "proportional_early_mhz": lane.proportional_early_hz / 1e6,
        "quadrature_error_ui": lane.quadrature_error_ui,
        "random_jitter_ui": lane.random_jitter_ui,
        "ring_walk_ui": lane.ring_walk_ui,
        "cycle_jitter_fs": notes["jitter"]["cycle_s"] * 1e15,
        "detector_offset_ui": lane.detector_offset_ui,
        "detector_latency_ui": lane.detector_latency_ui,
        "offset_code_plus": code_plus,
        "offset_code_minus": code_minus,
    }
    if trained:
        figures.update(band=trained["plus"]["band"], fine=trained["plus"]["fine"],
                       training_band_simulated=int(trained["plus"]["band"] == notes["chosen"]),
                       offset_timeouts=sum(bool(value) for result in trained.values() for value in result["flags"].values()))
        if trained["plus"]["lock_time_us"] is not None:
            figures["lock_time_us"] = float(trained["plus"]["lock_time_us"])
    if capped:
        print(f"jitter tolerance reached the search's top of {JTOL_HIGHEST_UIPP:g} UIpp, so the figure is a floor")
    figures["retries"] = notes["retries"] + ring.retries()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    parts = dict(notes["cpu"], model=notes["model_cpu"], budgets=budget_cpu,
                 **{f"training_{name}": result["cpu_s"] for name, result in trained.items()})
    print("CPU by part (s): " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in parts.items()))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.0f}")

    if training is None:
        print("model: athwart.training is missing, so the logic has not run on the model and no codes, lock time "
              "or time-out flags exist; the offset codes above come from the DAC table", file=sys.stderr)
        return 1
    if figures["offset_timeouts"]:
        print("model: the logic ended a training in a flagged time-out, which the row on offset_timeouts judges",
              file=sys.stderr)
    if "lock_time_us" not in figures:
        print("model: the logic never reached phase lock on the model", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
