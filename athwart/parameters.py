import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

BANDS = 32
DAC_CODES = 64           # signed, -32 .. 31, index code + 32
FINE_CODES = 256


@dataclass
class LaneParameters:
    """What the model knows of one corner, as the logic's bench and the equations read it.

    Volts are differential and referred to the pads unless the name says
    otherwise. A crossing pattern is the int of crossing_bits received bits,
    oldest in the top bit. Its boundary lies between the bits at positions
    crossing_after + 1 and crossing_after counted from the newest, so the
    last crossing_after bits follow the transition. Patterns without a
    transition at that boundary hold nan.
    """

    corner: str
    source: str                    # where the figures come from, printed with every result
    ring_fine_codes: list          # ascending fine codes at which ring_hz is given, 0 first and 255 last
    ring_hz: list                  # [band][point]; a higher band is slower, a higher fine code faster
    proportional_late_hz: float    # ring step with the detector held late (positive)
    proportional_early_hz: float   # ring step with the detector held early (negative)
    kvcc_hz_per_v: float
    die_ripple_vpp: float
    ripple_hz: float
    dac_v: list                    # offset added by each code, index code + 32
    front_gain: float              # pad to latch input, small signal at DC
    data_offset_v: float           # the data latches' own offset beyond the DAC's code 0
    edge_offset_v: float           # the edge latches' own offset beyond the DAC's code 0, mean of E0 and E1
    crossing_bits: int
    crossing_after: int
    crossing_ui: list              # zero crossing of the latch input after the boundary, in UI, at zero offset
    slope_v_per_ui: list           # rate of the latch input at that crossing, divided by front_gain
    random_jitter_ui: float        # rms at each sampling instant
    jitter_source: str
    detector_offset_ui: float      # zero of the detector's characteristic after the median crossing
    detector_latency_ui: float     # from an edge sample to the ring's current
    quadrature_error_ui: float     # edge clock's lag beyond 0.5 UI after the data clock
    ring_walk_ui: float = 0.0      # rms step of the ring's phase each UI, a random walk that the loop tracks

    def __post_init__(self):
        check(self)

    def ring_frequency(self, band, fine):
        """Ring frequency in Hz at a band and fine code, linear between the given fine codes."""
        if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
            raise ValueError(f"band {band} or fine {fine} is out of range")
        points = self.ring_fine_codes
        row = self.ring_hz[band]
        for n in range(len(points) - 1):
            if points[n] <= fine <= points[n + 1]:
                share = (fine - points[n]) / (points[n + 1] - points[n])
                return row[n] + share * (row[n + 1] - row[n])
        raise ValueError(f"fine code {fine} lies outside the table")

    def dac(self, code):
        """Offset in volts added by a signed DAC code."""
        if not -DAC_CODES // 2 <= code < DAC_CODES // 2:
            raise ValueError(f"DAC code {code} is out of range")
        return self.dac_v[code + DAC_CODES // 2]


def _number(name, value, finite=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} is not a number")
    if finite and not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not finite")
    return float(value)


def check(parameters):
    """Raise ValueError when a field is missing its shape, sign or order."""
    p = parameters
    for field in fields(p):
        if field.type in ("float", float):
            setattr(p, field.name, _number(field.name, getattr(p, field.name)))
    if not isinstance(p.corner, str) or not p.corner or not isinstance(p.source, str) or not p.source:
        raise ValueError("corner and source must be named")

    # RING
    points = p.ring_fine_codes
    if (not isinstance(points, list) or len(points) < 2 or points[0] != 0 or points[-1] != FINE_CODES - 1
            or any(not isinstance(code, int) for code in points) or any(b <= a for a, b in zip(points, points[1:]))):
        raise ValueError(f"ring_fine_codes {points!r} must rise from 0 to {FINE_CODES - 1}")
    if not isinstance(p.ring_hz, list) or len(p.ring_hz) != BANDS:
        raise ValueError(f"ring_hz must hold {BANDS} bands")
    for band, row in enumerate(p.ring_hz):
        if not isinstance(row, list) or len(row) != len(points):
            raise ValueError(f"ring_hz band {band} must hold {len(points)} frequencies")
        row[:] = [_number(f"ring_hz[{band}]", value) for value in row]
        if any(value <= 0 for value in row) or any(b <= a for a, b in zip(row, row[1:])):
            raise ValueError(f"ring_hz band {band} must be positive and rise with the fine code")
    if not p.proportional_late_hz > 0 > p.proportional_early_hz:
        raise ValueError("the detector must raise the ring when late and lower it when early")

    # OFFSET
    if not isinstance(p.dac_v, list) or len(p.dac_v) != DAC_CODES:
        raise ValueError(f"dac_v must hold {DAC_CODES} codes")
    p.dac_v = [_number("dac_v", value) for value in p.dac_v]
    if not p.front_gain > 0:
        raise ValueError("front_gain must be positive")

    # CROSSINGS
    if not (isinstance(p.crossing_bits, int) and isinstance(p.crossing_after, int)
            and 0 <= p.crossing_after <= p.crossing_bits - 2):
        raise ValueError("crossing_bits must hold the two bits of the boundary and crossing_after bits after it")
    size = 1 << p.crossing_bits
    shift = p.crossing_after
    for name in ("crossing_ui", "slope_v_per_ui"):
        values = getattr(p, name)
        if not isinstance(values, list) or len(values) != size:
            raise ValueError(f"{name} must hold {size} patterns")
        values[:] = [math.nan if value is None else _number(name, value, finite=False) for value in values]
        for pattern, value in enumerate(values):
            moving = ((pattern >> shift) ^ (pattern >> (shift + 1))) & 1
            if moving and not math.isfinite(value):
                raise ValueError(f"{name} has no value for pattern {pattern:0{p.crossing_bits}b}, which has a transition")
            if not moving and math.isfinite(value):
                raise ValueError(f"{name} has a value for pattern {pattern:0{p.crossing_bits}b}, which has no transition")
    if any(value <= 0 for value in p.slope_v_per_ui if math.isfinite(value)):
        raise ValueError("slope_v_per_ui must be positive")

    # JITTER AND DETECTOR
    if (p.random_jitter_ui < 0 or p.ring_walk_ui < 0 or p.detector_latency_ui < 0 or p.die_ripple_vpp < 0
            or p.ripple_hz <= 0):
        raise ValueError("jitter, phase walk, latency, ripple and its frequency must not be negative")
    if not isinstance(p.jitter_source, str) or not p.jitter_source:
        raise ValueError("jitter_source must say where the jitter figure comes from")
    return p


def save(parameters, path, generator):
    """Write parameters as JSON, with the command that made them."""
    record = {"generated_by": generator, **asdict(check(parameters))}
    for name in ("crossing_ui", "slope_v_per_ui"):
        record[name] = [None if math.isnan(value) else value for value in record[name]]
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    """LaneParameters from a JSON file written by save; ValueError on a missing, garbled or incomplete file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no parameter file {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise ValueError(f"{path} is not JSON: {problem}") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path} does not hold one record")
    record.pop("generated_by", None)
    names = {field.name for field in fields(LaneParameters)}
    missing, unknown = names - set(record), set(record) - names
    if missing or unknown:
        raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    return LaneParameters(**record)
