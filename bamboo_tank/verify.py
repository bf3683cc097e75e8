# Verification runs

import dataclasses
import math
import os
import re
import resource
import shutil
import statistics
import threading
from concurrent.futures import FIRST_COMPLETED, wait
from pathlib import Path

from bamboo_tank import bank, benches, core, datasheet, files, prediction, processes, reference, xschem
from bamboo_tank.analysis import CODES, band_figures, measure_band, staircase
from bamboo_tank.analysis_startup import (Timing, is_mismatch_sample, measure_enable, measure_startup,
                                          read_balance)
from bamboo_tank.sizing_file import SizingError, read_sizing
from bamboo_tank.waveforms import AnalysisError, WaveformError, read_waveforms

COMMAND = "bamboo-tank verify"
DEFAULT_CORNERS = "tt,ff,ss"
DEFAULT_SAMPLES = 40
DEFAULT_SEED = 1
DEFAULT_OUT = "build/verify"
REPORT = "report.md"
PLOT = "bands.png"
# Per-code figures of the corners, which size --calibrate reads
VALUES = "bands_values.csv"
VERIFY_BENCHES = ("bands", "startup")
DATASHEET = "vco_core.yaml"
# CACE's summary prints six decimals
CACE_AGREEMENT = 2e-6

# Rows of the benches, each with its figure
# A row's limit tells whether its worst is its least or its greatest value.
BAND_ROWS = (("coverage_low", "fmin_ghz"), ("coverage_high", "fmax_ghz"), ("overlap", "overlap_min_pct"),
             ("spacing", "spacing_dev_pct"), ("kvco", "kvco_max_mhz_per_v"))
STARTUP_ROWS = (("startup", "vpp_min_v"), ("core_current", "idd_max_ma"), ("startup_gain", "loop_gain_min"))
# A mismatch sample skips the settled runs, so only its swing after en rises is read
SAMPLE_ROWS = BAND_ROWS + (("startup_mismatch", "vpp_min_v"),)
# The wiring source of a sizing solved with no extraction
ESTIMATE = "estimate"
# The vtune level in a start-up case's name, such as startup_code3_vtune1200mv
CASE_LEVEL = re.compile(r"_vtune(-?\d+)mv$")


class VerifyError(Exception):
    """An input that verify cannot run."""


class RunError(VerifyError):
    """A simulation that failed or gave waveforms that cannot be measured."""


# Conditions

@dataclasses.dataclass(frozen=True)
class Condition:
    """One corner, or one mismatch sample at a corner, with its seed."""
    name: str
    corner: object
    seed: int
    sample: int = 0


@dataclasses.dataclass(frozen=True)
class Job:
    condition: Condition
    bench: str
    code: int

    @property
    def label(self):
        return f"{self.condition.name} {self.bench} code {self.code}"


def mismatch_corner(corner):
    """The same corner with the kit's mismatch sections of the MOS, resistor and capacitor models."""
    return dataclasses.replace(corner, process=f"{corner.process}_mismatch", res=f"{corner.res}_mismatch",
                               cap=f"{corner.cap}_mismatch")


def parse_corners(text, specification):
    """The specification's corners named in a comma list, in the order given."""
    names = [name.strip() for name in text.split(",")]
    known = {corner.name: corner for corner in specification.corners}
    if not names or not all(names):
        raise VerifyError(f"--corners {text!r} is not a comma list of corner names")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise VerifyError(f"the specification has no corner {', '.join(unknown)}, only {', '.join(known)}")
    if len(set(names)) != len(names):
        raise VerifyError(f"--corners {text!r} names a corner twice")
    return [known[name] for name in names]


def parse_codes(text):
    """Codes from 0 to 7 in a comma list."""
    try:
        codes = [int(item) for item in text.split(",")]
    except ValueError:
        raise VerifyError(f"--codes {text!r} is not a comma list of codes") from None
    if not codes or any(code not in range(CODES) for code in codes) or len(set(codes)) != len(codes):
        raise VerifyError(f"--codes {text!r} must name codes from 0 to {CODES - 1}, each once")
    return sorted(codes)


def conditions(corners, samples, seed):
    """Each corner's nominal run, then the mismatch samples at the first corner, seeds counted from seed."""
    found = [Condition(corner.name, corner, seed) for corner in corners]
    width = len(str(samples))
    found += [Condition(f"{corners[0].name}_sample_{index:0{width}d}", mismatch_corner(corners[0]), seed + index - 1,
                        index) for index in range(1, samples + 1)]
    return found


# Runs

@dataclasses.dataclass
class Setup:
    settings: object
    core: Path
    spiral: Path
    folder: Path
    keep: bool = False


def prepare(sizing_path, spec_path, out, progress, netlist=None, command=COMMAND):
    """Emit the sizing's views, benches and CACE datasheet into out, and set up the runs.

    The runs take netlist when it is given, else the schematic's netlists.
    """
    settings = benches.bench_settings(sizing_path, spec_path)

    # Emit the schematic, its netlists, the benches and the datasheet
    views = out / "views"
    views.mkdir(parents=True, exist_ok=True)
    core.emit_core(sizing_path, views)
    core_netlist = core.netlist_core(views / "vco_core.sch", views / "vco_core.spice")
    bank_schematic = bank.write_schematic(sizing_path, views / "vco_bank.sch")
    bank_netlist = xschem.netlist_schematic(bank_schematic, views / "vco_bank.spice")
    benches.render_benches(sizing_path, spec_path, out / "benches")
    datasheet_path = out / "cace" / DATASHEET
    datasheet.write_datasheet(sizing_path, spec_path, out / "benches", datasheet_path, views=views,
                              bank_netlist=bank_netlist, command=command)
    progress(f"verify: emitted {core_netlist}, {bank_netlist}, the benches and {datasheet_path}")

    # Set up the runs
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    spiral = runs / benches.SPIRAL_FILE
    spiral.write_text(benches.spiral_model(settings))
    if netlist is None:
        combined = reference.core_file(core_netlist, bank_netlist, runs)
    else:
        combined = runs / "core.spice"
        combined.write_text(files.read_text(netlist, VerifyError))
        if not any(line.lower().split()[:2] == [".subckt", "vco_core"] for line in combined.read_text().splitlines()
                   if line.strip()):
            raise VerifyError(f"{netlist} holds no .subckt vco_core")
        progress(f"verify: the benches run {netlist}")
    return Setup(settings, combined.resolve(), spiral.resolve(), runs), datasheet_path


def deck_of(job, setup):
    return benches.render_deck(job.bench, setup.settings, setup.spiral, "standalone", job.condition.corner,
                               setup.core, codes=(job.code,), command=COMMAND, seed=job.condition.seed)


def measure(job, setup, folder):
    """The figures of one finished run."""
    spec = setup.settings.spec
    if job.bench == "bands":
        schedule = staircase(spec.vtune.levels_v, benches.BANDS_FIRST_S, benches.BANDS_HOLD_S)
        name = folder / f"bands_code{job.code}.txt"
        return measure_band(job.code, read_waveforms(name), schedule, benches.BANDS_SETTLE_S, benches.BANDS_STEP_S)

    # Read a sample's swing alone, as its deck skips the settled runs
    enable_at, _, disable_at, _ = benches.startup_times(spec)
    timing = Timing(enable_at, spec.startup.after_enable_ns * 1e-9, disable_at)
    sample = is_mismatch_sample(read_balance(folder / benches.BALANCE_FILE))
    names = benches.startup_files(spec, (job.code,))
    found = []
    for enable, settled in zip(names[::2], names[1::2]):
        case = enable.removesuffix("_enable.txt")
        if sample:
            found.append(("swing", case, measure_enable(case, read_waveforms(folder / enable), timing)))
        else:
            found.append(("run", case, measure_startup(case, read_waveforms(folder / enable),
                                                       read_waveforms(folder / settled), timing, benches.SUPPLY,
                                                       setup.settings.stress_pairs)))
    return found


def run_job(job, setup, stop):
    """Run one deck in its own folder with one ngspice thread, measure it, and drop its waveforms."""
    if stop.is_set():
        return None
    folder = setup.folder / job.condition.name / f"{job.bench}_code{job.code}"
    if folder.exists():
        shutil.rmtree(folder)
    try:
        reference.run_ngspice(folder, f"{job.bench}.sp", deck_of(job, setup))
        figures = measure(job, setup, folder)
    except (reference.ReferenceError, WaveformError, AnalysisError) as error:
        raise RunError(f"{job.label}: {error}") from None
    if not setup.keep:
        for path in folder.glob("*.txt"):
            if path.name != benches.BALANCE_FILE:
                path.unlink()
    return figures


def run_all(jobs, setup, workers, progress):
    """Run the jobs side by side, and stop at the first that fails."""
    results, stop = {}, threading.Event()
    with processes.pool(workers) as pool:
        pending = {pool.submit(run_job, job, setup, stop): job for job in jobs}
        ended = 0
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                job = pending.pop(future)
                error = future.exception()
                if error is not None:
                    stop.set()
                    for other in pending:
                        other.cancel()
                    raise error if isinstance(error, RunError) else RunError(f"{job.label}: {error}")
                results[job] = future.result()
                ended += 1
                progress(f"verify: run {ended} of {len(jobs)} ended, {job.label}: {summary(job, results[job])}")
    return results


def case_level(case):
    """The vtune level of a start-up case as words, or the case's name where it holds none."""
    found = CASE_LEVEL.search(case)
    return f"vtune {found.group(1)} mV" if found else case


def summary(job, figures):
    if job.bench == "bands":
        return f"{figures.low / 1e9:.4f} to {figures.high / 1e9:.4f} GHz, Kvco {figures.kvco / 1e6:.1f} MHz/V"
    return ", ".join(f"peak-to-peak swing {value.vpp if kind == 'run' else value:.3f} V at {case_level(case)}"
                     for kind, case, value in figures)


# CACE

def cace_reason(netlist, codes):
    """Why CACE cannot run the corners as asked, or None."""
    if netlist is not None:
        return f"the benches run {Path(netlist).as_posix()}, while CACE netlists the schematic itself"
    if codes != list(range(CODES)):
        return (f"only codes {', '.join(str(code) for code in codes)} were asked for, and each parameter of the "
                f"datasheet runs all eight")
    return None


def run_corners_in_cace(datasheet_path, corners, setup, workers, cace, progress):
    """Run each bench at each corner as a parameter of the datasheet, and measure CACE's waveforms.

    It returns the figures by job, or None with the line that says why CACE did not run. CACE's
    own figures of each row must match those of the same waveforms measured here.
    """
    parameters = [f"{bench}_{corner.name}" for corner in corners for bench in VERIFY_BENCHES]
    progress(f"verify: running {', '.join(parameters)} of {datasheet_path} through CACE", )
    found = datasheet.run_cace(datasheet_path, datasheet_path.parent, parameters, jobs=workers,
                               parallel=min(workers, len(parameters)), cace=cace)
    if not found.ran:
        return None, found
    results = {}
    for corner in corners:
        condition = Condition(corner.name, corner, benches.NOISE_SEED)
        for bench in VERIFY_BENCHES:
            folder = datasheet.run_folder(found.folder, f"{bench}_{corner.name}")
            for code in range(CODES):
                job = Job(condition, bench, code)
                try:
                    results[job] = measure(job, setup, folder)
                except (WaveformError, AnalysisError) as error:
                    raise RunError(f"{job.label} in {folder}: {error}") from None
    progress(f"verify: {found.line}")
    return results, found


def check_cace_figures(found, outcomes, corners):
    """Refuse a CACE figure that differs from the one measured here on the same waveforms."""
    for corner in corners:
        outcome = next(item for item in outcomes if item.condition.name == corner.name and not item.condition.sample)
        for bench in VERIFY_BENCHES:
            parameter = f"{bench}_{corner.name}"
            for row, figure in BAND_ROWS if bench == "bands" else STARTUP_ROWS:
                given = found.figures.get(parameter, {}).get(row)
                measured = outcome.rows.get(figure)
                if given is None or measured is None:
                    raise RunError(f"{parameter} lacks {row} in CACE's summary or in its waveforms")
                if abs(given - measured) > CACE_AGREEMENT * max(1.0, abs(measured)):
                    raise RunError(f"CACE gave {row} = {given:.6g} at {corner.name}, and its waveforms give "
                                   f"{measured:.6g}")


# Figures

@dataclasses.dataclass
class Outcome:
    """The figures of one condition: its bands by code, its start-up runs and swings, its rows, and its start-up
    cases by code."""
    condition: Condition
    bands: dict
    runs: list
    swings: list
    rows: dict
    startups: dict = dataclasses.field(default_factory=dict)


def band_rows(bands, codes):
    """The band rows, which need all eight codes."""
    if codes != list(range(CODES)):
        return {}
    return band_figures([bands[code] for code in codes])


def outcome_of(condition, results, codes):
    bands = {job.code: value for job, value in results.items() if job.condition == condition and job.bench == "bands"}
    startups = {job.code: value for job, value in results.items()
                if job.condition == condition and job.bench == "startup"}
    cases = [item for value in startups.values() for item in value]
    runs = [value for kind, _, value in cases if kind == "run"]
    swings = [value.vpp if kind == "run" else value for kind, _, value in cases]
    rows = band_rows(bands, codes)
    if swings:
        rows["vpp_min_v"] = min(swings)
    if runs and len(runs) == len(cases):
        rows["idd_max_ma"] = max(run.idd for run in runs) * 1e3
        rows["loop_gain_min"] = min(run.loop_gain for run in runs)
    return Outcome(condition, bands, runs, swings, rows, startups)


def simulated_row(band):
    return {"low_ghz": band.low / 1e9, "high_ghz": band.high / 1e9, "kvco_mhz_per_v": band.kvco / 1e6,
            "swing_v": (band.outp_pp + band.outn_pp) / 4}


def comparisons_of(document, outcomes):
    """Each code of each nominal corner beside its prediction."""
    rows = [{"corner": outcome.condition.name, "code": code, **simulated_row(band)}
            for outcome in outcomes if not outcome.condition.sample for code, band in sorted(outcome.bands.items())]
    try:
        return prediction.compare(document, rows)
    except prediction.PredictionError as error:
        raise VerifyError(str(error)) from None


def worst(values, sense):
    """The worst of values under a limit of sense min or max."""
    if sense not in ("min", "max"):
        raise VerifyError(f"no limit sense {sense!r}")
    return min(values) if sense == "min" else max(values)


def outside(value, limit):
    return value < limit.value if limit.sense == "min" else value > limit.value


@dataclasses.dataclass(frozen=True)
class Spread:
    row: str
    figure: str
    count: int
    mean: float
    sigma: float
    worst: float
    outside: int


def spread(row, figure, values, limit):
    """Mean, sample sigma and worst of a row over the samples, and how many lie outside its limit."""
    if not values:
        raise VerifyError(f"no sample gave {figure} for the row {row}")
    if not all(math.isfinite(value) for value in values):
        raise VerifyError(f"a sample gave a {figure} that is not a number")
    sigma = statistics.stdev(values) if len(values) > 1 else math.nan
    return Spread(row, figure, len(values), statistics.fmean(values), sigma, worst(values, limit.sense),
                  sum(outside(value, limit) for value in values))


def spreads(outcomes, specification):
    samples = [outcome for outcome in outcomes if outcome.condition.sample]
    found = []
    for row, figure in SAMPLE_ROWS:
        values = [outcome.rows[figure] for outcome in samples if figure in outcome.rows]
        if values:
            found.append(spread(row, figure, values, limit_of(specification, row)))
    return found


def limit_of(specification, row):
    limit = specification.row(row)
    if limit is None:
        raise VerifyError(f"the specification has no limit for the row {row}")
    return limit


# Start-up of each code

@dataclasses.dataclass(frozen=True)
class StartupComparison:
    """One code's core current in mA and loop gain at a nominal corner, predicted and simulated."""
    corner: str
    code: int
    predicted_current_ma: float
    current_ma: float
    predicted_loop_gain: float
    loop_gain: float

    @property
    def current_error(self):
        """Simulated against predicted, as a share of the prediction."""
        return self.current_ma / self.predicted_current_ma - 1

    @property
    def loop_gain_error(self):
        return self.loop_gain / self.predicted_loop_gain - 1


def predicted_startup(document, corner, code):
    """The core current in mA and the loop gain that the sizing predicts for one code at one corner."""
    where = f"code {code} at {corner}"
    try:
        entry = next(item for item in document["corners"] if item["name"] == corner)
        figures = next(item for item in entry["codes"] if item["code"] == code)
    except (KeyError, TypeError, StopIteration):
        raise VerifyError(f"the sizing predicts no start-up of {where}") from None
    found = []
    for key in ("core_current_ma", "loop_gain"):
        value = figures.get(key) if isinstance(figures, dict) else None
        # Refuse zero too, as the error is a share of the prediction
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise VerifyError(f"the sizing gives {key} = {value!r} for {where}, not a positive number")
        found.append(float(value))
    return tuple(found)


def code_startup(cases, where):
    """The greater core current in mA and the least loop gain over one code's start-up runs."""
    if not cases or any(kind != "run" for kind, _, _ in cases):
        raise RunError(f"{where} gave no settled start-up run to read its core current and loop gain from")
    current = max(run.idd for _, _, run in cases) * 1e3
    gain = min(run.loop_gain for _, _, run in cases)
    if not (math.isfinite(current) and math.isfinite(gain)):
        raise RunError(f"{where} gave a core current or loop gain that is not a number")
    return current, gain


def startup_comparisons(document, outcomes, codes):
    """Each code's start-up at each nominal corner beside that code's own prediction."""
    found = []
    for outcome in outcomes:
        if outcome.condition.sample:
            continue
        name = outcome.condition.name
        for code in codes:
            current, gain = code_startup(outcome.startups.get(code, []), f"code {code} at {name}")
            predicted_current, predicted_gain = predicted_startup(document, name, code)
            found.append(StartupComparison(name, code, predicted_current, current, predicted_gain, gain))
    return found


# Verdict

@dataclasses.dataclass(frozen=True)
class Verdict:
    """The report and plot that verify wrote, and each row or check of the tool's own that missed."""
    report: Path
    plot: Path
    misses: tuple


def undecided(figure, codes):
    """Why a row has no figure."""
    if figure in dict(BAND_ROWS).values() and codes != list(range(CODES)):
        return (f"not decided, as the band rows need all eight codes and only codes "
                f"{', '.join(str(code) for code in codes)} ran")
    return f"not decided, as the benches gave no {figure}"


def row_misses(specification, outcomes, codes):
    """Each row at each nominal corner whose figure lies outside its limit or is missing."""
    lines = []
    for outcome in outcomes:
        if outcome.condition.sample:
            continue
        for row, figure in BAND_ROWS + STARTUP_ROWS:
            limit = limit_of(specification, row)
            value = outcome.rows.get(figure)
            where = f"{row} at {outcome.condition.name}"
            if value is None or not math.isfinite(value):
                lines.append(f"{where}: {undecided(figure, codes)}")
            elif outside(value, limit):
                lines.append(f"{where}: {figure} {value:.6g} outside {limit}")
    return lines


def sample_misses(found_spreads, specification, codes, corner):
    """Each row that lies outside its limit on one or more mismatch samples at corner, or has no figure on them."""
    by_row = {item.row: item for item in found_spreads}
    lines = []
    for row, figure in SAMPLE_ROWS:
        item = by_row.get(row)
        if item is None:
            lines.append(f"{row} on the mismatch samples at {corner}: {undecided(figure, codes)}")
        elif item.outside:
            lines.append(f"{row}: {item.outside} of {item.count} mismatch samples at {corner} outside "
                         f"{limit_of(specification, row)}, worst {item.worst:.6g}")
    return lines


def misses_of(specification, outcomes, found_spreads, comparisons, codes):
    """The rows at the corners, the rows on the samples and the tool's own checks that missed, as lines."""
    corner = next((outcome.condition.corner.name for outcome in outcomes if outcome.condition.sample), None)
    if corner is None:
        raise VerifyError("no mismatch sample ran, so the sampled rows are not decided")
    return tuple(row_misses(specification, outcomes, codes)
                 + sample_misses(found_spreads, specification, codes, corner) + prediction.misses(comparisons))


def wiring_source(document):
    """The wiring that the sizing was solved with, estimate or the file it was read from."""
    wiring = document.get("wiring")
    source = wiring.get("source") if isinstance(wiring, dict) else None
    if not isinstance(source, str) or not source.strip():
        raise VerifyError(f"the sizing's wiring names no source: {source!r}")
    return source


def wiring_note(source, netlist):
    """The line that warns of a sizing solved with extracted wiring while the schematic runs, or None."""
    if source == ESTIMATE or netlist is not None:
        return None
    return (f"the sizing was solved with the wiring of an extracted core, {source}, while the benches run the "
            f"schematic, which carries none of the layout's wiring, so the predictions are not meant for it")


def wiring_cell(source, netlist):
    note = wiring_note(source, netlist)
    if note is not None:
        return note
    if source == ESTIMATE:
        return "the sizing's estimate, as it was solved with no extraction"
    return f"the sizing was solved with the wiring of {source}"


# Report

def number(value, digits):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def digits_of(figure):
    return 4 if figure.endswith("_ghz") else 3 if figure.endswith(("_v", "_ma")) else 2


def report(document, specification, facts, outcomes, comparisons, found_spreads, codes, misses, startups):
    """The report's text."""
    nominal = [outcome for outcome in outcomes if not outcome.condition.sample]

    # Verdict first
    lines = ["# Verification of the VCO core", "", "## Verdict", ""]
    if misses:
        lines += ["Each line below is a row of the specification or a check of the tool's own that missed.", ""]
        lines += [f"- {line}" for line in misses]
    else:
        lines.append("Every row of the specification and every check of the tool's own was met.")
    lines += ["", "## Runs", "", f"Generated by {facts['command']}, do not edit.", ""]
    lines += table(("Item", "Value"), [
        ("Sizing", facts["sizing"]), ("Specification", facts["spec"]),
        ("Netlist", facts["netlist"]), ("Wiring", facts["wiring"]),
        ("Corners", ", ".join(outcome.condition.name for outcome in nominal)),
        ("Mismatch samples", f"{facts['samples']} at {facts['sample_corner']}, "
                             + (f"seed {facts['seed']}" if facts["samples"] == 1 else
                                f"seeds {facts['seed']} to {facts['seed'] + facts['samples'] - 1}")),
        ("Codes", ", ".join(str(code) for code in codes)),
        ("Benches", "bands and startup, standalone decks rendered from the signoff decks' templates"),
        ("Simulator", facts["runner"]),
        ("Batch ngspice runs", f"{facts['runs']}, {facts['workers']} at a time, one thread each"),
        ("CPU time of every simulation", f"{facts['cpu_s'] / 60:.1f} minutes")])
    lines += ["", facts["cace"], ""]

    # Rows at each corner
    lines += ["## Rows at each corner", "",
              "Each row's figure on the benches, with the sizing's prediction in brackets."
              + ("" if codes == list(range(CODES)) else
                 f" Only codes {', '.join(str(code) for code in codes)} ran, so the band rows, which need all eight "
                 f"codes, are n/a, and the start-up rows are the worst of those codes alone."), ""]
    rows = []
    for row, figure in BAND_ROWS + STARTUP_ROWS:
        limit = limit_of(specification, row)
        cells = [row, str(limit)]
        for outcome in nominal:
            predicted = corner_figures(document, outcome.condition.name).get(figure)
            value = outcome.rows.get(figure)
            verdict = "" if value is None else (" miss" if outside(value, limit) else "")
            cells.append(f"{number(value, digits_of(figure))}{verdict} ({number(predicted, digits_of(figure))})")
        rows.append(cells)
    lines += table(["Row", "Limit"] + [outcome.condition.name for outcome in nominal], rows)

    # Codes
    lines += ["", "## Sub-bands of each code", "",
              "Predicted and simulated, with the error of the simulation against the prediction. The swing is the "
              "peak swing of each side at the top vtune level.", ""]
    code_rows = []
    for item in comparisons:
        cells = [item.corner, str(item.code)]
        for key, digits in (("low_ghz", 4), ("high_ghz", 4), ("kvco_mhz_per_v", 1), ("swing_v", 3)):
            cells.append(f"{item.predicted[key]:.{digits}f} / {item.simulated[key]:.{digits}f} "
                         f"({100 * item.error(key):+.1f} %)")
        cells.append(f"{100 * item.centre_error:+.2f} %")
        code_rows.append(cells)
    lines += table(("Corner", "Code", "Lower edge, GHz", "Upper edge, GHz", "Kvco, MHz/V", "Swing, V",
                    "Centre error"), code_rows)

    # Start-up of each code
    lines += ["", "## Start-up of each code", "",
              "Each code's greater core current and least loop gain over its two vtune levels, predicted and "
              "simulated, with the error of the simulation against that code's own prediction.", ""]
    lines += table(("Corner", "Code", "Core current, mA", "Loop gain"), [
        (item.corner, item.code,
         f"{item.predicted_current_ma:.3f} / {item.current_ma:.3f} ({100 * item.current_error:+.1f} %)",
         f"{item.predicted_loop_gain:.2f} / {item.loop_gain:.2f} ({100 * item.loop_gain_error:+.1f} %)")
        for item in startups])
    found = prediction.misses(comparisons)
    lines += ["", "## Misses of the tool's own checks", "",
              f"Each predicted centre must lie within {100 * prediction.CENTRE_TOLERANCE:g} % of the bench at tt, "
              f"and each swing and Kvco within {100 * prediction.SWING_TOLERANCE:g} % of the prediction at every "
              f"corner. {len(found)} of these checks miss over {len(comparisons)} codes.", ""]
    lines += [f"- {line}" for line in found] or ["- none"]

    # Mismatch
    lines += ["", "## Mismatch spread", "",
              f"Over {facts['samples']} samples at {facts['sample_corner']}. Sigma is the sample standard "
              f"deviation, and worst is the least or greatest value as the row's limit takes it.", ""]
    lines += table(("Row", "Limit", "Nominal", "Samples", "Mean", "Sigma", "Worst", "Outside the limit"), [
        (item.row, str(limit_of(specification, item.row)),
         number(next(outcome.rows.get(item.figure) for outcome in nominal
                     if outcome.condition.name == facts["sample_corner"]), digits_of(item.figure)),
         item.count, number(item.mean, digits_of(item.figure)), number(item.sigma, digits_of(item.figure) + 1),
         number(item.worst, digits_of(item.figure)), item.outside) for item in found_spreads])
    lines += ["", f"The plot {PLOT} beside this report draws each code's simulated sub-band over its prediction."]
    if codes == list(range(CODES)):
        lines.append(f"{VALUES} holds each code's figures at the corners, as size --calibrate reads them.")
    lines.append("")
    return "\n".join(lines)


def write_code_values(comparisons, path, command):
    """Each simulated code of the corners in a values file, as size --calibrate reads them."""
    rows = [{"corner": item.corner, "code": item.code, **item.simulated} for item in comparisons]
    return prediction.write_values(rows, path, "the corners' bands runs", command)


def corner_figures(document, name):
    for corner in document["corners"]:
        if corner["name"] == name:
            return corner["figures"]
    return {}


def plot(document, outcomes, path):
    """Simulated sub-bands over the predicted ones, a panel for each corner."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    from bamboo_tank.bands import CODE_COLOURS

    nominal = [outcome for outcome in outcomes if not outcome.condition.sample]
    levels = document["vtune_v"]
    figure, axes = pyplot.subplots(1, len(nominal), figsize=(4.2 * len(nominal), 4.2), sharey=True, squeeze=False)
    for axis, outcome in zip(axes[0], nominal):
        predicted = {code["code"]: code for corner in document["corners"] if corner["name"] == outcome.condition.name
                     for code in corner["codes"]}
        for code, band in sorted(outcome.bands.items()):
            colour = CODE_COLOURS[code % len(CODE_COLOURS)]
            if code in predicted:
                axis.plot(levels, predicted[code]["frequency_ghz"], color=colour, linestyle="--", linewidth=0.9)
            axis.plot(band.vtune, [value / 1e9 for value in band.frequencies], color=colour, marker=".",
                      label=f"code {code}")
        axis.set_title(outcome.condition.name)
        axis.set_xlabel("vtune (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][-1].legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.suptitle("Simulated sub-bands, points, over the predicted ones, dashed", fontsize=8)
    figure.tight_layout()
    with files.replaced(path) as partial:
        figure.savefig(partial, format="png", dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    return Path(path)


# Command

def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def verify(sizing_path, spec_path, corner_text=DEFAULT_CORNERS, samples=DEFAULT_SAMPLES, seed=DEFAULT_SEED,
           code_text=None, out=DEFAULT_OUT, workers=None, keep=False, command=COMMAND, netlist=None, cace=None,
           progress=print):
    """Run the benches at the corners and the mismatch samples, write the report and the plot, and return the Verdict.

    The corners run through CACE on the emitted datasheet where it can run them, and in batch
    ngspice where it cannot, and the samples always in batch ngspice. cace names the command.
    """
    from bamboo_tank.spec import SpecError, read_spec

    # Check every input before any run
    if samples < 1:
        raise VerifyError(f"--mc {samples}: give at least one mismatch sample")
    if seed < 1:
        raise VerifyError(f"--seed {seed}: the kit's mismatch takes a seed of 1 or more")
    try:
        document = read_sizing(sizing_path)
        specification = read_spec(spec_path)
    except (SizingError, SpecError) as error:
        raise VerifyError(str(error)) from None
    corners = parse_corners(corner_text, specification)
    codes = parse_codes(code_text) if code_text else list(range(CODES))
    source = wiring_source(document)
    # Check each code's start-up prediction
    for corner in corners:
        for code in codes:
            predicted_startup(document, corner.name, code)
    out = Path(out)
    report_path, plot_path = files.check_output(out / REPORT), files.check_output(out / PLOT)
    workers = workers or os.cpu_count() or 1
    if workers < 1:
        raise VerifyError(f"--jobs {workers}: give at least one")

    # Emit the views, benches and datasheet
    try:
        setup, datasheet_path = prepare(sizing_path, spec_path, out, progress, netlist, command)
    except (benches.BenchError, SizingError, xschem.BuildError, reference.ReferenceError,
            datasheet.DatasheetError, files.OutputError) as error:
        raise VerifyError(str(error)) from None
    setup.keep = keep
    chosen = conditions(corners, samples, seed)
    note = wiring_note(source, netlist)
    if note is not None:
        progress(f"verify: {note}")
    before = children_cpu_s()

    # Run the corners through CACE where it can
    reason, found = cace_reason(netlist, codes), None
    results = {}
    if reason is None:
        try:
            corner_results, found = run_corners_in_cace(datasheet_path, corners, setup, workers, cace, progress)
        except datasheet.DatasheetError as error:
            raise RunError(str(error)) from None
        if corner_results is None:
            reason = found.line
        else:
            results.update(corner_results)
    if reason is not None:
        cace_line = f"CACE did not run the corners, as {reason}, so batch ngspice ran them."
        progress(f"verify: {cace_line}")
    else:
        cace_line = (f"{found.line}. The corners' figures below come from CACE's runs, and the mismatch samples "
                     f"ran in batch ngspice, as the datasheet leaves sampled rows to signoff.")

    # Run the rest in batch ngspice
    jobs = [Job(condition, bench, code) for condition in chosen for bench in VERIFY_BENCHES for code in codes
            if Job(condition, bench, code) not in results]
    where = f"{', '.join(corner.name for corner in corners)} and " if reason is not None else ""
    progress(f"verify: {len(jobs)} batch ngspice runs, {workers} at a time, at {where}{samples} mismatch "
             f"sample{'s' if samples > 1 else ''} at {corners[0].name}")
    results.update(run_all(jobs, setup, workers, progress))
    cpu_s = children_cpu_s() - before

    # Figures and report
    try:
        outcomes = [outcome_of(condition, results, codes) for condition in chosen]
    except AnalysisError as error:
        raise RunError(str(error)) from None
    if found is not None and found.ran:
        check_cace_figures(found, outcomes, corners)
    comparisons = comparisons_of(document, outcomes)
    startups = startup_comparisons(document, outcomes, codes)
    found_spreads = spreads(outcomes, specification)
    misses = misses_of(specification, outcomes, found_spreads, comparisons, codes)
    runner = ("CACE 2.13.0 for the corners and ngspice in batch mode for the samples" if reason is None
              else "ngspice in batch mode")
    facts = {"command": command, "sizing": Path(sizing_path).as_posix(), "spec": Path(spec_path).as_posix(),
             "samples": samples, "sample_corner": corners[0].name, "seed": seed, "runner": runner,
             "runs": len(jobs), "workers": workers, "cpu_s": cpu_s, "cace": cace_line,
             "wiring": wiring_cell(source, netlist),
             "netlist": (f"{Path(netlist).as_posix()}, given with --netlist" if netlist else
                         "the core's schematic netlist, emitted from the sizing by xschem")}
    text = report(document, specification, facts, outcomes, comparisons, found_spreads, codes, misses, startups)
    plot(document, outcomes, plot_path)
    if codes == list(range(CODES)):
        write_code_values(comparisons, out / VALUES, command)
    files.write_text(report_path, text)
    progress(f"verify: wrote {report_path} and {plot_path}")
    return Verdict(report_path, Path(plot_path), misses)
