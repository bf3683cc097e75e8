# Bench analysis

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from bamboo_tank import benches
from bamboo_tank.arguments import parse
from bamboo_tank.analysis_startup import (Timing, enable_figures, is_mismatch_sample, measure_enable, measure_startup,
                                          read_balance, startup_figures)
from bamboo_tank.analysis_tuning import lowest_pole, read_response, response_of, tuning_figures
from bamboo_tank.spec import SpecError, read_spec
from bamboo_tank.waveforms import (AnalysisError, WaveformError, inside, nanoseconds, peak_to_peak, reach,
                                   read_waveforms, resolve, rising_crossings, signal_arrays)

DEFAULT_SPEC = "specs/cdr_clock.toml"
CODES = 8
# Codes of each inductor state, for the spacing row
INDUCTOR_STATES = ((0, 1, 2, 3), (4, 5, 6, 7))
# Whole cycles that one frequency needs
LEAST_CYCLES = 20
# Whole cycles that each of a level's three settling windows needs
LEAST_WINDOW_CYCLES = 5
# A level's frequency settles geometrically from window to window. Its settled value is
# extrapolated from three windows where the ratio of their steps lies between 0 and this.
# A last step within the windows' resolution is taken as settled, and so is one within
# SETTLED_STEP_HZ that does not approach geometrically, as a slow drift of the bias does.
MOST_SETTLING_RATIO = 0.9
RESOLUTION_HZ = 20e3
SETTLED_STEP_HZ = 400e3
# With 20 samples a cycle, linear interpolation puts a crossing within 1e-4 of a period
LEAST_SAMPLES_PER_CYCLE = 20
# Largest distance of vtune from its level in a measurement window
VTUNE_TOLERANCE_V = 1e-3


# Frequency

def frequency(time, signal, start, stop, where="the waveform", least=LEAST_CYCLES):
    """Mean frequency over the whole cycles from start to stop, in Hz."""
    crossings = rising_crossings(time, signal, start, stop)
    span = nanoseconds(start, stop)
    if crossings.size == 0:
        raise AnalysisError(f"{where} never crosses zero from {span}")
    cycles = crossings.size - 1
    if cycles < least:
        raise AnalysisError(f"{where} has only {cycles} whole cycles from {span}, at least {least} needed")
    period = (crossings[-1] - crossings[0]) / cycles

    # Check the sampling over the counted cycles
    first = max(np.searchsorted(time, crossings[0]) - 1, 0)
    last = np.searchsorted(time, crossings[-1])
    largest = np.max(np.diff(time[first:last + 1]))
    if largest > period / LEAST_SAMPLES_PER_CYCLE:
        raise AnalysisError(f"{where} has a sample step of {largest * 1e12:.3g} ps from {span}, "
                            f"more than 1/{LEAST_SAMPLES_PER_CYCLE} of its {period * 1e12:.4g} ps period")
    return 1.0 / period


def trapezoidal(frequency_hz, step):
    """The frequency of a tank whose transient the trapezoidal rule read as frequency_hz at a fixed step.

    The rule turns a resonance at omega into one at (2 / h) atan(omega h / 2), which reads
    about (omega h)^2 / 12 low, 0.11 % at 6 GHz with a 3 ps step. A step of 0 leaves the
    frequency as it is.
    """
    if step < 0 or not math.isfinite(step):
        raise AnalysisError(f"a time step of {step!r} s cannot be corrected for")
    if step == 0:
        return frequency_hz
    angle = math.pi * frequency_hz * step
    if angle >= math.pi / 2:
        raise AnalysisError(f"a step of {step * 1e12:g} ps is too coarse for {frequency_hz / 1e9:g} GHz")
    return math.tan(angle) / (math.pi * step)


def settled(first, second, third, where="the level"):
    """The settled value of three successive window frequencies that approach it geometrically."""
    early, late = second - first, third - second
    if abs(late) <= RESOLUTION_HZ:
        return third
    ratio = late / early if early else math.inf
    if 0 < ratio < MOST_SETTLING_RATIO:
        return third + late * ratio / (1 - ratio)
    if abs(late) <= SETTLED_STEP_HZ:
        return third
    raise AnalysisError(f"{where} moves by {early / 1e6:+.4g} and then {late / 1e6:+.4g} MHz over its windows, "
                        f"so it does not settle geometrically")


# Bands staircase

@dataclass(frozen=True)
class Level:
    """One vtune level of the staircase, in V and s."""
    vtune: float
    start: float
    stop: float


def staircase(levels, first, hold):
    """The schedule of levels held in turn for hold seconds each from first."""
    return tuple(Level(float(vtune), first + index * hold, first + (index + 1) * hold)
                 for index, vtune in enumerate(levels))


@dataclass(frozen=True)
class Band:
    """One sub-band: frequencies in Hz at each vtune level in V, swings in V peak-to-peak, and the
    least ibias headroom in V."""
    code: int
    vtune: tuple
    frequencies: tuple
    outp_pp: float
    outn_pp: float
    headroom: float

    @property
    def low(self):
        return self.frequencies[0]

    @property
    def high(self):
        return self.frequencies[-1]

    @property
    def centre(self):
        return (self.low + self.high) / 2

    @property
    def width(self):
        return self.high - self.low

    @property
    def kvco(self):
        """Largest slope between adjacent levels, in Hz/V."""
        return max(abs(f1 - f0) / (v1 - v0) for v0, v1, f0, f1 in zip(
            self.vtune, self.vtune[1:], self.frequencies, self.frequencies[1:]))


def measure_band(code, columns, schedule, settle, step=0.0):
    """The sub-band of one code from its staircase transient at a fixed time step in s.

    Each level is counted over three equal windows from settle after its step, and its
    settled frequency is extrapolated from them and corrected for the trapezoidal rule.
    """
    where = f"code {code}"
    if len(schedule) < 2:
        raise AnalysisError(f"{where}: the staircase needs at least two levels")
    if any(b.vtune <= a.vtune for a, b in zip(schedule, schedule[1:])):
        raise AnalysisError(f"{where}: the staircase levels must rise")
    if any(settle >= level.stop - level.start for level in schedule):
        raise AnalysisError(f"{where}: the settle time {settle * 1e9:g} ns leaves no measurement window")
    try:
        time, outp, outn, vtune, supply, ibias = signal_arrays(columns, "outp", "outn", "vtune", "vdd", "ibias")
    except WaveformError as error:
        raise AnalysisError(f"{where}: {error}") from None
    reach(time, schedule[-1].stop, f"vtune {schedule[-1].vtune:g} V ends")
    differential = outp - outn

    # Count each level after it settles
    frequencies, headroom = [], math.inf
    for level in schedule:
        start, stop = level.start + settle, level.stop
        here = f"{where} at vtune {level.vtune:g} V"
        window = inside(time, start, stop)
        distance = np.max(np.abs(vtune[window] - level.vtune)) if window.size else np.inf
        if distance > VTUNE_TOLERANCE_V:
            raise AnalysisError(f"{here}: v(vtune) is {distance * 1e3:.3g} mV off its level from "
                                f"{nanoseconds(start, stop)}, so the schedule does not match the deck")
        width = (stop - start) / 3
        windows = [frequency(time, differential, start + index * width, start + (index + 1) * width, here,
                             LEAST_WINDOW_CYCLES) for index in range(3)]
        frequencies.append(trapezoidal(settled(*windows, here), step))
        headroom = min(headroom, float(np.min(supply[window] - ibias[window])))

    # Measure the swing in the last window
    last = schedule[-1]
    outp_pp = peak_to_peak(time, outp, last.start + settle, last.stop, f"{where} v(outp)")
    outn_pp = peak_to_peak(time, outn, last.start + settle, last.stop, f"{where} v(outn)")
    band = Band(code, tuple(level.vtune for level in schedule), tuple(frequencies), outp_pp, outn_pp, headroom)
    if band.high <= band.low:
        raise AnalysisError(f"{where}: the frequency at {last.vtune:g} V, {band.high / 1e9:.6g} GHz, "
                            f"is not above that at {schedule[0].vtune:g} V, {band.low / 1e9:.6g} GHz")
    return band


def overlaps(bands):
    """Overlap of each two sub-bands adjacent in frequency, as a share of the wider one, in %."""
    ordered = sorted(bands, key=lambda band: band.centre)
    found = []
    for lower, upper in zip(ordered, ordered[1:]):
        shared = min(lower.high, upper.high) - max(lower.low, upper.low)
        found.append((lower.code, upper.code, 100 * shared / max(lower.width, upper.width)))
    return found


def spacing_deviations(bands):
    """Deviation of each capacitor-code step between centres from the mean step of its inductor state, in %."""
    centres = {band.code: band.centre for band in bands}
    found = []
    for codes in INDUCTOR_STATES:
        steps = [centres[b] - centres[a] for a, b in zip(codes, codes[1:])]
        mean = sum(steps) / len(steps)
        if mean <= 0:
            raise AnalysisError(f"the sub-band centres of codes {codes[0]} to {codes[-1]} do not rise with the code")
        found += [(a, b, 100 * abs(step - mean) / mean) for a, b, step in zip(codes, codes[1:], steps)]
    return found


def band_figures(bands):
    """The rows of the bands bench, in GHz, % and MHz/V."""
    codes = sorted(band.code for band in bands)
    if codes != list(range(CODES)):
        raise AnalysisError(f"the bands bench needs codes 0 to {CODES - 1} once each, not {codes}")
    return {
        "fmin_ghz": min(band.low for band in bands) / 1e9,
        "fmax_ghz": max(band.high for band in bands) / 1e9,
        "overlap_min_pct": min(share for _, _, share in overlaps(bands)),
        "spacing_dev_pct": max(deviation for _, _, deviation in spacing_deviations(bands)),
        "kvco_max_mhz_per_v": max(band.kvco for band in bands) / 1e6,
        "ibias_headroom_v": min(band.headroom for band in bands),
    }


def code_figures(band):
    """Edges, Kvco and swing of one sub-band, as printed."""
    return {
        f"code{band.code}_low_ghz": band.low / 1e9,
        f"code{band.code}_high_ghz": band.high / 1e9,
        f"code{band.code}_kvco_mhz_per_v": band.kvco / 1e6,
        f"code{band.code}_outp_pp_v": band.outp_pp,
        f"code{band.code}_outn_pp_v": band.outn_pp,
    }


# Command line

def run_bands(arguments, specification):
    schedule = staircase(specification.vtune.levels_v, arguments.first, arguments.hold)
    bands = []
    for code, name in enumerate(arguments.waveforms):
        columns = read_waveforms(resolve(name))
        try:
            band = measure_band(code, columns, schedule, arguments.settle, arguments.step)
        except WaveformError as error:
            raise AnalysisError(f"{name}: {error}") from None
        print(f"bands: code {code} from {name}: {band.low / 1e9:.6g} to {band.high / 1e9:.6g} GHz, "
              f"Kvco {band.kvco / 1e6:.4g} MHz/V", file=sys.stderr)
        bands.append(band)
    figures = band_figures(bands)
    for band in bands:
        figures.update(code_figures(band))
    return figures


def run_startup(arguments, specification):
    timing = Timing(arguments.enable_at, specification.startup.after_enable_ns * 1e-9, arguments.disable_at)
    if len(arguments.waveforms) % 2:
        raise AnalysisError(f"the start-up runs come in pairs, en rising and settled, not {len(arguments.waveforms)} files")

    # Measure only the swing of a mismatch sample, whose deck skips the settled runs
    offset = read_balance(resolve(arguments.balance))
    if is_mismatch_sample(offset):
        print(f"startup: balance offset {offset * 1e3:.4g} mV, a mismatch sample, so only the swing "
              f"after en rises is measured", file=sys.stderr)
        vpps = []
        for enable_name in arguments.waveforms[::2]:
            name = enable_name.removesuffix(".txt").removesuffix("_enable")
            vpps.append(measure_enable(name, read_waveforms(resolve(enable_name)), timing))
            print(f"startup: {name}: {vpps[-1]:.4g} Vpp at {timing.after_enable * 1e9:g} ns", file=sys.stderr)
        return enable_figures(vpps)
    print(f"startup: balance offset {offset * 1e3:.4g} mV, a nominal run", file=sys.stderr)
    runs = []
    for enable_name, settled_name in zip(arguments.waveforms[::2], arguments.waveforms[1::2]):
        name = enable_name.removesuffix(".txt").removesuffix("_enable")
        run = measure_startup(name, read_waveforms(resolve(enable_name)), read_waveforms(resolve(settled_name)),
                              timing, arguments.supply, arguments.stress)
        print(f"startup: {name}: {run.vpp:.4g} Vpp at {timing.after_enable * 1e9:g} ns, "
              f"{run.idd * 1e3:.4g} mA, loop gain {run.loop_gain:.4g}, stress {run.stress:.4g} V, "
              f"ibias headroom {run.headroom:.4g} V", file=sys.stderr)
        runs.append(run)
    return startup_figures(runs)


def run_tuning(arguments, specification):
    runs = {}
    for name in arguments.waveforms:
        frequency, responses = read_response(resolve(name))
        runs[name] = (frequency, response_of(responses, arguments.net, name))
        pole, misfit = lowest_pole(*runs[name], name)
        print(f"tuning: {name}: lowest pole {pole / 1e6:.4g} MHz, misfit {100 * misfit:.3g} %", file=sys.stderr)
    pole, name = tuning_figures(runs)
    print(f"tuning: lowest pole over the runs in {name}", file=sys.stderr)
    return {"tuning_pole_mhz": pole}


def complete(arguments, specification):
    """Fill what the decks of --sizing take, where it is not given, and fail on what is still missing."""
    defaults = {}
    if arguments.sizing is not None:
        try:
            settings = benches.bench_settings(arguments.sizing, arguments.spec)
        except benches.BenchError as error:
            raise AnalysisError(str(error)) from None
        if arguments.bench == "bands":
            defaults = {"first": benches.BANDS_FIRST_S, "hold": benches.BANDS_HOLD_S,
                        "settle": benches.BANDS_SETTLE_S, "step": benches.BANDS_STEP_S,
                        "waveforms": benches.bands_files()}
        elif arguments.bench == "startup":
            enable_at, _, disable_at, _ = benches.startup_times(specification)
            defaults = {"enable_at": enable_at, "disable_at": disable_at, "supply": benches.SUPPLY,
                        "balance": benches.BALANCE_FILE,
                        "stress": list(settings.stress_pairs), "waveforms": benches.startup_files(specification)}
        else:
            defaults = {"waveforms": benches.tuning_files()}
    for name, value in defaults.items():
        if getattr(arguments, name) in (None, []):
            setattr(arguments, name, value)
    missing = [name for name, value in vars(arguments).items() if value is None and name != "sizing"]
    if missing or not arguments.waveforms:
        shown = ", ".join(f"--{name.replace('_', '-')}" for name in missing + ([] if arguments.waveforms else ["waveforms"]))
        raise AnalysisError(f"give {shown}, or --sizing")
    if arguments.bench == "bands" and len(arguments.waveforms) != CODES:
        raise AnalysisError(f"the bands bench takes {CODES} waveform files, one per code, not {len(arguments.waveforms)}")


def seconds(text):
    """A time in s that is finite and not negative."""
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time in s")
    return value


def node_pair(text):
    """Two node names given as A:B."""
    names = text.split(":")
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not two nodes given as A:B")
    return tuple(names)


def parser():
    top = argparse.ArgumentParser(formatter_class=argparse.ArgumentDefaultsHelpFormatter, prog="python -m bamboo_tank.analysis", description="Analysis of the core's benches")
    top.add_argument("--spec", default=DEFAULT_SPEC, help="specification with the vtune levels and the start-up time")
    top.add_argument("--sizing", help="sizing.json whose decks wrote the waveforms, which gives the schedule, "
                                      "files and stress pairs that are not given")
    commands = top.add_subparsers(dest="bench", required=True)

    # Bands staircase
    bands = commands.add_parser("bands", formatter_class=argparse.ArgumentDefaultsHelpFormatter, help="sub-bands from one staircase transient per code")
    bands.add_argument("--first", type=seconds, help="start of the first level, in s")
    bands.add_argument("--hold", type=seconds, help="time each level is held, in s")
    bands.add_argument("--settle", type=seconds, help="time left out at the start of each level, in s")
    bands.add_argument("--step", type=seconds, help="fixed time step of the transient, in s, which the frequency "
                                                   "is corrected for; 0 leaves it as read")
    bands.add_argument("waveforms", nargs="*",
                       help="wrdata files of codes 0 to 7, with v(outp), v(outn) and v(vtune)")
    bands.set_defaults(run=run_bands)

    # Start-up runs
    startup = commands.add_parser("startup", formatter_class=argparse.ArgumentDefaultsHelpFormatter, help="start-up figures, worst over the runs")
    startup.add_argument("--enable-at", type=seconds, help="time en rises in the en-rising runs, in s")
    startup.add_argument("--disable-at", type=seconds, help="time en falls in the settled runs, in s")
    startup.add_argument("--supply", help="voltage source whose current feeds the core")
    startup.add_argument("--stress", type=node_pair, action="append",
                         help="two nodes A:B whose voltage difference counts as device stress")
    startup.add_argument("--balance", help="op wrdata file of the balanced point, which tells a mismatch sample")
    startup.add_argument("waveforms", nargs="*",
                         help="wrdata files of the runs in pairs, each case's en-rising run with v(outp), v(outn) "
                              "and v(en), then its settled run with those, v(vdd), v(ibias), the supply current "
                              "and the stress nodes")
    startup.set_defaults(run=run_startup)

    # Tuning path
    tuning = commands.add_parser("tuning", formatter_class=argparse.ArgumentDefaultsHelpFormatter, help="lowest pole of the path from vtune to a varactor gate")
    tuning.add_argument("--net", default="xdut.varactor_gate_p", help="varactor gate net of the ac runs")
    tuning.add_argument("waveforms", nargs="*", help="ac wrdata files of the runs, with the gate's response")
    tuning.set_defaults(run=run_tuning)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments, status = parse(parser(), argv)
    if arguments is None:
        return status
    try:
        specification = read_spec(arguments.spec)
    except SpecError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 2
    try:
        complete(arguments, specification)
    except AnalysisError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 2
    try:
        figures = arguments.run(arguments, specification)
    except WaveformError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
