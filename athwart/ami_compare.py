import ctypes
from pathlib import Path

import numpy as np

from athwart import blocks, driver, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
FOLDER = ROOT / "build" / "ami"
LIBRARY = "athwart_rx_x86_64.so"
PARAMETERS = "athwart_rx.ami"
PER_UI = 32
CHANNEL_POINTS = 8192            # 16 ns of response, 62.5 MHz apart up to 256 GHz


def channel(folder, head, vtcm, per_ui=PER_UI, points=CHANNEL_POINTS):
    """Impulse taps of driver, trace and package into the pads' load, for a bit stream of +-1 held per_ui samples.

    An AC run from the driver to the pads, with the front end at its rest
    point as their load, gives the transfer at every bin of a transform of
    points samples. The driver's swing and its edges, ramps of driver.RISE
    centred on the boundaries, are applied to it before the inverse. head
    is the deck's title and includes, as the lane bench writes them, and
    the run goes into folder. Returns the taps in volts a sample.
    """
    folder = Path(folder)
    step = UI / per_ui
    bins = points // 2
    spacing = 1 / (points * step)
    text = (head + "xpackage vcc_die gnd_die package\nvvdd vdd_die gnd_die {vdd}\n"
            + "".join(f"vos{bit} os{bit} gnd_die 0\n" for bit in range(6))
            + "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias\n"
            + "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc_die vdd_die gnd_die lane_front\n"
            + f"vdrvp drvp_src 0 dc {vtcm:.6f} ac 0.5\nvdrvn drvn_src 0 dc {vtcm:.6f} ac 0.5 180\n"
            + f"rdrvp drvp_src txp {driver.SOURCE_OHMS:g}\nrdrvn drvn_src txn {driver.SOURCE_OHMS:g}\n"
            + "xtrace txp txn padp padn trace\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"ac lin 1 {spacing / 1000:g} {spacing / 1000:g}\n"
            + "let gain = (v(padp)-v(padn))/(v(drvp_src)-v(drvn_src))\n"
            + "let gain_re = real(gain)\nlet gain_im = imag(gain)\necho \"dc $&gain_re $&gain_im\"\n"
            + f"ac lin {bins} {spacing:g} {bins * spacing:g}\n"
            + "let gain = (v(padp)-v(padn))/(v(drvp_src)-v(drvn_src))\n"
            + "let gain_re = real(gain)\nlet gain_im = imag(gain)\n"
            + "wrdata ami_channel.txt gain_re gain_im\n.endc\n")
    (folder / "ami_channel.txt").unlink(missing_ok=True)
    deck = folder / "ami_channel.sp"
    deck.write_text(text + ".end\n")
    log = ngspice.run(deck, folder / "ami_channel.log", minutes=5)
    rows = [line.split()[1:] for line in log.split("\n") if line.startswith("dc ")]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise RuntimeError("the channel's AC run printed no DC gain")
    table = ngspice.read_wrdata(folder / "ami_channel.txt", ["gain_re", "gain_im"])
    frequency = table["frequency"]
    if frequency.size != bins or not np.allclose(frequency, spacing * np.arange(1, bins + 1), rtol=1e-6):
        raise RuntimeError(f"the channel's AC run gave {frequency.size} points off the {spacing / 1e6:g} MHz grid")
    gain = np.concatenate([[float(rows[0][0])], table["gain_re"] + 1j * table["gain_im"]])
    edges = np.sinc(spacing * np.arange(bins + 1) * driver.RISE)
    return np.fft.irfft(gain * edges * driver.SWING / 2, n=points)


def wave(taps, bits, per_ui=PER_UI):
    """Waveform at the pads for bits driven as +-1, sample n at n / per_ui UI, the first bit held before."""
    levels = np.repeat(2.0 * np.asarray(bits, dtype=float) - 1.0, per_ui)
    held = np.concatenate([np.full(len(taps), levels[0]), levels])
    return np.convolve(held, taps)[len(taps):len(taps) + levels.size]


def eye(step, output, clock_times, bits, bit_time, delay, first, count):
    """Inner eye of a GetWave output at its clock times over bits first to first + count - 1.

    The clock times end at the first negative value, and each one is half
    a UI ahead of its data sample. A sample belongs to the bit whose eye
    (from delay after the bit's start to delay after the next start) holds
    it. Every chosen bit must have exactly one sample, as a clock that slips
    gives a bit two samples or none. Returns the height in volts.
    """
    output = np.asarray(output, dtype=float)
    clocks = np.asarray(clock_times, dtype=float)
    bits = np.asarray(bits)
    if output.ndim != 1 or output.size < 2 or not np.all(np.isfinite(output)):
        raise ValueError("the GetWave output must be a finite waveform")
    if clocks.ndim != 1 or not np.all(np.isfinite(clocks)):
        raise ValueError("the clock times must be finite")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the bits must be 0 and 1")
    if not (step > 0 and bit_time > 0 and 0 <= first and count >= 2 and first + count <= bits.size):
        raise ValueError(f"bits {first} to {first + count - 1} of {bits.size} cannot be compared")
    ended = np.nonzero(clocks < 0)[0]
    clocks = clocks[:ended[0]] if ended.size else clocks
    if clocks.size < 2 or np.any(np.diff(clocks) <= 0):
        raise ValueError("the clock times must rise")
    instants = clocks + bit_time / 2
    instants = instants[instants <= (output.size - 1) * step]
    index = np.floor((instants - delay) / bit_time).astype(int)
    chosen = (index >= first) & (index < first + count)
    if not np.array_equal(index[chosen], np.arange(first, first + count)):
        raise ValueError(f"the clock gave {np.count_nonzero(chosen)} samples to bits {first} to {first + count - 1}, "
                         "not one each")
    values = np.interp(instants[chosen], np.arange(output.size) * step, output)
    sent = bits[index[chosen]]
    if sent.all() or not sent.any():
        raise ValueError("the compared bits need both ones and zeros")
    return float(values[sent == 1].min() - values[sent == 0].max())


def run(folder, taps, samples, bit_time, step):
    """Init and GetWave of the built model through pyibis-ami: (Init output, GetWave output, clock times, message)."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    library = Path(folder) / LIBRARY
    parameters = Path(folder) / PARAMETERS
    for path in (library, parameters):
        if not path.is_file():
            raise RuntimeError(f"no {path}; run make ami")
    configuration = AMIParamConfigurator(parameters.read_text())
    if configuration.ami_parsing_errors:
        raise RuntimeError(f"{parameters}: {configuration.ami_parsing_errors[0]}")
    initializer = AMIModelInitializer(configuration.input_ami_params, info_params=configuration.info_ami_params,
                                      bit_time=ctypes.c_double(bit_time), sample_interval=ctypes.c_double(step))
    initializer.channel_response = list(np.asarray(taps) / step)
    receiver = AMIModel(str(library))
    receiver.initialize(initializer)
    # pyibis-ami drops Init's return value, so the handle that a failed Init leaves empty tells the two apart
    if not receiver._ami_mem_handle:
        raise RuntimeError(f"AMI_Init failed: {receiver.msg.decode(errors='replace') if receiver.msg else 'no message'}")
    message = receiver.msg.decode(errors="replace")
    output, clocks, _ = receiver.getWave(np.asarray(samples, dtype=float), bits_per_call=len(samples) // PER_UI)
    return np.array(receiver.initOut) * step, output, clocks, message


def compare(folder, head, vtcm, delay, bits, figures):
    """The IBIS-AMI model's eye over the lane's compared bits, into figures; the problem as text when it fails.

    folder is the lane run's own, with the model's front-end pulse in its
    model folder. bits are the lane's bits from its first, and delay places
    each bit's eye at the pads' side of the lane as the lane bench does.
    """
    folder = Path(folder)
    if "eye_bits" not in figures or "eye_height_mv" not in figures:
        return "the lane gave no eye to compare with"
    try:
        taps = channel(folder, head, vtcm)
        pulse = ngspice.read_wrdata(folder / "model" / "front_pulse.txt", ["pads"])
        pads = wave(taps, blocks.pulse_bits())
        grid = np.arange(pads.size) * UI / PER_UI
        settled = (grid > (blocks.PULSE_IDLE_BITS + 4) * UI) & (grid < pulse["time"][-1])
        rms = float(np.sqrt(np.mean((pads - np.interp(grid, pulse["time"], pulse["pads"]))[settled] ** 2)))
        step = UI / PER_UI
        samples = wave(taps, bits)
        _, output, clocks, message = run(FOLDER, taps, samples, UI, step)
        first, count = figures["eye_bits"]
        height = eye(step, output, clocks, bits, UI, delay, first, count)
        figures["ami_eye_height_mv"] = height * 1e3
        figures["ami_eye_error_pct"] = measure.agreement_pct(height * 1e3, figures["eye_height_mv"])
    except (OSError, RuntimeError, ValueError) as problem:
        return str(problem)
    print(f"{message}; channel from an AC run of driver, trace and front end, {rms * 1e3:.2f} mV rms from the pads "
          "of the model's front-end transient")
    return None
