# CACE datasheet

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from bamboo_tank import benches, files, processes
from bamboo_tank.arguments import module_parser, parse
from bamboo_tank.core import PORTS
from bamboo_tank.render import render
from bamboo_tank.spec import SpecError, compare_with_limits, show
from bamboo_tank.tomlfile import load_toml

COMMAND = "python -m bamboo_tank.datasheet"
ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "vco_core.toml"
NAME = "vco_core"
DESCRIPTION = "Switched-tank LC VCO core, the electrical rows of its sign-off at the corners of its specification"

# CACE release and datasheet format
# CACE 2.13.0 reads format 5.2, and its ngspice tool takes a template only as an xschem
# schematic, which it netlists with the kit's xschemrc after substituting the conditions.
CACE_VERSION = "2.13.0"
CACE_FORMAT = 5.2

# Files beside the datasheet
TEMPLATES = "templates"
SCRIPTS = "scripts"
SCRIPT = "cace_figures.py"
SUFFIX = ".data"

# Defaults of the build, as make emit lays it out
VIEWS = Path("build/xschem")
BANK_NETLIST = Path("build/netlist/vco_bank.spice")

# Conditions of the decks, each with the field of a specification corner that sets it
CONDITIONS = (
    ("corner", "process", "Process", "MOS corner of the kit's cornerMOSlv.lib"),
    ("res_corner", "res", "Resistors", "resistor corner of the kit's cornerRES.lib"),
    ("cap_corner", "cap", "Capacitors", "capacitor corner of the kit's cornerCAP.lib"),
    ("temperature", "temp_c", "Temperature, C", "junction temperature in degrees C"),
    ("vdd", "vdd_v", "VDD, V", "supply voltage in V"),
    ("seed", None, "Seed", "seed of the starting noise and of any random source in the decks"),
)
# Names that CACE itself substitutes
RESERVED = ("PDK_ROOT", "PDK", "DUT_path", "DUT_name", "filename", "simpath", "root", "templates", "N", "jobs",
            "random", "include_DUT", "netlist_source")
# Keys of a row's at table, each with the condition that it sweeps
AT_CONDITIONS = {"vdd": "vdd", "temp": "temperature"}
PLACEHOLDER = re.compile(r"CACE\{(\w+)\}")

# Pins of the core, in the order of its subcircuit line
PINS = {
    "outp": ("signal", "tank node of the p side"),
    "outn": ("signal", "tank node of the n side"),
    "tapp": ("signal", "tap of the spiral's p side, one end of the inductor switch"),
    "tapn": ("signal", "tap of the spiral's n side, the other end of the inductor switch"),
    "vtune": ("signal", "tuning voltage of the varactors"),
    "code0": ("digital", "sub-band code, bit 0"),
    "code1": ("digital", "sub-band code, bit 1"),
    "code2": ("digital", "sub-band code, bit 2"),
    "en": ("digital", "enable, high to oscillate"),
    "ibias": ("signal", "reference current into the core's mirror"),
    "vdd": ("power", "supply"),
    "vss": ("ground", "ground"),
}

# Probe of CACE
# The bias bench at the first corner is the cheapest parameter, three operating-point runs.
PROBE_BENCH = "bias"
PROBE_JOBS = 2
SUMMARY_COLUMNS = ("parameter", "tool", "result", "min_limit", "min_value", "typ_target", "typ_value",
                   "max_limit", "max_value", "status")


class DatasheetError(Exception):
    """A datasheet that cannot be rendered from its inputs."""


@dataclass(frozen=True)
class Row:
    """One electrical row of the sign-off configuration."""
    name: str
    bench: str
    figure: str
    sense: str
    limit: float
    unit: str
    about: str
    at: dict
    corners: tuple


@dataclass(frozen=True)
class Parameter:
    """One bench at one corner, as a CACE parameter."""
    name: str
    bench: str
    corner: str
    description: str
    rows: tuple
    conditions: tuple


# Inputs

def quoted(text):
    """A text as a YAML double-quoted scalar."""
    return json.dumps(str(text), ensure_ascii=False)


def signoff_rows(signoff_path, spec):
    """The rows of the sign-off configuration and its included limits, checked against the specification."""
    signoff_path = Path(signoff_path)
    table = load_toml(signoff_path, DatasheetError)
    include = table.get("include")
    if not isinstance(include, str):
        raise DatasheetError(f"{signoff_path} includes no limits file")
    limits_path = Path(include) if Path(include).is_absolute() else ROOT / include
    try:
        differences = compare_with_limits(spec, limits_path)
    except SpecError as error:
        raise DatasheetError(str(error)) from None
    if differences:
        raise DatasheetError(f"{limits_path} differs from {spec.path}: " + "; ".join(map(str, differences)))
    limits = load_toml(limits_path, DatasheetError)
    rows = []
    for where, items in ((signoff_path, table.get("spec", [])), (limits_path, limits.get("spec", []))):
        for item in items:
            row = bench_row(where, item)
            if row is not None:
                rows.append(row)
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DatasheetError(f"rows {', '.join(twice)} are given more than once")
    return tuple(rows)


def bench_row(where, item):
    """The Row of one [[spec]] table whose figure a bench of the core prints, or None.

    Stretch rows and sampled rows are left to signoff, which runs them apart.
    """
    name = item.get("name") if isinstance(item, dict) else None
    figure = item.get("figure")
    if not isinstance(name, str) or not isinstance(figure, str) or figure.count(".") != 1:
        raise DatasheetError(f"{where}: a [[spec]] row lacks a name or a figure of the form bench.name")
    bench, figure_name = figure.split(".")
    if bench not in benches.BENCHES or item.get("stretch") or "samples" in item:
        return None
    senses = [sense for sense in ("min", "max") if sense in item]
    if len(senses) != 1:
        raise DatasheetError(f"{where}: row {name} must have exactly one of min and max")
    limit = item[senses[0]]
    if isinstance(limit, bool) or not isinstance(limit, (int, float)):
        raise DatasheetError(f"{where}: row {name} {senses[0]} is not a number: {limit!r}")
    at = item.get("at", {})
    if not isinstance(at, dict) or any(key not in AT_CONDITIONS for key in at):
        raise DatasheetError(f"{where}: row {name} sweeps {at!r}, and the decks take only "
                             f"{', '.join(AT_CONDITIONS)}")
    at = {key: values if isinstance(values, list) else [values] for key, values in at.items()}
    if any(not values or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)
           for values in at.values()):
        raise DatasheetError(f"{where}: row {name} sweeps {at!r}, which are not all numbers")
    corners = item.get("corners")
    return Row(name, bench, figure_name, "minimum" if senses[0] == "min" else "maximum", limit,
               item.get("unit", ""), item.get("about", ""), at, tuple(corners) if corners else ())


def corner_values(corner, seed=benches.NOISE_SEED):
    """The condition values of one specification corner."""
    return {name: seed if key is None else getattr(corner, key) for name, key, _, _ in CONDITIONS}


def parameters_of(rows, spec):
    """One parameter for each bench at each corner where it has rows."""
    names = [corner.name for corner in spec.corners]
    for row in rows:
        unknown = [name for name in row.corners if name not in names]
        if unknown:
            raise DatasheetError(f"row {row.name} names corners {', '.join(unknown)}, which {spec.path} lacks")
    found = []
    for bench in benches.BENCHES:
        for corner in spec.corners:
            chosen = [row for row in rows if row.bench == bench and (not row.corners or corner.name in row.corners)]
            if not chosen:
                continue
            sweeps = {json.dumps(row.at, sort_keys=True) for row in chosen}
            if len(sweeps) > 1:
                raise DatasheetError(f"the rows of the {bench} bench sweep different conditions: "
                                     f"{', '.join(sorted(sweeps))}")
            values = {name: [value] for name, value in corner_values(corner).items()}
            for key, swept in chosen[0].at.items():
                values[AT_CONDITIONS[key]] = list(swept)
            shown = {name: ", ".join(show(value) for value in values[name]) for name in ("vdd", "temperature")}
            description = (f"{bench} bench at {corner.name}, {corner.process} MOS, {shown['vdd']} V, "
                           f"{shown['temperature']} C, {corner.res} resistors, {corner.cap} capacitors")
            found.append(Parameter(f"{bench}_{corner.name}", bench, corner.name, description, tuple(chosen),
                                   tuple(values.items())))
    return tuple(found)


def deck_path(benches_folder, bench):
    return Path(benches_folder) / f"{bench}_cace.spice"


def read_deck(settings, benches_folder, bench, decks=None):
    """The lines of one CACE deck, checked against the deck that the sizing renders."""
    path = deck_path(benches_folder, bench)
    if decks is not None and path in decks:
        lines = decks[path].splitlines()
    elif not path.is_file():
        raise DatasheetError(f"{path} is missing; write the benches with bamboo-tank emit --benches first")
    else:
        lines = files.read_text(path, DatasheetError).splitlines()
    spiral = (Path(benches_folder) / benches.SPIRAL_FILE).resolve()
    fresh = benches.render_deck(bench, settings, spiral, "cace").splitlines()
    # Skip the title and the line that names the command
    if len(lines) < 3 or lines[2:] != fresh[2:]:
        raise DatasheetError(f"{path} is not the {bench} deck that {settings.sizing_path} renders; "
                             f"write the benches again")
    if lines[-1] != ".end":
        raise DatasheetError(f"{path} does not end with .end")
    return lines


def check_placeholders(path, lines):
    """Refuse a deck that asks CACE for a condition that the datasheet does not give."""
    known = {name for name, _, _, _ in CONDITIONS} | set(RESERVED)
    unknown = sorted({name for line in lines for name in PLACEHOLDER.findall(line)} - known)
    if unknown:
        raise DatasheetError(f"{path} asks CACE for {', '.join(unknown)}, which the datasheet does not give")


# Rendering

def xschem_text(text):
    """A text as it stands inside a quoted attribute of an xschem schematic file."""
    text = text.replace("\\", "\\\\\\\\").replace('"', '\\\\"')
    return text.replace("{", "\\{").replace("}", "\\}")


def render_template(bench, lines, cells, command):
    """The xschem template that carries one deck whole, with its title as .title and its .end left to xschem."""
    body = "\n".join([f".title {lines[0]}"] + lines[1:-1])
    return render("cace_bench.sch.j2", bench=bench, deck=f"{bench}_cace.spice", command=command,
                  deck_text=xschem_text(body), cells=[xschem_text(str(cell)) for cell in cells], suffix=SUFFIX)


def render_script(settings, rows, python, command):
    """The CACE script that runs each bench's post command and hands its rows to CACE."""
    posts = {bench: benches.post_command(bench, settings, python=python) for bench in benches.BENCHES}
    by_bench = {bench: {row.name: row.figure for row in rows if row.bench == bench} for bench in benches.BENCHES}
    return render("cace_figures.py.j2", cell=NAME, command=command, root=repr(str(ROOT)), python=repr(str(python)),
                  posts=repr({bench: post for bench, post in posts.items() if by_bench[bench]}),
                  rows=repr({bench: rows for bench, rows in by_bench.items() if rows}))


def settings_of(sizing_path, spec_path):
    """The bench settings, with the sizing and specification given by absolute paths."""
    for what, path in (("sizing", sizing_path), ("specification", spec_path)):
        if not Path(path).is_file():
            raise DatasheetError(f"{what} {path} is missing")
    try:
        return benches.bench_settings(Path(sizing_path).resolve(), Path(spec_path).resolve())
    except benches.BenchError as error:
        raise DatasheetError(str(error)) from None


def render_files(sizing_path, spec_path, benches_folder, views=VIEWS, bank_netlist=BANK_NETLIST,
                 signoff_path=SIGNOFF, python=None, command=None, decks=None):
    """The datasheet's text, and the texts of its templates and script by their paths relative to it.

    decks holds the text of each CACE deck by its path, where the benches are written in the same
    run, and the decks are read from benches_folder otherwise.
    """
    settings = settings_of(sizing_path, spec_path)
    spec = settings.spec
    rows = signoff_rows(signoff_path, spec)
    if not rows:
        raise DatasheetError(f"{signoff_path} holds no row that the benches of the core give")
    parameters = parameters_of(rows, spec)
    python = python or sys.executable
    command = command or f"{COMMAND} write {sizing_path} {spec_path} {benches_folder}"

    # Check the pins against the core's ports
    if list(PINS) != list(PORTS):
        raise DatasheetError(f"the datasheet's pins {list(PINS)} are not the core's ports {PORTS}")

    # Wrap each deck that a parameter runs
    sidecars = {}
    for bench in dict.fromkeys(parameter.bench for parameter in parameters):
        lines = read_deck(settings, benches_folder, bench, decks)
        check_placeholders(deck_path(benches_folder, bench), lines)
        sidecars[f"{TEMPLATES}/{bench}_cace.sch"] = render_template(bench, lines, [Path(bank_netlist).resolve()],
                                                                    command)
    sidecars[f"{SCRIPTS}/{SCRIPT}"] = render_script(settings, rows, python, command)

    # Datasheet
    first = corner_values(spec.corners[0])
    conditions = [{"name": name, "display": quoted(display), "description": quoted(description),
                   "typical": value_text(first[name])} for name, _, display, description in CONDITIONS]
    pins = [{"name": name, "type": kind, "description": quoted(text)} for name, (kind, text) in PINS.items()]
    shown = [{"name": parameter.name, "description": quoted(parameter.description),
              "template": f"{parameter.bench}_cace.sch",
              "rows": [{"name": row.name, "sense": row.sense, "limit": value_text(row.limit),
                        "description": quoted(row_description(row))} for row in parameter.rows],
              "conditions": [(name, [value_text(value) for value in values])
                             for name, values in parameter.conditions]}
             for parameter in parameters]
    text = render("datasheet.yaml.j2", cell=NAME, description=quoted(DESCRIPTION), kit=spec.kit,
                  cace_format=CACE_FORMAT, command=command, spec_path=Path(spec_path).as_posix(),
                  signoff_path=display_path(signoff_path), templates=TEMPLATES, scripts=SCRIPTS,
                  script=SCRIPT, benches=Path(benches_folder).as_posix(), views=quoted(Path(views).resolve()),
                  pins=pins, conditions=conditions, parameters=shown, suffix=SUFFIX)
    return text, sidecars


def display_path(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def value_text(value):
    """A condition value or limit as YAML, numbers bare and words quoted."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return show(value)
    return quoted(value)


def row_description(row):
    unit = f", in {row.unit}" if row.unit else ""
    return f"{row.about}{unit}; figure {row.bench}.{row.figure}"


def render_datasheet(sizing_path, spec_path, benches_folder, **options):
    """The YAML text of the CACE datasheet of the core."""
    return render_files(sizing_path, spec_path, benches_folder, **options)[0]


def datasheet_texts(sizing_path, spec_path, benches_folder, out_path, **options):
    """The datasheet's text and those of its templates and script, by their paths beside out_path."""
    text, sidecars = render_files(sizing_path, spec_path, benches_folder, **options)
    out_path = Path(out_path)
    return {out_path: text, **{out_path.parent / name: sidecar for name, sidecar in sidecars.items()}}


def write_datasheet(sizing_path, spec_path, benches_folder, out_path, **options):
    """Write the datasheet to out_path, with its templates and script beside it, every file whole."""
    texts = datasheet_texts(sizing_path, spec_path, benches_folder, out_path, **options)
    try:
        for path in texts:
            files.check_output(path)
        return [files.write_text(path, text) for path, text in texts.items()]
    except files.OutputError as error:
        raise DatasheetError(str(error)) from None


# Probe

@dataclass
class Probe:
    """What one CACE run of one parameter did.

    ran is true when CACE simulated the parameter and judged every row, whether the rows met
    their limits or not; line is the report's one line about it.
    """
    ran: bool
    line: str
    parameter: str = ""
    figures: dict = field(default_factory=dict)
    verdict: str = "error"
    seconds: float = 0.0

    @property
    def runner(self):
        return f"CACE {CACE_VERSION}" if self.ran else "ngspice in batch mode"


def cace_version(cace):
    """The version that a cace command prints, or None."""
    try:
        result = processes.run([cace, "--version"])
    except OSError:
        return None
    match = re.search(r"(\d+\.\d+\.\d+)", result.stdout + result.stderr)
    return match.group(1) if result.returncode == 0 and match else None


def summary_rows(path):
    """The rows of a CACE summary.md, each a mapping of its columns."""
    rows = []
    for line in files.read_text(path, DatasheetError).splitlines():
        cells = [cell.strip().strip("\u200b").strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(SUMMARY_COLUMNS) or cells[0] in ("Parameter", "") or cells[0].startswith(":-"):
            continue
        rows.append(dict(zip(SUMMARY_COLUMNS, cells)))
    return rows


def first_errors(run, count=4):
    """The first lines of a CACE run's error log, as one line."""
    log = run / "error.log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()] \
        if log.is_file() else []
    return " | ".join(lines[:count])


@dataclass
class CaceRun:
    """What one CACE run of several parameters did: its run folder and each parameter's figures by row."""
    ran: bool
    line: str
    folder: Path = None
    figures: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    seconds: float = 0.0


def run_cace(datasheet_path, work_folder, parameters, jobs=PROBE_JOBS, timeout=None, cace=None, parallel=1):
    """Run CACE on the named parameters of the datasheet, parallel of them at a time.

    The run is never taken for a missing cace command, a CACE that printed no summary, an error
    of CACE, or a row without a figure. timeout, in s, stops a run that hangs; None waits.
    """
    datasheet_path = Path(datasheet_path).resolve()
    work = Path(work_folder).resolve()
    named = ", ".join(parameters)
    started = time.monotonic()

    def error(text):
        return CaceRun(False, f"CACE did not run {named}: {text}", seconds=time.monotonic() - started)

    # Find CACE
    cace = cace or shutil.which("cace")
    if cace is None:
        return error("the cace command is not on PATH")
    version = cace_version(cace)
    if version != CACE_VERSION:
        return error(f"{cace} is CACE {version or 'of no version it prints'}, not {CACE_VERSION}")
    if not datasheet_path.is_file():
        return error(f"{datasheet_path} is missing")

    # Run it in a process group of its own, so that a time-out stops its ngspice runs too
    runs = work / "cace_runs"
    log = work / f"cace_{'_'.join(parameters) if len(parameters) == 1 else 'run'}.log"
    # One -p takes every parameter, as a second -p replaces the first
    command = [cace, str(datasheet_path), "-s", "schematic", "-p", *parameters, "-j", str(jobs),
               "--parallel-parameters", str(parallel), "--run-path", str(runs), "--no-progress-bar", "--no-plot"]
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "COLUMNS": "200"}
    try:
        runs.mkdir(parents=True, exist_ok=True)
        before = set(runs.iterdir())
        with open(log, "w") as output:
            process = processes.start(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
            try:
                status = process.wait(timeout=timeout)
            except subprocess.TimeoutExpired:
                processes.kill(process)
                process.wait()
                return error(f"it took more than {timeout / 60:g} minutes and was stopped; its output is in {log}")
            except BaseException:
                processes.kill(process)
                process.wait()
                raise
            finally:
                processes.forget(process)
    except OSError as failure:
        return error(f"{failure.filename or work}: {failure.strerror}")
    made = sorted(set(runs.iterdir()) - before)
    if len(made) != 1:
        return error(f"cace exited with status {status} and left {len(made)} run folders in {runs}; "
                     f"its output is in {log}")
    run = made[0]

    # Read CACE's own summary
    summary = run / "summary.md"
    if not summary.is_file():
        said = first_errors(run) or f"its output is in {log}"
        return error(f"cace exited with status {status} and wrote no summary: {said}")
    rows = summary_rows(summary)
    figures, verdicts = {}, {}
    for parameter in parameters:
        chosen = [row for row in rows if row["parameter"] == parameter]
        if not chosen:
            return error(f"the summary {summary} holds no row of {parameter}")
        figures[parameter] = {}
        for row in chosen:
            value = row["min_value"] if row["min_limit"] else row["max_value"]
            try:
                figures[parameter][row["result"]] = float(value)
            except ValueError:
                return error(f"CACE gave {row['result']} no figure ({row['status']}): {first_errors(run) or log}")
            verdicts.setdefault(parameter, set()).add(row["status"].split()[0].lower())
    found = set().union(*verdicts.values())
    if status not in (0, 2) or not found <= {"pass", "fail"}:
        return error(f"cace exited with status {status}: {first_errors(run) or log}")
    verdict = "fail" if "fail" in found else "pass"
    # CACE exits with 0 when every row passes and with 2 when one fails
    if status != {"pass": 0, "fail": 2}[verdict]:
        return error(f"cace exited with status {status}, and its summary holds a {verdict} of {named}")
    elapsed = time.monotonic() - started
    shown = "; ".join(f"{parameter} " + ", ".join(f"{name} = {value:.6g}" for name, value in figures[parameter].items())
                      for parameter in parameters)
    return CaceRun(True, f"CACE {version} ran {named} on the schematic netlist in {elapsed:.0f} s: {shown}",
                   run, figures, {parameter: "fail" if "fail" in found else "pass"
                                  for parameter, found in verdicts.items()}, elapsed)


def run_folder(run, parameter):
    """The folder of a parameter's one simulation in a CACE run."""
    folder = Path(run) / "parameters" / parameter / "run_0"
    if not folder.is_dir():
        raise DatasheetError(f"the CACE run {run} has no simulation folder of {parameter}")
    return folder


def probe_cace(datasheet_path, work_folder, parameter=None, jobs=PROBE_JOBS, timeout=None, cace=None):
    """Run CACE on one parameter of the datasheet, the bias bench at its first corner unless named."""
    parameter = parameter or first_parameter(Path(datasheet_path).resolve())
    result = run_cace(datasheet_path, work_folder, [parameter], jobs, timeout, cace)
    if not result.ran:
        return Probe(False, result.line, parameter, seconds=result.seconds)
    verdict = result.verdicts[parameter]
    shown = ", ".join(f"{name} = {value:.6g}" for name, value in result.figures[parameter].items())
    return Probe(True, f"CACE {CACE_VERSION} ran {parameter} on the schematic netlist in {result.seconds:.0f} s: "
                       f"{shown}, {verdict} against the datasheet's limits", parameter, result.figures[parameter],
                 verdict, result.seconds)


def first_parameter(datasheet_path):
    """The name of the probe bench's parameter at the first corner, read from the datasheet's text."""
    try:
        text = Path(datasheet_path).read_text()
    except OSError:
        return f"{PROBE_BENCH}_tt"
    found = re.findall(rf"^  ({PROBE_BENCH}_\w+):$", text, re.MULTILINE)
    return found[0] if found else f"{PROBE_BENCH}_tt"


# Command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = module_parser(COMMAND, "Write the core's CACE datasheet, or run CACE on one of its parameters")
    commands = parser.add_subparsers(dest="action", required=True)
    write = commands.add_parser("write", formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                help="write the datasheet, its templates and its script")
    write.add_argument("sizing", help="sizing.json")
    write.add_argument("spec", help="specification, such as specs/cdr_clock.toml")
    write.add_argument("benches", help="folder of the decks that bamboo-tank emit --benches wrote")
    write.add_argument("out", help="datasheet to write, such as build/cace/vco_core.yaml")
    write.add_argument("--views", default=str(VIEWS), help="folder of the core's xschem schematic and symbols")
    write.add_argument("--bank-netlist", default=str(BANK_NETLIST), help="netlist of vco_bank")
    probe = commands.add_parser("probe", formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                help="run CACE on one parameter and print what happened")
    probe.add_argument("datasheet", help="datasheet that write wrote")
    probe.add_argument("work", help="folder of CACE's runs and log")
    probe.add_argument("--parameter", help="parameter to run; the bias bench at the first corner by default")
    arguments, status = parse(parser, argv)
    if arguments is None:
        return status
    if arguments.action == "write":
        try:
            written = write_datasheet(arguments.sizing, arguments.spec, arguments.benches, arguments.out,
                                      views=arguments.views, bank_netlist=arguments.bank_netlist)
        except DatasheetError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 2
        for path in written:
            print(f"datasheet: wrote {path}")
        return 0
    print(f"datasheet: running CACE on {arguments.parameter or 'the probe parameter'} of {arguments.datasheet}",
          flush=True)
    result = probe_cace(arguments.datasheet, arguments.work, arguments.parameter)
    print(f"datasheet: {result.line}")
    return 0 if result.ran else 1


if __name__ == "__main__":
    sys.exit(main())
