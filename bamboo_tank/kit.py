# Kit characterisation

import argparse
import math
import os
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from bamboo_tank import files, processes
from bamboo_tank.render import render

KIT = "ihp-sg13g2"
COMMAND = "python -m bamboo_tank.kit"
DEFAULT_OUT = "build/kit"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Small-signal runs
VDD = 1.2
FREQUENCY_HZ = 5e9
OMEGA = 2 * math.pi * FREQUENCY_HZ
MICRO = 1e-6
WORKERS = 2
FINGER_MOST_UM = 5.0


class KitError(Exception):
    """A characterisation run that did not give its tables."""


class KitTableError(Exception):
    """A kit table that cannot be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    temp_c: int
    mos: str
    cap: str
    res: str


CORNERS = (
    Corner("tt", 27, "mos_tt", "cap_typ", "res_typ"),
    Corner("ss", 125, "mos_ss", "cap_wcs", "res_wcs"),
    Corner("ff", -40, "mos_ff", "cap_bcs", "res_bcs"),
)
CORNER_BY_NAME = {corner.name: corner for corner in CORNERS}

# Varactor points
VARACTOR_DEVICE = "sg13_lv_nmos"
VARACTOR_W_UM = 10.0
VARACTOR_L_UM = 0.5
VARACTOR_FINGERS = 1
VGATE_V = tuple(round(0.05 * step, 2) for step in range(41))
VTUNE_V = tuple(round(0.1 * step, 1) for step in range(13))

# Switch points
SWITCH_L_UM = 0.13
SWITCH_WIDTHS_UM = {"sg13_lv_nmos": (5.0, 10.0, 20.0, 40.0, 80.0, 160.0),
                    "sg13_lv_pmos": (100.0, 200.0, 400.0, 800.0, 1600.0, 3200.0)}
STATES = ("on", "off")
# The bank's off level is 0.8 V on drain and source, which the decoder must drive
BANK_OFF_LEVEL = 0.8
SWITCH_BIAS = {
    ("sg13_lv_nmos", "on"): {"g": VDD, "channel": 0.0, "b": 0.0},
    ("sg13_lv_nmos", "off"): {"g": 0.0, "channel": BANK_OFF_LEVEL, "b": 0.0},
    ("sg13_lv_pmos", "on"): {"g": 0.0, "channel": VDD, "b": VDD},
    ("sg13_lv_pmos", "off"): {"g": VDD, "channel": VDD, "b": VDD},
}

# Pair points
# Each device of the pair sits on average at its drain and gate at VDD, with its source on
# the tail node. A current sink sets the density and finds the tail node, and 1 uF holds it
# at ac ground (30 uohm at 5 GHz). The pair runs at 5 to 40 uA/um, and the densities run in
# steps of about 1.4 from 1 to 128 uA/um, so that the solver's starts and the widths it may
# take up to the 4 mA core budget stay on the table.
PAIR_DEVICE = "sg13_lv_nmos"
PAIR_L_UM = 0.13
PAIR_WIDTHS_UM = (25.0, 50.0, 100.0, 200.0)
PAIR_DENSITIES_UA_PER_UM = (1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0, 16.0, 22.0, 32.0, 45.0, 64.0, 90.0, 128.0)
PAIR_BIAS = {"d": VDD, "g": VDD, "b": 0.0}
PAIR_SOURCE_FARAD = 1e-6
# The drain current may differ from the sink's by the gate and junction currents only
PAIR_CURRENT_TOLERANCE = 0.01

# Capacitor points
CMIM_SIZES_UM = ((4.7, 4.7), (10.0, 10.0))


@dataclass(frozen=True)
class TableKind:
    file: str
    columns: tuple
    keys: tuple
    positive: tuple


TABLES = {
    "varactor_cv": TableKind("varactor_cv.csv", ("corner", "temp_c", "vgate_v", "vtune_v", "c_ff"),
                             ("corner", "vgate_v", "vtune_v"), ("c_ff",)),
    "switches": TableKind("switches.csv",
                          ("corner", "temp_c", "device", "w_um", "l_um", "state", "ron_ohm", "cds_ff", "cjunction_ff",
                           "cdrain_ff"),
                          ("corner", "device", "w_um", "l_um", "state"), ("ron_ohm", "cjunction_ff", "cdrain_ff")),
    "pair": TableKind("pair.csv", ("corner", "temp_c", "w_um", "l_um", "density_ua_per_um", "id_ma", "source_v",
                                   "gm_ms", "gds_ms", "cgg_ff", "cdd_ff", "cdg_ff", "cgd_ff"),
                      ("corner", "w_um", "l_um", "density_ua_per_um"),
                      ("id_ma", "source_v", "gm_ms", "gds_ms", "cgg_ff", "cdd_ff", "cdg_ff", "cgd_ff")),
    "cmim": TableKind("cmim.csv", ("corner", "temp_c", "w_um", "l_um", "c_ff"), ("corner", "w_um", "l_um"), ("c_ff",)),
}
TEXT_COLUMNS = {"corner", "device", "state"}
FORMATS = {"temp_c": "{:d}", "vgate_v": "{:.2f}", "vtune_v": "{:.1f}", "w_um": "{:g}", "l_um": "{:g}",
           "density_ua_per_um": "{:g}"}
MEASURED_FORMAT = "{:.6g}"


@dataclass
class Source:
    node: str
    dc: float
    driven: bool = False


@dataclass
class Cell:
    name: str
    label: str
    model: str
    parameters: str
    nodes: list
    sources: list
    measured: list
    point: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)
    probed: list = field(default_factory=list)


def switch_fingers(width_um):
    """The least odd finger count with fingers of at most 5 um."""
    # Odd counts give drain and source the same junction, as the switch sits between two equal nodes
    count = max(1, math.ceil(width_um / FINGER_MOST_UM - 1e-9))
    return count if count % 2 else count + 1


def pair_fingers(width_um):
    """The least even finger count with fingers of at most 5 um."""
    # Even counts put the drains inside, as the pair's layout would
    count = max(2, math.ceil(width_um / FINGER_MOST_UM - 1e-9))
    return count if count % 2 == 0 else count + 1


def mos_parameters(width_um, length_um, fingers):
    return f"w={width_um:g}u l={length_um:g}u ng={fingers}"


def mos_cell(name, label, model, parameters, bias, driven, measured, point):
    """A four-terminal device with a source on every terminal."""
    nodes = [f"{name}_{terminal}" for terminal in "dgsb"]
    sources = [Source(f"{name}_{terminal}", bias[terminal], terminal == driven) for terminal in "dgsb"]
    return Cell(name, label, model, parameters, nodes, sources, [f"{name}_{terminal}" for terminal in measured], point)


# Cells of each table

def varactor_cells():
    cells = []
    for vgate in VGATE_V:
        for vtune in VTUNE_V:
            name = f"c{len(cells)}"
            # Tie source and drain to the tuning node
            nodes = [f"{name}_t", f"{name}_g", f"{name}_t", f"{name}_b"]
            sources = [Source(f"{name}_g", vgate, True), Source(f"{name}_t", vtune), Source(f"{name}_b", 0.0)]
            cells.append(Cell(name, f"varactor vgate {vgate:.2f} V vtune {vtune:.1f} V", VARACTOR_DEVICE,
                              mos_parameters(VARACTOR_W_UM, VARACTOR_L_UM, VARACTOR_FINGERS), nodes, sources,
                              [f"{name}_g"], {"vgate_v": vgate, "vtune_v": vtune}))
    return cells


def switch_cells():
    cells = []
    for device, widths in SWITCH_WIDTHS_UM.items():
        for width in widths:
            for state in STATES:
                bias = dict(SWITCH_BIAS[(device, state)])
                bias["d"] = bias["s"] = bias.pop("channel")
                # Drive the drain in one cell and the source in the other
                for driven in "ds":
                    name = f"c{len(cells)}"
                    label = f"{device} {width:g} um {state}, {driven} driven"
                    point = {"device": device, "w_um": width, "l_um": SWITCH_L_UM, "state": state, "driven": driven}
                    cells.append(mos_cell(name, label, device,
                                          mos_parameters(width, SWITCH_L_UM, switch_fingers(width)),
                                          bias, driven, "dsb", point))
    return cells


def pair_point_cells(first, width, density):
    """The two cells of one pair point, numbered from first, gate driven then drain driven."""
    cells = []
    for driven in "gd":
        name = f"c{first + len(cells)}"
        nodes = [f"{name}_{terminal}" for terminal in "dgsb"]
        sources = [Source(f"{name}_{terminal}", PAIR_BIAS[terminal], terminal == driven) for terminal in "dgb"]
        # Sink the current from the source, held at ac ground
        current = density * width * MICRO
        elements = [f"i{name}_s {name}_s 0 dc {current:.9g}", f"c{name}_s {name}_s 0 {PAIR_SOURCE_FARAD:g}"]
        point = {"w_um": width, "l_um": PAIR_L_UM, "density_ua_per_um": density, "driven": driven}
        cells.append(Cell(name, f"pair device {width:g} um at {density:g} uA/um, {driven} driven", PAIR_DEVICE,
                          mos_parameters(width, PAIR_L_UM, pair_fingers(width)), nodes, sources,
                          [f"{name}_{terminal}" for terminal in "dg"], point, elements, [f"{name}_s"]))
    return cells


def pair_cells():
    cells = []
    for width in PAIR_WIDTHS_UM:
        for density in PAIR_DENSITIES_UA_PER_UM:
            cells += pair_point_cells(len(cells), width, density)
    return cells


def cmim_cells():
    cells = []
    for width, length in CMIM_SIZES_UM:
        name = f"c{len(cells)}"
        nodes = [f"{name}_p", f"{name}_m"]
        sources = [Source(f"{name}_p", 0.0, True), Source(f"{name}_m", 0.0)]
        cells.append(Cell(name, f"cap_cmim {width:g} x {length:g} um", "cap_cmim", f"w={width:g}u l={length:g}u",
                          nodes, sources, [f"{name}_p"], {"w_um": width, "l_um": length}))
    return cells


# Rows of each table

def admittance(ac, node):
    """Current into the circuit at a node driven by 1 V, or held at 0 V."""
    return -ac[f"i(v{node})"]


def farads_to_ff(value):
    return value * 1e15


def varactor_rows(cells, op, ac):
    rows = []
    for cell in cells:
        capacitance = admittance(ac, f"{cell.name}_g").imag / OMEGA
        rows.append({**cell.point, "c_ff": farads_to_ff(capacitance)})
    return rows


def switch_rows(cells, op, ac):
    rows = []
    for drain_cell, source_cell in zip(cells[0::2], cells[1::2]):
        # Assemble the drain and source admittances
        d, s = drain_cell.name, source_cell.name
        y_dd, y_sd, y_bd = (admittance(ac, f"{d}_{terminal}") for terminal in "dsb")
        y_ss, y_ds = admittance(ac, f"{s}_s"), admittance(ac, f"{s}_d")
        # Float the device between drain and source with gate and bulk grounded
        impedance = (y_dd + y_ss + y_ds + y_sd) / (y_dd * y_ss - y_ds * y_sd)
        point = {key: value for key, value in drain_cell.point.items() if key != "driven"}
        rows.append({**point, "ron_ohm": impedance.real, "cds_ff": farads_to_ff(-y_sd.imag / OMEGA),
                     "cjunction_ff": farads_to_ff(-y_bd.imag / OMEGA),
                     # Take the whole drain capacitance with every other terminal at ground
                     "cdrain_ff": farads_to_ff(y_dd.imag / OMEGA)})
    return rows


def pair_rows(cells, op, ac):
    rows = []
    for gate_cell, drain_cell in zip(cells[0::2], cells[1::2]):
        g, d = gate_cell.name, drain_cell.name
        point = {key: value for key, value in gate_cell.point.items() if key != "driven"}
        # Check the drain current against the sink
        current = -op[f"i(v{g}_d)"]
        sunk = point["density_ua_per_um"] * point["w_um"] * MICRO
        if not abs(current - sunk) <= PAIR_CURRENT_TOLERANCE * sunk:
            raise KitError(f"{gate_cell.label}: the drain carries {current * 1e3:.6g} mA where the source sinks "
                           f"{sunk * 1e3:.6g} mA")
        # Take the transcapacitances as positive, Cdg = -dQd/dVg and Cgd = -dQg/dVd
        rows.append({**point, "id_ma": current * 1e3, "source_v": op[f"v({g}_s)"],
                     "gm_ms": admittance(ac, f"{g}_d").real * 1e3,
                     "gds_ms": admittance(ac, f"{d}_d").real * 1e3,
                     "cgg_ff": farads_to_ff(admittance(ac, f"{g}_g").imag / OMEGA),
                     "cdd_ff": farads_to_ff(admittance(ac, f"{d}_d").imag / OMEGA),
                     "cdg_ff": farads_to_ff(-admittance(ac, f"{g}_d").imag / OMEGA),
                     "cgd_ff": farads_to_ff(-admittance(ac, f"{d}_g").imag / OMEGA)})
    return rows


def cmim_rows(cells, op, ac):
    return [{**cell.point, "c_ff": farads_to_ff(admittance(ac, f"{cell.name}_p").imag / OMEGA)} for cell in cells]


BUILDERS = {
    "varactor_cv": ("varactor C-V", varactor_cells, varactor_rows),
    "switches": ("bank and inductor switches", switch_cells, switch_rows),
    "pair": ("pair device", pair_cells, pair_rows),
    "cmim": ("cap_cmim", cmim_cells, cmim_rows),
}


# Kit and tools

def kit_folder():
    """The kit folder under PDK_ROOT, checked for the models and OSDI files."""
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise KitError(f"PDK is {pdk}, but the characterisation is written for {KIT}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    needed = [kit / "libs.tech/ngspice/models" / name for name in ("cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib")]
    needed += [kit / "libs.tech/ngspice/osdi" / name for name in OSDI_FILES]
    for path in needed:
        if not path.is_file():
            raise KitError(f"{path} is missing")
    return kit


def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise KitError("ngspice is not on PATH")
    return path


def cell_vectors(cells):
    """Source currents of the measured nodes, then voltages of the probed ones."""
    return ([f"i(v{node})" for cell in cells for node in cell.measured]
            + [f"v({node})" for cell in cells for node in cell.probed])


def render_deck(kind, corner, cells, models, command):
    vectors = cell_vectors(cells)
    return render("kit_deck.sp.j2", title=f"Kit {BUILDERS[kind][0]}", corner=corner, cells=cells, models=models,
                  command=command, vectors=vectors, frequency=f"{FREQUENCY_HZ:g}", op_file="op.txt",
                  ac_file="ac.txt")


def read_wrdata(path, vectors, complex_values):
    """One row of an ngspice wrdata file, by vector name."""
    path = Path(path)
    lines = [line for line in files.read_text(path, KitError).splitlines() if line.strip()]
    if len(lines) != 2:
        raise KitError(f"{path} has {len(lines)} lines, not a header and one row")
    names = lines[0].lower().split()
    # Expect the scale, then each vector once, or twice as real and imaginary parts
    expected = [name for name in vectors for _ in range(2 if complex_values else 1)]
    if names[1:] != expected:
        raise KitError(f"{path} header does not list the vectors of the deck")
    try:
        values = [float(field) for field in lines[1].split()]
    except ValueError:
        raise KitError(f"{path} row is not numbers") from None
    if len(values) != len(names):
        raise KitError(f"{path} row has {len(values)} fields, not {len(names)}")
    if not all(math.isfinite(value) for value in values):
        raise KitError(f"{path} holds a value that is not finite")
    values = values[1:]
    if complex_values:
        return {name: complex(values[2 * index], values[2 * index + 1]) for index, name in enumerate(vectors)}
    return dict(zip(vectors, values))


def log_problems(text):
    """Lines of an ngspice log that show a failed or doubtful run."""
    markers = ("error", "warning", "fatal", "singular", "too small", "no such vector", "unknown")
    return [line.strip() for line in text.splitlines() if any(marker in line.lower() for marker in markers)]


def run_deck(folder, deck, vectors, kit):
    """Run one deck in its own folder and return its op and ac vectors."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # Load the OSDI models as the kit's .spiceinit does, with absolute paths
    osdi = kit / "libs.tech/ngspice/osdi"
    loads = "".join(f"osdi '{osdi / name}'\n" for name in OSDI_FILES)
    (folder / ".spiceinit").write_text(f"* Generated by {COMMAND}, do not edit.\n{loads}")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    result = processes.run([ngspice_path(), "-b", "deck.sp"], cwd=folder, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    problems = log_problems(log)
    if result.returncode != 0 or problems:
        shown = "\n".join(problems[:5]) or log[-2000:]
        raise KitError(f"ngspice failed in {folder} with status {result.returncode}:\n{shown}")
    return read_wrdata(folder / "op.txt", vectors, False), read_wrdata(folder / "ac.txt", vectors, True)


def characterise_corner(kind, corner, out, kit, command):
    """Rows of one table at one corner."""
    started = time.monotonic()
    _, make_cells, make_rows = BUILDERS[kind]
    cells = make_cells()
    vectors = cell_vectors(cells)
    deck = render_deck(kind, corner, cells, kit / "libs.tech/ngspice/models", command)
    op, ac = run_deck(Path(out) / "runs" / f"{kind}_{corner.name}", deck, vectors, kit)
    rows = [{"corner": corner.name, "temp_c": corner.temp_c, **row} for row in make_rows(cells, op, ac)]
    print(f"kit: {kind} at {corner.name} ({corner.temp_c} C), {len(cells)} cells, "
          f"{time.monotonic() - started:.1f} s", flush=True)
    return rows


# Table files

def format_field(column, value):
    if column in TEXT_COLUMNS:
        return value
    return FORMATS.get(column, MEASURED_FORMAT).format(value)


def write_table(path, kind, rows, first_line):
    columns = TABLES[kind].columns
    lines = [first_line, ",".join(columns)]
    lines += [",".join(format_field(column, row[column]) for column in columns) for row in rows]
    return files.write_text(path, "\n".join(lines) + "\n")


def generated_line(out):
    return (f"# Generated by {COMMAND} --out {out} from ngspice ac runs at {FREQUENCY_HZ / 1e9:g} GHz"
            f" of the {KIT} kit, do not edit.")


def copy_line(out, cases):
    return f"# Copy of the output of {COMMAND} --out {out}, written by {COMMAND} --out {out} --cases {cases}."


def characterise(out=DEFAULT_OUT, jobs=WORKERS):
    """Write every table into out and return their paths."""
    if jobs not in range(1, WORKERS + 1):
        raise KitError(f"jobs must be 1 to {WORKERS}, not {jobs}")
    kit = kit_folder()
    ngspice_path()
    started = time.monotonic()
    out_folder = Path(out)
    out_folder.mkdir(parents=True, exist_ok=True)
    command = f"{COMMAND} --out {out}"
    runs = [(kind, corner) for kind in TABLES for corner in CORNERS]
    print(f"kit: {len(runs)} ngspice runs at {FREQUENCY_HZ / 1e9:g} GHz, {jobs} at a time, into {out_folder}",
          flush=True)

    # Run every table at every corner
    with processes.pool(jobs) as pool:
        results = list(pool.map(lambda run: characterise_corner(*run, out_folder, kit, command), runs))

    # Write and read back each table
    paths = {}
    for kind in TABLES:
        rows = [row for (run_kind, _), part in zip(runs, results) if run_kind == kind for row in part]
        paths[kind] = write_table(out_folder / TABLES[kind].file, kind, rows, generated_line(out))
        read_table(paths[kind], kind)
        print(f"kit: wrote {paths[kind]} with {len(rows)} rows", flush=True)
    print(f"kit: characterisation took {time.monotonic() - started:.1f} s", flush=True)
    return paths


def write_copies(paths, out, cases):
    """Copies of the tables for the tests, each with its own first line."""
    cases_folder = Path(cases)
    cases_folder.mkdir(parents=True, exist_ok=True)
    copies = {}
    for kind, path in paths.items():
        lines = Path(path).read_text().splitlines()
        copies[kind] = cases_folder / Path(path).name
        files.write_text(copies[kind], "\n".join([copy_line(out, cases)] + lines[1:]) + "\n")
        read_table(copies[kind], kind)
        print(f"kit: copied {path} to {copies[kind]}", flush=True)
    return copies


# Table reader

def point_key(row, keys):
    return tuple(row[key] if key in TEXT_COLUMNS else round(row[key], 6) for key in keys)


def expected_points(kind):
    """Every point key that a table of this kind must hold."""
    points = []
    for corner in CORNERS:
        if kind == "varactor_cv":
            points += [(corner.name, vgate, vtune) for vgate in VGATE_V for vtune in VTUNE_V]
        elif kind == "switches":
            points += [(corner.name, device, width, SWITCH_L_UM, state)
                       for device, widths in SWITCH_WIDTHS_UM.items() for width in widths for state in STATES]
        elif kind == "pair":
            points += [(corner.name, width, PAIR_L_UM, density) for width in PAIR_WIDTHS_UM
                       for density in PAIR_DENSITIES_UA_PER_UM]
        else:
            points += [(corner.name, width, length) for width, length in CMIM_SIZES_UM]
    return {tuple(value if isinstance(value, str) else round(value, 6) for value in point) for point in points}


def parse_row(path, number, line, kind):
    spec = TABLES[kind]
    fields = [item.strip() for item in line.split(",")]
    if len(fields) != len(spec.columns):
        raise KitTableError(f"{path} line {number} has {len(fields)} fields, not {len(spec.columns)}")
    row = {}
    for column, text in zip(spec.columns, fields):
        if column in TEXT_COLUMNS:
            row[column] = text
            continue
        try:
            row[column] = float(text)
        except ValueError:
            raise KitTableError(f"{path} line {number}: {column} is not a number: {text!r}") from None
        if not math.isfinite(row[column]):
            raise KitTableError(f"{path} line {number}: {column} is not finite: {text!r}")
    # Check the corner, its temperature and the names
    corner = CORNER_BY_NAME.get(row["corner"])
    if corner is None:
        raise KitTableError(f"{path} line {number}: unknown corner {row['corner']!r}")
    if row["temp_c"] != corner.temp_c:
        raise KitTableError(f"{path} line {number}: {corner.name} is at {corner.temp_c} C, not {row['temp_c']:g} C")
    if "device" in row and row["device"] not in SWITCH_WIDTHS_UM:
        raise KitTableError(f"{path} line {number}: unknown device {row['device']!r}")
    if "state" in row and row["state"] not in STATES:
        raise KitTableError(f"{path} line {number}: unknown state {row['state']!r}")
    for column in spec.positive:
        if row[column] <= 0:
            raise KitTableError(f"{path} line {number}: {column} must be positive: {row[column]:g}")
    return row


def read_table(path, kind):
    """Rows of a kit table, checked for its header, columns, numbers and points."""
    if kind not in TABLES:
        raise KitTableError(f"unknown table kind {kind!r}, expected one of {', '.join(TABLES)}")
    spec = TABLES[kind]
    path = Path(path)
    lines = files.read_text(path, KitTableError).splitlines()
    if not lines:
        raise KitTableError(f"{path} is empty")

    # Check the comment line and the column header
    if not lines[0].startswith("#") or COMMAND not in lines[0]:
        raise KitTableError(f"{path} does not begin with the comment that names {COMMAND}")
    if len(lines) < 2:
        raise KitTableError(f"{path} has no column header")
    header = [name.strip() for name in lines[1].split(",")]
    if header != list(spec.columns):
        missing = [name for name in spec.columns if name not in header]
        extra = [name for name in header if name not in spec.columns]
        detail = f"missing {missing}, extra {extra}" if missing or extra else "in the wrong order"
        raise KitTableError(f"{path} columns are {','.join(header)}, {detail}, expected {','.join(spec.columns)}")

    # Read the rows and match them to the expected points
    expected = expected_points(kind)
    rows, seen = [], set()
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            raise KitTableError(f"{path} line {number} is blank")
        row = parse_row(path, number, line, kind)
        key = point_key(row, spec.keys)
        if key in seen:
            raise KitTableError(f"{path} line {number} repeats the point {key}")
        if key not in expected:
            raise KitTableError(f"{path} line {number} holds the point {key}, which is not in the list")
        seen.add(key)
        rows.append(row)
    missing = sorted(expected - seen)
    if missing:
        raise KitTableError(f"{path} lacks {len(missing)} points, the first {missing[0]}")
    return rows


# Figures from the tables

def select(rows, **match):
    """The one row whose fields equal the given values."""
    found = [row for row in rows
             if all((row[key] == value if isinstance(value, str) else math.isclose(row[key], value, abs_tol=1e-6))
                    for key, value in match.items())]
    if len(found) != 1:
        raise KitTableError(f"{len(found)} rows match {match}, not one")
    return found[0]


def varactor_maximum(rows, corner):
    """The greatest varactor capacitance at a corner, in fF."""
    values = [row["c_ff"] for row in rows if row["corner"] == corner]
    if not values:
        raise KitTableError(f"the varactor table has no rows at {corner}")
    return max(values)


def tuning_ratio(rows, corner, vgate):
    """Capacitance at vtune 0 over that at the top of the tuning range."""
    low = select(rows, corner=corner, vgate_v=vgate, vtune_v=VTUNE_V[0])["c_ff"]
    high = select(rows, corner=corner, vgate_v=vgate, vtune_v=VTUNE_V[-1])["c_ff"]
    return low / high


# Each tank node joins one device's drain and the other's gate, and the other node moves the
# opposite way, so the node carries both transcapacitances beside cgg and cdd
PAIR_NODE_CAPACITANCES = ("cgg_ff", "cdd_ff", "cdg_ff", "cgd_ff")


def pair_capacitance(rows, corner, width, density):
    """Capacitance that a pair device puts on each tank node in differential mode, in fF."""
    row = select(rows, corner=corner, w_um=width, density_ua_per_um=density)
    return sum(row[column] for column in PAIR_NODE_CAPACITANCES)


def cmim_capacitance(rows, corner, width, length):
    return select(rows, corner=corner, w_um=width, l_um=length)["c_ff"]


def on_resistance(rows, corner, device, width):
    return select(rows, corner=corner, device=device, w_um=width, state="on")["ron_ohm"]


# Checks

def check_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitTableError(f"{name} is not a finite number: {value!r}")
    return float(value)


def sense(factor):
    """-1 for a corner factor below 1, +1 above, and an error for no change."""
    factor = check_number(factor, "corner factor")
    if factor <= 0:
        raise KitTableError(f"corner factor must be positive: {factor:g}")
    if factor == 1.0:
        raise KitTableError("corner factor is exactly 1, so its sense is undecided")
    return -1 if factor < 1.0 else 1


def within_factor(measured, estimate, factor):
    """The larger of the two ratios, and whether it is at most factor."""
    measured, estimate = check_number(measured, "measured value"), check_number(estimate, "estimate")
    if measured <= 0 or estimate <= 0:
        raise KitTableError(f"a factor check needs positive values, not {measured:g} and {estimate:g}")
    ratio = max(measured / estimate, estimate / measured)
    return ratio, ratio <= factor


def within_range(value, low, high):
    value = check_number(value, "value")
    return low <= value <= high


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(formatter_class=argparse.ArgumentDefaultsHelpFormatter, prog=COMMAND, description=f"Characterise {KIT} devices at the corners")
    parser.add_argument("--out", default=DEFAULT_OUT, help="folder for the tables and run folders")
    parser.add_argument("--cases", help="folder for copies of the tables for the tests")
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"ngspice runs at once, at most {WORKERS}")
    arguments = parser.parse_args(argv)
    try:
        paths = characterise(arguments.out, arguments.jobs)
        if arguments.cases:
            write_copies(paths, arguments.out, arguments.cases)
    except (KitError, KitTableError, files.OutputError) as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
