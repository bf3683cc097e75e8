# Bench decks

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bamboo_tank import files
from bamboo_tank.analysis_startup import BALANCE_FILE, BALANCE_OFFSET_V
from bamboo_tank.render import render
from bamboo_tank.sizing_file import SizingError, read_sizing
from bamboo_tank.spec import SpecError, read_spec
from bamboo_tank.spiral import SpiralError, SpiralGeometry, check_geometry, spiral_elements, spiral_subckt

COMMAND = "python -m bamboo_tank.benches"
BENCHES = ("bands", "startup", "bias", "tuning")
FLAVOURS = ("signoff", "standalone", "cace")
CODES = tuple(range(8))
SUPPLY = "vvdd"
SPIRAL_FILE = "spiral.spice"
GEOMETRY_KEYS = ("outer_diameter_um", "width_um", "spacing_um", "turns", "tap_turns")

# Spiral resistance
# The sizing takes the spiral's resistance at this frequency, and so do the benches.
SPIRAL_FREQUENCY = 5e9
# The bench resistors follow temperature through tc1 and tc2 about ngspice's default tnom.
# The two coefficients put the model's resistance exactly at each corner temperature of the
# specification, so that one deck serves every corner.
NOMINAL_TEMPERATURE_C = 27.0
SPIRAL_RESISTORS = ("r1p", "r2p", "r1n", "r2n")

# Time steps of the transients
# The trapezoidal rule reads a tank's frequency about (omega h)^2 / 12 low, 0.11 % at 6 GHz
# with 3 ps, which the bands analysis corrects. Start-up reads only envelopes and voltages,
# which 8 ps gives within 0.4 % of 3 ps on the extracted core.
BANDS_STEP_S = 3e-12
STARTUP_STEP_S = 8e-12

# Reference mirror of the benches
# A kit PMOS mirror, as the chip's bias generator has, feeds the ibias pin. Its 100 um by 1 um
# devices need about 0.15 V across the output at the largest reference current.
REFERENCE_MIRROR = {"w": "100u", "l": "1u", "fingers": 10}

# Starting noise
# A differential current of white samples NOISE_STEP_S apart, drawn with a fixed seed, gives
# about NOISE_TARGET_V rms across a tank of the sizing's lowest code at tt. It stops 3 ns after
# en rises, where the swing is far above it, because every sample is a breakpoint that the
# simulator steps to.
NOISE_STEP_S = 20e-12
NOISE_TARGET_V = 1e-4
NOISE_SEED = 1
NOISE_AFTER_ENABLE_S = 3e-9

# Bands staircase
# A differential kick starts each code near its steady swing. A vtune step couples onto the
# varactor gates, which settle through the gate bias with a time constant of about 2.5 ns at
# ss. Each level is counted over three windows from 2 ns after its step, and the analysis
# extrapolates the frequency that it settles to.
BANDS_FIRST_S = 8e-9
BANDS_HOLD_S = 6.5e-9
BANDS_SETTLE_S = 2e-9
VTUNE_STEP_S = 200e-12
KICK_AMPS = 1e-3
KICK_S = 200e-12

# Start-up schedule
# The en-rising run gives the noise 5 ns to fill the tank before en rises, and ends just
# after the swing window 20 ns later. The settled run starts from the operating point with
# en high and no noise, so the tail current is settled while a small kick grows, and en falls
# after a steady window so that the tank rings down.
ENABLE_AT_S = 3e-9
SWING_MARGIN_S = 0.2e-9
DISABLE_AT_S = 15e-9
RINGDOWN_S = 10e-9
EDGE_S = 20e-12
# The settled run's kick leaves about 0.3 mV across the tank
SETTLED_KICK_AMPS = 1e-6
SETTLED_KICK_S = 100e-12

# Tuning path
# An ac run from vtune to a varactor gate about each code's operating point, from well below
# the recovery loop's bandwidth to well below the tank, at a few vtune levels.
TUNING_LEVELS_MV = (0, 300, 600, 900, 1200)
TUNING_START_HZ = 1e4
TUNING_STOP_HZ = 1e9
TUNING_POINTS_PER_DECADE = 40


class BenchError(Exception):
    """A sizing or specification that the benches cannot be rendered from."""


@dataclass(frozen=True)
class Settings:
    """What the decks take from the sizing and the specification."""
    sizing_path: str
    spec_path: str
    geometry: SpiralGeometry
    spec: object
    noise_amps: float
    stress_pairs: tuple


# Inputs

def spiral_geometry(document):
    """The spiral geometry of a sizing document."""
    table = document["spiral"]
    try:
        geometry = SpiralGeometry.from_mapping({key: table.get(key) for key in GEOMETRY_KEYS})
        check_geometry(geometry)
        return geometry
    except SpiralError as error:
        raise BenchError(f"spiral: {error}") from None


def noise_current(document):
    """Standard deviation of the noise samples, in A.

    White samples a step ts apart give a one-sided density of 2 sigma^2 ts well below 1 / ts,
    whether held or joined by straight lines. Across a differential tank of 2 R and C / 2 that
    is 2 sigma^2 ts R / C in V^2.
    """
    corner = next((item for item in document["corners"] if item["name"] == "tt"), None)
    if corner is None:
        raise BenchError("the sizing has no tt corner to set the starting noise")
    code = corner["codes"][0]
    capacitance = code["capacitance_ff"][0] * 1e-15
    resistance = code["r_parallel_ohm"][0]
    if not capacitance > 0 or not resistance > 0:
        raise BenchError("code 0 at tt has no positive tank capacitance and resistance")
    return NOISE_TARGET_V * math.sqrt(capacitance / (2 * NOISE_STEP_S * resistance))


def varactor_channels(document):
    """Channel nodes of the varactor segments, named as the core schematic names them.

    A segment on vtune in every code sits on vtune, one in no code on vdd, any other on the
    tuning node tune<segment> of the first segment that is on vtune in the same codes.
    """
    channels = []
    owners = {}
    decoder = document["varactor"]["decoder"]
    for index in range(len(document["varactor"]["segments"])):
        codes = tuple(row["code"] for row in decoder if index in row["segments_on_vtune"])
        if len(codes) == len(decoder):
            node = "vtune"
        elif not codes:
            node = "vdd"
        else:
            node = f"xdut.tune{owners.setdefault(codes, index)}"
        if node not in channels:
            channels.append(node)
    return channels


def stress_pairs(document):
    """Node pairs whose voltage counts as device stress."""
    # Pair drain-source, gate-source and gate-drain
    pairs = [("outp", "xdut.tail"), ("outn", "xdut.tail"), ("outp", "outn")]
    # Varactor gate to channel
    for channel in varactor_channels(document):
        pairs += [(f"xdut.varactor_gate_{side}", channel) for side in "pn"]
    return tuple(pairs)


def bench_settings(sizing_path, spec_path):
    """Read and check the inputs of the benches."""
    try:
        document = read_sizing(sizing_path)
    except SizingError as error:
        raise BenchError(f"sizing: {error}") from None
    try:
        spec = read_spec(spec_path)
    except SpecError as error:
        raise BenchError(f"specification: {error}") from None
    check_solved_for(document, spec, sizing_path, spec_path)
    try:
        geometry = spiral_geometry(document)
        noise = noise_current(document)
        pairs = stress_pairs(document)
    except (KeyError, TypeError, IndexError) as error:
        raise BenchError(f"sizing: {sizing_path} lacks a field the benches need: {error}") from None
    return Settings(str(sizing_path), str(spec_path), geometry, spec, noise, pairs)


def check_solved_for(document, spec, sizing_path, spec_path):
    """Refuse a specification whose vtune levels, corners or row limits differ from the sizing's."""
    differences = []
    if [round(level, 9) for level in spec.vtune.levels_v] != [round(level, 9) for level in document["vtune_v"]]:
        differences.append(f"vtune levels {spec.vtune.levels_v} against {document['vtune_v']}")
    corners = [(corner.name, corner.temp_c) for corner in spec.corners]
    solved = [(corner["name"], corner["temp_c"]) for corner in document["corners"]]
    if corners != solved:
        differences.append(f"corners {corners} against {solved}")
    for row in document["rows"]:
        limit = spec.row(row["row"])
        if limit is None or limit.value != row["limit"] or limit.sense != row["sense"]:
            shown = "none" if limit is None else f"{limit.sense} {limit.value:g}"
            differences.append(f"row {row['row']} {shown} against {row['sense']} {row['limit']:g}")
    if differences:
        raise BenchError(f"{spec_path} is not the specification that {sizing_path} was solved for: "
                         + "; ".join(differences))


# Spiral

def spiral_model(settings):
    """The spiral subcircuit, its resistors following temperature through tc1 and tc2."""
    temperatures = sorted({corner.temp_c for corner in settings.spec.corners} | {NOMINAL_TEMPERATURE_C})
    try:
        text = spiral_subckt(settings.geometry, SPIRAL_FREQUENCY, NOMINAL_TEMPERATURE_C)
        resistances = {temperature: spiral_elements(settings.geometry, SPIRAL_FREQUENCY, temperature)
                       for temperature in temperatures}
    except SpiralError as error:
        raise BenchError(f"spiral: {error}") from None

    # Fit tc1 and tc2 through the corner temperatures
    coefficients = {}
    for name in ("r1", "r2"):
        nominal = getattr(resistances[NOMINAL_TEMPERATURE_C], name)
        points = [(temperature - NOMINAL_TEMPERATURE_C, getattr(resistances[temperature], name) / nominal - 1)
                  for temperature in temperatures if temperature != NOMINAL_TEMPERATURE_C]
        coefficients[name] = quadratic_through(points)

    # Add them to the resistor lines
    lines, found = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in SPIRAL_RESISTORS:
            tc1, tc2 = coefficients[words[0][:2]]
            line = f"{line} tc1={tc1:.6e} tc2={tc2:.6e}"
            found.append(words[0])
        lines.append(line)
    if sorted(found) != sorted(SPIRAL_RESISTORS):
        raise BenchError(f"the spiral model holds resistors {found}, not {list(SPIRAL_RESISTORS)}")
    shown = ", ".join(f"{temperature:g}" for temperature in temperatures)
    note = [f"* Bench copy written by {COMMAND}, do not edit. The resistors carry tc1 and tc2 about",
            f"* tnom {NOMINAL_TEMPERATURE_C:g} C, which give the model's resistance at {shown} C exactly."]
    return "\n".join(lines[:1] + note + lines[1:]) + "\n"


def quadratic_through(points):
    """tc1 and tc2 of a resistance through one or two (offset, relative change) points."""
    if len(points) == 1:
        offset, change = points[0]
        return change / offset, 0.0
    if len(points) != 2:
        raise BenchError(f"the spiral fit takes one or two corner temperatures besides "
                         f"{NOMINAL_TEMPERATURE_C:g} C, not {len(points)}")
    (x1, y1), (x2, y2) = points
    tc2 = (y1 / x1 - y2 / x2) / (x1 - x2)
    return y1 / x1 - tc2 * x1, tc2


# Decks

def staircase(levels, first, hold, ramp=VTUNE_STEP_S):
    """PWL points of the vtune staircase, each step starting at its level's start."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        start = first + index * hold
        points += [(start, levels[index - 1]), (start + ramp, level)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def bands_stop(spec):
    return BANDS_FIRST_S + spec.vtune.levels * BANDS_HOLD_S


def off_grid(stop, step):
    """A stop time half a step past the whole step nearest to stop.

    A stop on a whole number of steps can leave ngspice a last step of rounding error only,
    which it fails as too small. Half a step keeps the last step whole.
    """
    return (round(stop / step) + 0.5) * step


def startup_times(spec):
    """en rise and end of the en-rising run, and en fall and end of the settled run, in s."""
    enable_stop = ENABLE_AT_S + spec.startup.after_enable_ns * 1e-9 + SWING_MARGIN_S
    return (ENABLE_AT_S, off_grid(enable_stop, STARTUP_STEP_S), DISABLE_AT_S,
            off_grid(DISABLE_AT_S + RINGDOWN_S, STARTUP_STEP_S))


def noise_points(amps, seed=NOISE_SEED):
    """PWL points of the starting noise, white samples of a fixed seed joined by straight lines."""
    stop = ENABLE_AT_S + NOISE_AFTER_ENABLE_S
    count = int(round(stop / NOISE_STEP_S))
    samples = np.random.default_rng(seed).normal(0.0, amps, count)
    points = [f"{index * NOISE_STEP_S:.6g} {value:.5e}" for index, value in enumerate(samples)]
    return " ".join(points + [f"{count * NOISE_STEP_S:.6g} 0"])


def startup_vtune_mv(spec):
    return [round(spec.vtune.min_v * 1000), round(spec.vtune.max_v * 1000)]


def startup_vectors(settings):
    """The vectors of the settled run, each once, with the stress nodes after the fixed ones.

    A varactor segment that no code puts on vtune has its channel on vdd, which the fixed
    vectors hold already.
    """
    vectors = ["v(outp)", "v(outn)", "v(en)", f"i({SUPPLY})", "v(vdd)", "v(ibias)"]
    for pair in settings.stress_pairs:
        vectors += [f"v({node})" for node in pair if f"v({node})" not in vectors]
    return vectors


BANDS_VECTORS = ["v(outp)", "v(outn)", "v(vtune)", "v(vdd)", "v(ibias)"]
ENABLE_VECTORS = ["v(outp)", "v(outn)", "v(en)"]


def deck_values(settings, spiral, flavour="signoff", corner=None, core=None, codes=CODES, noise_scale=1.0,
                command=None, seed=NOISE_SEED):
    """What every bench template takes.

    flavour signoff leaves models, temperature, supply and cells to signoff; standalone adds
    them for one corner of the specification and includes core, with seed for the models'
    mismatch; cace leaves them to CACE.
    """
    if flavour not in FLAVOURS:
        raise BenchError(f"no flavour {flavour!r}, only {', '.join(FLAVOURS)}")
    spec = settings.spec
    values = {
        "command": command or f"{COMMAND} {settings.sizing_path} {settings.spec_path}",
        "flavour": flavour, "spiral": spiral, "codes": list(codes),
        "buffer_input": f"{spec.load.buffer_input_ff:g}f", "mirror": REFERENCE_MIRROR,
        "ibias_amps": f"{spec.ibias.current_ua * 1e-6:.6g}", "ibias_kelvin": f"{spec.ibias.at_temp_c + 273.15:.6g}",
        "corner": None, "core": None, "seed": None, "models": None, "osdi": [],
    }
    if flavour == "standalone":
        if corner is None or core is None:
            raise BenchError("a standalone deck needs a corner and a core netlist")
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        values.update(corner=corner, core=core, seed=seed, models=root / "models",
                      osdi=[root / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                              "mosvar.osdi")])
    return values


def render_deck(bench, settings, spiral, flavour="signoff", corner=None, core=None, codes=CODES,
                levels=None, noise_scale=1.0, command=None, seed=NOISE_SEED):
    """The text of one bench deck.

    levels are the vtune levels in V, of the staircase for bands and of the runs for startup.
    """
    if bench not in BENCHES:
        raise BenchError(f"no bench {bench!r}, only {', '.join(BENCHES)}")
    values = deck_values(settings, spiral, flavour, corner, core, codes, noise_scale, command, seed)
    spec = settings.spec
    if bench == "startup":
        vtune_mv = startup_vtune_mv(spec) if levels is None else [round(level * 1000) for level in levels]
    levels = list(spec.vtune.levels_v if levels is None else levels)
    if bench == "bands":
        values.update(staircase=staircase(levels, BANDS_FIRST_S, BANDS_HOLD_S), vectors=BANDS_VECTORS,
                      step=f"{BANDS_STEP_S:g}",
                      stop=f"{BANDS_FIRST_S + len(levels) * BANDS_HOLD_S:g}", edge=f"{EDGE_S:g}",
                      kick_amps=f"{KICK_AMPS:g}", kick_end=f"{EDGE_S + KICK_S:g}", kick_fall=f"{2 * EDGE_S + KICK_S:g}")
    elif bench == "startup":
        enable_at, enable_stop, disable_at, settled_stop = startup_times(spec)
        values.update(vtune_mv=vtune_mv, vectors=startup_vectors(settings), step=f"{STARTUP_STEP_S:g}",
                      noise_points=noise_points(settings.noise_amps * noise_scale),
                      enable_vectors=ENABLE_VECTORS, enable_at=f"{enable_at:g}",
                      enable_end=f"{enable_at + EDGE_S:g}", enable_stop=f"{enable_stop:g}",
                      disable_at=f"{disable_at:g}", disable_end=f"{disable_at + EDGE_S:g}",
                      settled_stop=f"{settled_stop:g}", edge=f"{EDGE_S:g}", kick_amps=f"{SETTLED_KICK_AMPS:g}",
                      kick_end=f"{EDGE_S + SETTLED_KICK_S:g}", kick_fall=f"{2 * EDGE_S + SETTLED_KICK_S:g}",
                      balance_file=BALANCE_FILE, balance_offset=f"{BALANCE_OFFSET_V:g}")
    elif bench == "tuning":
        values.update(vtune_mv=list(TUNING_LEVELS_MV), points_per_decade=TUNING_POINTS_PER_DECADE,
                      ac_start=f"{TUNING_START_HZ:g}", ac_stop=f"{TUNING_STOP_HZ:g}")
    return render(f"bench_{bench}.sp.j2", **values)


# Post scripts

def tuning_files(codes=CODES):
    return [f"tuning_code{code}_vtune{level}mv.txt" for code in codes for level in TUNING_LEVELS_MV]


def bands_files(codes=CODES):
    return [f"bands_code{code}.txt" for code in codes]


def startup_files(spec, codes=CODES):
    """The waveform files of the start-up bench, the en-rising and the settled run of each case."""
    return [f"startup_code{code}_vtune{level}mv_{run}.txt" for code in codes for level in startup_vtune_mv(spec)
            for run in ("enable", "settled")]


def post_command(bench, settings, python="python3"):
    """The post script of a bench, run from the project's root, or None for a bench that prints its own figures.

    The analysis takes the schedule, files and stress pairs of the decks from the sizing.
    """
    if bench == "bias":
        return None
    return " ".join([python, "-m", "bamboo_tank.analysis", "--spec", settings.spec_path,
                     "--sizing", settings.sizing_path, bench])


# Rendering

def largest_swing(document):
    """The largest swing on each side that a sizing predicts, rounded up to 10 mV, in V."""
    try:
        swings = [value for corner in document["corners"] for code in corner["codes"] for value in code["swing_v"]]
    except (KeyError, TypeError) as error:
        raise BenchError(f"sizing: the corners lack the swing of every code: {error}") from None
    if not swings or not all(isinstance(value, (int, float)) and value > 0 for value in swings):
        raise BenchError("sizing: the predicted swings are not all positive numbers")
    return math.ceil(round(max(swings) * 100, 6)) / 100


def render_bank_stress(document, command):
    """The bank stress deck, driven at the largest predicted swing."""
    from bamboo_tank.tank import BANK_OFF_LEVEL_V

    return render("bench_bank_stress.sp.j2",
        command=command, swing=f"{largest_swing(document):g}", off_level=f"{BANK_OFF_LEVEL_V:g}")


def bench_texts(sizing_path, spec_path, out_folder):
    """The signoff decks, their CACE netlists, the bank stress deck and the spiral model, by their paths in out_folder."""
    settings = bench_settings(sizing_path, spec_path)
    out = Path(out_folder)
    spiral = out / SPIRAL_FILE
    command = f"{COMMAND} {sizing_path} {spec_path} {out_folder}"
    texts = {spiral: spiral_model(settings),
             out / "bank_stress.sp": render_bank_stress(read_sizing(sizing_path), command)}
    for bench in BENCHES:
        for flavour, name in (("signoff", f"{bench}.sp"), ("cace", f"{bench}_cace.spice")):
            texts[out / name] = render_deck(bench, settings, spiral.resolve(), flavour, command=command)
    return texts


def render_benches(sizing_path, spec_path, out_folder):
    """Write the signoff decks, their CACE netlists, the bank stress deck and the spiral model to out_folder."""
    # Render every file before writing any
    texts = bench_texts(sizing_path, spec_path, out_folder)
    try:
        for path in texts:
            files.check_output(path)
        return [files.write_text(path, text) for path, text in texts.items()]
    except files.OutputError as error:
        raise BenchError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(formatter_class=argparse.ArgumentDefaultsHelpFormatter, prog=COMMAND, description="Write the bands and start-up bench decks")
    parser.add_argument("sizing", help="sizing.json")
    parser.add_argument("spec", help="specification, such as specs/cdr_clock.toml")
    parser.add_argument("out", help="folder of the decks, such as build/benches")
    arguments = parser.parse_args(argv)
    try:
        written = render_benches(arguments.sizing, arguments.spec, arguments.out)
        settings = bench_settings(arguments.sizing, arguments.spec)
    except BenchError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"benches: wrote {path}")
    for bench in BENCHES:
        post = post_command(bench, settings)
        print(f"benches: post of {bench}: {post}" if post else f"benches: {bench} prints its figures itself")
    return 0


if __name__ == "__main__":
    sys.exit(main())
