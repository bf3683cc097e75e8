# Bank device stress

import argparse
import math
import os
import sys
from pathlib import Path

# Nets of the bank bench
OFF_NETS = ["xoff.d0p", "xoff.d0n", "xoff.d1p", "xoff.d1n"]
ON_NETS = ["xon.d0p", "xon.d0n", "xon.d1p", "xon.d1n"]
PAIRS = [("d0p", "d0n"), ("d1p", "d1n")]
LEAST_SAMPLES = 100


class WaveformError(Exception):
    """A waveform file that cannot be measured."""


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path} names {', '.join(repeated)} more than once in its header")
    if "time" not in names:
        raise WaveformError(f"{path} has no time column in its header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numbers: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    # Refuse time that stands still or runs back, as in a file joined onto itself
    times = columns["time"]
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise WaveformError(f"{path} time does not rise at line {index + 2}")
    return columns


def column(columns, net):
    """One node voltage, by net name with or without v()."""
    for name in (f"v({net})", net):
        if name in columns:
            return columns[name]
    raise WaveformError(f"the waveforms lack v({net})")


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
    parser = argparse.ArgumentParser(prog="python3 -m bamboo_tank.stress",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Worst voltages across the bank switches of a bank stress run")
    parser.add_argument("waveforms", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("settle", help="time from which the voltages count, in s")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments.waveforms) if Path(arguments.waveforms).is_absolute() else folder / arguments.waveforms
    try:
        settle = float(arguments.settle)
        figures = stress_figures(read_waveforms(path), settle)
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
