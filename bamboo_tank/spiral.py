# Spiral inductor model

import argparse
import math
import sys
from dataclasses import dataclass, fields

from bamboo_tank import files
from bamboo_tank.render import render

COMMAND = "python -m bamboo_tank.spiral"
MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12

# Modified Wheeler expression for an octagonal spiral (Mohan et al.)
# The kit's inductor2 and inductor3 PCells are octagons, so the model takes that shape.
WHEELER_K1 = 2.33
WHEELER_K2 = 3.82
OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)

# TopMetal2 sheet resistance in ohm per square, from the default variant of
# $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech ("resist (allm7)/metal7 11", in milliohm)
SHEET_RESISTANCE = 0.011
# The rules give no temperature, so the figure is taken at 27 C, the nominal temperature of the kit models.
REFERENCE_TEMPERATURE_C = 27.0
# Bulk aluminium, per kelvin. The kit states no temperature coefficient for its metals.
TEMPERATURE_COEFFICIENT = 0.0039
TEMPERATURE_RANGE_C = (-55.0, 150.0)

# TopMetal2 thickness, from $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
METAL_THICKNESS = 3.0e-6
# Oxide below TopMetal2, from the zstart of TopMetal2 in
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/d25/sg13g2_beol.lyd25 and the ER of the oxides in the ITF file.
# The layered ITF stack in series gives the same 3.233 aF/um2 as the Magic areacap of metal7 to the substrate.
OXIDE_THICKNESS = 11.23e-6
OXIDE_PERMITTIVITY = 4.1
# Fringe capacitance of each TopMetal2 edge to the substrate in F per um, from the default variant of
# the same Magic rules ("defaultperimeter allm7 metal7 31.175", in aF/um). It is about twice the area part.
PERIMETER_CAPACITANCE = 31.175e-18

# Loss beyond the skin effect
# The one-dimensional skin solution leaves out the current crowding at the edges and between
# turns, and the spiral loses power into the substrate as well. The kit's openEMS example, a
# TopMetal2 octagon of about 1.7 nH, reads Q 18.0 at 5 GHz and 19.4 at 6 GHz, where the skin
# solution alone reads about 33 and 37. A factor on the series resistance and a substrate
# conductance in proportion to the oxide capacitance, fitted to those two figures for a
# 1.7 nH octagon of three 10 um turns by fit_loss(), bring the model to them.
REFERENCE_Q = ((5e9, 18.0), (6e9, 19.4))
REFERENCE_INDUCTANCE = 1.7e-9
REFERENCE_TURNS = 3
CROWDING_FACTOR = 1.5338
SUBSTRATE_CONDUCTANCE_PER_FARAD = 5.3654e9

# Geometry limits
MIN_SECTION_TURNS = 1.0
PORTS = ("outp", "outn", "tapp", "tapn", "vdd", "vss")


class SpiralError(ValueError):
    """A spiral geometry or operating point that the model cannot take."""


@dataclass(frozen=True)
class SpiralGeometry:
    """A symmetric center-tapped octagonal spiral on TopMetal2.

    Diameters are taken across the flats. The whole spiral has turns turns from
    outp to outn with the center tap in the middle of its path. The outer
    tap_turns turns form the two L1 sections and the rest the two L2 sections.
    """
    outer_diameter_um: float
    width_um: float
    spacing_um: float
    turns: float
    tap_turns: float

    @classmethod
    def from_mapping(cls, table):
        """A geometry from a mapping such as the spiral table of sizing.json."""
        if not hasattr(table, "keys"):
            raise SpiralError(f"the spiral geometry is not a table: {table!r}")
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in table]
        if missing:
            raise SpiralError(f"the spiral geometry lacks {missing[0]}")
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise SpiralError(f"the spiral geometry has unknown key {unknown[0]}")
        return cls(**{name: table[name] for name in names})


@dataclass(frozen=True)
class SpiralElements:
    """Lumped elements of one side, in H, ohm and F.

    r_substrate is the substrate loss of the side, a resistance from the tank node to the
    center tap.
    """
    l1: float
    l2: float
    mutual: float
    r1: float
    r2: float
    c1: float
    c2: float
    r_substrate: float

    @property
    def coupling(self):
        return self.mutual / math.sqrt(self.l1 * self.l2)

    @property
    def capacitance(self):
        return self.c1 + self.c2


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpiralError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise SpiralError(f"{name} is not finite: {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise SpiralError(f"{name} must be positive: {value:g}")
    return value


def inner_diameter_um(outer_diameter_um, width_um, spacing_um, turns):
    """Inner diameter of a spiral of turns turns."""
    return outer_diameter_um - 2 * turns * width_um - 2 * (turns - 1) * spacing_um


def wheeler_inductance(outer_diameter_um, width_um, spacing_um, turns):
    """Inductance of an octagonal spiral alone, in H."""
    inner = inner_diameter_um(outer_diameter_um, width_um, spacing_um, turns)
    average = (outer_diameter_um + inner) / 2
    fill = (outer_diameter_um - inner) / (outer_diameter_um + inner)
    return WHEELER_K1 * MU0 * turns ** 2 * average * 1e-6 / (1 + WHEELER_K2 * fill)


def section_length_um(outer_diameter_um, width_um, spacing_um, turns):
    """Centre-line length of turns turns, each at the average diameter."""
    inner = inner_diameter_um(outer_diameter_um, width_um, spacing_um, turns)
    return turns * OCTAGON_PERIMETER * (outer_diameter_um + inner) / 2


def check_geometry(geometry):
    """The geometry's numbers, or a SpiralError that names the fault."""
    if not isinstance(geometry, SpiralGeometry):
        raise SpiralError(f"not a SpiralGeometry: {geometry!r}")
    outer = _positive("outer_diameter_um", geometry.outer_diameter_um)
    width = _positive("width_um", geometry.width_um)
    spacing = _positive("spacing_um", geometry.spacing_um)
    turns = _positive("turns", geometry.turns)
    tap_turns = _positive("tap_turns", geometry.tap_turns)
    if width >= outer:
        raise SpiralError(f"width_um {width:g} is not below outer_diameter_um {outer:g}")
    # Keep both sections inside the fit of the expression
    if tap_turns < MIN_SECTION_TURNS or turns - tap_turns < MIN_SECTION_TURNS:
        raise SpiralError(f"tap_turns {tap_turns:g} leaves a section of less than {MIN_SECTION_TURNS:g} turn "
                          f"in {turns:g} turns")
    inner = inner_diameter_um(outer, width, spacing, turns)
    if inner <= 0:
        raise SpiralError(f"the inner diameter is {inner:.4g} um, so {turns:g} turns of {width:g} um at "
                          f"{spacing:g} um spacing do not fit in {outer:g} um")
    return outer, width, spacing, turns, tap_turns


def sheet_resistance(temperature):
    """TopMetal2 sheet resistance at a temperature in C, in ohm per square."""
    temperature = _number("temperature", temperature)
    low, high = TEMPERATURE_RANGE_C
    if not low <= temperature <= high:
        raise SpiralError(f"temperature {temperature:g} C lies outside {low:g} to {high:g} C")
    return SHEET_RESISTANCE * (1 + TEMPERATURE_COEFFICIENT * (temperature - REFERENCE_TEMPERATURE_C))


def skin_depth(frequency, temperature):
    """Skin depth of TopMetal2 aluminium, in m."""
    frequency = _positive("frequency", frequency)
    resistivity = sheet_resistance(temperature) * METAL_THICKNESS
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def skin_factor(thickness, depth):
    """AC to DC resistance of a wide line carrying current on both faces.

    This is the one-dimensional field solution through the thickness. It leaves
    out the crowding at the edges and between turns, so it reads low.
    """
    ratio = thickness / depth
    return ratio / 2 * (math.sinh(ratio) + math.sin(ratio)) / (math.cosh(ratio) - math.cos(ratio))


def spiral_elements(geometry, frequency, temperature, crowding=CROWDING_FACTOR,
                    substrate=SUBSTRATE_CONDUCTANCE_PER_FARAD):
    """L1, L2, M, R1, R2, the oxide capacitance of each section and the substrate loss on one side.

    M comes from L_total = L1 + L2 + 2M, with L_total the Wheeler inductance of
    the whole spiral and L1 and L2 those of the outer and inner sections alone.
    One side holds half of each differential figure, which folds the coupling
    between the two sides into the differential mode.
    """
    outer, width, spacing, turns, tap_turns = check_geometry(geometry)
    inner_turns = turns - tap_turns
    inner_section_diameter = outer - 2 * tap_turns * (width + spacing)

    # Inductances of the whole spiral and its sections
    total = wheeler_inductance(outer, width, spacing, turns)
    outer_section = wheeler_inductance(outer, width, spacing, tap_turns)
    inner_section = wheeler_inductance(inner_section_diameter, width, spacing, inner_turns)
    mutual = (total - outer_section - inner_section) / 2
    coupling = mutual / math.sqrt(outer_section * inner_section)
    if not 0 < coupling < 1:
        raise SpiralError(f"the sections give a coupling coefficient of {coupling:.4g}, outside the "
                          f"expression's range of 0 to 1")

    # Series resistance of half of each section, with the crowding beyond the skin effect
    per_square = (sheet_resistance(temperature) * skin_factor(METAL_THICKNESS, skin_depth(frequency, temperature))
                  * crowding)
    outer_length = section_length_um(outer, width, spacing, tap_turns) / 2
    inner_length = section_length_um(inner_section_diameter, width, spacing, inner_turns) / 2

    # Oxide capacitance of half of each section, area and both edges
    per_area = EPSILON0 * OXIDE_PERMITTIVITY / OXIDE_THICKNESS * 1e-12
    c1 = (per_area * width + 2 * PERIMETER_CAPACITANCE) * outer_length
    c2 = (per_area * width + 2 * PERIMETER_CAPACITANCE) * inner_length
    return SpiralElements(
        l1=outer_section / 2, l2=inner_section / 2, mutual=mutual / 2,
        r1=per_square * outer_length / width, r2=per_square * inner_length / width, c1=c1, c2=c2,
        r_substrate=math.inf if substrate == 0 else 1.0 / (substrate * (c1 + c2)))


def two_port_q(geometry, frequency, temperature=REFERENCE_TEMPERATURE_C, crowding=CROWDING_FACTOR,
               substrate=SUBSTRATE_CONDUCTANCE_PER_FARAD):
    """Q of the whole spiral driven end to end, and its inductance in H, with the tap left open.

    The two sides' substrate resistances lie in series across the ports.
    """
    elements = spiral_elements(geometry, frequency, temperature, crowding, substrate)
    inductance = 2 * (elements.l1 + elements.l2 + 2 * elements.mutual)
    reactance = 2 * math.pi * frequency * inductance
    loss = 2 * (elements.r1 + elements.r2) / reactance + reactance / (2 * elements.r_substrate)
    return 1.0 / loss, inductance


def reference_geometry(inductance=REFERENCE_INDUCTANCE, turns=REFERENCE_TURNS, width_um=10.0, spacing_um=2.1):
    """The octagon of the given turns, width and spacing whose end-to-end inductance is inductance."""
    low = 2 * turns * width_um + 2 * (turns - 1) * spacing_um + 1.0
    high = 2000.0
    # Bisect the outer diameter, as the inductance rises with it
    for _ in range(100):
        middle = (low + high) / 2
        geometry = SpiralGeometry(middle, width_um, spacing_um, turns, turns / 2)
        if two_port_q(geometry, REFERENCE_Q[0][0], crowding=1.0, substrate=0.0)[1] < inductance:
            low = middle
        else:
            high = middle
    return SpiralGeometry(round((low + high) / 2, 3), width_um, spacing_um, turns, turns / 2)


def fit_loss(reference=REFERENCE_Q):
    """The crowding factor and the substrate conductance per farad that give the reference Q figures.

    1/Q = c R_skin / (omega L) + omega L / R_shunt is linear in c and 1 / R_shunt.
    """
    geometry = reference_geometry()
    rows, values = [], []
    for frequency, quality in reference:
        skin_q, inductance = two_port_q(geometry, frequency, crowding=1.0, substrate=0.0)
        reactance = 2 * math.pi * frequency * inductance
        rows.append((1.0 / skin_q, reactance))
        values.append(1.0 / quality)
    (a1, b1), (a2, b2) = rows
    determinant = a1 * b2 - a2 * b1
    crowding = (values[0] * b2 - values[1] * b1) / determinant
    shunt_conductance = (a1 * values[1] - a2 * values[0]) / determinant
    elements = spiral_elements(geometry, reference[0][0], REFERENCE_TEMPERATURE_C, 1.0, 0.0)
    # The two-port shunt is two sides' substrate resistances in series
    substrate = shunt_conductance * 2 / (elements.c1 + elements.c2)
    return crowding, substrate


def geometry_arguments(geometry):
    return (f"--outer-diameter-um {geometry.outer_diameter_um:.10g} --width-um {geometry.width_um:.10g} "
            f"--spacing-um {geometry.spacing_um:.10g} --turns {geometry.turns:.10g} "
            f"--tap-turns {geometry.tap_turns:.10g}")


def spiral_subckt(geometry, frequency, temperature):
    """SPICE subcircuit spiral with ports outp outn tapp tapn vdd vss.

    R is fixed at its value at frequency, so the model holds near that frequency.
    It is a bench element and never part of a signed-off cell.
    """
    elements = spiral_elements(geometry, frequency, temperature)
    command = (f"{COMMAND} {geometry_arguments(geometry)} --frequency-ghz {frequency / 1e9:.10g} "
               f"--temperature-c {temperature:.10g}")
    shape = {"outer": f"{geometry.outer_diameter_um:g}", "width": f"{geometry.width_um:g}",
             "spacing": f"{geometry.spacing_um:g}", "turns": f"{geometry.turns:g}",
             "tap_turns": f"{geometry.tap_turns:g}"}
    values = {"l1": elements.l1, "l2": elements.l2, "r1": elements.r1, "r2": elements.r2,
              "c1": elements.c1 / 2, "c2": elements.c2 / 2, "r_substrate": elements.r_substrate}
    return render("spiral.spice.j2", command=command, shape=shape, ports=" ".join(PORTS),
                  frequency_ghz=f"{frequency / 1e9:g}", temperature=f"{temperature:g}",
                  coupling=f"{elements.coupling:.6f}", values={name: f"{value:.6g}" for name, value in values.items()},
                  sides=(("p", "outp", "tapp"), ("n", "outn", "tapn")))


def main(argv=None):
    parser = argparse.ArgumentParser(formatter_class=argparse.ArgumentDefaultsHelpFormatter, prog=COMMAND, description="Write the spiral bench model as a SPICE subcircuit")
    parser.add_argument("--outer-diameter-um", type=float, required=True)
    parser.add_argument("--width-um", type=float, required=True)
    parser.add_argument("--spacing-um", type=float, required=True)
    parser.add_argument("--turns", type=float, required=True)
    parser.add_argument("--tap-turns", type=float, required=True, help="outer turns that form L1")
    parser.add_argument("--frequency-ghz", type=float, default=5.0, help="frequency of the series resistance")
    parser.add_argument("--temperature-c", type=float, default=REFERENCE_TEMPERATURE_C)
    parser.add_argument("--out", help="file to write, the terminal if not given")
    arguments = parser.parse_args(argv)
    geometry = SpiralGeometry(arguments.outer_diameter_um, arguments.width_um, arguments.spacing_um,
                              arguments.turns, arguments.tap_turns)
    try:
        text = spiral_subckt(geometry, arguments.frequency_ghz * 1e9, arguments.temperature_c)
    except SpiralError as error:
        print(f"spiral: {error}", file=sys.stderr)
        return 2
    if arguments.out is None:
        print(text, end="")
        return 0
    try:
        out = files.write_text(arguments.out, text)
    except files.OutputError as error:
        print(f"spiral: {error}", file=sys.stderr)
        return 2
    print(f"spiral: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
