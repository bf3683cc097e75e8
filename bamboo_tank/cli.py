# Command line

import os

# The solver's arrays are small, so a second BLAS thread only contends for the core.
# This must come before numpy loads.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

from bamboo_tank import bank, files, layout, processes, xschem  # noqa: E402
from bamboo_tank.params import ParamsError, read_bank_params  # noqa: E402
from bamboo_tank.spec import SpecError, read_spec  # noqa: E402

DEFAULT_SIZING = "build/sizing.json"
DEFAULT_KIT = "build/kit"
DEFAULT_PLOT = "build/bands.png"
DEFAULT_SPEC = "specs/cdr_clock.toml"
# Exit status of an interrupted command, as a shell gives it after SIGINT
INTERRUPTED = 130


def command_layout(arguments):
    """Build the bank layout, and the core's around it from a netlist emitted afresh, as one set."""
    from bamboo_tank import core
    from bamboo_tank.sizing_file import SizingError

    # Check the sizing whole and the tools before any GDS is written
    try:
        read_bank_params(arguments.bank)
        if not arguments.bank_only:
            core.read_core_sizing(arguments.bank)
            xschem.tool("xschem")
    except SizingError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    xschem.kit_root()
    xschem.tool("klayout")

    with files.OutputSet() as outputs:
        bank_gds = outputs.add(arguments.out)
        print(f"layout: building {arguments.out} from {arguments.bank}")
        layout.build_bank(arguments.bank, bank_gds, shown=arguments.out)
        written = [arguments.out]
        if not arguments.bank_only:
            views = Path(arguments.views)
            for name, text in core.render_views(arguments.bank).items():
                outputs.text(views / name, text)
            netlist = outputs.add(arguments.netlist)
            core.netlist_core(outputs.add(views / "vco_core.sch"), netlist, shown=views / "vco_core.sch")
            core_gds = outputs.add(arguments.core)
            print(f"layout: building {arguments.core} from {arguments.netlist}")
            layout.build_core(arguments.bank, netlist, bank_gds, core_gds, shown=arguments.core)
            written += [arguments.core, arguments.netlist, f"the core's views in {views}"]
    print(f"layout: wrote {', '.join(str(path) for path in written)}")
    return 0


def size_command_line(arguments):
    """The command that rebuilds a sizing, for its generated line."""
    words = ["bamboo-tank", "size", arguments.spec]
    if arguments.extracted:
        words += ["--extracted", arguments.extracted]
    if arguments.calibrate:
        words += ["--calibrate", arguments.calibrate, "--benched", arguments.benched]
        if arguments.benched_extracted:
            words += ["--benched-extracted", arguments.benched_extracted]
    if arguments.kit != DEFAULT_KIT:
        words += ["--kit", arguments.kit]
    for start in arguments.start:
        words += ["--start", start]
    # Leave the output path out, so that copies written to other places stay equal
    return " ".join(words)


def kit_tables(folder):
    """Make the kit tables in folder where they are missing, with the characterisation's progress."""
    from bamboo_tank import kit

    missing = [name for name in (table.file for table in kit.TABLES.values()) if not (Path(folder) / name).is_file()]
    if missing:
        # Check the folder before any run, as a kit folder under a plain file or a read-only one cannot take them
        for name in missing:
            files.check_output(Path(folder) / name)
        print(f"size: {folder} lacks {', '.join(missing)}, so the kit is characterised into it once, "
              f"which takes seconds", flush=True)
        try:
            kit.characterise(folder)
        except OSError as error:
            raise kit.KitError(f"{error.filename or folder}: {error.strerror}") from None


def command_size(arguments):
    """Solve the tank and core over the specification's corners and write sizing.json."""
    from bamboo_tank import kit, sizing, sizing_file, tank

    # Check the outputs before the solve
    for path in (arguments.out, arguments.best):
        if path is not None:
            files.check_output(path)
    # Read the extra starts before the solve
    starts = []
    for path in arguments.start:
        try:
            point = sizing_file.point_of(sizing_file.read_sizing(path))
        except sizing_file.SizingError as error:
            print(f"size: --start {error}", file=sys.stderr)
            return 2
        values, clipped = sizing.start_values(point)
        if clipped:
            print(f"size: start {path} lies outside the bounds, so it is clipped: "
                  + ", ".join(f"{name} {given:g} to {bound:g}" for name, given, bound in clipped), flush=True)
        starts.append((path, values))
    specification = read_spec(arguments.spec)
    print(f"size: read {arguments.spec}, kit {specification.kit}", flush=True)
    reasons = sizing.out_of_reach(specification)
    if reasons:
        for line in reasons:
            print(f"size: {line}", file=sys.stderr)
        print("size: the specification asks what the tank cannot give, so nothing is solved", file=sys.stderr)
        return 2
    try:
        kit_tables(arguments.kit)
    except (kit.KitError, kit.KitTableError, files.OutputError) as error:
        print(f"size: the kit tables cannot be made in {arguments.kit}: {error}", file=sys.stderr)
        return 2

    # Take the wiring from an extracted netlist
    from bamboo_tank.extracted import ExtractedError
    wiring, source = tank.Wiring(), "estimate"
    if arguments.extracted:
        try:
            wiring = sizing_file.extracted_wiring(arguments.extracted)
        except ExtractedError as error:
            print(f"size: {error}", file=sys.stderr)
            return 2
        source = arguments.extracted
        print(f"size: wiring from {source}: tank {wiring.tank * 1e15:.3f} fF, tap {wiring.tap * 1e15:.3f} fF, "
              f"tune {wiring.tune * 1e15:.3f} fF, varactor gate {wiring.gate * 1e15:.3f} fF on each side",
              flush=True)
    else:
        print(f"size: wiring estimate: tank {wiring.tank * 1e15:.1f} fF, tap {wiring.tap * 1e15:.1f} fF, "
              f"tune {wiring.tune * 1e15:.1f} fF on each side", flush=True)

    # Fit the calibration terms on a benched sizing
    calibration, record = None, None
    if arguments.calibrate:
        from bamboo_tank import calibration as fitting
        if not arguments.benched:
            print("size: --calibrate needs --benched, the sizing.json that the benches ran", file=sys.stderr)
            return 2
        try:
            values = fitting.read_bench_values(arguments.calibrate)
            benched_document = sizing_file.read_sizing(arguments.benched)
            benched = sizing_file.point_of(benched_document)
            benched_wiring = sizing_file.wiring_of(benched_document, arguments.benched_extracted)
            corners = tank.read_kit(arguments.kit, specification)
            print(f"size: calibrating on {arguments.calibrate}, the benches of {arguments.benched}, with the "
                  f"benched core's wiring from {benched_wiring.source}: tank {benched_wiring.tank * 1e15:.3f} fF, "
                  f"varactor gate {benched_wiring.gate * 1e15:.3f} fF", flush=True)
            fit = fitting.fit(specification, corners, benched_wiring, benched, values,
                              log=lambda line: print(line, flush=True))
        except (fitting.CalibrationError, sizing_file.SizingError, tank.TankError, ExtractedError) as error:
            print(f"size: {error}", file=sys.stderr)
            return 2
        calibration, record = fit.calibration, fit.record(arguments.calibrate, arguments.benched)
        print(f"size: calibration after {fit.rounds} rounds: {fitting.term_text(fit.calibration)}", flush=True)
    elif arguments.benched or arguments.benched_extracted:
        print("size: --benched and --benched-extracted go with --calibrate", file=sys.stderr)
        return 2

    # Solve and write
    try:
        model, solution, corners = sizing.size(specification, arguments.kit, wiring,
                                               log=lambda line: print(line, flush=True), calibration=calibration,
                                               starts=starts)
        document = sizing.sizing_document(specification, model, solution, corners, size_command_line(arguments),
                                          arguments.kit, source, record)
    except tank.TankError as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    sizing_file.check_document(document)

    # Report the rows and the variables at a bound
    for line in sizing_file.row_lines(document):
        print(f"size: {line}")
    for entry in document["at_bounds"]:
        print(f"size: {entry['variable']} ends at its {entry['bound']} bound, {entry['value']:g}")
    if not document["at_bounds"]:
        print("size: no search variable ends at a bound")
    if not document["misses"]:
        files.write_text(arguments.out, sizing_file.dumps(document))
        print(f"size: every row meets its limit at every corner; wrote {arguments.out}")
        return 0

    # Keep the last good sizing when a row misses
    for line in sizing_file.miss_lines(document):
        print(f"size: {line}", file=sys.stderr)
    if arguments.best:
        files.write_text(arguments.best, sizing_file.dumps(document))
        print(f"size: {len(document['misses'])} rows miss; wrote the best point to {arguments.best}", file=sys.stderr)
    elif Path(arguments.out).exists():
        print(f"size: {len(document['misses'])} rows miss, so {arguments.out} is left as it was; give --best FILE "
              f"to write the best point", file=sys.stderr)
    else:
        print(f"size: {len(document['misses'])} rows miss, so no sizing.json was written to {arguments.out}; give "
              f"--best FILE to write the best point", file=sys.stderr)
    return 1


def command_bands(arguments):
    """Print the predicted sub-bands of a sizing and plot them."""
    from bamboo_tank import bands, sizing_file

    if Path(arguments.png).suffix.lower() != ".png":
        print(f"bands: {arguments.png} must end in .png", file=sys.stderr)
        return 2
    files.check_output(arguments.png)
    from bamboo_tank.core import read_core_sizing
    try:
        document, _ = read_core_sizing(arguments.sizing)
    except sizing_file.SizingError as error:
        print(f"bands: {error}", file=sys.stderr)
        return 2
    # Refuse a sizing older than the range budget, which other commands still read
    try:
        text = bands.lines(document)
    except sizing_file.SizingError as error:
        print(f"bands: {arguments.sizing}: {error}", file=sys.stderr)
        return 2
    print("\n".join(text))
    with files.replaced(arguments.png) as partial:
        bands.plot(document, partial)
    print(f"bands: wrote {arguments.png}")
    return 0


def emit_command_line(arguments):
    """The command that writes the benches and datasheet, for their generated lines."""
    words = ["bamboo-tank", "emit", arguments.sizing, "--benches", arguments.benches]
    if arguments.spec != DEFAULT_SPEC:
        words += ["--spec", arguments.spec]
    return " ".join(words)


def specification_of(arguments, command):
    """The --spec path, or None with a message where the default is not a file here."""
    if arguments.spec is not None:
        return arguments.spec
    if Path(DEFAULT_SPEC).is_file():
        return DEFAULT_SPEC
    print(f"{command}: there is no {DEFAULT_SPEC} in {Path.cwd()}, so give --spec with the specification that "
          f"{arguments.sizing} was solved for", file=sys.stderr)
    return None


def command_emit(arguments):
    """Write the bank's or the core's schematic, netlist and benches, every output of the run as one set."""
    if arguments.bank:
        return emit_bank(arguments)
    if not arguments.sizing:
        print("emit: give a sizing.json or --bank PARAMS", file=sys.stderr)
        return 2
    if arguments.datasheet and not arguments.benches:
        print("emit: --datasheet goes with --benches, whose decks it runs", file=sys.stderr)
        return 2
    from bamboo_tank import benches, core, datasheet
    from bamboo_tank.sizing_file import SizingError
    folder = Path(arguments.out or "build/xschem")
    sheet = Path(arguments.datasheet or Path(arguments.benches or ".").parent / "cace" / "vco_core.yaml")
    if arguments.benches:
        arguments.spec = specification_of(arguments, "emit")
        if arguments.spec is None:
            return 2
    try:
        # Check the sizing, the specification and the tools, and render every text, before any output
        views = core.render_views(arguments.sizing)
        decks = benches.bench_texts(arguments.sizing, arguments.spec, arguments.benches) if arguments.benches else {}
        if arguments.netlist:
            xschem.kit_root()
            xschem.tool("xschem")

        # Stage every output, then move them into place together
        with files.OutputSet() as outputs:
            for name, text in views.items():
                outputs.text(folder / name, text)
            if arguments.netlist:
                core.netlist_core(outputs.add(folder / "vco_core.sch"), outputs.add(arguments.netlist),
                                  shown=folder / "vco_core.sch")
            if arguments.benches:
                for path, text in decks.items():
                    outputs.text(path, text)
                sheets = datasheet.datasheet_texts(arguments.sizing, arguments.spec, arguments.benches, sheet,
                                                   views=folder, bank_netlist=arguments.bank_netlist,
                                                   command=emit_command_line(arguments), decks=decks)
                for path, text in sheets.items():
                    outputs.text(path, text)
    except (SizingError, benches.BenchError, datasheet.DatasheetError) as error:
        print(f"emit: {error}", file=sys.stderr)
        return 2
    print(f"emit: wrote {', '.join(str(folder / name) for name in views)}")
    if arguments.netlist:
        print(f"emit: wrote {arguments.netlist}")
    if arguments.benches:
        print(f"emit: wrote the benches into {arguments.benches}")
        print(f"emit: wrote the CACE datasheet {sheet}, its templates and its script")
    return 0


def emit_bank(arguments):
    """Write the bank's schematic and its netlist as one set."""
    # Write into a folder that is named as one
    out = Path(arguments.out or "build/xschem/vco_bank.sch")
    if (arguments.out or "").endswith(("/", "\\")) or out.is_dir():
        out = out / "vco_bank.sch"
    text = bank.schematic_text(arguments.bank)
    if arguments.netlist:
        xschem.kit_root()
        xschem.tool("xschem")
    with files.OutputSet() as outputs:
        schematic = outputs.text(out, text)
        if arguments.netlist:
            xschem.netlist_schematic(schematic, outputs.add(arguments.netlist), shown=out)
    print(f"emit: wrote {out}")
    if arguments.netlist:
        print(f"emit: wrote {arguments.netlist}")
    return 0


def whole_number(text, what, least):
    """A whole number of at least least, for argparse."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < least:
        raise argparse.ArgumentTypeError(f"{value} {what}: give at least {least}")
    return value


def count(text):
    """A whole number of mismatch samples, one or more."""
    return whole_number(text, "samples", 1)


def jobs(text):
    """A whole number of runs at once, one or more."""
    return whole_number(text, "runs at once", 1)


def command_verify(arguments):
    """Run the benches of a sizing at the corners and the mismatch samples, and write the report."""
    from bamboo_tank import verify

    arguments.spec = specification_of(arguments, "verify")
    if arguments.spec is None:
        return 2
    words = ["bamboo-tank", "verify", "--corners", arguments.corners, "--mc", str(arguments.mc), "--seed",
             str(arguments.seed)]
    if arguments.codes:
        words += ["--codes", arguments.codes]
    if arguments.netlist:
        words += ["--netlist", arguments.netlist]
    command = " ".join(words + [arguments.sizing])
    try:
        verdict = verify.verify(arguments.sizing, arguments.spec, arguments.corners, arguments.mc, arguments.seed,
                                arguments.codes, arguments.out, arguments.jobs, arguments.keep, command,
                                netlist=arguments.netlist, progress=lambda line: print(line, flush=True))
    except verify.RunError as error:
        print(f"verify: {error}; the report was not written", file=sys.stderr)
        return 1
    except verify.VerifyError as error:
        print(f"verify: {error}", file=sys.stderr)
        return 2
    if verdict.misses:
        for line in verdict.misses:
            print(f"verify: misses: {line}", file=sys.stderr)
        print(f"verify: {len(verdict.misses)} rows and checks miss; {verdict.report} lists them first",
              file=sys.stderr)
        return 1
    print("verify: every row and every check of the tool's own is met")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bamboo-tank", description="Switched-tank LC VCO sizing for IHP SG13G2",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    shown = {"formatter_class": argparse.ArgumentDefaultsHelpFormatter}

    # Bank and core layouts
    layouts = commands.add_parser("layout", help="build the bank and core layouts", **shown)
    layouts.add_argument("--bank", default="design/sizing.json", help="sizing.json or bank parameter file")
    layouts.add_argument("--out", default="build/gds/vco_bank.gds", help="bank GDS to write")
    layouts.add_argument("--core", default="build/gds/vco_core.gds", help="core GDS to write")
    layouts.add_argument("--netlist", default="build/netlist/vco_core.spice",
                         help="core netlist to emit from the sizing and draw the core from")
    layouts.add_argument("--views", default="build/xschem", help="folder of the core's emitted schematic")
    layouts.add_argument("--bank-only", action="store_true", help="build the bank alone")
    layouts.set_defaults(run=command_layout)

    # Schematic views
    emit = commands.add_parser("emit", help="write schematics and netlists", **shown)
    emit.add_argument("sizing", nargs="?", help="sizing.json of the core")
    emit.add_argument("--bank", help="write only the bank, from this parameter file or sizing.json")
    emit.add_argument("--out", help="folder of the core's views, or the bank's schematic")
    emit.add_argument("--netlist", help="xschem netlist to write")
    emit.add_argument("--benches", help="folder to render the benches into")
    emit.add_argument("--spec", help=f"specification for the benches, by default {DEFAULT_SPEC}")
    emit.add_argument("--datasheet", help="CACE datasheet to write with the benches, by default cace/vco_core.yaml "
                                          "beside the benches' folder")
    emit.add_argument("--bank-netlist", default="build/netlist/vco_bank.spice",
                      help="netlist of vco_bank that the datasheet's templates include")
    emit.set_defaults(run=command_emit)

    # Sizing
    size = commands.add_parser("size", help="solve the tank and core over the specification's corners", **shown)
    size.add_argument("spec", help="specification, such as specs/cdr_clock.toml")
    size.add_argument("--extracted", help="extracted netlist of vco_core, or the wiring file that python -m "
                                          "bamboo_tank.extracted --out writes from one, whose wiring replaces the "
                                          "estimate")
    size.add_argument("--kit", default=DEFAULT_KIT, help="folder of the kit tables")
    size.add_argument("--calibrate", help="per-code bench figures, as python -m bamboo_tank.prediction collect "
                                          "writes them, to fit the model's calibration terms on")
    size.add_argument("--benched", help="the sizing.json whose core the benches of --calibrate ran")
    size.add_argument("--benched-extracted", help="extracted netlist or wiring file of the core that the benches of "
                                                   "--calibrate ran, by default the wiring that --benched was solved "
                                                   "with")
    size.add_argument("--out", default=DEFAULT_SIZING, help="sizing.json to write when every row meets")
    size.add_argument("--best", help="sizing.json to write the best point to when a row misses")
    size.add_argument("--start", action="append", default=[], metavar="SIZING",
                      help="sizing.json whose point the solver also starts from, after its fixed starts; "
                           "give it once for each")
    size.set_defaults(run=command_size)

    # Predicted sub-bands
    bands_parser = commands.add_parser("bands", help="print and plot the predicted sub-bands of a sizing", **shown)
    bands_parser.add_argument("sizing", nargs="?", default=DEFAULT_SIZING, help="sizing.json")
    bands_parser.add_argument("--png", default=DEFAULT_PLOT, help="plot to write")
    bands_parser.set_defaults(run=command_bands)

    # Benches against the prediction
    checks = commands.add_parser("verify", help="run the benches of a sizing at the corners and mismatch samples, "
                                                "and write a report of every prediction beside its simulation",
                                 **shown)
    checks.add_argument("sizing", help="sizing.json")
    checks.add_argument("--corners", default="tt,ff,ss", help="corners of the specification, comma separated; the "
                                                              "mismatch samples run at the first")
    checks.add_argument("--mc", type=count, default=40, help="mismatch samples, each with its own fixed seed")
    checks.add_argument("--seed", type=int, default=1, help="seed of the first mismatch sample")
    checks.add_argument("--codes", help="codes to run, comma separated, by default all eight")
    checks.add_argument("--netlist", help="netlist of vco_core to run, such as the folded extraction that make "
                                          "extracted writes, in place of the sizing's schematic")
    checks.add_argument("--spec", help=f"specification, by default {DEFAULT_SPEC}")
    checks.add_argument("--out", default="build/verify", help="folder of the runs, the report and the plot")
    checks.add_argument("--jobs", type=jobs, help="ngspice runs at once, by default one for each core")
    checks.add_argument("--keep", action="store_true", help="keep the waveforms of every run")
    checks.set_defaults(run=command_verify)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ParamsError, SpecError, xschem.BuildError, files.OutputError) as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        # Stop what still runs, as a child of its own process group outlives the tool otherwise
        processes.stop_all()
        processes.resume()
        print(f"{arguments.command}: interrupted, so every output keeps its last good file", file=sys.stderr)
        return INTERRUPTED


if __name__ == "__main__":
    sys.exit(main())
