# Extracted wiring capacitance

import re
import sys
from pathlib import Path

from bamboo_tank import files

# Core nets by the part of the tank they load
TANK = ("outp", "outn")
TAP = ("tapp", "tapn")
TUNE = re.compile(r"^v?tune[0-9a-z_]*$")
INNER = re.compile(r"^net_[0-9a-z_]+$")


class ExtractedError(Exception):
    """An extracted netlist that cannot be read."""


def base_net(name):
    """The schematic net of an extracted net fragment, such as outp for outp__a1."""
    return name.lower().split("__")[0]


def wiring_pairs(path, cell, nets=None):
    """Wiring capacitance between schematic nets of one extracted cell, in F.

    Fragments of one net join under the net's name, and inner device nets join
    under the name other. With nets given, any other net is an error.
    """
    path = Path(path)
    text = files.read_text(path, ExtractedError)
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.MULTILINE | re.IGNORECASE):
        raise ExtractedError(f"{path} holds no .subckt {cell}")
    pairs = {}
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line[:1].lower() != "c":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ExtractedError(f"{path} line {number} is not a capacitor: {line.strip()}")
        try:
            value = float(fields[3])
        except ValueError:
            raise ExtractedError(f"{path} line {number} has no value in farads: {line.strip()}") from None
        ends = []
        for field in fields[1:3]:
            net = base_net(field)
            if INNER.match(net):
                net = "other"
            elif nets is not None and net not in nets:
                raise ExtractedError(f"{path} line {number} joins a net outside the cell's nets: {line.strip()}")
            ends.append(net)
        if ends[0] != ends[1]:
            key = tuple(sorted(ends))
            pairs[key] = pairs.get(key, 0.0) + value
        count += 1
    if count == 0:
        raise ExtractedError(f"{path} holds no wiring capacitors")
    return pairs


def node_total(pairs, net, partner=None, shared=()):
    """Capacitance of a net to AC ground, its antiphase partner counted twice.

    Nets in shared move with this one, so their capacitance does not count.
    """
    total = 0.0
    for (first, second), value in pairs.items():
        if net not in (first, second):
            continue
        other = second if first == net else first
        if other in shared:
            continue
        total += 2 * value if other == partner else value
    return total


def read_node_capacitance(path):
    """Wiring capacitance on one side of an extracted vco_core, in F, by node kind."""
    pairs = wiring_pairs(path, "vco_core")
    nets = {net for pair in pairs for net in pair}
    for net in TANK + TAP:
        if net not in nets:
            raise ExtractedError(f"{path} has no wiring on {net}")
    tunes = sorted(net for net in nets if TUNE.match(net))
    if not tunes:
        raise ExtractedError(f"{path} has no wiring on a tuning net")
    # Average the two sides of each differential node
    tank = (node_total(pairs, "outp", "outn") + node_total(pairs, "outn", "outp")) / 2
    tap = (node_total(pairs, "tapp", "tapn") + node_total(pairs, "tapn", "tapp")) / 2
    # Share each tuning node between the two sides
    tune = sum(node_total(pairs, net, shared=tunes) for net in tunes) / 2
    return {"tank": tank, "tap": tap, "tune": tune}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m bamboo_tank.extracted NETLIST", file=sys.stderr)
        return 2
    try:
        figures = read_node_capacitance(argv[0])
    except ExtractedError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name}_ff = {value * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
