import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCells as SG13_dev

OUTPUT = Path(__file__).resolve().parent.parent / "build/layout/ring_osc.gds"

LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
STUB = 0.5               # Metal4 stub width
TRACK = 0.6              # Metal3 track width
CLEAR = 1.0              # least centre distance of two Metal4 stubs of different nets
EDGE = 103.0             # jumpers sit outside every device

# clock nets of stage I and their images in stage Q
RING = {"ckip": "ckqp", "ckqp": "ckin", "ckin": "ckqn", "ckqn": "ckip"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring_osc")
variants = {}
stubs = []               # (net, x, y1, y2)
taps = {}                # (net, track y) -> x positions


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(name, x1, y1, x2, y2, trans=db.DCplxTrans()):
    shape = trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(name)).insert(shape)


def place(kind, trans, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.DCellInstArray(variants[key].cell_index(), trans))


def stack(x, y, bottom, upper, columns=2, rows=2):
    place("via_stack", db.DCplxTrans(x, y), b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)


def orient(x, y, mirror=False, rotation=0):
    """A device at (x, y), turned, and mirrored about the vertical axis for stage Q."""
    return db.DCplxTrans(1, (180 - rotation) % 360 if mirror else rotation, mirror, x, y)


def route(net, point, layer_name, track):
    """Drop from a terminal to Metal4 and run straight to the net's track."""
    x, y = point.x, point.y
    if layer_name != "Metal4":
        bottom, upper = sorted((layer_name, "Metal4"), key=list(LAYERS).index)
        stack(x, y, bottom, upper)
    box("Metal4", x - STUB / 2, y, x + STUB / 2, track)
    stubs.append((net, x, min(y, track) - 0.35, max(y, track) + 0.35))
    taps.setdefault((net, track), []).append(x)


# DEVICES
# Each returns its terminals as (point, layer) after drawing the straps that
# bring them clear of the device.

def hbt(trans, base_down=False, diode=False):
    place("npn13G2", trans, Nx=1)
    pins = {"e": (trans * db.DPoint(0, 0), "Metal2")}
    box("Metal1", -1.85, -1.26, -0.6, -1.02, trans)
    if diode:
        box("Metal1", -1.85, -4.6, -1.35, 1.25, trans)
        box("Metal1", -1.85, 1.01, -0.6, 1.25, trans)
        pins["b"] = (trans * db.DPoint(-1.6, -4.3), "Metal1")
        return pins
    box("Metal1", 0.6, 1.01, 1.6, 1.25, trans)
    box("Metal1", 1.1, 1.01, 1.6, 4.6, trans)
    pins["c"] = (trans * db.DPoint(1.35, 4.3), "Metal1")
    if base_down:
        box("Metal1", -1.85, -4.6, -1.35, -1.02, trans)
        pins["b"] = (trans * db.DPoint(-1.6, -4.3), "Metal1")
    else:
        box("Metal1", -1.85, -1.26, -1.35, 4.6, trans)
        pins["b"] = (trans * db.DPoint(-1.6, 4.3), "Metal1")
    return pins


def resistor(kind, trans, width, length):
    """Straight rppd or rhigh, body from y 0 to length; pin 1 below, pin 2 above."""
    place(kind, trans * db.DCplxTrans(-width / 2, 0), w=f"{width}u", l=f"{length}u", b=0)
    strap = min(width - 0.04, 0.46) / 2
    box("Metal1", -strap, -1.3, strap, -0.13, trans)
    box("Metal1", -strap, length + 0.13, strap, length + 1.3, trans)
    return {"1": (trans * db.DPoint(0, -1.0), "Metal1"), "2": (trans * db.DPoint(0, length + 1.0), "Metal1")}


def mim(trans, size, bottom_down=False):
    """cap_cmim with its top plate led out below and its bottom plate above (or below)."""
    place("cmim", trans * db.DCplxTrans(-size / 2, 0), w=f"{size}u", l=f"{size}u")
    # The kit draws a small MIM's top metal narrower than TM1.a, so the strap covers it.
    box("TopMetal1", -0.82, -2.3, 0.82, size + 0.05 if size < 3 else size / 2, trans)
    point = trans * db.DPoint(0, -1.5)
    pins = {"top": (point, "TopMetal1")}
    if bottom_down:
        x = size / 2 - 0.8
        box("Metal5", x - 0.4, -2.0, x + 0.4, -0.3, trans)
        pins["bottom"] = (trans * db.DPoint(x, -1.5), "Metal5")
    else:
        box("Metal5", -0.4, size + 0.3, 0.4, size + 1.7, trans)
        pins["bottom"] = (trans * db.DPoint(0, size + 1.3), "Metal5")
    return pins


def switch(trans, width, fingers):
    """sg13_lv_nmos with joined gates above, sources below and drains on Metal2."""
    finger = round(width / fingers, 3)
    place("nmos", trans, w=f"{width}u", l="0.13u", ng=str(fingers))
    span = 0.51 * fingers + 0.3
    gates = 0.34 + 0.51 * (fingers - 1) + 0.13
    box("GatPoly", 0.34, finger + 0.1, gates, finger + 0.5, trans)
    middle = (0.34 + gates) / 2
    point = trans * db.DPoint(middle, finger + 0.35)
    stack(point.x, point.y, "GatPoly", "Metal1", 1, 1)
    box("Metal1", middle - 0.13, finger + 0.27, middle + 0.13, finger + 1.5, trans)
    for index in range(0, fingers + 1, 2):
        left = 0.07 + 0.51 * index
        box("Metal1", left, -0.9, left + 0.16, 0, trans)
    box("Metal1", 0.07, -0.9, 0.23 + 0.51 * (fingers - fingers % 2), -0.6, trans)
    box("Metal1", 0.0, -1.8, 0.3, -0.6, trans)
    for index in range(1, fingers + 1, 2):
        centre = trans * db.DPoint(0.15 + 0.51 * index, finger / 2)
        stack(centre.x, centre.y, "Metal1", "Metal2", 1, 1)
    box("Metal2", 0.51, finger / 2 - 0.2, span + 0.7, finger / 2 + 0.2, trans)
    box("Metal2", span + 0.3, -1.8, span + 0.7, finger / 2 + 0.2, trans)
    return {"s": (trans * db.DPoint(0.15, -1.5), "Metal1"), "d": (trans * db.DPoint(span + 0.5, -1.5), "Metal2"),
            "g": (trans * db.DPoint(middle, finger + 1.2), "Metal1")}


def tap(trans):
    place("ptap1", trans * db.DCplxTrans(-0.5, -0.5), w="1u", l="1u")
    return {"t": (trans * db.DPoint(0, 0), "Metal1")}


# TRACKS
# Metal3 tracks run along the channels between device rows, top to bottom.
def channel(start, pitch, nets):
    return {net: round(start - index * pitch, 3) for index, net in enumerate(nets)}


BANDS = channel(-1.8, 1.2, ["vdd", "gnd", "plate", "band4", "band3", "band2", "band1", "band0"])
PLATES = channel(-29.6, 1.2, ["bp", "bn"])
CLOCKS = channel(-42.4, 2.4, ["ckip", "ckqp", "ckin", "ckqn"])
TAILS = channel(-59.6, 1.2, ["vcc", "ta_i", "tb_i", "ta_q", "tb_q", "tune", "ipp", "ipn"])
EMITTERS = channel(-81.8, 1.2, ["bias", "ea_i", "es_i", "eb_i", "ea_q", "es_q", "eb_q", "e_ref", "gnd"])
SUPPLIES = channel(-111.6, 1.2, ["gnd", "ms_i", "ms_q", "vcc"])

# ROWS
PLATE_ROW = 0.0          # plate divider
SWITCH_BASE = -26.7      # band switches, resistor bodies from -27.2
MIM_BASE = -39.0         # band capacitors
MIM_START = 3.2          # centre gap of the capacitor row
PAIR_ROW = -54.9         # input and cross pairs
LOAD_BASE = -57.15
TAIL_ROW = -76.1         # tails and reference
RESISTOR_TOP = -92.4     # top pins of the emitter resistors
SPREAD_ROW = -96.8       # ptap beside the bias capacitor
TRIM_ROWS = (-69.2, -70.8)     # fine-tune and proportional resistors

# Band bits from the centre out: MIM side, switch width, fingers.
SLICES = [(4, 4.96, 10.8, 4), (3, 3.51, 5.4, 2), (2, 2.48, 2.7, 1), (1, 1.76, 1.35, 1), (0, 1.24, 0.68, 1)]
PAIRS = [("qa_1", "ckin", "ckqn", "ta_i", 3.6), ("qa_2", "ckip", "ckqp", "ta_i", 10.8),
         ("qb_1", "ckin", "ckip", "tb_i", 18.0), ("qb_2", "ckip", "ckin", "tb_i", 25.2)]
LOADS = [("ckin", 32.3), ("ckip", 41.9)]
TAIL_UNITS = [("ta_i", "ea_i", 10.8), ("ta_i", "ea_i", 18.0), ("ta_i", "ea_i", 25.2), ("ta_i", "es_i", 32.4),
              ("tb_i", "eb_i", 39.6), ("tb_i", "eb_i", 46.8), ("tb_i", "eb_i", 54.0), ("tb_i", "eb_i", 61.2)]
# emitter resistors sit between the tail bases and emitters: (kind, width, length, top net, bottom net, distance)
EMITTER_RESISTORS = [("rppd", 3.0, 3.0, "ea_i", "gnd", 8.0), ("rppd", 5.0, 3.0, "es_i", "ms_i", 15.2),
                     ("rhigh", 4.0, 1.88, "gnd", "ms_i", 22.4), ("rppd", 4.0, 3.0, "eb_i", "gnd", 29.6)]


def image(net, side):
    """Stage I's net as stage Q sees it."""
    if side < 0:
        return net
    if net in RING:
        return RING[net]
    return net[:-2] + "_q" if net.endswith("_i") else net


def flat(kind, centre, y, length, width, inner, outer, side, track):
    """A resistor laid along x, centre at distance centre, inner pin nearer the axis."""
    mirror = side > 0
    end = side * (centre - length / 2)
    trans = orient(end, y, mirror, 90)
    pins = resistor(kind, trans, width, length)
    route(image(inner, side), pins["1"][0], "Metal1", track[image(inner, side)])
    route(image(outer, side), pins["2"][0], "Metal1", track[image(outer, side)])


def half(side):
    mirror = side > 0

    def net(name):
        return image(name, side)

    def at(distance):
        return side * distance

    # BAND SLICES
    cursor = MIM_START
    for bit, size, width, fingers in SLICES:
        centres = []
        for _ in range(2):
            centres.append(cursor + 0.6 + size / 2)
            cursor += size + 1.2 + 1.6
        inner, outer = centres
        x_in, x_ip = at(inner), at(outer)
        for plate_net, clock, x in (("bp", "ckip", x_ip), ("bn", "ckin", x_in)):
            pins = mim(orient(x, MIM_BASE, mirror), size)
            route(net(clock), pins["top"][0], "TopMetal1", CLOCKS[net(clock)])
            route(f"b{bit}_{plate_net}_{side}", pins["bottom"][0], "Metal5", PLATES[plate_net])
            pins = resistor("rppd", orient(x, SWITCH_BASE - 0.5, mirror), 0.5, 15)
            route(f"b{bit}_{plate_net}_{side}", pins["1"][0], "Metal1", PLATES[plate_net])
            route("plate", pins["2"][0], "Metal1", BANDS["plate"])
        pins = tap(orient(at(cursor - 0.8), -20.0, mirror))
        route("gnd", pins["t"][0], "Metal1", BANDS["gnd"])
        middle = (inner + outer) / 2
        span = 0.51 * fingers + 0.3
        pins = switch(orient(at(middle + (span + 0.65) / 2), SWITCH_BASE, mirror), width, fingers)
        route(f"b{bit}_bp_{side}", pins["s"][0], pins["s"][1], PLATES["bp"])
        route(f"b{bit}_bn_{side}", pins["d"][0], pins["d"][1], PLATES["bn"])
        route(f"band{bit}", pins["g"][0], "Metal1", BANDS[f"band{bit}"])

    # PAIRS AND LOADS
    for _, collector, base, tail, distance in PAIRS:
        pins = hbt(orient(at(distance), PAIR_ROW, mirror))
        route(net(collector), pins["c"][0], "Metal1", CLOCKS[net(collector)])
        route(net(base), pins["b"][0], "Metal1", CLOCKS[net(base)])
        route(net(tail), pins["e"][0], "Metal2", TAILS[net(tail)])
    for clock, distance in LOADS:
        pins = resistor("rppd", orient(at(distance), LOAD_BASE, mirror), 6.0, 5.08)
        route(net(clock), pins["2"][0], "Metal1", CLOCKS[net(clock)])
        route("vcc", pins["1"][0], "Metal1", TAILS["vcc"])

    # TAILS AND REFERENCE
    pins = hbt(orient(at(3.6), TAIL_ROW, mirror), diode=True)
    route("bias", pins["b"][0], "Metal1", EMITTERS["bias"])
    route("e_ref", pins["e"][0], "Metal2", EMITTERS["e_ref"])
    for collector, emitter, distance in TAIL_UNITS:
        pins = hbt(orient(at(distance), TAIL_ROW, mirror), base_down=True)
        route(net(collector), pins["c"][0], "Metal1", TAILS[net(collector)])
        route("bias", pins["b"][0], "Metal1", EMITTERS["bias"])
        route(net(emitter), pins["e"][0], "Metal2", EMITTERS[net(emitter)])
    pins = tap(orient(at(66.0), TAIL_ROW, mirror))
    route("gnd", pins["t"][0], "Metal1", EMITTERS["gnd"])

    # EMITTER RESISTORS
    for kind, width, length, upper, lower, distance in EMITTER_RESISTORS:
        pins = resistor(kind, orient(at(distance), RESISTOR_TOP - 1.0 - length, mirror), width, length)
        route(net(upper), pins["2"][0], "Metal1", EMITTERS[net(upper)])
        route(net(lower), pins["1"][0], "Metal1", SUPPLIES[net(lower)])

    # FINE-TUNE AND PROPORTIONAL RESISTORS
    # They sit just below the tail tracks with their tail ends inward. Wiring on a
    # tail node speeds the ring and more so when cold; 30 fF there moved it 5% over
    # temperature at held codes, so the long wires go to tune, ipp and ipn instead.
    flat("rppd", 5.5, TRIM_ROWS[0], 2.3, 2.0, "tune", "ta_i", side, TAILS)
    flat("rppd", 52.5, TRIM_ROWS[0], 79.0, 0.5, "ta_i", "ipp", side, TAILS)
    flat("rppd", 54.0, TRIM_ROWS[1], 79.0, 0.5, "tb_i", "ipn", side, TAILS)
    flat("rppd", 98.0, TRIM_ROWS[0], 2.3, 1.0, "ipp" if side < 0 else "ipn", "vcc", side, TAILS)


def shared():
    # PLATE DIVIDER
    pins = resistor("rppd", orient(19.25, PLATE_ROW, rotation=90), 0.5, 38.5)
    route("plate", pins["1"][0], "Metal1", BANDS["plate"])
    route("vdd", pins["2"][0], "Metal1", BANDS["vdd"])
    pins = resistor("rppd", orient(34.4, PLATE_ROW, rotation=90), 0.5, 7.7)
    route("gnd", pins["1"][0], "Metal1", BANDS["gnd"])
    route("plate", pins["2"][0], "Metal1", BANDS["plate"])
    pins = mim(orient(48.0, PLATE_ROW + 1.5), 10.0, bottom_down=True)
    route("plate", pins["top"][0], "TopMetal1", BANDS["plate"])
    route("gnd", pins["bottom"][0], "Metal5", BANDS["gnd"])

    # REFERENCE AND BIAS
    pins = resistor("rppd", orient(0.0, RESISTOR_TOP - 4.0), 2.0, 3.0)
    route("e_ref", pins["2"][0], "Metal1", EMITTERS["e_ref"])
    route("gnd", pins["1"][0], "Metal1", SUPPLIES["gnd"])
    pins = resistor("rppd", orient(-44.0, RESISTOR_TOP - 12.2), 1.0, 11.2)
    route("bias", pins["2"][0], "Metal1", EMITTERS["bias"])
    route("vcc", pins["1"][0], "Metal1", SUPPLIES["vcc"])
    pins = mim(orient(-58.4, RESISTOR_TOP - 1.5, rotation=180), 15.0)
    route("bias", pins["top"][0], "TopMetal1", EMITTERS["bias"])
    route("gnd", pins["bottom"][0], "Metal5", SUPPLIES["gnd"])
    pins = tap(orient(58.4, SPREAD_ROW))
    route("gnd", pins["t"][0], "Metal1", SUPPLIES["gnd"])


def jumpers(side):
    """Edge risers joining a net's tracks in several channels."""
    for index, name in enumerate(["vcc", "gnd"]):
        net = image(name, side)
        x = side * (EDGE + 1.2 * index)
        levels = [track[net] for track in (BANDS, PLATES, CLOCKS, TAILS, EMITTERS, SUPPLIES) if net in track]
        box("Metal4", x - STUB / 2, min(levels), x + STUB / 2, max(levels))
        stubs.append((net, x, min(levels) - 0.35, max(levels) + 0.35))
        for level in levels:
            taps.setdefault((net, level), []).append(x)


def check():
    """Refuse crossings that would short two nets."""
    for index, (net, x, low, high) in enumerate(stubs):
        for other, x2, low2, high2 in stubs[index + 1:]:
            if other != net and abs(x - x2) < CLEAR and low < high2 and low2 < high:
                raise SystemExit(f"ring_osc layout: stubs of {net} and {other} meet near x = {x:.2f}, {x2:.2f} ({low:.1f} {high:.1f}, {low2:.1f} {high2:.1f})")
    spans = {}
    for (net, level), xs in taps.items():
        for other, low, high in spans.get(level, []):
            if other != net and min(xs) - 1.0 < high and low < max(xs) + 1.0:
                raise SystemExit(f"ring_osc layout: tracks of {net} and {other} overlap at y = {level}")
        spans.setdefault(level, []).append((net, min(xs), max(xs)))


def trunks():
    for (net, level), xs in taps.items():
        box("Metal3", min(xs) - 0.35, level - TRACK / 2, max(xs) + 0.35, level + TRACK / 2)

        # stubs of one net closer than a via pitch share one via
        last = None
        for x in sorted(xs):
            if last is not None and x - last < CLEAR:
                box("Metal4", last, level - 0.3, x + STUB / 2, level + 0.3)
                continue
            stack(x, level, "Metal3", "Metal4")
            last = x


PORTS = ["ckip", "ckin", "ckqp", "ckqn", "band4", "band3", "band2", "band1", "band0", "tune", "ipp", "ipn",
         "vcc", "vdd", "gnd"]


def labels():
    for name in PORTS:
        level, xs = min((level, xs) for (net, level), xs in taps.items() if net == name)
        x = min(xs)
        top.shapes(layer("Metal3", 2)).insert(db.DBox(x - 0.3, level - 0.25, x + 0.3, level + 0.25))
        for purpose in (2, 25):
            top.shapes(layer("Metal3", purpose)).insert(db.DText(name, db.DTrans(x, level)))


def picture(path):
    """The drawn core as a PNG for the documents, with the kit's layer colours."""
    import struct
    import zlib

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(OUTPUT))
    view.load_layer_props(str(KIT.parent / "tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 1000, 720)

    # a text chunk after the header says where the picture comes from
    data = path.read_bytes()
    text = b"Description\0Generated by layout/ring_osc.py --image from the GDS it builds"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    path.write_bytes(data[:33] + chunk + data[33:])


for side in (-1, 1):
    half(side)
    jumpers(side)
shared()
check()
trunks()
labels()
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT}")
if "--image" in sys.argv:
    picture(Path(sys.argv[sys.argv.index("--image") + 1]))
