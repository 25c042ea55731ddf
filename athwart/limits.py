import argparse
import dataclasses
import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice

HBT_LIMIT = 1.6  # npn13G2 vce_max
MOS_LIMIT = 1.32  # sg13_lv, 1.2 V + 10%
DEVICES = {
    "npn13g2": ("npn13G2", ("c", "b", "e", "bn"), [("c", "e")], HBT_LIMIT),
    "sg13_lv_nmos": ("sg13_lv_nmos", ("d", "g", "s", "b"), list(itertools.combinations("dgsb", 2)), MOS_LIMIT),
    "sg13_lv_pmos": ("sg13_lv_pmos", ("d", "g", "s", "b"), list(itertools.combinations("dgsb", 2)), MOS_LIMIT),
}
UNKNOWN_LIMIT = re.compile(r"npn13g2\w+|pnpmpa|sg13_hv_\w+")
SOURCE_FUNCTION = re.compile(r"(?i)\b(pulse|sin|pwl|exp|sffm|am|trnoise|trrandom|external)\b")
DROPPED_CARDS = re.compile(r"(?i)\.(tran|ac|dc|op|noise|tf|pz|disto|sens|sp|pss|four|meas\w*|print|plot|probe|save|width|end)$")


@dataclasses.dataclass(frozen=True)
class Stress:
    """The largest voltage across one terminal pair of a device, and when it was seen."""

    device: str  # hierarchical instance name, as ngspice names it
    model: str
    pair: str  # terminals, e.g. c-e
    volts: float  # magnitude of the voltage across the pair
    limit: float
    time: float = None  # None at the operating point
    supply: float = None  # vcc at that moment

    @property
    def excess(self):
        return self.volts - self.limit

    @property
    def violated(self):
        return self.volts > self.limit

    def __str__(self):
        when = "at the operating point" if self.time is None else f"at {self.time * 1e9:.4g} ns of the ramp (vcc {self.supply:.3f} V)"
        relation = "above" if self.violated else "within"
        return f"{self.device} ({self.model}) {self.pair}: {self.volts:.3f} V, {relation} {self.limit} V, {when}"


# DECK TEXT


def _logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s+(\$\s|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"a continuation line opens the deck: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _words(line):
    """Split a card into words, keeping {...}, '...' and (...) whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, current = [], 0, ""
    for character in line:
        if character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
        elif character == "'":
            depth += -1 if current.count("'") % 2 else 1
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise ValueError(f"unbalanced brackets or quotes in: {line}")
    return words + [current] * bool(current)


def _is_kit_file(path):
    root = os.environ.get("PDK_ROOT")
    return "/libs.tech/" in str(path) or bool(root) and str(path).startswith(str(Path(root)))


def _read_cards(text, folder, seen=()):
    """Logical lines of the text with the project's own .include files read in.

    .lib lines and the kit's files are left to ngspice, because only the
    kit's device models come from there.
    """
    cards = []
    for line in _logical_lines(text):
        match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if not match:
            cards.append(line)
            continue
        name = Path(os.path.expandvars(match[1]))
        path = name if name.is_absolute() else Path(folder) / name
        if _is_kit_file(path):
            continue
        if not path.is_file():
            raise ValueError(f"cannot read the included file {path}")
        if path.resolve() not in seen:
            cards += _read_cards(path.read_text(errors="replace"), path.parent, (*seen, path.resolve()))
    return cards


# FLATTENING


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    nodes: dict


def _instance(words):
    """(nodes, subcircuit) of an X card."""
    plain = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word)
    if len(plain) < 2:
        raise ValueError(f"cannot read the instance {' '.join(words)}")
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def _subcircuits(cards):
    """{name: (ports, body cards)} of every .subckt, and the top-level cards."""
    found, top, stack = {}, [], []
    for card in cards:
        words = _words(card)
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt without a name: {card}")
            ports = [word.lower() for word in itertools.takewhile(lambda word: "=" not in word and word.lower() != "params:", words[2:])]
            stack.append((words[1].lower(), ports, []))
        elif first == ".ends":
            if not stack:
                raise ValueError("an .ends without its .subckt")
            name, ports, body = stack.pop()
            found.setdefault(name, (ports, body))
        elif stack:
            stack[-1][2].append(words)
        else:
            top.append(words)
    if stack:
        raise ValueError(f"the subcircuit {stack[-1][0]} has no .ends")
    return found, top


def flatten(cards):
    """Every npn13G2 and sg13_lv device of the circuit with its terminal nodes.

    The subcircuits are expanded here in Python, and names follow ngspice:
    the device x1.xq2 is the instance xq2 inside x1, and its inner node n
    is x1.n. Ground is 0, and gnd and .global nodes keep their names.
    """
    subcircuits, top = _subcircuits(cards)
    globals_ = {"0", "gnd"}
    for words in top:
        if words[0].lower() == ".global":
            globals_ |= {word.lower() for word in words[1:]}
    devices = []

    def expand(body, prefix, ports, depth):
        if depth > 50:
            raise ValueError(f"subcircuits nest deeper than 50 levels at {prefix}")
        for words in body:
            if not words[0].lower().startswith("x"):
                continue
            nodes, kind = _instance(words)
            nodes = [_node(node, prefix, ports, globals_) for node in nodes]
            name = prefix + words[0].lower()
            if kind in DEVICES:
                terminals = DEVICES[kind][1]
                if len(nodes) != len(terminals):
                    raise ValueError(f"{name} has {len(nodes)} nodes and {DEVICES[kind][0]} takes {len(terminals)}")
                devices.append(Device(name, kind, dict(zip(terminals, nodes))))
            elif UNKNOWN_LIMIT.fullmatch(kind):
                raise ValueError(f"{name} is a {kind}, whose limits this check does not know")
            elif kind in subcircuits:
                inner_ports, inner_body = subcircuits[kind]
                if len(inner_ports) != len(nodes):
                    raise ValueError(f"{name} has {len(nodes)} nodes and {kind} has {len(inner_ports)} ports")
                expand(inner_body, name + ".", dict(zip(inner_ports, nodes)), depth + 1)

    expand(top, "", {}, 0)
    return devices


def _node(node, prefix, ports, globals_):
    if node in ports:
        return ports[node]
    if node in globals_:
        return "0" if node == "gnd" else node
    return prefix + node


# RAMP DECK


def _ramped_source(words, ramp):
    """The card of a DC source that keeps its DC value for op and ramps from 0 in tran."""
    if len(words) < 4:
        raise ValueError(f"cannot read the source {' '.join(words)}")
    name, plus, minus, rest = words[0], words[1], words[2], words[3:]
    if SOURCE_FUNCTION.search(" ".join(rest)):
        raise ValueError(f"the source {name} has a transient function of its own, so it cannot be ramped")
    if rest[0].lower() == "dc":
        rest = rest[1:]
    elif rest[0].lower().startswith("dc="):
        rest = [rest[0][3:], *rest[1:]]
    if not rest or rest[0].lower() in ("ac", "distof1", "distof2"):
        raise ValueError(f"the source {name} has no DC value")
    value, remainder = rest[0], rest[1:]
    if not re.fullmatch(ngspice.NUMBER + r"[a-zA-Z]*", value) and value[0] not in "{'":
        value = "{" + value + "}"
    return f"{name} {plus} {minus} dc {value} pwl(0 0 {ramp:.6g} {value}) {' '.join(remainder)}".strip()


def ramp_deck(deck_text, folder, sources, nodes, ramp=1e-6, steps=200):
    """The deck that the check runs: the circuit, an op and a ramp of the sources.

    The circuit keeps everything but its own analyses, control blocks,
    measures and output cards. The named top-level sources keep their DC
    value for the op and ramp linearly from 0 to it over ramp seconds in the
    transient, which runs 25% longer with at most ramp / steps a step.
    """
    wanted = {name.lower() for name in sources}
    found, lines, control, depth = set(), ["* device limits"], False, 0
    for card in _logical_lines(deck_text):
        words = _words(card)
        first = words[0].lower()
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        depth += (first == ".subckt") - (first == ".ends")
        if DROPPED_CARDS.fullmatch(first):
            continue
        if depth == 0 and first in wanted:
            if first in found:
                raise ValueError(f"the source {first} is defined twice")
            found.add(first)
            card = _ramped_source(words, ramp)
        lines.append(card)
    if missing := wanted - found:
        raise ValueError(f"the circuit has no top-level source {', '.join(sorted(missing))}")

    for start in range(0, len(nodes), 20):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + 20]))
    step = ramp / steps
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "wrdata limits_op.txt all",
              f"tran {step:.6g} {ramp * 1.25:.6g} 0 {step:.6g}", "wrdata limits_tran.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# CHECK


def _source_node(deck_text, source):
    """The two nodes of a top-level source."""
    depth = 0
    for card in _logical_lines(deck_text):
        words = _words(card)
        first = words[0].lower()
        depth += (first == ".subckt") - (first == ".ends")
        if depth == 0 and first == source.lower() and len(words) > 2:
            return words[1].lower(), words[2].lower()
    raise ValueError(f"the circuit has no top-level source {source}")


def _worst(devices, table, times, supply):
    """The worst moment of every device pair in one analysis."""
    found = []
    for device in devices:
        model, _, pairs, limit = DEVICES[device.kind]
        for first, second in pairs:
            across = np.abs(table[device.nodes[first]] - table[device.nodes[second]])
            index = int(np.argmax(across))
            time = None if times is None else float(times[index])
            found.append(Stress(device.name, model, f"{first}-{second}", float(across[index]), limit, time, float(supply[index])))
    return found


def stresses(deck_text, folder, vcc_source="vcc", vdd_source="vdd", also=(), ramp=1e-6, steps=200, minutes=30,
             settled_op=False):
    """Every checked terminal pair at its worst moment, the least margin first.

    Takes the arguments of check, and runs the same simulation. With
    settled_op, an op that does not converge is replaced by the ramp's last
    point, where the supplies have been at full value for a quarter of the
    ramp. The ramp must then run to its end.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [vcc_source, *([vdd_source] if vdd_source else []), *also]
    devices = flatten(_read_cards(deck_text, folder))
    if not devices:
        raise ValueError("the circuit has no npn13G2 or sg13_lv device")

    supply_plus, supply_minus = _source_node(deck_text, vcc_source)
    nodes = sorted(({node for device in devices for node in device.nodes.values()} | {supply_plus, supply_minus}) - {"0"})
    deck = folder / "limits.sp"
    deck.write_text(ramp_deck(deck_text, folder, sources, nodes, ramp, steps))
    for stale in ("limits_op.txt", "limits_tran.txt"):
        (folder / stale).unlink(missing_ok=True)
    ngspice.run(deck, folder / "limits.log", minutes)

    found = []
    for name, timed in (("limits_op.txt", False), ("limits_tran.txt", True)):
        if not timed and settled_op and not (folder / name).is_file():
            table = ngspice.read_wrdata(folder / "limits_tran.txt", nodes)
            if table["time"][-1] < ramp * 1.25 * (1 - 1e-6):
                raise RuntimeError(f"the op failed and the ramp stopped at {table['time'][-1]:.4g} s")
            table = {node: table[node][-1:] for node in nodes}
            print(f"{folder}: the op did not converge, so the ramp's end stands for it", file=sys.stderr)
        else:
            table = ngspice.read_wrdata(folder / name, nodes)
        table["0"] = np.zeros_like(next(iter(table.values())))
        supply = table[supply_plus] - table[supply_minus]
        found += _worst(devices, table, table["time"] if timed else None, supply)

    # keep the worse of op and ramp, op on a tie
    worst = {}
    for stress in found:
        key = (stress.device, stress.pair)
        if key not in worst or stress.volts > worst[key].volts:
            worst[key] = stress
    return sorted(worst.values(), key=lambda stress: (-stress.excess, stress.device, stress.pair))


def check(deck_text, folder, vcc_source="vcc", vdd_source="vdd", also=(), ramp=1e-6, steps=200, minutes=30):
    """Device-limit violations of a circuit at its operating point and through a vcc ramp.

    deck_text is a deck without its title line: the models header (text or
    .include), the cells, the instances and their supplies. It may hold
    analyses and control blocks, which are left out. vcc_source and
    vdd_source name top-level DC sources of the deck (vdd_source=None when
    there is none), and also names further sources (bias currents, for
    example) that ramp with them. Each named source keeps its DC value for
    the operating point and ramps linearly from 0 to it over ramp seconds,
    in at least steps time steps, in a transient that runs 25% longer.
    ngspice runs in folder, so a relative .include is read from there.

    Returns a list of Stress, one for each device pair above its limit at its
    worst moment, the largest excess over the limit first. Raises ValueError
    on a circuit it cannot read or with no device to check, and
    RuntimeError when ngspice fails.

    A command bench includes the corner's models and its cells by path:

        text = f".include {os.environ['SIGNOFF_HEADER']}\\n.include {os.environ['SIGNOFF_NETLIST']}\\n" + circuit
        violations = limits.check(text, Path(os.environ["SIGNOFF_DIR"]) / "limits", "vvcc", "vvdd")

    A deck bench runs the command line on the deck that signoff wrote, which
    holds the header, .include cells.spice and the bench's cards:

        post = "python3 -m athwart.limits $SIGNOFF_DIR/run.sp --vcc vvcc --vdd vvdd"
    """
    return [stress for stress in stresses(deck_text, folder, vcc_source, vdd_source, also, ramp, steps, minutes) if stress.violated]


# COMMAND LINE


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwart.limits", description="npn13G2 and sg13_lv voltage limits of a deck")
    parser.add_argument("deck", help="a whole deck, title line first (in a deck bench's post: $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--vcc", default="vcc", help="the vcc source (default vcc)")
    parser.add_argument("--vdd", default="vdd", help="the vdd source (default vdd, none when there is none)")
    parser.add_argument("--also", action="append", default=[], help="another source that ramps with vcc")
    parser.add_argument("--minutes", type=float, default=30)
    options = parser.parse_args(arguments)

    try:
        path = Path(options.deck)
        if not path.is_file():
            raise ValueError(f"no deck {path}")
        text = path.read_text(errors="replace").split("\n", 1)
        body = text[1] if len(text) > 1 else ""
        vdd = None if options.vdd.lower() == "none" else options.vdd
        found = stresses(body, path.parent, options.vcc, vdd, options.also, minutes=options.minutes)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"device limits not checked: {error}", file=sys.stderr)
        return 2

    violations = [stress for stress in found if stress.violated]
    for stress in violations:
        print(f"device limit violated: {stress}")
    hbts = {stress.device for stress in found if stress.model == "npn13G2"}
    print(f"device limits: {len(violations)} violations in {len(hbts)} npn13G2 and {len({stress.device for stress in found}) - len(hbts)} sg13_lv devices")
    for model in ("npn13G2", "sg13_lv"):
        least = [stress for stress in found if stress.model.startswith(model)]
        if least:
            print(f"least margin of {model}: {least[0]}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
