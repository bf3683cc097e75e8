# Tank model

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from bamboo_tank import equations, kit, spiral
from bamboo_tank.equations import EquationError
from bamboo_tank.kit import KitTableError, read_table
from bamboo_tank.spiral import SpiralError, SpiralGeometry, spiral_elements
from bamboo_tank.varactor import VaractorError, read_cv_table

FEMTO = 1e-15
MICRO = 1e-6
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# Sub-band codes as (inductor switch on, bank code), frequency rising with the code
CODES = tuple((code >= 4, code % 4) for code in range(8))
HIGH_BAND = np.array([on for on, _ in CODES])
BANK_CODE = np.array([bank for _, bank in CODES])

# Devices
PAIR_DEVICE = "sg13_lv_nmos"
BANK_SWITCH = "sg13_lv_nmos"
INDUCTOR_SWITCH = "sg13_lv_pmos"
SWITCH_L_UM = kit.SWITCH_L_UM
PAIR_L_UM = kit.PAIR_L_UM
VARACTOR_TABLE_W_UM = kit.VARACTOR_W_UM
VARACTOR_L_UM = kit.VARACTOR_L_UM

# cap_cmim
# The bank's 4.7 um unit stays as the bank's first sizes had it. The varactor coupling is one
# square cap_cmim on each side, whose side the sizing picks. Its capacitance comes from the
# area and perimeter figures that the kit's two table sizes give at each corner.
BANK_UNIT_UM = 4.7
CMIM_TABLE_UM = (4.7, 10.0)

# Bottom plate of the coupling capacitor, Metal5 to substrate over its own outline, from
# the default variant of $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
# (defaultareacap 7.136 and defaultperimeter 27.527 of metal5, in aF/um2 and aF/um)
METAL5_AREA_AF_PER_UM2 = 7.136
METAL5_PERIMETER_AF_PER_UM = 27.527


def plate_capacitance(side_um):
    """Bottom-plate capacitance of a square cap_cmim of side side_um, in F."""
    return (METAL5_AREA_AF_PER_UM2 * side_um ** 2 + METAL5_PERIMETER_AF_PER_UM * 4 * side_um) * 1e-18


def cmim_capacitance(cmim, side_um):
    """Capacitance of a square cap_cmim from a corner's two table sizes, in F."""
    small, large = CMIM_TABLE_UM
    # Solve C = area a + perimeter p from the two sizes
    matrix = np.array([[small ** 2, 4 * small], [large ** 2, 4 * large]])
    area, perimeter = np.linalg.solve(matrix, np.array([cmim[small], cmim[large]]))
    return area * side_um ** 2 + perimeter * 4 * side_um


# rppd, from the rppd subcircuit of resistors_mod.lib and the sheet resistance of each res
# corner in cornerRES.lib
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_WIDTH_OFFSET_UM = 0.006
RPPD_HEAD_UM = 0.86
RPPD_CONTACT_OHM_UM = 35.0
RPPD_AREA_AF_PER_UM2 = 90.0
RPPD_PERIMETER_AF_PER_UM = 25.0
RPPD_LEAST_L_UM = 0.5
RPPD_GRID_UM = 0.01

# Bank bias resistor, which also makes the bank's off-level divider
BIAS_W_UM = 0.5
BIAS_L_UM = 40.0

# Varactor gate bias
# A vtune step couples onto the varactor gates in common mode, which then settle through the
# bias resistor and the gate-bias divider. The recovery loop needs that pole above 50 MHz,
# so both stay low: the resistor loads the tank with share^2 / R, and the divider draws
# VDD a (1 - a) / R_thevenin for a tap at a VDD. The solver holds the pole above the aim.
VARACTOR_BIAS_W_UM = 0.5
VARACTOR_BIAS_L_UM = 5.6
GATE_DIVIDER_W_UM = 2.0
GATE_DIVIDER_THEVENIN_OHM = 1000.0
TUNING_POLE_AIM_HZ = 55e6
# A divider tap lands within half the sizing's 5 mV grid of its aim
DIVIDER_TOLERANCE_V = 0.0025
DIVIDER_MOST_UNITS = 40

# Varactor loss
# The C-V table holds no loss. A Q of 30 at 5 GHz is taken for the inversion-mode varactor
# of 0.5 um length, as a fixed series resistance, so Q falls as 1/f.
VARACTOR_Q = 30.0
VARACTOR_Q_FREQUENCY = 5e9

# Tail and swing
# The swing on each side is (2/pi) I_tail R_p while the tank is current limited. R_p holds the
# pair's output conductance at I_tail / 2 from the pair table. Near VDD - TAIL_FLOOR_V the on
# device's drain meets the tail node and the mirror leaves saturation, so the swing bends over
# into that voltage limit, with a norm of order 4.
TAIL_FLOOR_V = 0.2
SWING_BEND = 4
DECODER_CURRENT = 0.1e-3
# An off bank bit has its drain and source at this level, which the core's decoder drives
BANK_OFF_LEVEL_V = 0.8

# Pair
# The pair table holds each width at current densities from 1 to 128 uA/um, with drain and
# gate at VDD and the source on the tail node. gm and gds follow near power laws of the
# density, so they are interpolated on log scales, and the capacitances linearly in the log
# of the density. Each figure is taken per um, linear between the table's widths. gm never
# exceeds I / (n kT/q), which the table itself stays below.
SLOPE_FACTOR = 1.3
PAIR_LOGARITHMIC = ("gm_ms", "gds_ms")
PAIR_PER_UM = ("gm_ms", "gds_ms", "cgg_ff", "cdd_ff", "cdg_ff", "cgd_ff")
PAIR_NODE_CAPACITANCES = kit.PAIR_NODE_CAPACITANCES

# Fixed-point passes
# The swing and the varactor pull on each other, so the passes close in by about a factor
# of three to four each. The solver takes six, and the exact evaluation twelve with the
# last two exact.
FAST_PASSES = 6
EXACT_PASSES = 12
START_FREQUENCY = 5e9
START_SWING_V = 0.5

# Frequency grid of the fast tables
GRID_START = 2.5e9
GRID_STEP = 0.01e9
GRID_COUNT = 801

# Inductor and bank tables kept at once, enough for a difference jacobian around one point
TABLE_CACHE = 32

# Amplitude and bias grids of the fast varactor table
AMPLITUDE_STEP_V = 0.005
AMPLITUDE_COUNT = 201
BIAS_STEP_V = 0.01
BIAS_RANGE_V = (0.5, 1.0)


class TankError(Exception):
    """A design point, corner or kit table that the tank model cannot take."""


@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance on one side, in F.

    tank, tap, tune and gate are replaced by size --extracted. The bank figures are those of
    the extracted vco_bank. The tuning nodes are a virtual ground of the differential tank, so
    tune moves no frequency and is only carried along. gate loads each varactor gate node
    beside its bias resistor's end, and the estimate takes none.
    """
    tank: float = 16.1 * FEMTO
    tap: float = 10.0 * FEMTO
    tune: float = 5.0 * FEMTO
    gate: float = 0.0
    bit0_node: float = 27.9 * FEMTO
    bit1_node: float = 39.8 * FEMTO
    c1_parallel: float = 1.0 * FEMTO
    c2_parallel: float = 1.7 * FEMTO
    source: str = "estimate"


@dataclass(frozen=True)
class Varactor:
    """Binary-weighted varactor segments on one side.

    Segment i is 2**i units of unit_w_um by 0.5 um. tuning_units[code] is the number of
    units on vtune in that code, whose binary digits name the segments. The rest are parked
    with their tuning node at vdd.
    """
    unit_w_um: float
    segments: int
    coupling_side_um: float
    gate_bias_v: float
    tuning_units: tuple

    @property
    def total_units(self):
        return 2 ** self.segments - 1

    def segments_on(self, code):
        units = self.tuning_units[code]
        return tuple(index for index in range(self.segments) if units >> index & 1)


@dataclass(frozen=True)
class TankPoint:
    """A design point of the tank and core."""
    spiral: SpiralGeometry
    c1_units: int
    c2_units: int
    bit0_switch_w_um: float
    bit1_switch_w_um: float
    inductor_switch_w_um: float
    varactor: Varactor
    pair_w_um: float
    tail_ratio: int
    high_band_leg_ratio: int


# Kit tables

@dataclass
class CornerKit:
    """Figures of one corner from the kit tables, in SI units."""
    name: str
    temp_c: float
    vdd_v: float
    res: str
    cap: str
    ibias: float
    pair: dict
    switches: dict
    cmim: dict
    curve: object
    skin_ratio: np.ndarray = field(default=None, repr=False)


def _interpolate(widths, values, width, what):
    """A table column at one width, linear between the table's widths."""
    if not widths[0] - 1e-9 <= width <= widths[-1] + 1e-9:
        raise TankError(f"{what} width {width:g} um lies outside the kit table's {widths[0]:g} to {widths[-1]:g} um")
    return float(np.interp(width, widths, values))


def pair_table(rows):
    """One corner's pair rows as per-um grids (widths, densities), with their axes."""
    widths = sorted({row["w_um"] for row in rows})
    densities = sorted({row["density_ua_per_um"] for row in rows})
    found = {(row["w_um"], row["density_ua_per_um"]): row for row in rows}
    if len(widths) < 2 or len(densities) < 2 or len(found) != len(rows) or len(rows) != len(widths) * len(densities):
        raise TankError(f"the pair table's {len(rows)} rows are no grid of two or more widths by two or more "
                        f"current densities")
    table = {"w_um": np.array(widths), "density_ua_per_um": np.array(densities)}
    for column in PAIR_PER_UM + ("source_v",):
        table[column] = np.array([[found[(width, density)][column] / (width if column in PAIR_PER_UM else 1.0)
                                   for density in densities] for width in widths])
    return table


def pair_density(corner, width_um, current):
    """Current density of a pair device in uA/um, checked against the pair table."""
    densities = corner.pair["density_ua_per_um"]
    density = np.asarray(current, dtype=float) / MICRO / width_um
    outside = ~((density >= densities[0] * (1 - 1e-9)) & (density <= densities[-1] * (1 + 1e-9)))
    if np.any(outside):
        first = float(np.atleast_1d(density)[np.atleast_1d(outside)][0])
        raise TankError(f"pair current density {first:.6g} uA/um ({first * width_um / 1e3:.6g} mA in {width_um:g} um) "
                        f"at {corner.name} lies outside the kit table's {densities[0]:g} to {densities[-1]:g} uA/um")
    return density


def pair_figures(corner, width_um, current):
    """Node capacitance in F, and id in A and gm and gds in S, of one pair device at current.

    The node capacitance is cgg + cdd + cdg + cgd, which the device puts on each tank node
    in differential mode. current may be an array.
    """
    table = corner.pair
    widths = table["w_um"]
    if not widths[0] - 1e-9 <= width_um <= widths[-1] + 1e-9:
        raise TankError(f"pair width {width_um:g} um lies outside the kit table's {widths[0]:g} to {widths[-1]:g} um")
    density = pair_density(corner, width_um, current)
    position = np.log(density)
    axis = np.log(table["density_ua_per_um"])

    def figure(column):
        # Interpolate along the density at each table width, then in width
        grid = table[column]
        if column in PAIR_LOGARITHMIC:
            along = [np.exp(np.interp(position, axis, np.log(values))) for values in grid]
        else:
            along = [np.interp(position, axis, values) for values in grid]
        return _between_widths(widths, along, width_um) * width_um

    capacitance = sum(figure(column) for column in PAIR_NODE_CAPACITANCES) * FEMTO
    return capacitance, np.asarray(current, dtype=float), figure("gm_ms") * 1e-3, figure("gds_ms") * 1e-3


def _between_widths(widths, rows, width):
    """Rows of values at the table's widths, linear in width at one width inside them."""
    index = int(np.clip(np.searchsorted(widths, width) - 1, 0, len(widths) - 2))
    share = min(max((width - widths[index]) / (widths[index + 1] - widths[index]), 0.0), 1.0)
    return rows[index] * (1 - share) + rows[index + 1] * share


def switch_figures(corner, device, state, width_um):
    """Whole off drain capacitance plus one more cds, in F, and on-resistance, in ohm."""
    table = corner.switches[(device, state)]
    what = f"{device} {state}"
    # Interpolate the on conductance, which is linear in width, not the resistance
    conductance = _interpolate(table["w_um"], 1.0 / table["ron_ohm"], width_um, what)
    drain = _interpolate(table["w_um"], table["cdrain_ff"], width_um, what)
    # The drain-source capacitance sees the other side in antiphase, so it counts twice
    source = _interpolate(table["w_um"], table["cds_ff"], width_um, what)
    return (drain + source) * FEMTO, 1.0 / conductance


def transconductance(corner, width_um, current):
    """gm of one pair device at current, from the pair table at its current density."""
    _, _, gain, _ = pair_figures(corner, width_um, current)
    thermal = BOLTZMANN_OVER_CHARGE * (corner.temp_c + 273.15)
    return np.minimum(gain, np.asarray(current) / (SLOPE_FACTOR * thermal))


def output_conductance(corner, width_um, current):
    """gds of one pair device at current, from the pair table at its current density."""
    return pair_figures(corner, width_um, current)[3]


def bent_swing(current_limited, voltage_limit):
    """The swing that bends over from the current-limited one into the voltage limit."""
    return current_limited / (1 + (current_limited / voltage_limit) ** SWING_BEND) ** (1 / SWING_BEND)


def rppd_resistance(res_corner, width_um=VARACTOR_BIAS_W_UM, length_um=VARACTOR_BIAS_L_UM):
    """Resistance of an rppd, by default the varactor bias resistor, in ohm."""
    width = width_um + RPPD_WIDTH_OFFSET_UM
    return RPPD_SHEET[res_corner] * length_um / width + 2 * RPPD_CONTACT_OHM_UM / width_um


def rppd_end_capacitance(width_um=VARACTOR_BIAS_W_UM, length_um=VARACTOR_BIAS_L_UM):
    """Capacitance to substrate at one end of an rppd, by default the varactor bias resistor, in F."""
    area = 0.5 * (length_um + RPPD_HEAD_UM) * width_um
    perimeter = length_um + RPPD_HEAD_UM + width_um
    return (RPPD_AREA_AF_PER_UM2 * area + RPPD_PERIMETER_AF_PER_UM * perimeter) * 1e-18


def divider_units(target_v, supply_v=1.2, tolerance_v=DIVIDER_TOLERANCE_V, most=DIVIDER_MOST_UNITS):
    """Units above and below the tap of the smallest equal-unit divider that lands on target_v."""
    if not 0 < target_v < supply_v:
        raise TankError(f"a divider tap of {target_v!r} V lies outside 0 to {supply_v} V")
    for total in range(2, most + 1):
        below = round(target_v / supply_v * total)
        if 0 < below < total and abs(supply_v * below / total - target_v) <= tolerance_v:
            return total - below, below
    raise TankError(f"no divider of at most {most} units lands within {tolerance_v * 1000:g} mV of {target_v} V")


@dataclass(frozen=True)
class Divider:
    """An equal-unit rppd divider: units above and below its tap, and the unit's size."""
    above: int
    below: int
    w_um: float
    l_um: float

    def unit(self, res_corner):
        return rppd_resistance(res_corner, self.w_um, self.l_um)

    def thevenin(self, res_corner):
        """Resistance seen from the tap, in ohm."""
        return self.unit(res_corner) * self.above * self.below / (self.above + self.below)

    def current(self, res_corner, supply_v):
        """Current from the supply, in A."""
        return supply_v / (self.unit(res_corner) * (self.above + self.below))


def gate_divider(gate_bias_v, supply_v=1.2):
    """The varactor gate-bias divider, its unit long enough for the aimed Thevenin resistance at typ."""
    above, below = divider_units(gate_bias_v, supply_v)
    unit = GATE_DIVIDER_THEVENIN_OHM * (above + below) / (above * below)
    # Solve the unit length from the rppd model at typ
    contacts = 2 * RPPD_CONTACT_OHM_UM / GATE_DIVIDER_W_UM
    length = (unit - contacts) * (GATE_DIVIDER_W_UM + RPPD_WIDTH_OFFSET_UM) / RPPD_SHEET["typ"]
    length = max(round(round(length / RPPD_GRID_UM) * RPPD_GRID_UM, 6), RPPD_LEAST_L_UM)
    return Divider(above, below, GATE_DIVIDER_W_UM, length)


def _columns(rows, *names):
    return {name: np.array([row[name] for row in rows]) for name in names}


def read_kit(folder, spec):
    """Figures of every corner of the specification from the kit tables in folder."""
    folder = Path(folder)
    try:
        tables = {kind: read_table(folder / kit.TABLES[kind].file, kind) for kind in ("pair", "switches", "cmim")}
        cv = read_cv_table(folder / kit.TABLES["varactor_cv"].file)
    except (KitTableError, VaractorError) as error:
        raise TankError(f"{error} (python -m bamboo_tank.kit --out {folder} writes the tables)") from None
    corners = []
    for corner in spec.corners:
        # Match the corner to a characterised one
        match = kit.CORNER_BY_NAME.get(corner.process)
        if (match is None or match.temp_c != corner.temp_c or match.cap != f"cap_{corner.cap}"
                or match.res != f"res_{corner.res}"):
            raise TankError(f"corner {corner.name} ({corner.process}, {corner.temp_c:g} C, cap {corner.cap}, "
                            f"res {corner.res}) is not one of the characterised kit corners")
        name = match.name
        pair_rows = [row for row in tables["pair"] if row["corner"] == name]
        switches = {}
        for device in kit.SWITCH_WIDTHS_UM:
            for state in kit.STATES:
                rows = sorted((row for row in tables["switches"] if row["corner"] == name
                               and row["device"] == device and row["state"] == state), key=lambda row: row["w_um"])
                switches[(device, state)] = _columns(rows, "w_um", "ron_ohm", "cds_ff", "cdrain_ff")
        cmim = {row["w_um"]: row["c_ff"] * FEMTO for row in tables["cmim"] if row["corner"] == name}
        try:
            curve = cv.curve(name, corner.temp_c)
        except VaractorError as error:
            raise TankError(str(error)) from None
        entry = CornerKit(corner.name, corner.temp_c, corner.vdd_v, corner.res, corner.cap,
                          spec.ibias.at(corner.temp_c) * MICRO,
                          pair_table(pair_rows), switches, cmim, curve)
        # Tabulate the spiral's skin factor against frequency
        grid = frequency_grid()
        reference = spiral.skin_factor(spiral.METAL_THICKNESS, spiral.skin_depth(START_FREQUENCY, corner.temp_c))
        entry.skin_ratio = np.array([spiral.skin_factor(spiral.METAL_THICKNESS, spiral.skin_depth(value, corner.temp_c))
                                     for value in grid]) / reference
        corners.append(entry)
    return corners


def frequency_grid():
    return GRID_START + GRID_STEP * np.arange(GRID_COUNT)


# Large-signal varactor

def large_signal_table(vgate, capacitance, bias, amplitude):
    """equations.large_signal_capacitance for many levels, biases and amplitudes at once.

    capacitance is (levels, points) on the vgate points, bias and amplitude broadcast
    against each other. The result has the broadcast shape of bias and amplitude followed
    by the levels, and is NaN where the swing leaves the curve.
    """
    # Each linear piece k gives alpha (F1(t_k) - F1(t_k+1)) + beta (F2(t_k) - F2(t_k+1)),
    # with F1 = t/2 - sin 2t / 4 and F2 = sin^3 t / 3, the closed form that equations uses
    bias, amplitude = np.broadcast_arrays(np.asarray(bias, dtype=float), np.asarray(amplitude, dtype=float))
    angle = np.arccos(np.clip((vgate - bias[..., None]) / amplitude[..., None], -1.0, 1.0))
    first = angle / 2 - np.sin(2 * angle) / 4
    second = np.sin(angle) ** 3 / 3
    step_first = first[..., :-1] - first[..., 1:]
    step_second = second[..., :-1] - second[..., 1:]
    slope = np.diff(capacitance, axis=-1) / np.diff(vgate)
    offset = capacitance[..., :-1] - slope * vgate[:-1]
    moment = bias[..., None] * step_first + amplitude[..., None] * step_second
    result = 2.0 / np.pi * (step_first @ offset.T + moment @ slope.T)
    inside = (bias - amplitude >= vgate[0] - 1e-9) & (bias + amplitude <= vgate[-1] + 1e-9) & (amplitude > 0)
    return np.where(inside[..., None], result, np.nan)


def forward_filled(values, axis):
    """values with each NaN replaced by the last number before it along axis."""
    values = np.moveaxis(values.copy(), axis, 0)
    for index in range(1, values.shape[0]):
        values[index] = np.where(np.isnan(values[index]), values[index - 1], values[index])
    return np.moveaxis(values, 0, axis)


def bias_values():
    low, high = BIAS_RANGE_V
    count = int(round((high - low) / BIAS_STEP_V)) + 1
    return np.round(low + BIAS_STEP_V * np.arange(count), 6)


def amplitude_values():
    return AMPLITUDE_STEP_V * np.arange(AMPLITUDE_COUNT)


class VaractorGrid:
    """Large-signal capacitance of the 10 um table device per corner, on a bias by amplitude grid.

    tuning is (corners, biases, amplitudes, levels) at the specification's vtune levels and
    parked is (corners, biases, amplitudes) with the tuning node at the corner's vdd.
    """

    def __init__(self, corners, levels):
        self.biases = bias_values()
        self.amplitudes = amplitude_values()
        self.tuning, self.parked = [], []
        for corner in corners:
            curve = corner.curve
            columns = np.array([curve.column(level) for level in levels] + [curve.column(corner.vdd_v)])
            bias = self.biases[:, None]
            # Start at a tiny amplitude, where the large-signal value is the small-signal one
            amplitude = np.maximum(self.amplitudes, 1e-6)[None, :]
            table = large_signal_table(curve.vgate, columns, bias, amplitude)
            self.tuning.append(table[..., :-1])
            self.parked.append(table[..., -1])
        # Carry the last value on the table past its edge, where the range margin takes over
        self.tuning = forward_filled(np.array(self.tuning), axis=2)
        self.parked = forward_filled(np.array(self.parked), axis=2)

    def lookup(self, bias, amplitude):
        """Tuning and parked capacitance at amplitude (corners, ..., levels), NaN off the grid.

        The look-up is bilinear in bias and amplitude.
        """
        place = (bias - self.biases[0]) / BIAS_STEP_V
        if not 0 <= place <= self.biases.size - 1:
            raise TankError(f"gate bias {bias:g} V lies outside {self.biases[0]:g} to {self.biases[-1]:g} V")
        bias_low = min(int(place), self.biases.size - 2)
        bias_share = place - bias_low
        position = amplitude / AMPLITUDE_STEP_V
        outside = ~((position >= 0) & (position <= AMPLITUDE_COUNT - 1))
        position = np.clip(np.where(outside, 0.0, position), 0.0, AMPLITUDE_COUNT - 1.000001)
        low = position.astype(int)
        share = position - low
        corner = np.arange(amplitude.shape[0]).reshape((-1,) + (1,) * (amplitude.ndim - 1))
        level = np.arange(amplitude.shape[-1])
        tuned = kept = 0.0
        for index, weight in ((bias_low, 1 - bias_share), (bias_low + 1, bias_share)):
            tuning = self.tuning[:, index]
            parked = self.parked[:, index]
            tuned = tuned + weight * (tuning[corner, low, level] * (1 - share) + tuning[corner, low + 1, level] * share)
            kept = kept + weight * (parked[corner, low] * (1 - share) + parked[corner, low + 1] * share)
        tuned = np.where(outside, np.nan, tuned)
        kept = np.where(outside, np.nan, kept)
        return tuned, kept


# Tank figures

@dataclass
class TankFigures:
    """Figures of every corner, code and vtune level, each array (corners, codes, options, levels).

    options is one in an exact evaluation, where the point's decoder table sets the units on
    vtune, and every count of units on vtune in the solver's evaluation.
    """
    frequency: np.ndarray
    capacitance: np.ndarray
    inductance: np.ndarray
    series_resistance: np.ndarray
    r_parallel: np.ndarray
    swing: np.ndarray
    gate_swing: np.ndarray
    loop_gain: np.ndarray
    tail_current: np.ndarray
    core_current: np.ndarray
    stress: np.ndarray
    tuning_pole: np.ndarray
    gate_limit: np.ndarray
    levels: np.ndarray
    corner_names: tuple
    tuning_units: np.ndarray
    change: float


@dataclass
class Fixed:
    """Frequency-independent parts of one point at every corner, as arrays over corners.

    fixed_capacitance, tail_current, core_current, transconductance and output_conductance
    are (corners, codes), as the pair runs at each code's own tail current.
    """
    l1: np.ndarray
    l2: np.ndarray
    mutual: np.ndarray
    r1: np.ndarray
    r2: np.ndarray
    tap_capacitance: np.ndarray
    switch_resistance: np.ndarray
    fixed_capacitance: np.ndarray
    c1: np.ndarray
    c2: np.ndarray
    bank_off: np.ndarray
    bank_on: np.ndarray
    coupling: np.ndarray
    gate_parasitic: float
    bias_resistance: np.ndarray
    bias_path: np.ndarray
    substrate_conductance: np.ndarray
    width_scale: float
    tail_current: np.ndarray
    core_current: np.ndarray
    transconductance: np.ndarray
    output_conductance: np.ndarray
    voltage_limit: np.ndarray
    bank_share: np.ndarray
    parts: list


@dataclass(frozen=True)
class Calibration:
    """Terms that the benches measure and the model lacks, for each inductor state, off then on.

    base is added to each tank node in every code of the state, and bit0 and bit1 are added
    to each tank node in the codes where that bank bit is on, in F. swing_factor multiplies
    the current-limited swing before it bends into the voltage limit.
    """
    base: tuple = (0.0, 0.0)
    bit0: tuple = (0.0, 0.0)
    bit1: tuple = (0.0, 0.0)
    swing_factor: tuple = (1.0, 1.0)

    def per_code(self, values):
        """A state's value for each of the eight codes."""
        return np.where(HIGH_BAND, values[1], values[0])

    def capacitance(self):
        """Capacitance added to each tank node in each of the eight codes, in F."""
        bits = np.array([equations.bank_code_bits(bank) for bank in BANK_CODE])
        return (self.per_code(self.base) + bits[:, 0] * self.per_code(self.bit0)
                + bits[:, 1] * self.per_code(self.bit1))


class TankModel:
    """The tank of one specification over its corners."""

    def __init__(self, spec, corners, wiring=None, calibration=None):
        self.spec = spec
        self.corners = corners
        self.wiring = wiring or Wiring()
        self.calibration = calibration or Calibration()
        self.levels = np.array(spec.vtune.levels_v)
        self.grid = VaractorGrid(corners, self.levels)
        self._inductor_tables = {}
        self._bank_tables = {}
        self._joined = (None, None)

    # Fixed parts

    def fixed(self, point):
        """Frequency-independent parts of a point."""
        wiring, corners = self.wiring, self.corners

        # Tail of each code
        reference = np.array([corner.ibias for corner in corners])[:, None]
        ratio = point.tail_ratio + point.high_band_leg_ratio * HIGH_BAND
        tail = reference * ratio[None, :]

        parts = []
        try:
            for index, corner in enumerate(corners):
                elements = spiral_elements(point.spiral, START_FREQUENCY, corner.temp_c)
                tap_switch, _ = switch_figures(corner, INDUCTOR_SWITCH, "off", point.inductor_switch_w_um)
                _, switch_on = switch_figures(corner, INDUCTOR_SWITCH, "on", point.inductor_switch_w_um)
                # Take the pair's capacitance of each code at half that code's tail
                pair_capacitance, _, _, _ = pair_figures(corner, point.pair_w_um, tail[index] / 2)
                bank = [switch_figures(corner, BANK_SWITCH, state, width)
                        for width in (point.bit0_switch_w_um, point.bit1_switch_w_um) for state in ("off", "on")]
                unit = corner.cmim[BANK_UNIT_UM]
                coupling = cmim_capacitance(corner.cmim, point.varactor.coupling_side_um)
                parts.append({
                    "elements": elements,
                    # Split each section's oxide capacitance between its two ends, as the benches' spiral model does
                    "tap": tap_switch + (elements.c1 + elements.c2) / 2 + wiring.tap,
                    "switch": switch_on / 2,
                    "pair": pair_capacitance,
                    "buffer": self.spec.load.buffer_input_ff * FEMTO,
                    "spiral": elements.c1 / 2,
                    "wiring": wiring.tank,
                    "coupling_plate": plate_capacitance(point.varactor.coupling_side_um),
                    "c1": point.c1_units * unit + wiring.c1_parallel,
                    "c2": point.c2_units * unit + wiring.c2_parallel,
                    "bank_off": (bank[0][0] + wiring.bit0_node, bank[2][0] + wiring.bit1_node),
                    "bank_on": (bank[1][1] / 2, bank[3][1] / 2),
                    "coupling": coupling,
                    "bias_resistance": rppd_resistance(corner.res),
                    "substrate_conductance": 1.0 / elements.r_substrate,
                })
        except SpiralError as error:
            raise TankError(f"spiral: {error}") from None
        array = lambda key: np.array([part[key] for part in parts])
        rest = array("buffer") + array("spiral") + array("wiring") + array("coupling_plate")
        fixed_capacitance = array("pair") + rest[:, None]

        # Core current and gain of each code
        try:
            divider = gate_divider(point.varactor.gate_bias_v)
        except TankError as error:
            raise TankError(f"gate bias: {error}") from None
        divider_current = np.array([divider.current(corner.res, corner.vdd_v) for corner in corners])[:, None]
        core = tail + reference + DECODER_CURRENT + divider_current

        # Take both gates in common mode through their resistors and the divider
        bias_path = array("bias_resistance") + 2 * np.array([divider.thevenin(corner.res) for corner in corners])
        gain = np.array([transconductance(corner, point.pair_w_um, tail[index] / 2)
                         for index, corner in enumerate(corners)])
        output = np.array([output_conductance(corner, point.pair_w_um, tail[index] / 2)
                           for index, corner in enumerate(corners)])
        # Take the share of the tank swing that reaches each bit's off switch
        c_bits = np.stack([array("c1"), array("c2")], axis=1)
        share = c_bits / (c_bits + array("bank_off"))
        return Fixed(
            l1=np.array([part["elements"].l1 for part in parts]), l2=np.array([part["elements"].l2 for part in parts]),
            mutual=np.array([part["elements"].mutual for part in parts]),
            r1=np.array([part["elements"].r1 for part in parts]), r2=np.array([part["elements"].r2 for part in parts]),
            tap_capacitance=array("tap"), switch_resistance=array("switch"), fixed_capacitance=fixed_capacitance,
            c1=array("c1"), c2=array("c2"), bank_off=array("bank_off"), bank_on=array("bank_on"),
            coupling=array("coupling"), gate_parasitic=rppd_end_capacitance() + wiring.gate,
            bias_resistance=array("bias_resistance"),
            bias_path=bias_path, substrate_conductance=array("substrate_conductance"),
            width_scale=point.varactor.unit_w_um / VARACTOR_TABLE_W_UM, tail_current=tail, core_current=core,
            transconductance=gain, output_conductance=output,
            voltage_limit=np.array([corner.vdd_v - TAIL_FLOOR_V for corner in corners]), bank_share=share,
            parts=parts)

    # Inductor and bank against frequency

    def _inductor_exact(self, point, fixed, frequency):
        """Inductance and series resistance at each frequency (corners, codes, ...)."""
        inductance = np.empty_like(frequency)
        resistance = np.empty_like(frequency)
        for index, corner in enumerate(self.corners):
            # Take R1 and R2 at each frequency
            flat = frequency[index].reshape(-1)
            elements = [spiral_elements(point.spiral, value, corner.temp_c) for value in flat]
            r1 = np.array([item.r1 for item in elements]).reshape(frequency[index].shape)
            r2 = np.array([item.r2 for item in elements]).reshape(frequency[index].shape)
            omega = 2 * np.pi * frequency[index]
            l1, l2, mutual = fixed.l1[index], fixed.l2[index], fixed.mutual[index]
            low, high = ~HIGH_BAND, HIGH_BAND
            # Put the switch across the L2 branch, L2 with R2
            off = (l1, l2, fixed.tap_capacitance[index], omega[low], mutual)
            inductance[index][low] = equations.inductance_switch_off(*off, r2=r2[low])
            resistance[index][low] = equations.resistance_switch_off(*off, r2=r2[low], r1=r1[low])
            on = (l1, l2, fixed.switch_resistance[index], omega[high], mutual)
            inductance[index][high] = equations.inductance_switch_on(*on, r2=r2[high])
            resistance[index][high] = equations.resistance_switch_on(*on, r2=r2[high], r1=r1[high])
        return inductance, resistance

    def _bank_exact(self, fixed, frequency):
        """Bank capacitance and conductance at each frequency (corners, codes, ...)."""
        capacitance = np.empty_like(frequency)
        conductance = np.empty_like(frequency)
        shape = (-1,) + (1,) * (frequency.ndim - 2)
        for code, (_, bank) in enumerate(CODES):
            omega = 2 * np.pi * frequency[:, code]
            arguments = (fixed.c1.reshape(shape), fixed.c2.reshape(shape), bank,
                         (fixed.bank_off[:, 0].reshape(shape), fixed.bank_off[:, 1].reshape(shape)),
                         (fixed.bank_on[:, 0].reshape(shape), fixed.bank_on[:, 1].reshape(shape)), omega)
            capacitance[:, code] = equations.bank_capacitance_for_code(*arguments)
            bit0_on, bit1_on = equations.bank_code_bits(bank)
            conductance[:, code] = equations.bank_conductance(arguments[0], arguments[1], bit0_on, bit1_on,
                                                              arguments[3], arguments[4], omega)
        return capacitance, conductance

    def _tables_for(self, point, fixed):
        """Inductor and bank figures on the frequency grid, (corners, codes, grid, 4).

        The inductor and the bank are tabulated apart, so that a change of one keeps the other.
        """
        spiral_key = (point.spiral, point.inductor_switch_w_um, self.wiring)
        bank_key = (point.c1_units, point.c2_units, point.bit0_switch_w_um, point.bit1_switch_w_um, self.wiring)
        if spiral_key not in self._inductor_tables:
            if len(self._inductor_tables) >= TABLE_CACHE:
                self._inductor_tables.clear()
            self._inductor_tables[spiral_key] = self._inductor_table(fixed)
        if bank_key not in self._bank_tables:
            if len(self._bank_tables) >= TABLE_CACHE:
                self._bank_tables.clear()
            grid = frequency_grid()
            frequency = np.broadcast_to(grid, (len(self.corners), len(CODES), grid.size)).copy()
            self._bank_tables[bank_key] = np.stack(self._bank_exact(fixed, frequency), axis=-1)
        if self._joined[0] != (spiral_key, bank_key):
            joined = np.concatenate((self._inductor_tables[spiral_key], self._bank_tables[bank_key]), axis=-1)
            self._joined = ((spiral_key, bank_key), joined)
        return self._joined[1]

    def _inductor_table(self, fixed):
        grid = frequency_grid()
        # Scale R1 and R2 with the tabulated skin factor, as spiral_elements does
        skin = np.array([corner.skin_ratio for corner in self.corners])
        r1 = fixed.r1[:, None] * skin
        r2 = fixed.r2[:, None] * skin
        omega = 2 * np.pi * grid[None, :]
        l1, l2, mutual = fixed.l1[:, None], fixed.l2[:, None], fixed.mutual[:, None]
        # Keep the off table below the resonance of L2 with the tap capacitance
        limit = 1.0 / np.sqrt(l2 * fixed.tap_capacitance[:, None])
        safe = np.minimum(omega, 0.999 * limit)
        below = omega < 0.999 * limit
        # Put the switch across the L2 branch, L2 with R2
        off_state = (l1, l2, fixed.tap_capacitance[:, None], safe, mutual)
        off = np.where(below, equations.inductance_switch_off(*off_state, r2=r2), np.nan)
        off_resistance = np.where(below, equations.resistance_switch_off(*off_state, r2=r2, r1=r1), np.nan)
        on_state = (l1, l2, fixed.switch_resistance[:, None], omega, mutual)
        on = equations.inductance_switch_on(*on_state, r2=r2)
        on_resistance = equations.resistance_switch_on(*on_state, r2=r2, r1=r1)
        table = np.empty((len(self.corners), len(CODES), grid.size, 2))
        for code, (high, _) in enumerate(CODES):
            table[:, code, :, 0] = on if high else off
            table[:, code, :, 1] = on_resistance if high else off_resistance
        return table

    @staticmethod
    def _gather(table, frequency):
        """Linear look-up of a (corners, codes, grid, quantities) table at frequency (corners, codes, options, levels)."""
        position = (frequency - GRID_START) / GRID_STEP
        outside = ~((position >= 0) & (position <= GRID_COUNT - 1))
        position = np.clip(np.where(outside, 0.0, position), 0.0, GRID_COUNT - 1.000001)
        low = position.astype(int)
        share = (position - low)[..., None]
        corners, codes = np.indices(frequency.shape[:2])
        corners = corners[..., None, None]
        codes = codes[..., None, None]
        value = table[corners, codes, low] * (1 - share) + table[corners, codes, low + 1] * share
        value[outside] = np.nan
        return np.moveaxis(value, -1, 0)

    # Varactor

    def _varactor_exact(self, point, fixed, amplitude, tuning_units):
        """Gate-node capacitance at each corner, code and level, in closed form at each amplitude."""
        varactor = point.varactor
        bias = varactor.gate_bias_v
        gate = np.empty_like(amplitude)
        on = tuning_units[:, :, None]
        level = np.arange(self.levels.size)
        for index, corner in enumerate(self.corners):
            curve = corner.curve
            columns = np.array([curve.column(value) for value in self.levels])
            parked_column = curve.column(corner.vdd_v)[None, :]
            swing = amplitude[index]
            # Take each level's own column at that level's amplitude
            tuned = large_signal_table(curve.vgate, columns, bias, swing)[..., level, level]
            parked = large_signal_table(curve.vgate, parked_column, bias, swing)[..., 0]
            if not (np.all(np.isfinite(tuned)) and np.all(np.isfinite(parked))):
                worst = float(np.max(swing))
                raise TankError(f"varactor at {corner.name}: the gate swing of up to {worst:.4g} V about "
                                f"{bias:g} V leaves the C-V table's {curve.vgate[0]:g} to {curve.vgate[-1]:g} V")
            gate[index] = on * tuned + (varactor.total_units - on) * parked
        return gate * fixed.width_scale

    def gate_limit(self, bias):
        """Largest gate swing about bias that stays on each corner's C-V table, (corners,)."""
        return np.array([min(bias - corner.curve.vgate[0], corner.curve.vgate[-1] - bias) for corner in self.corners])

    def _varactor_fast(self, point, fixed, amplitude, tuning_units):
        varactor = point.varactor
        # Hold the swing on the table, and let the solver's range margin see the excess
        limit = self.gate_limit(varactor.gate_bias_v).reshape((-1,) + (1,) * (amplitude.ndim - 1))
        amplitude = np.minimum(amplitude, np.maximum(limit, 0.0))
        tuning, parked = self.grid.lookup(varactor.gate_bias_v, amplitude)
        on = tuning_units[None, :, :, None]
        return (on * tuning + (varactor.total_units - on) * parked) * fixed.width_scale

    # Solve

    def figures(self, point, tuning_units=None, exact=True):
        """Solve the tank at every corner, code and level by fixed-point passes.

        tuning_units is (codes, options) of units on vtune. It defaults to the point's
        decoder table. The fast evaluation takes the inductor, bank and varactor from grids.
        The exact one calls the equations at every point on its last two passes, with the varactor
        in the closed form of large_signal_table, which tests/test_tank.py holds equal to
        equations.large_signal_capacitance.
        """
        varactor = point.varactor
        if tuning_units is None:
            tuning_units = np.array(varactor.tuning_units)[:, None]
        tuning_units = np.asarray(tuning_units)
        if np.any(tuning_units < 0) or np.any(tuning_units > varactor.total_units):
            raise TankError(f"units on vtune must lie from 0 to {varactor.total_units}")
        fixed = self.fixed(point)
        shape = (len(self.corners), len(CODES), tuning_units.shape[1], self.levels.size)
        column = lambda values: values.reshape((-1,) + (1,) * (len(shape) - 1))
        frequency = np.full(shape, START_FREQUENCY)
        swing = np.full(shape, START_SWING_V)
        gate_node = np.zeros(shape)
        coupling = column(fixed.coupling)
        # Take the calibration terms of each code's inductor state and bank bits
        calibrated = self.calibration.capacitance()[None, :, None, None]
        swing_factor = self.calibration.per_code(self.calibration.swing_factor)[None, :, None, None]
        tables = self._tables_for(point, fixed)
        change = math.inf
        passes = EXACT_PASSES if exact else FAST_PASSES
        try:
            for number in range(passes):
                # Take the last two passes exact, so that the last change is not the grids' error
                last = exact and number >= passes - 2
                if last and not np.all(np.isfinite(swing)):
                    raise TankError("the passes left the frequency or swing grid, so the point has no exact figures")
                # Divide the swing between the coupling and the gate node
                gate_swing = swing * coupling / (coupling + gate_node)
                if last:
                    inductance, resistance = self._inductor_exact(point, fixed, frequency)
                    bank, bank_conductance = self._bank_exact(fixed, frequency)
                    varactor_gate = self._varactor_exact(point, fixed, gate_swing, tuning_units)
                else:
                    inductance, resistance, bank, bank_conductance = self._gather(tables, frequency)
                    varactor_gate = self._varactor_fast(point, fixed, gate_swing, tuning_units)
                gate_node = varactor_gate + fixed.gate_parasitic
                varactor_capacitance = coupling * gate_node / (coupling + gate_node)
                capacitance = fixed.fixed_capacitance[:, :, None, None] + calibrated + bank + varactor_capacitance
                omega = 2 * np.pi * frequency
                # Add the losses in parallel
                inductor_conductance = resistance / (omega * inductance) ** 2 + column(fixed.substrate_conductance)
                channel = 1.0 / (2 * np.pi * VARACTOR_Q_FREQUENCY * VARACTOR_Q * gate_node)
                varactor_conductance = omega ** 2 * varactor_capacitance ** 2 * channel
                share = coupling / (coupling + gate_node)
                bias_conductance = share ** 2 / column(fixed.bias_resistance)
                tank_conductance = inductor_conductance + bank_conductance + varactor_conductance + bias_conductance
                pair_conductance = fixed.output_conductance[:, :, None, None]
                r_parallel = 1.0 / (tank_conductance + pair_conductance)
                new_frequency = 1.0 / (2 * np.pi * np.sqrt(inductance * capacitance))
                tail = fixed.tail_current[:, :, None, None]
                new_swing = bent_swing(swing_factor * 2.0 / np.pi * tail * r_parallel, column(fixed.voltage_limit))
                # Take the largest finite change, as a point off the grids leaves not-a-number
                steps = np.abs(new_frequency / frequency - 1)
                steps = steps[np.isfinite(steps)]
                change = float(np.max(steps)) if steps.size else math.inf
                frequency, swing = new_frequency, new_swing
        except EquationError as error:
            raise TankError(str(error)) from None
        gate_swing = swing * coupling / (coupling + gate_node)
        # Take the loop gain as the start-up bench measures it, with the pair off in the ring-down
        loop_gain = (fixed.transconductance[:, :, None, None] - pair_conductance) / tank_conductance
        stress = self._stress(point, fixed, swing, gate_swing, tuning_units)
        tuning_pole = 1.0 / (2 * np.pi * column(fixed.bias_path) * (coupling + gate_node))
        return TankFigures(
            frequency=frequency, capacitance=capacitance, inductance=inductance, series_resistance=resistance,
            r_parallel=r_parallel, swing=swing, gate_swing=gate_swing, loop_gain=loop_gain,
            tail_current=np.broadcast_to(fixed.tail_current[:, :, None, None], shape),
            core_current=np.broadcast_to(fixed.core_current[:, :, None, None], shape), stress=stress,
            tuning_pole=tuning_pole,
            gate_limit=self.gate_limit(varactor.gate_bias_v), levels=self.levels, corner_names=tuple(corner.name for corner in self.corners),
            tuning_units=tuning_units, change=change)

    def _stress(self, point, fixed, swing, gate_swing, tuning_units):
        """Largest voltage across a device of the pair, the bank or the varactor at each level.

        The cross-coupled pair sees 2A from gate to drain, and about that from drain to source
        where the on device pulls the tail down to VDD - A. An off bank switch has its drain and
        source at the off level, and each takes the share k of the swing through its cap_cmim,
        so it sees the off level plus k A from gate to drain and 2 k A from drain to source.
        """
        return np.maximum.reduce([self.pair_stress(swing), self.bank_stress(fixed, swing),
                                  self.varactor_stress(point, gate_swing, tuning_units)])

    @staticmethod
    def pair_stress(swing):
        return 2 * swing

    @staticmethod
    def bank_stress(fixed, swing):
        """Largest stress of an off bank switch in the codes where that bit is off."""
        stress = np.zeros_like(swing)
        for bit in range(2):
            share = fixed.bank_share[:, bit].reshape((-1,) + (1,) * (swing.ndim - 1))
            off = np.array([not equations.bank_code_bits(bank)[bit] for _, bank in CODES])
            off = off.reshape((1, -1) + (1,) * (swing.ndim - 2))
            worst = np.maximum(BANK_OFF_LEVEL_V + share * swing, 2 * share * swing)
            stress = np.maximum(stress, np.where(off, worst, 0.0))
        return stress

    def varactor_stress(self, point, gate_swing, tuning_units):
        """Largest gate-to-channel voltage of the varactor segments at each level."""
        bias = point.varactor.gate_bias_v
        levels = self.levels[None, None, None, :]
        tuned = np.maximum(bias + gate_swing - levels, levels - bias + gate_swing)
        vdd = np.array([corner.vdd_v for corner in self.corners])[:, None, None, None]
        parked = np.maximum(bias + gate_swing - vdd, vdd - bias + gate_swing)
        on = tuning_units[None, :, :, None] > 0
        off = tuning_units[None, :, :, None] < point.varactor.total_units
        return np.maximum(np.where(on, tuned, 0.0), np.where(off, parked, 0.0))


def replace_decoder(point, tuning_units):
    """The point with another decoder table."""
    return replace(point, varactor=replace(point.varactor, tuning_units=tuple(int(value) for value in tuning_units)))
