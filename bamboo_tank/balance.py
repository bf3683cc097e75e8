# Tank balance check

import math
import sys

from bamboo_tank import extracted
from bamboo_tank.arguments import module_parser, parse
from bamboo_tank.extracted import ExtractedError

CELL = "vco_core"
PAIRS = (extracted.TANK, extracted.TAP)
LIMIT = 0.02
PASSED, FAULT, CANNOT_RUN = 0, 1, 2
USAGE = "python -m bamboo_tank.balance NETLIST"


class CannotRun(Exception):
    """A check that cannot reach a verdict."""


def progress(message):
    print(f"balance: {message}", flush=True)


def net_total(pairs, net):
    """Total wiring capacitance of one net, in F.

    The sum of every wiring capacitor with the net at one end, whatever the
    other end. A capacitor between two fragments of the net loads nothing, and
    wiring_pairs leaves it out.
    """
    touching = {pair: value for pair, value in pairs.items() if net in pair}
    if not touching:
        raise CannotRun(f"{net} has no wiring capacitance")
    # Reject what float() reads but no capacitor holds
    for pair, value in touching.items():
        if not math.isfinite(value) or value < 0:
            raise CannotRun(f"the wiring between {pair[0]} and {pair[1]} sums to {value!r} F")
    total = extracted.node_total(pairs, net)
    if total <= 0:
        raise CannotRun(f"{net} has no wiring capacitance above 0 F")
    return total


def difference(first, second):
    """The pair's difference as a fraction of the mean of its two totals.

    The pair balances when this is at most LIMIT, 2 %.
    """
    return abs(first - second) / ((first + second) / 2)


def check(path):
    """Print one line for each pair and return the pairs that do not balance."""
    progress(f"reading {path}")
    try:
        pairs = extracted.wiring_pairs(path, CELL)
    except ExtractedError as error:
        raise CannotRun(str(error)) from None
    progress(f"wiring between {len(pairs)} pairs of nets in {CELL}")
    totals = {net: net_total(pairs, net) for pair in PAIRS for net in pair}
    misses = []
    for first, second in PAIRS:
        fraction = difference(totals[first], totals[second])
        verdict = "PASS" if fraction <= LIMIT else "FAIL"
        progress(f"{first} {totals[first] * 1e15:.3f} fF, {second} {totals[second] * 1e15:.3f} fF, "
                 f"difference {fraction * 100:.2f} %, {verdict}")
        if verdict == "FAIL":
            misses.append(f"{first} and {second} differ by {fraction * 100:.2f} %")
    return misses


def main(argv=None):
    parser = module_parser("python -m bamboo_tank.balance", "Check the wiring balance of outp against outn and "
                           f"tapp against tapn on an extracted vco_core, each pair within {LIMIT * 100:g} %")
    parser.add_argument("netlist", help="extracted netlist of vco_core")
    # Keep argparse's own message on stderr, and the verdict line on stdout
    arguments, status = parse(parser, sys.argv[1:] if argv is None else argv)
    if arguments is None:
        if status:
            progress(f"CANNOT RUN, run as: {USAGE}")
            return CANNOT_RUN
        return PASSED
    try:
        misses = check(arguments.netlist)
    except CannotRun as error:
        progress(f"CANNOT RUN {error}")
        return CANNOT_RUN
    except Exception as error:
        # Treat a crash as an undecided result, never a pass
        progress(f"CANNOT RUN the check stopped on {type(error).__name__}: {error}")
        return CANNOT_RUN
    if misses:
        progress(f"FAIL {', '.join(misses)}, more than {LIMIT * 100:g} % of their mean")
        return FAULT
    progress(f"PASS both pairs within {LIMIT * 100:g} % of their mean")
    return PASSED


if __name__ == "__main__":
    sys.exit(main())
