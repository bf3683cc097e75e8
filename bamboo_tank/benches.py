# Bench decks

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from bamboo_tank.sizing import SizingError, read_sizing
from bamboo_tank.spec import SpecError, read_spec
from bamboo_tank.spiral import SpiralError, SpiralGeometry, check_geometry, spiral_elements, spiral_subckt

COMMAND = "python -m bamboo_tank.benches"
BENCHES = ("bands", "startup")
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

# Time step of every transient
# The trapezoidal rule shortens the period by about (omega h)^2 / 12, which is 0.05 % at 6 GHz
# with 2 ps, and the analysis needs at least 20 samples a cycle.
STEP_S = 2e-12

# Starting noise
# A differential current of white samples, each held NOISE_STEP_S, gives about NOISE_TARGET_V rms
# across a tank of the sizing's lowest code at tt.
NOISE_STEP_S = 10e-12
NOISE_TARGET_V = 1e-4
NOISE_SEED = 1

# Bands staircase
# The first level waits for the oscillation to build up from the noise. Each later level needs
# 20 whole cycles after its settle time, which a 5.5 ns window gives down to 4.0 GHz.
BANDS_FIRST_S = 20e-9
BANDS_HOLD_S = 6.5e-9
BANDS_SETTLE_S = 1e-9
VTUNE_STEP_S = 50e-12

# Start-up schedule
# The noise has 5 ns to fill the tank before en rises. en stays high 10 ns beyond the 20 ns
# swing window, for the steady window, and the tank rings down for 10 ns after en falls.
ENABLE_AT_S = 5e-9
ENABLE_HIGH_S = 30e-9
RINGDOWN_S = 10e-9
EDGE_S = 20e-12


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

    White samples held for a step ts give a one-sided density of 2 sigma^2 ts. Across a
    differential tank of 2 R and C / 2 that is 2 sigma^2 ts R / C in V^2.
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

    A segment on vtune in every code sits on vtune, one in no code on vdd, any other on its
    own tuning node tune<segment>.
    """
    channels = []
    decoder = document["varactor"]["decoder"]
    for index in range(len(document["varactor"]["segments"])):
        codes = [row["code"] for row in decoder if index in row["segments_on_vtune"]]
        if len(codes) == len(decoder):
            node = "vtune"
        elif not codes:
            node = "vdd"
        else:
            node = f"xdut.tune{index}"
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
    try:
        geometry = spiral_geometry(document)
        noise = noise_current(document)
        pairs = stress_pairs(document)
    except (KeyError, TypeError, IndexError) as error:
        raise BenchError(f"sizing: {sizing_path} lacks a field the benches need: {error}") from None
    return Settings(str(sizing_path), str(spec_path), geometry, spec, noise, pairs)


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


def startup_times():
    """en rise, en fall and the end of the run, in s."""
    disable_at = ENABLE_AT_S + ENABLE_HIGH_S
    return ENABLE_AT_S, disable_at, disable_at + RINGDOWN_S


def startup_vtune_mv(spec):
    return [round(spec.vtune.min_v * 1000), round(spec.vtune.max_v * 1000)]


def startup_vectors(settings):
    nodes = []
    for pair in settings.stress_pairs:
        nodes += [node for node in pair if node not in nodes and node not in ("outp", "outn")]
    return ["v(outp)", "v(outn)", "v(en)", f"i({SUPPLY})"] + [f"v({node})" for node in nodes]


def environment():
    return Environment(loader=PackageLoader("bamboo_tank", "templates"), undefined=StrictUndefined,
                       keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render_deck(bench, settings, spiral, flavour="signoff", corner=None, core=None, codes=CODES,
                levels=None, noise_scale=1.0, command=None):
    """The text of one bench deck.

    flavour signoff leaves models, temperature, supply and cells to signoff; standalone adds
    them for one corner of the specification and includes core; cace leaves them to CACE.
    """
    if bench not in BENCHES:
        raise BenchError(f"no bench {bench!r}, only {', '.join(BENCHES)}")
    if flavour not in FLAVOURS:
        raise BenchError(f"no flavour {flavour!r}, only {', '.join(FLAVOURS)}")
    spec = settings.spec
    levels = list(spec.vtune.levels_v if levels is None else levels)
    values = {
        "command": command or f"{COMMAND} {settings.sizing_path} {settings.spec_path}",
        "flavour": flavour, "spiral": spiral, "codes": list(codes), "step": f"{STEP_S:g}",
        "buffer_input": f"{spec.load.buffer_input_ff:g}f",
        "ibias_amps": f"{spec.ibias.current_ua * 1e-6:.6g}", "ibias_kelvin": f"{spec.ibias.at_temp_c + 273.15:.6g}",
        "noise_amps": f"{settings.noise_amps * noise_scale:.6g}", "noise_step": f"{NOISE_STEP_S:g}",
    }
    if flavour == "standalone":
        if corner is None or core is None:
            raise BenchError("a standalone deck needs a corner and a core netlist")
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        values.update(corner=corner, core=core, seed=NOISE_SEED, models=root / "models",
                      osdi=[root / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                              "mosvar.osdi")])
    if bench == "bands":
        values.update(levels=levels, staircase=staircase(levels, BANDS_FIRST_S, BANDS_HOLD_S),
                      stop=f"{BANDS_FIRST_S + len(levels) * BANDS_HOLD_S:g}", hold_ns=f"{BANDS_HOLD_S * 1e9:g}",
                      first_ns=f"{BANDS_FIRST_S * 1e9:g}", settle_ns=f"{BANDS_SETTLE_S * 1e9:g}")
    else:
        enable_at, disable_at, stop = startup_times()
        values.update(vtune_mv=startup_vtune_mv(spec), vectors=startup_vectors(settings),
                      enable_at=f"{enable_at:g}", enable_end=f"{enable_at + EDGE_S:g}",
                      disable_at=f"{disable_at:g}", disable_end=f"{disable_at + EDGE_S:g}", stop=f"{stop:g}",
                      enable_ns=f"{enable_at * 1e9:g}", disable_ns=f"{disable_at * 1e9:g}", stop_ns=f"{stop * 1e9:g}")
    return environment().get_template(f"bench_{bench}.sp.j2").render(**values)


# Post scripts

def bands_files(codes=CODES):
    return [f"bands_code{code}.txt" for code in codes]


def startup_files(spec, codes=CODES):
    return [f"startup_code{code}_vtune{level}mv.txt" for code in codes for level in startup_vtune_mv(spec)]


def post_command(bench, settings, python="python3"):
    """The post script of a bench, run from the project's root."""
    head = [python, "-m", "bamboo_tank.analysis", "--spec", settings.spec_path, bench]
    if bench == "bands":
        words = head + ["--first", f"{BANDS_FIRST_S:g}", "--hold", f"{BANDS_HOLD_S:g}",
                        "--settle", f"{BANDS_SETTLE_S:g}", *bands_files()]
    else:
        enable_at, disable_at, _ = startup_times()
        words = head + ["--enable-at", f"{enable_at:g}", "--disable-at", f"{disable_at:g}", "--supply", SUPPLY]
        for first, second in settings.stress_pairs:
            words += ["--stress", f"{first}:{second}"]
        words += startup_files(settings.spec)
    return " ".join(words)


# Rendering

def render_benches(sizing_path, spec_path, out_folder):
    """Write the signoff decks, their CACE netlists and the spiral model to out_folder."""
    settings = bench_settings(sizing_path, spec_path)
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    spiral = out / SPIRAL_FILE
    spiral.write_text(spiral_model(settings))
    written = [spiral]
    command = f"{COMMAND} {sizing_path} {spec_path} {out_folder}"
    for bench in BENCHES:
        for flavour, name in (("signoff", f"{bench}.sp"), ("cace", f"{bench}_cace.spice")):
            path = out / name
            path.write_text(render_deck(bench, settings, spiral.resolve(), flavour, command=command))
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the bands and start-up bench decks")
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
        print(f"benches: post of {bench}: {post_command(bench, settings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
