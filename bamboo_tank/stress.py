# Bank device stress

import sys

from bamboo_tank.arguments import module_parser, parse
from bamboo_tank.waveforms import WaveformError, column, read_waveforms, resolve

# Nets of the bank bench
OFF_NETS = ["xoff.d0p", "xoff.d0n", "xoff.d1p", "xoff.d1n"]
ON_NETS = ["xon.d0p", "xon.d0n", "xon.d1p", "xon.d1n"]
PAIRS = [("d0p", "d0n"), ("d1p", "d1n")]
LEAST_SAMPLES = 100


def stress_figures(columns, settle):
    """Worst voltages across the bank switches after time settle."""
    time = columns["time"]
    window = [index for index, value in enumerate(time) if value >= settle]
    if len(window) < LEAST_SAMPLES:
        raise WaveformError(f"only {len(window)} samples after {settle:g} s, at least {LEAST_SAMPLES} needed")
    off_gate, on_gate = column(columns, "goff"), column(columns, "gon")
    off = {net: column(columns, net) for net in OFF_NETS}
    on = {net: column(columns, net) for net in ON_NETS}

    # Gate to drain or source of the off switches
    off_gate_drain = max(off[net][k] - off_gate[k] for net in OFF_NETS for k in window)
    # Drain to source of the off switches
    off_drain_source = max(abs(off[f"xoff.{p}"][k] - off[f"xoff.{n}"][k]) for p, n in PAIRS for k in window)
    # Gate to drain or source of the on switches
    on_gate_drain = max(on_gate[k] - on[net][k] for net in ON_NETS for k in window)
    # Lowest drain or source of the off switches
    off_drain_min = min(off[net][k] for net in OFF_NETS for k in window)
    return {
        "off_gate_drain_max_v": off_gate_drain,
        "off_drain_source_max_v": off_drain_source,
        "on_gate_drain_max_v": on_gate_drain,
        "off_drain_min_v": off_drain_min,
        "stress_max_v": max(off_gate_drain, off_drain_source, on_gate_drain),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = module_parser("python3 -m bamboo_tank.stress",
                           "Worst voltages across the bank switches of a bank stress run")
    parser.add_argument("waveforms", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("settle", help="time from which the voltages count, in s")
    arguments, status = parse(parser, argv)
    if arguments is None:
        return status
    try:
        settle = float(arguments.settle)
        figures = stress_figures(read_waveforms(resolve(arguments.waveforms)), settle)
    except ValueError:
        print(f"stress: settle time {arguments.settle!r} is not a number", file=sys.stderr)
        return 2
    except WaveformError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
