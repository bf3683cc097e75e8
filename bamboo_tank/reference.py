# Reference runs of the core

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from bamboo_tank import benches, processes
from bamboo_tank.analysis import frequency, measure_band, staircase, trapezoidal
from bamboo_tank.analysis_startup import Timing, measure_startup
from bamboo_tank.analysis_tuning import read_response, response_of
from bamboo_tank.kit import KitError, log_problems, ngspice_path
from bamboo_tank.render import render
from bamboo_tank.waveforms import AnalysisError, WaveformError, read_waveforms, signal_arrays

COMMAND = "python -m bamboo_tank.reference"

# Tank admittance sweep about the resonance
LOOP_GAIN_START_HZ = 2e9
LOOP_GAIN_STOP_HZ = 10e9
LOOP_GAIN_POINTS = 4001

# Fixed-vtune transients hold one level for this many staircase holds, and count the last
# FIXED_WINDOW_S, where the gates have settled for over ten time constants
FIXED_HOLDS = 6
FIXED_WINDOW_S = 10e-9
# Levels that the staircase is compared at, besides the two of its steepest step
COMPARED_LEVELS_V = (0.0, 0.6, 1.2)

# Tolerances of the comparisons
EDGE_TOLERANCE_HZ = 1e6
KVCO_TOLERANCE = 0.01
LOOP_GAIN_TOLERANCE = 0.10
SWING_TOLERANCE = 0.01
CHEAP_LOOP_GAIN_TOLERANCE = 0.02

# The long benches of commit 471f929, which the cheaper ones are compared with once: the
# staircase from 15 ns in holds of 13 ns counted from 8 ns after each step at 2 ps, and the
# start-up runs with en rising at 5 ns and falling at 20 ns at 2 ps
LONG_BANDS = {"first": 15e-9, "hold": 13e-9, "settle": 8e-9, "step": 2e-12}
LONG_ENABLE_AT_S = 5e-9
LONG_DISABLE_AT_S = 20e-9


class ReferenceError(Exception):
    """A reference run that failed or cannot be read."""


# Loop gain from the tank admittance

@dataclasses.dataclass(frozen=True)
class Resonance:
    """The tank about its resonance: Hz, S, F and the envelope's rate in 1/s, negative for a decay."""
    frequency: float
    conductance: float
    capacitance: float

    @property
    def rate(self):
        return -self.conductance / (2 * self.capacitance)


def resonance(frequency, impedance, where="the tank"):
    """Where the differential admittance Y = G + j (w C - 1 / (w L)) is real, with its G and C.

    At that frequency dIm(Y)/dw is C + 1 / (w^2 L), which is 2 C.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or np.any(impedance == 0):
        raise ReferenceError(f"{where}: the sweep needs three or more rising frequencies with a non-zero impedance")
    admittance = 1.0 / impedance
    omega = 2 * np.pi * frequency
    crossing = np.nonzero((admittance.imag[:-1] < 0) & (admittance.imag[1:] >= 0))[0]
    if crossing.size != 1:
        raise ReferenceError(f"{where}: the admittance turns from inductive to capacitive {crossing.size} times "
                             f"from {frequency[0]:g} to {frequency[-1]:g} Hz, not once")
    index = crossing[0]
    share = -admittance.imag[index] / (admittance.imag[index + 1] - admittance.imag[index])
    centre = omega[index] + share * (omega[index + 1] - omega[index])
    conductance = float(np.interp(centre, omega, admittance.real))
    slope = float(np.interp(centre, omega, np.gradient(admittance.imag, omega)))
    if slope <= 0:
        raise ReferenceError(f"{where}: the susceptance does not rise through the resonance")
    return Resonance(centre / (2 * np.pi), conductance, slope / 2)


def loop_gain(enabled, disabled):
    """One plus the ratio of the growth rate with en high to the decay rate with en low."""
    if enabled.rate <= 0:
        raise ReferenceError(f"the tank does not grow about its balanced point, its conductance is "
                             f"{enabled.conductance * 1e3:.4g} mS")
    if disabled.rate >= 0:
        raise ReferenceError(f"the tank does not decay with en low, its conductance is "
                             f"{disabled.conductance * 1e3:.4g} mS")
    return 1.0 + enabled.rate / -disabled.rate


# Runs

def core_file(core, bank, folder):
    """The core and bank subcircuits in one file of the run's folder."""
    path = Path(folder) / "core.spice"
    try:
        path.write_text(Path(core).read_text() + Path(bank).read_text())
    except OSError as error:
        raise ReferenceError(f"cannot read the netlists: {error}") from None
    return path


def run_ngspice(folder, name, text):
    """Run one deck in its own folder with one thread, and fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    try:
        result = processes.run([ngspice_path(), "-b", name], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except KitError as error:
        raise ReferenceError(str(error)) from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log_problems(log) if "warning" not in line.lower()]
    if result.returncode != 0 or problems:
        raise ReferenceError(f"ngspice failed in {folder / name}: " + ("; ".join(problems[:3]) or log[-500:]))


@dataclasses.dataclass(frozen=True)
class Setup:
    """What every reference run takes."""
    settings: object
    core: Path
    bank: Path
    folder: Path

    def corner(self, name):
        found = {corner.name: corner for corner in self.settings.spec.corners}
        if name not in found:
            raise ReferenceError(f"the specification has no corner {name}, only {', '.join(found)}")
        return found[name]

    def prepare(self, folder):
        """A run folder with the spiral model and the core."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        spiral = folder / benches.SPIRAL_FILE
        spiral.write_text(benches.spiral_model(self.settings))
        return spiral, core_file(self.core, self.bank, folder)


def run_loop_gain(setup, corner_name, code, vtune):
    """Loop gain of one code from the tank admittance with en high and with en low."""
    folder = setup.folder / f"loop_gain_{corner_name}_code{code}_vtune{round(vtune * 1000)}mv"
    spiral, core = setup.prepare(folder)
    values = benches.deck_values(setup.settings, spiral, "standalone", setup.corner(corner_name), core, (code,),
                                 command=COMMAND)
    values.update(vtune=f"{vtune:g}", points=LOOP_GAIN_POINTS, ac_start=f"{LOOP_GAIN_START_HZ:g}",
                  ac_stop=f"{LOOP_GAIN_STOP_HZ:g}")
    run_ngspice(folder, "loop_gain.sp", render("reference_loop_gain.sp.j2", **values))
    found = {}
    for enabled in (1, 0):
        try:
            sweep, responses = read_response(folder / f"loop_gain_en{enabled}.txt")
        except AnalysisError as error:
            raise ReferenceError(str(error)) from None
        where = f"code {code} at {corner_name} with en {'high' if enabled else 'low'}"
        impedance = response_of(responses, "outp", where) - response_of(responses, "outn", where)
        found[enabled] = resonance(sweep, impedance, where)
    return found[1], found[0], loop_gain(found[1], found[0])


def run_staircase(setup, corner_name, code):
    """The sub-band of one code from the bands staircase."""
    folder = setup.folder / f"staircase_{corner_name}_code{code}"
    spiral, core = setup.prepare(folder)
    deck = benches.render_deck("bands", setup.settings, spiral, "standalone", setup.corner(corner_name), core,
                               codes=(code,), command=COMMAND)
    run_ngspice(folder, "bands.sp", deck)
    schedule = staircase(setup.settings.spec.vtune.levels_v, benches.BANDS_FIRST_S, benches.BANDS_HOLD_S)
    try:
        return measure_band(code, read_waveforms(folder / f"bands_code{code}.txt"), schedule, benches.BANDS_SETTLE_S,
                            benches.BANDS_STEP_S)
    except WaveformError as error:
        raise ReferenceError(f"{folder}: {error}") from None


def run_fixed(setup, corner_name, code, vtune):
    """Frequency of one code with vtune held at one level, counted over the last hold."""
    folder = setup.folder / f"fixed_{corner_name}_code{code}_vtune{round(vtune * 1000)}mv"
    spiral, core = setup.prepare(folder)
    deck = benches.render_deck("bands", setup.settings, spiral, "standalone", setup.corner(corner_name), core,
                               codes=(code,), levels=[vtune] * FIXED_HOLDS, command=COMMAND)
    run_ngspice(folder, "bands.sp", deck)
    try:
        time, outp, outn = signal_arrays(read_waveforms(folder / f"bands_code{code}.txt"), "outp", "outn")
        stop = benches.BANDS_FIRST_S + FIXED_HOLDS * benches.BANDS_HOLD_S
        counted = frequency(time, outp - outn, stop - FIXED_WINDOW_S, stop, f"code {code} at vtune {vtune:g} V")
        return trapezoidal(counted, benches.BANDS_STEP_S)
    except WaveformError as error:
        raise ReferenceError(f"{folder}: {error}") from None


# Comparisons

@dataclasses.dataclass(frozen=True)
class Comparison:
    name: str
    measured: float
    reference: float
    tolerance: float
    unit: str
    relative: bool = False

    @property
    def passed(self):
        allowed = self.tolerance * abs(self.reference) if self.relative else self.tolerance
        return abs(self.measured - self.reference) <= allowed

    def line(self):
        shown = f"{100 * self.tolerance:g} %" if self.relative else f"{self.tolerance:g} {self.unit}"
        return (f"{self.name}: bench {self.measured:.6f} {self.unit}, reference {self.reference:.6f} {self.unit}, "
                f"difference {self.measured - self.reference:+.6f} {self.unit}, tolerance {shown}, "
                f"{'ok' if self.passed else 'MISS'}")


def steepest_step(band):
    """The two levels of the band's steepest step, in V."""
    slopes = [abs(f1 - f0) / (v1 - v0) for v0, v1, f0, f1 in zip(band.vtune, band.vtune[1:], band.frequencies,
                                                                  band.frequencies[1:])]
    index = int(np.argmax(slopes))
    return band.vtune[index], band.vtune[index + 1]


def staircase_comparisons(band, fixed):
    """The staircase's levels and Kvco against fixed-vtune frequencies by level in V."""
    found = []
    for level in COMPARED_LEVELS_V:
        if level not in fixed:
            raise ReferenceError(f"no fixed-vtune run at {level:g} V")
        found.append(Comparison(f"code {band.code} at {level:g} V", band.frequencies[band.vtune.index(level)] / 1e6,
                                fixed[level] / 1e6, EDGE_TOLERANCE_HZ / 1e6, "MHz"))
    low, high = steepest_step(band)
    if low not in fixed or high not in fixed:
        raise ReferenceError(f"no fixed-vtune runs at the steepest step's {low:g} and {high:g} V")
    reference = abs(fixed[high] - fixed[low]) / (high - low)
    found.append(Comparison(f"code {band.code} Kvco over {low:g} to {high:g} V", band.kvco / 1e6, reference / 1e6,
                            KVCO_TOLERANCE, "MHz/V", relative=True))
    return found


def compare_staircase(setup, corner_name, codes, jobs):
    """Run the staircase and the fixed-vtune transients of each code side by side, and compare."""
    with processes.pool(jobs) as pool:
        staircases = {code: pool.submit(run_staircase, setup, corner_name, code) for code in codes}
        levels = {code: set(COMPARED_LEVELS_V) for code in codes}
        fixed = {(code, level): pool.submit(run_fixed, setup, corner_name, code, level)
                 for code in codes for level in levels[code]}
        # Add the steepest step of each staircase once it is known
        for code in codes:
            band = staircases[code].result()
            print(f"reference: code {code} staircase done, Kvco {band.kvco / 1e6:.4g} MHz/V", flush=True)
            for level in steepest_step(band):
                if (code, level) not in fixed:
                    fixed[(code, level)] = pool.submit(run_fixed, setup, corner_name, code, level)
        comparisons = []
        for code in codes:
            frequencies = {level: fixed[(key, level)].result() for key, level in fixed if key == code}
            comparisons += staircase_comparisons(staircases[code].result(), frequencies)
    return comparisons


def cheap_comparisons(long_bands, cheap_bands, long_runs, cheap_runs):
    """Each code's edges, Kvco and swing, and each start-up case's swing and loop gain, cheap against long."""
    found = []
    for code, (long, cheap) in enumerate(zip(long_bands, cheap_bands)):
        for edge, name in ((0, "lower"), (-1, "upper")):
            found.append(Comparison(f"code {code} {name} edge", cheap.frequencies[edge] / 1e6,
                                    long.frequencies[edge] / 1e6, EDGE_TOLERANCE_HZ / 1e6, "MHz"))
        found.append(Comparison(f"code {code} Kvco", cheap.kvco / 1e6, long.kvco / 1e6, KVCO_TOLERANCE, "MHz/V",
                                relative=True))
        found.append(Comparison(f"code {code} swing", cheap.outp_pp, long.outp_pp, SWING_TOLERANCE, "V",
                                relative=True))
    for name, long in long_runs.items():
        if name not in cheap_runs:
            raise ReferenceError(f"the cheap start-up runs lack {name}")
        cheap = cheap_runs[name]
        found.append(Comparison(f"{name} swing at 20 ns", cheap.vpp, long.vpp, SWING_TOLERANCE, "V", relative=True))
        found.append(Comparison(f"{name} loop gain", cheap.loop_gain, long.loop_gain, CHEAP_LOOP_GAIN_TOLERANCE, "",
                                relative=True))
    return found


def read_bands(folder, first, hold, settle, step, levels):
    """The eight sub-bands of a bands run's folder."""
    schedule = staircase(levels, first, hold)
    try:
        return [measure_band(code, read_waveforms(Path(folder) / name), schedule, settle, step)
                for code, name in enumerate(benches.bands_files())]
    except WaveformError as error:
        raise ReferenceError(f"{folder}: {error}") from None


def read_startup(folder, timing, settings):
    """The start-up cases of a start-up run's folder, by case name."""
    files = benches.startup_files(settings.spec)
    runs = {}
    try:
        for enable, settled in zip(files[::2], files[1::2]):
            name = enable.removesuffix("_enable.txt")
            runs[name] = measure_startup(name, read_waveforms(Path(folder) / enable),
                                         read_waveforms(Path(folder) / settled), timing, benches.SUPPLY,
                                         settings.stress_pairs)
    except WaveformError as error:
        raise ReferenceError(f"{folder}: {error}") from None
    return runs


def compare_cheap(settings, long_bands, cheap_bands, long_startup, cheap_startup):
    """The cheaper benches' figures against the long benches' on the waveforms of one corner's runs."""
    levels = settings.spec.vtune.levels_v
    after = settings.spec.startup.after_enable_ns * 1e-9
    long = read_bands(long_bands, levels=levels, **LONG_BANDS)
    cheap = read_bands(cheap_bands, benches.BANDS_FIRST_S, benches.BANDS_HOLD_S, benches.BANDS_SETTLE_S,
                       benches.BANDS_STEP_S, levels)
    enable_at, _, disable_at, _ = benches.startup_times(settings.spec)
    long_runs = read_startup(long_startup, Timing(LONG_ENABLE_AT_S, after, LONG_DISABLE_AT_S), settings)
    cheap_runs = read_startup(cheap_startup, Timing(enable_at, after, disable_at), settings)
    return cheap_comparisons(long, cheap, long_runs, cheap_runs)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(formatter_class=argparse.ArgumentDefaultsHelpFormatter, prog=COMMAND, description="Second simulations that the core's benches are "
                                                               "compared with once")
    parser.add_argument("--sizing", default="design/sizing.json")
    parser.add_argument("--spec", default="specs/cdr_clock.toml")
    parser.add_argument("--core", default="build/netlist/vco_core.spice")
    parser.add_argument("--bank", default="build/netlist/vco_bank.spice")
    parser.add_argument("--out", default="build/reference", help="folder of the runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="runs side by side")
    commands = parser.add_subparsers(dest="what", required=True)
    gain = commands.add_parser("loop-gain", formatter_class=argparse.ArgumentDefaultsHelpFormatter, help="loop gain from the tank admittance of one code")
    gain.add_argument("--code", type=int, default=4)
    gain.add_argument("--vtune", type=float, default=0.0)
    gain.add_argument("--bench", type=float, help="the start-up bench's loop gain of that case, to compare with")
    stair = commands.add_parser("staircase", formatter_class=argparse.ArgumentDefaultsHelpFormatter, help="the bands staircase against fixed-vtune transients")
    stair.add_argument("--codes", type=int, nargs="+", default=[0, 7])
    cheap = commands.add_parser("cheap", formatter_class=argparse.ArgumentDefaultsHelpFormatter, help="the cheaper benches against the long ones, on the waveforms of "
                                              "one corner's runs of each")
    for name in ("long-bands", "cheap-bands", "long-startup", "cheap-startup"):
        cheap.add_argument(f"--{name}", required=True, help=f"folder of the {name.replace('-', ' ')} run's waveforms")
    arguments = parser.parse_args(argv)
    try:
        settings = benches.bench_settings(arguments.sizing, arguments.spec)
    except benches.BenchError as error:
        print(f"reference: {error}", file=sys.stderr)
        return 2
    setup = Setup(settings, Path(arguments.core), Path(arguments.bank), Path(arguments.out))
    try:
        if arguments.what == "loop-gain":
            enabled, disabled, gain = run_loop_gain(setup, arguments.corner, arguments.code, arguments.vtune)
            for state, found in (("high", enabled), ("low", disabled)):
                print(f"reference: en {state}: resonance {found.frequency / 1e9:.5f} GHz, conductance "
                      f"{found.conductance * 1e3:.5f} mS, capacitance {found.capacitance * 1e15:.3f} fF, "
                      f"envelope rate {found.rate:.5e} 1/s")
            print(f"reference: loop gain of code {arguments.code} at vtune {arguments.vtune:g} V at "
                  f"{arguments.corner}: {gain:.4f}")
            comparisons = ([Comparison(f"loop gain of code {arguments.code}", arguments.bench, gain,
                                       LOOP_GAIN_TOLERANCE, "", relative=True)] if arguments.bench is not None else [])
        elif arguments.what == "staircase":
            comparisons = compare_staircase(setup, arguments.corner, arguments.codes, arguments.jobs)
        else:
            comparisons = compare_cheap(settings, arguments.long_bands, arguments.cheap_bands,
                                        arguments.long_startup, arguments.cheap_startup)
    except (ReferenceError, AnalysisError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    for comparison in comparisons:
        print(f"reference: {comparison.line()}")
    return 0 if all(comparison.passed for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
