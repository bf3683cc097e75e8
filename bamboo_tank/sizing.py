# Sizing solver

import math
import time
from dataclasses import dataclass

import numpy as np

from bamboo_tank import kit, tank
from bamboo_tank.sizing_file import (BUDGET_KEY, FORMAT, ROW_FIGURES, SEAM_CODES, SPLIT_CODES, SPLIT_TOLERANCE_FF,
                                     SizingError, check_factors, check_split, rounded, uncalibrated_record)
from bamboo_tank.spiral import SpiralGeometry
from bamboo_tank.tank import CODES, TankError, TankModel, TankPoint, Varactor

# Aims of the solver that sit inside a row's limit
# The varactor's gate-to-channel voltage is held 0.1 V inside the device_stress limit,
# which leaves room for the pair's share of that row and for the coupling's tolerance.
STRESS_HEADROOM_V = 0.1
RANGE_WEIGHT = 10.0
RANGE_GUARD_V = 0.01
# A margin that cannot be computed, such as a swing that leaves the C-V table
FAILED = -10.0

# Fixed spiral spacing, the kit's least TopMetal2 spacing in its inductor PCells
SPIRAL_SPACING_UM = 2.1

# Bank parts that the sizing keeps
BANK_BIAS = {"w_um": tank.BIAS_W_UM, "l_um": tank.BIAS_L_UM}
BANK_ARRAY = {"pitch_x_um": 6.9, "pitch_y_um": 13.4}

# Search
SEGMENTS = 3
STEP_FLOOR = 1e-9


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    resolution: float
    step: float


# Search variables with their range, grid and first step
VARIABLES = (
    Variable("outer_diameter_um", 120.0, 320.0, 0.01, 16.0),
    Variable("spiral_width_um", 5.0, 20.0, 0.01, 2.0),
    Variable("turns", 3, 6, 1, 1),
    Variable("tap_turns", 1.0, 5.0, 0.125, 0.5),
    Variable("c1_units", 2, 8, 2, 2),
    Variable("c2_units", 2, 16, 2, 2),
    Variable("bit0_switch_w_um", 5.0, 160.0, 0.01, 8.0),
    Variable("bit1_switch_w_um", 5.0, 160.0, 0.01, 8.0),
    Variable("inductor_switch_w_um", 100.0, 3200.0, 0.01, 64.0),
    Variable("varactor_unit_w_um", 0.5, 20.0, 0.01, 0.5),
    Variable("coupling_side_um", 5.0, 40.0, 0.01, 2.0),
    Variable("gate_bias_v", tank.BIAS_RANGE_V[0], tank.BIAS_RANGE_V[1], 0.005, 0.1),
    Variable("pair_w_um", 25.0, 200.0, 0.01, 8.0),
    # The mirror's reference side has two unit devices, so its ratios move in halves
    Variable("tail_ratio", 2, 80, 0.5, 8),
    Variable("high_band_leg_ratio", 0, 80, 0.5, 8),
)
WHOLE = {"turns", "c1_units", "c2_units"}
FINGERED = {"bit0_switch_w_um": kit.switch_fingers, "bit1_switch_w_um": kit.switch_fingers,
            "inductor_switch_w_um": kit.switch_fingers, "pair_w_um": kit.pair_fingers}
FINGER_GRID_UM = 0.01
TAIL_REFERENCE_UNITS = 2

# Fixed starting points
# The margins have several local optima, so the solver runs from each start in turn and keeps
# the best. The second start, a six-turn spiral, ended 1.2 points above the first with the
# lossy spiral model. The last two, a smaller spiral with a larger tail, ended within a point
# of it with the calibrated model, where other starts ended 5 to 120 points lower.
STARTS = (
    {"outer_diameter_um": 200.0, "spiral_width_um": 10.0, "turns": 5, "tap_turns": 3.5, "c1_units": 2, "c2_units": 4,
     "bit0_switch_w_um": 25.0, "bit1_switch_w_um": 75.0, "inductor_switch_w_um": 750.0,
     "varactor_unit_w_um": 3.2, "coupling_side_um": 14.0, "gate_bias_v": 0.8, "pair_w_um": 130.0,
     "tail_ratio": 10, "high_band_leg_ratio": 48},
    {"outer_diameter_um": 200.0, "spiral_width_um": 8.0, "turns": 6, "tap_turns": 4.5, "c1_units": 2, "c2_units": 4,
     "bit0_switch_w_um": 25.0, "bit1_switch_w_um": 75.0, "inductor_switch_w_um": 750.0,
     "varactor_unit_w_um": 3.2, "coupling_side_um": 14.0, "gate_bias_v": 0.8, "pair_w_um": 150.0,
     "tail_ratio": 16, "high_band_leg_ratio": 36},
    {"outer_diameter_um": 150.0, "spiral_width_um": 8.0, "turns": 5, "tap_turns": 3.5, "c1_units": 2, "c2_units": 4,
     "bit0_switch_w_um": 25.0, "bit1_switch_w_um": 75.0, "inductor_switch_w_um": 750.0,
     "varactor_unit_w_um": 3.2, "coupling_side_um": 14.0, "gate_bias_v": 0.8, "pair_w_um": 160.0,
     "tail_ratio": 35, "high_band_leg_ratio": 20},
    {"outer_diameter_um": 180.0, "spiral_width_um": 8.0, "turns": 6, "tap_turns": 4.5, "c1_units": 2, "c2_units": 4,
     "bit0_switch_w_um": 25.0, "bit1_switch_w_um": 75.0, "inductor_switch_w_um": 750.0,
     "varactor_unit_w_um": 3.2, "coupling_side_um": 14.0, "gate_bias_v": 0.8, "pair_w_um": 120.0,
     "tail_ratio": 25, "high_band_leg_ratio": 30},
)


# Points

def point_from(values, tuning_units=None):
    """The TankPoint of a set of search values.

    The smooth stage passes counts as real numbers, and the grid stage as whole ones.
    """
    total = 2 ** SEGMENTS - 1
    units = tuple(tuning_units) if tuning_units is not None else (total,) * len(CODES)
    return TankPoint(
        spiral=SpiralGeometry(values["outer_diameter_um"], values["spiral_width_um"], SPIRAL_SPACING_UM,
                              values["turns"], values["tap_turns"]),
        c1_units=values["c1_units"], c2_units=values["c2_units"],
        bit0_switch_w_um=values["bit0_switch_w_um"], bit1_switch_w_um=values["bit1_switch_w_um"],
        inductor_switch_w_um=values["inductor_switch_w_um"],
        varactor=Varactor(values["varactor_unit_w_um"], SEGMENTS, values["coupling_side_um"],
                          values["gate_bias_v"], units),
        pair_w_um=values["pair_w_um"], tail_ratio=values["tail_ratio"],
        high_band_leg_ratio=values["high_band_leg_ratio"])


def on_grid(variable, value):
    """A value snapped to its variable's grid and range."""
    value = min(max(value, variable.low), variable.high)
    value = round(round(value / variable.resolution) * variable.resolution, 6)
    # Keep each finger of a device on the 0.01 um grid, so the PCell draws on the 5 nm grid
    if variable.name in FINGERED:
        fingers = FINGERED[variable.name](value)
        value = round(round(value / fingers / FINGER_GRID_UM) * FINGER_GRID_UM * fingers, 6)
        # Step back a finger's grid where rounding left the range
        while value > variable.high:
            value = round(value - FINGER_GRID_UM * fingers, 6)
        while value < variable.low:
            value = round(value + FINGER_GRID_UM * fingers, 6)
    return int(value) if variable.name in WHOLE else value


def values_of(point):
    """The search values of a TankPoint."""
    varactor = point.varactor
    return {"outer_diameter_um": point.spiral.outer_diameter_um, "spiral_width_um": point.spiral.width_um,
            "turns": point.spiral.turns, "tap_turns": point.spiral.tap_turns, "c1_units": point.c1_units,
            "c2_units": point.c2_units, "bit0_switch_w_um": point.bit0_switch_w_um,
            "bit1_switch_w_um": point.bit1_switch_w_um, "inductor_switch_w_um": point.inductor_switch_w_um,
            "varactor_unit_w_um": varactor.unit_w_um, "coupling_side_um": varactor.coupling_side_um,
            "gate_bias_v": varactor.gate_bias_v, "pair_w_um": point.pair_w_um, "tail_ratio": point.tail_ratio,
            "high_band_leg_ratio": point.high_band_leg_ratio}


def start_values(point):
    """A point as a start of the search, on the grid and within the bounds, and what was clipped.

    The clipped list holds (variable name, given value, bound) for each variable outside
    its bounds. The solver takes its own decoder and spiral spacing.
    """
    given = values_of(point)
    clipped = [(variable.name, given[variable.name], min(max(given[variable.name], variable.low), variable.high))
               for variable in VARIABLES if not variable.low <= given[variable.name] <= variable.high]
    return {variable.name: on_grid(variable, given[variable.name]) for variable in VARIABLES}, clipped


def at_bounds(values):
    """Each search variable that ends at its low or high bound, as sizing.json lists them.

    A value counts as at a bound within half its resolution, or where it is the grid's last
    value before the bound, as a device's fingers can keep the grid inside it.
    """
    found = []
    for variable in VARIABLES:
        value = values[variable.name]
        half = variable.resolution / 2
        if value - variable.low < half or value <= on_grid(variable, variable.low):
            found.append({"variable": variable.name, "bound": "low", "value": value})
        elif variable.high - value < half or value >= on_grid(variable, variable.high):
            found.append({"variable": variable.name, "bound": "high", "value": value})
    return found


# Margins

def margin(value, limit):
    """Margin of a figure against a limit, relative to the limit, positive when it meets it."""
    if limit.sense == "max":
        return (limit.value - value) / abs(limit.value)
    return (value - limit.value) / abs(limit.value)


def worst(margins):
    """The least margin of a mapping from corner to margin, and its corner.

    A margin that is not a number counts as the worst. Of equal margins the first wins.
    """
    if not margins:
        raise ValueError("no margins to pick from")
    chosen = None
    for name, value in margins.items():
        value = float(value)
        if math.isnan(value):
            return name, value
        if chosen is None or value < chosen[1]:
            chosen = (name, value)
    return chosen


def band_edges(frequency):
    """Edges at the first and last vtune level, centre and width of each sub-band, from (..., levels) in Hz.

    As in the bands bench, the lower edge is the frequency at the lowest vtune level.
    """
    lower = frequency[..., 0]
    upper = frequency[..., -1]
    return lower, upper, (lower + upper) / 2, upper - lower


def kvco(frequency, levels):
    """Largest slope over adjacent levels, in Hz/V."""
    return np.max(np.abs(np.diff(frequency, axis=-1)) / np.diff(levels), axis=-1)


def overlap_pct(first, second):
    """Overlap of two sub-bands, each (lower, upper), as a share of the wider one, in percent.

    It is the bands bench's figure (bamboo_tank.analysis.overlaps), and negative for a gap.
    """
    first_lower, first_upper = first
    second_lower, second_upper = second
    shared = np.minimum(first_upper, second_upper) - np.maximum(first_lower, second_lower)
    wider = np.maximum(first_upper - first_lower, second_upper - second_lower)
    return 100.0 * shared / wider


def spacing_pct(centres):
    """Largest deviation of a step between adjacent centres from their mean step, in percent."""
    steps = np.diff(centres, axis=-1)
    mean = (centres[..., -1] - centres[..., 0]) / (centres.shape[-1] - 1)
    return 100.0 * np.max(np.abs(steps - mean[..., None]), axis=-1) / mean


def corner_figures(figures, levels, corner, tuning_units):
    """Row figures and per-code figures of one corner from exact figures with one option."""
    frequency = figures.frequency[corner, :, 0, :]
    lower, upper, centre, width = band_edges(frequency)
    slope = kvco(frequency, levels)
    # Pair sub-bands adjacent in frequency
    order = np.argsort(centre, kind="stable")
    overlaps = [overlap_pct((lower[a], upper[a]), (lower[b], upper[b])) for a, b in zip(order[:-1], order[1:])]
    deviation = max(spacing_pct(centre[:4]), spacing_pct(centre[4:]))
    codes = []
    for code in range(len(CODES)):
        codes.append({
            "code": code, "tuning_units": int(tuning_units[code]),
            "frequency": frequency[code], "capacitance": figures.capacitance[corner, code, 0],
            "inductance": figures.inductance[corner, code, 0], "r_parallel": figures.r_parallel[corner, code, 0],
            "swing": figures.swing[corner, code, 0], "gate_swing": figures.gate_swing[corner, code, 0],
            "loop_gain": float(np.min(figures.loop_gain[corner, code, 0])),
            "tail_current": float(figures.tail_current[corner, code, 0, 0]),
            "core_current": float(figures.core_current[corner, code, 0, 0]),
            "stress": float(np.max(figures.stress[corner, code, 0])),
            "lower": float(lower[code]), "upper": float(upper[code]), "centre": float(centre[code]),
            "kvco": float(slope[code]),
        })
    rows = {
        "fmin_ghz": float(np.min(lower)) / 1e9,
        "fmax_ghz": float(np.max(upper)) / 1e9,
        "overlap_min_pct": float(np.min(overlaps)),
        "spacing_dev_pct": float(deviation),
        "kvco_max_mhz_per_v": float(np.max(slope)) / 1e6,
        "idd_max_ma": float(np.max(figures.core_current[corner])) * 1e3,
        "loop_gain_min": float(np.min(figures.loop_gain[corner])),
        "stress_max_v": float(np.max(figures.stress[corner])),
        "tuning_pole_mhz": float(np.min(figures.tuning_pole[corner])) / 1e6,
    }
    return rows, codes


def swing_cap(spec, model, point):
    """The largest swing on each side at each corner that keeps every device within the stress aim.

    The pair sees 2A, and an off bank switch the off level plus k A from gate to drain and
    2 k A from drain to source, where k is the share of the swing on its node.
    """
    aim = spec.stretch.device_stress.value - STRESS_HEADROOM_V
    share = np.max(model.fixed(point).bank_share, axis=1)
    return np.minimum.reduce([np.full(share.shape, aim / 2), (aim - tank.BANK_OFF_LEVEL_V) / share,
                              aim / (2 * share)])


def pole_margin(pole_hz):
    """The solver's margin of the tuning path's pole against its aim."""
    return (pole_hz - tank.TUNING_POLE_AIM_HZ) / tank.TUNING_POLE_AIM_HZ


def range_margin(figures, stress):
    """The solver's margin of the varactor gate swing against the C-V table's range.

    It is in the units of the device_stress row and weighted so that any excess outweighs
    every row, as the exact evaluation cannot leave the table. It keeps a guard of 10 mV
    for the difference between the solver's passes and the exact ones.
    """
    inside = figures.gate_limit[:, None, None, None] - RANGE_GUARD_V - figures.gate_swing
    return RANGE_WEIGHT * inside / abs(stress.value)


def row_limits(spec):
    """The limit of each predicted row."""
    limits = {}
    for row in ROW_FIGURES:
        found = spec.row(row)
        if found is None:
            raise TankError(f"the specification has no limit for row {row}")
        limits[row] = found
    return limits


def row_margins(spec, rows):
    """Margin of each row at one corner."""
    limits = row_limits(spec)
    return {row: margin(rows[figure], limits[row]) for row, figure in ROW_FIGURES.items()}


def aim_margins(spec, rows):
    """The solver's margins, which take the loop gain target and the stress headroom as limits."""
    margins = row_margins(spec, rows)
    gain, stress = spec.startup.loop_gain, spec.stretch.device_stress
    margins["startup_gain"] = (rows["loop_gain_min"] - spec.startup.loop_gain_target) / abs(gain.value)
    margins["device_stress"] = (stress.value - STRESS_HEADROOM_V - rows["stress_max_v"]) / abs(stress.value)
    margins["tuning_pole"] = pole_margin(rows["tuning_pole_mhz"] * 1e6)
    return margins


# Decoder search

# Decoder tables whose least margins differ by less than this tie. Of tied tables the search
# keeps the one with the most units on vtune, so that a code parks units only where a row
# needs it, and then the one whose next-least margin is greatest.
DECODER_TIE = 1e-4
# Tables that the search evaluates whole at once
TABLE_CHUNK = 50_000


def adjacent_overlaps(lower, upper, centre):
    """Overlaps in percent of the sub-bands adjacent in frequency, from edges and centres (..., codes).

    The sub-bands are taken in order of centre, with equal centres in code order, as the
    exact evaluation takes them.
    """
    order = np.argsort(centre, axis=-1, kind="stable")
    lower = np.take_along_axis(lower, order, axis=-1)
    upper = np.take_along_axis(upper, order, axis=-1)
    return overlap_pct((lower[..., :-1], upper[..., :-1]), (lower[..., 1:], upper[..., 1:]))


def preferred(margins, units, flat):
    """The place of the preferred decoder table among candidates.

    margins is (tables, entries), units (tables,) the units on vtune of each table and flat
    (tables,) an order of last resort. Of the tables whose least margin lies within
    DECODER_TIE of the greatest, it takes the most units on vtune, then the greatest
    next-least margin, the one after, and so on, then the lowest flat index.
    """
    margins = np.sort(np.asarray(margins, dtype=float), axis=1)
    units = np.asarray(units)
    tied = np.flatnonzero(margins[:, 0] >= np.max(margins[:, 0]) - DECODER_TIE)
    tied = tied[units[tied] == np.max(units[tied])]
    # Sort on the next-least margin first, greatest first, then on each one after
    keys = [np.asarray(flat)[tied]] + [-margins[tied, column] for column in range(margins.shape[1] - 1, 0, -1)]
    return int(tied[np.lexsort(keys)[0]])


def joined(lows, highs):
    """Every table that joins one of the low state's tables to one of the high state's."""
    return np.concatenate([np.repeat(lows, len(highs), axis=0), np.tile(highs, (len(lows), 1))], axis=1)


@dataclass
class Group:
    """Every table of the four codes of one inductor state, with what the join of the states needs.

    Each figure is per table, and the arrays by corner are (corners, tables). The edge of a
    table is its code nearest the other state in frequency at each corner.
    """
    tables: np.ndarray
    units: np.ndarray
    least: np.ndarray
    fixed: np.ndarray
    inside: np.ndarray
    safe: np.ndarray
    signature: np.ndarray
    edge_lower: np.ndarray
    edge_upper: np.ndarray
    edge_centre: np.ndarray

    def bound(self, crossed):
        """The least margin that each table can reach when the states cross at the given corners.

        At a corner where the states cross, only the overlaps of the table's sub-bands that
        lie wholly on their own side of every option of the other state count.
        """
        overlaps = np.where(np.asarray(crossed)[:, None], self.safe, self.inside)
        return np.minimum(self.fixed, np.min(overlaps, axis=0))


class Options:
    """Margins of every code against every count of units on vtune, for the decoder search.

    Each figure is the least over corners. The overlaps pair sub-bands adjacent in frequency
    at each corner, as the exact evaluation does.
    """

    def __init__(self, spec, figures, levels):
        limits = row_limits(spec)
        frequency = figures.frequency
        self.lower, self.upper, self.centre, _ = band_edges(frequency)
        slope = kvco(frequency, levels)
        self.count = frequency.shape[2]
        self.units = np.broadcast_to(np.asarray(figures.tuning_units), (len(CODES), self.count))
        least = lambda values: np.nan_to_num(np.min(values, axis=0), nan=FAILED)

        # Margins of each code alone
        gain_limit, stress_limit = limits["startup_gain"], limits["device_stress"]
        local = [margin(slope / 1e6, limits["kvco"]),
                 (np.min(figures.loop_gain, axis=-1) - spec.startup.loop_gain_target) / abs(gain_limit.value),
                 (stress_limit.value - STRESS_HEADROOM_V - np.max(figures.stress, axis=-1)) / abs(stress_limit.value),
                 margin(np.max(figures.core_current, axis=-1) * 1e3, limits["core_current"]),
                 np.min(range_margin(figures, stress_limit), axis=-1),
                 np.min(pole_margin(figures.tuning_pole), axis=-1)]
        stacked = np.stack(local)
        stacked = np.where(np.isnan(stacked), FAILED, stacked)
        self.local = np.min(np.min(stacked, axis=0), axis=0)
        self.coverage_low = least(margin(self.lower[:, 0] / 1e9, limits["coverage_low"]))
        self.coverage_high = least(margin(self.upper[:, -1] / 1e9, limits["coverage_high"]))
        self.overlap_limit = limits["overlap"]
        self.spacing_limit = limits["spacing"]

    # Margins of whole tables

    def _spacing(self, centres):
        return np.nan_to_num(np.min(margin(spacing_pct(centres), self.spacing_limit), axis=0), nan=FAILED)

    def _overlaps(self, lower, upper, centre):
        """Overlap margins of adjacent sub-bands at each corner, (corners, ..., places)."""
        return np.nan_to_num(margin(adjacent_overlaps(lower, upper, centre), self.overlap_limit), nan=FAILED)

    def margins(self, tables):
        """Every margin of each decoder table, (tables, entries), from its option index per code.

        The entries are each code's own least margin, coverage_low, coverage_high, the
        spacing of each inductor state and the overlap at each place in frequency order,
        each the least over corners.
        """
        tables = np.asarray(tables, dtype=int).reshape(-1, len(CODES))
        rows = []
        for start in range(0, len(tables), TABLE_CHUNK):
            chunk = tables[start:start + TABLE_CHUNK]
            codes = np.arange(len(CODES))
            centre = self.centre[:, codes, chunk]
            overlaps = self._overlaps(self.lower[:, codes, chunk], self.upper[:, codes, chunk], centre)
            rows.append(np.column_stack([self.local[codes, chunk], self.coverage_low[chunk[:, 0]],
                                         self.coverage_high[chunk[:, -1]], self._spacing(centre[..., :4]),
                                         self._spacing(centre[..., 4:]), np.min(overlaps, axis=0)]))
        return np.concatenate(rows)

    def flat(self, tables):
        """The index of each table in the order of itertools.product, code 0 first."""
        return np.ravel_multi_index(np.asarray(tables).T, (self.count,) * len(CODES))

    # Search

    def group(self, codes):
        """Every table of one inductor state's four codes."""
        codes = np.array(codes)
        low = codes[0] == 0
        count = self.count
        tables = np.indices((count,) * 4).reshape(4, -1).T
        coverage = self.coverage_low[tables[:, 0]] if low else self.coverage_high[tables[:, -1]]
        centre = self.centre[:, codes, tables]
        fixed = np.minimum.reduce([np.min(self.local[codes, tables], axis=1), coverage, self._spacing(centre)])
        # Sort the sub-bands of each table in frequency at each corner
        order = np.argsort(centre, axis=-1, kind="stable")
        lower = np.take_along_axis(self.lower[:, codes, tables], order, axis=-1)
        upper = np.take_along_axis(self.upper[:, codes, tables], order, axis=-1)
        centre = np.take_along_axis(centre, order, axis=-1)
        overlaps = self._overlaps(lower, upper, centre)
        # Mark the overlaps that no option of the other state can come between
        other = [code for code in range(len(CODES)) if code not in codes]
        if low:
            safe = centre[..., 1:] <= np.min(self.centre[:, other], axis=(1, 2))[:, None, None]
        else:
            safe = centre[..., :-1] >= np.max(self.centre[:, other], axis=(1, 2))[:, None, None]
        inside = np.min(overlaps, axis=-1)
        safe = np.min(np.where(safe, overlaps, np.inf), axis=-1)
        # Name each table by the code and option at its edge at each corner
        edge = -1 if low else 0
        place = np.take(order, edge, axis=-1)
        key = (place * count + tables[np.arange(len(tables)), place]).T
        keys, signature = np.unique(key, axis=0, return_inverse=True)
        edge_codes, edge_options = codes[keys // count].T, (keys % count).T
        corners = np.arange(self.centre.shape[0])[:, None]
        return Group(tables=tables, units=np.sum(self.units[codes, tables], axis=1),
                     least=np.minimum(fixed, np.min(inside, axis=0)), fixed=fixed, inside=inside, safe=safe,
                     signature=signature.ravel(), edge_lower=self.lower[corners, edge_codes, edge_options],
                     edge_upper=self.upper[corners, edge_codes, edge_options],
                     edge_centre=self.centre[corners, edge_codes, edge_options])

    def best(self):
        """The decoder table (option index per code) that the search prefers, and its least margin.

        It evaluates each inductor state's tables whole and joins them at the sub-bands
        where the states meet in frequency. Where the states cross in frequency at some
        corner, it evaluates the joined table whole, skipping those that cannot come within
        DECODER_TIE of the best.
        """
        low, high = self.group((0, 1, 2, 3)), self.group((4, 5, 6, 7))
        # Overlap where the states meet, and whether they cross, at each corner and pair of edges
        junction = self._overlaps_of_edges(low, high)
        crossed = low.edge_centre[:, :, None] > high.edge_centre[:, None, :]
        apart = ~np.any(crossed, axis=0)
        low_best = np.full(low.edge_centre.shape[1], -np.inf)
        np.maximum.at(low_best, low.signature, low.least)
        high_best = np.full(high.edge_centre.shape[1], -np.inf)
        np.maximum.at(high_best, high.signature, high.least)
        meeting = np.minimum(np.minimum(low_best[:, None], high_best[None, :]), np.min(junction, axis=0))
        # Start from the best of the states that stay apart and the best table of each state joined
        first = np.concatenate([low.tables[np.argmax(low.least)], high.tables[np.argmax(high.least)]])
        floor = max(float(np.max(np.where(apart, meeting, -np.inf))), float(np.min(self.margins(first[None, :]))))

        # Evaluate whole the joined tables that cross and may come near the best
        crossing, crossing_least = [np.zeros((0, len(CODES)), dtype=int)], [np.zeros(0)]
        for left, right in zip(*np.nonzero(~apart)):
            pattern = crossed[:, left, right]
            if np.min(np.where(pattern, np.inf, junction[:, left, right])) < floor - DECODER_TIE:
                continue
            lows = np.flatnonzero((low.signature == left) & (low.bound(pattern) >= floor - DECODER_TIE))
            highs = np.flatnonzero((high.signature == right) & (high.bound(pattern) >= floor - DECODER_TIE))
            if not lows.size or not highs.size:
                continue
            step = max(1, TABLE_CHUNK // highs.size)
            for begin in range(0, lows.size, step):
                tables = joined(low.tables[lows[begin:begin + step]], high.tables[highs])
                least = np.min(self.margins(tables), axis=1)
                floor = max(floor, float(np.max(least)))
                keep = least >= floor - DECODER_TIE
                crossing.append(tables[keep])
                crossing_least.append(least[keep])
        crossing, crossing_least = np.concatenate(crossing), np.concatenate(crossing_least)
        threshold = floor - DECODER_TIE

        # Gather the tied tables with the most units on vtune
        candidates, most = [], -1
        for left, right in zip(*np.nonzero(apart & (np.min(junction, axis=0) >= threshold))):
            lows = np.flatnonzero((low.signature == left) & (low.least >= threshold))
            highs = np.flatnonzero((high.signature == right) & (high.least >= threshold))
            if not lows.size or not highs.size:
                continue
            lows = lows[low.units[lows] == np.max(low.units[lows])]
            highs = highs[high.units[highs] == np.max(high.units[highs])]
            units = int(low.units[lows[0]] + high.units[highs[0]])
            if units < most:
                continue
            if units > most:
                candidates, most = [], units
            candidates.append(joined(low.tables[lows], high.tables[highs]))
        tied = crossing[crossing_least >= threshold]
        if len(tied):
            units = self.units[np.arange(len(CODES)), tied].sum(axis=1)
            if np.max(units) > most:
                candidates, most = [], int(np.max(units))
            if np.max(units) == most:
                candidates.append(tied[units == most])
        candidates = np.unique(np.concatenate(candidates), axis=0)
        margins = self.margins(candidates)
        chosen = preferred(margins, self.units[np.arange(len(CODES)), candidates].sum(axis=1), self.flat(candidates))
        return tuple(int(value) for value in candidates[chosen]), float(np.min(margins[chosen]))

    def _overlaps_of_edges(self, low, high):
        """Overlap margin of each low edge with each high edge, (corners, low edges, high edges)."""
        return np.nan_to_num(margin(overlap_pct((low.edge_lower[:, :, None], low.edge_upper[:, :, None]),
                                                (high.edge_lower[:, None, :], high.edge_upper[:, None, :])),
                                    self.overlap_limit), nan=FAILED)


# Solver

def margin_vector(spec, figures, levels):
    """Every smooth piece of the solver's margins, from fast figures with one option.

    The solver holds each piece above the least margin, so a row that is a greatest or least
    over codes, levels or steps enters once for each of them.
    """
    limits = row_limits(spec)
    frequency = figures.frequency[:, :, 0, :]
    lower, upper, centre, _ = band_edges(frequency)
    slope = np.abs(np.diff(frequency, axis=-1)) / np.diff(levels)
    pieces = [margin(slope / 1e6, limits["kvco"]).ravel(),
              margin(lower[:, 0] / 1e9, limits["coverage_low"]),
              margin(upper[:, -1] / 1e9, limits["coverage_high"])]
    # Pair the sub-bands adjacent in frequency at each corner
    pieces.append(margin(adjacent_overlaps(lower, upper, centre), limits["overlap"]).T.ravel())
    for state in (slice(0, 4), slice(4, 8)):
        steps = np.diff(centre[:, state], axis=-1)
        mean = (centre[:, state][:, -1] - centre[:, state][:, 0]) / 3
        pieces.append(margin(100.0 * (steps - mean[:, None]) / mean[:, None], limits["spacing"]).ravel())
        pieces.append(margin(100.0 * (mean[:, None] - steps) / mean[:, None], limits["spacing"]).ravel())
    pieces.append(margin(figures.core_current[:, :, 0, 0] * 1e3, limits["core_current"]).ravel())
    gain, stress = limits["startup_gain"], limits["device_stress"]
    pieces.append(((figures.loop_gain[:, :, 0] - spec.startup.loop_gain_target) / abs(gain.value)).ravel())
    pieces.append(((stress.value - STRESS_HEADROOM_V - figures.stress[:, :, 0]) / abs(stress.value)).ravel())
    pieces.append(range_margin(figures, stress)[:, :, 0].ravel())
    pieces.append(pole_margin(np.min(figures.tuning_pole[:, :, 0], axis=-1)).ravel())
    vector = np.concatenate(pieces)
    return np.where(np.isfinite(vector), vector, FAILED)


# Variables that the smooth stage holds fixed
HELD = ("turns", "c1_units", "c2_units")
# Coarse variables that go onto their grid before the last smooth round and stay there
COARSE = ("tap_turns", "tail_ratio", "high_band_leg_ratio")
SMOOTH_ROUNDS = 3
SMOOTH_ITERATIONS = 25
DIFFERENCE_STEP = 1e-3
POLISH_EVALUATIONS = 150
POLISH_FIRST_STEP = 4


@dataclass
class Solution:
    point: TankPoint
    least: float
    evaluations: int
    start: int


class Solver:
    """Maximise the least margin over the rows and corners.

    A smooth stage (SLSQP on the pieces of every margin, with the decoder held) and the
    decoder search take turns, then a compass search on the layout grid finishes. Every
    stage stops after a fixed count.
    """

    def __init__(self, spec, model, evaluations=POLISH_EVALUATIONS, log=print, starts=()):
        self.spec = spec
        self.model = model
        self.polish_evaluations = evaluations
        self.log = log
        # Extra starts after the fixed ones, each (name, values)
        self.starts = tuple(starts)
        self.options = np.arange(1, 2 ** SEGMENTS)
        self.cache = {}
        self.count = 0

    # Objectives

    def objective(self, values):
        """Least margin of a set of values with the best decoder, and that decoder."""
        key = tuple(values[variable.name] for variable in VARIABLES)
        if key in self.cache:
            return self.cache[key]
        self.count += 1
        point = point_from(values)
        try:
            tuning = np.broadcast_to(self.options, (len(CODES), self.options.size))
            figures = self.model.figures(point, tuning_units=tuning, exact=False)
            choice, least = Options(self.spec, figures, self.model.levels).best()
            decoder = tuple(int(self.options[index]) for index in choice)
        except TankError:
            least, decoder = FAILED, None
        if not math.isfinite(least):
            least = FAILED
        self.cache[key] = (least, decoder)
        return least, decoder

    def pieces(self, values, decoder):
        """The margin vector of a set of values with a decoder held."""
        self.count += 1
        try:
            figures = self.model.figures(point_from(values, decoder), exact=False)
        except TankError:
            return None
        return margin_vector(self.spec, figures, self.model.levels)

    # Smooth stage

    def smooth(self, values, decoder, held=HELD):
        """SLSQP on the relaxed variables with the decoder and the held variables fixed."""
        from scipy.optimize import minimize

        free = tuple(variable for variable in VARIABLES if variable.name not in held)
        low = np.array([variable.low for variable in free], dtype=float)
        span = np.array([variable.high - variable.low for variable in free], dtype=float)
        # Keep the tap a turn from each end of the spiral
        names = [variable.name for variable in free]
        if "tap_turns" in names:
            span[names.index("tap_turns")] = values["turns"] - 1.0 - low[names.index("tap_turns")]
        unscaled = lambda scaled: {**values, **{variable.name: float(low[index] + span[index] * scaled[index])
                                                for index, variable in enumerate(free)}}
        memory = {}

        def vector(scaled):
            key = tuple(np.round(scaled, 12))
            if key not in memory:
                memory[key] = self.pieces(unscaled(scaled), decoder)
            return memory[key]

        def constraints(state):
            result = vector(state[:-1])
            if result is None:
                return np.full(1, FAILED) - state[-1]
            return result - state[-1]

        def jacobian(state):
            scaled = state[:-1]
            base = vector(scaled)
            if base is None:
                return np.zeros((1, state.size))
            columns = []
            for index in range(scaled.size):
                # Step inward from a bound
                step = DIFFERENCE_STEP if scaled[index] + DIFFERENCE_STEP <= 1.0 else -DIFFERENCE_STEP
                moved = scaled.copy()
                moved[index] += step
                other = vector(moved)
                columns.append(np.zeros_like(base) if other is None else (other - base) / step)
            return np.column_stack(columns + [-np.ones_like(base)])

        start = np.array([(values[variable.name] - low[index]) / span[index] for index, variable in enumerate(free)])
        start = np.clip(start, 0.0, 1.0)
        first = vector(start)
        if first is None:
            return values
        state = np.append(start, float(np.min(first)))
        result = minimize(lambda state: -state[-1], state, jac=lambda state: np.eye(state.size)[-1] * -1,
                          method="SLSQP", bounds=[(0.0, 1.0)] * start.size + [(None, None)],
                          constraints=[{"type": "ineq", "fun": constraints, "jac": jacobian}],
                          options={"maxiter": SMOOTH_ITERATIONS})
        self.log(f"size: smooth stage stopped after {result.nit} SLSQP iterations ({result.message.lower()}), "
                 f"least piece {100 * result.x[-1]:+.3f} %")
        chosen = np.clip(result.x[:-1], 0.0, 1.0)
        reached = vector(chosen)
        if reached is None or np.min(reached) < np.min(first):
            return values
        return unscaled(chosen)

    # Grid stage

    def held(self, values, decoder):
        """Least margin of a set of values with the decoder held."""
        key = (tuple(values[variable.name] for variable in VARIABLES), decoder)
        if key not in self.cache:
            vector = self.pieces(values, decoder)
            self.cache[key] = FAILED if vector is None else float(np.min(vector))
        return self.cache[key]

    def polish(self, values, decoder, budget):
        """Compass search on the layout grid with the decoder held, with a fixed count of evaluations."""
        values = {variable.name: on_grid(variable, values[variable.name]) for variable in VARIABLES}
        steps = {variable.name: variable.resolution * POLISH_FIRST_STEP for variable in VARIABLES}
        best = self.held(values, decoder)
        used = self.count
        while self.count - used < budget:
            improved = False
            for variable in VARIABLES:
                for direction in (1, -1):
                    trial = dict(values)
                    trial[variable.name] = on_grid(variable, values[variable.name] + direction * steps[variable.name])
                    if trial[variable.name] == values[variable.name]:
                        continue
                    value = self.held(trial, decoder)
                    if value > best + STEP_FLOOR:
                        values, best, improved = trial, value, True
                        break
                if self.count - used >= budget:
                    break
            if not improved:
                # Halve every step down to its grid
                smaller = {variable.name: max(variable.resolution, steps[variable.name] / 2) for variable in VARIABLES}
                if smaller == steps:
                    break
                steps = smaller
        return values

    def solve(self):
        starts = [(f"fixed start {number + 1}", start) for number, start in enumerate(STARTS)] + list(self.starts)
        results = []
        for number, (name, start) in enumerate(starts):
            values = {variable.name: on_grid(variable, start[variable.name]) for variable in VARIABLES}
            least, decoder = self.objective(values)
            self.log(f"size: search {number + 1} of {len(starts)}, from {name}, begins where the worst row's margin "
                     f"is {100 * least:+.1f} %")
            held = HELD
            for round_number in range(SMOOTH_ROUNDS):
                if decoder is None:
                    break
                # Put the coarse variables on their grid and hold them in the last round
                if round_number == SMOOTH_ROUNDS - 1 and COARSE:
                    values.update({variable.name: on_grid(variable, values[variable.name])
                                   for variable in VARIABLES if variable.name in COARSE})
                    held = HELD + COARSE
                    least, decoder = self.objective(values)
                values = self.smooth(values, decoder, held)
                least, decoder = self.objective(values)
                self.log(f"size: smooth round {round_number + 1}, least margin {100 * least:+.3f} % "
                         f"after {self.count} evaluations")
            if decoder is None:
                continue
            values = self.polish(values, decoder, self.polish_evaluations)
            least, decoder = self.objective(values)
            self.log(f"size: on the layout grid, least margin {100 * least:+.3f} % after {self.count} evaluations")
            results.append((least, number, values, decoder))
        if not results:
            raise TankError("no starting point gave a point that the tank model can evaluate")
        least, number, values, decoder = max(results, key=lambda item: (item[0], -item[1]))
        self.log(f"size: search {number + 1}, from {starts[number][0]}, gave the best point, least margin "
                 f"{100 * least:+.3f} %")
        return Solution(point_from(values, decoder), least, self.count, number)



# Report

def evaluate(spec, model, point):
    """Exact figures, row figures and margins of a point at every corner."""
    figures = model.figures(point, exact=True)
    corners = []
    for index, corner in enumerate(model.corners):
        rows, codes = corner_figures(figures, model.levels, index, point.varactor.tuning_units)
        corners.append({"name": corner.name, "temp_c": corner.temp_c, "rows": rows, "codes": codes,
                        "margins": row_margins(spec, rows), "aims": aim_margins(spec, rows)})
    return figures, corners


def summary_rows(spec, corners):
    """Each row with its worst corner, value and margin."""
    limits = row_limits(spec)
    rows = []
    for row, figure in ROW_FIGURES.items():
        name, least = worst({corner["name"]: corner["margins"][row] for corner in corners})
        value = next(corner["rows"][figure] for corner in corners if corner["name"] == name)
        rows.append({"row": row, "figure": figure, "sense": limits[row].sense, "limit": limits[row].value,
                     "unit": limits[row].unit, "worst_corner": name, "value": value, "margin": least,
                     "meets": bool(least >= 0)})
    return rows


# Range budget

def needed_range(spec):
    """(f_max / f_min)^2 that the coverage rows ask for."""
    low, high = spec.row("coverage_low"), spec.row("coverage_high")
    if low is None or high is None:
        raise TankError("the specification lacks a coverage row, so the range budget has no range to reach")
    return (high.value / low.value) ** 2


def calibration_capacitance(model, total, parts):
    """The calibration's capacitance on each tank node, (corners, codes, levels), and where it came from.

    It is the model's own term for each code where its Calibration gives one, and
    otherwise the tank capacitance less every other part.
    """
    terms = getattr(model.calibration, "capacitance", None)
    if callable(terms):
        term = np.asarray(terms(), dtype=float)
        if term.shape == (len(CODES),):
            return np.broadcast_to(term[None, :, None], total.shape), "model"
    return total - sum(parts.values()), "remainder"


def capacitance_parts(model, point, figures):
    """Capacitance on each tank node by part, each (corners, codes, levels) in F, and the calibration's source.

    The pair's part is that of each code's own tail current, so a split takes the figure of
    the code it splits. The bank and the varactor are taken at the solved frequency and
    gate swing, while the model's last pass took them at the pass before, so the parts sum
    to the tank capacitance within SPLIT_TOLERANCE_FF rather than exactly.
    """
    fixed = model.fixed(point)
    shape = figures.capacitance[:, :, 0, :].shape

    def across(key):
        # Spread a part of each corner, or of each corner and code, over the codes and levels
        values = np.array([part[key] for part in fixed.parts], dtype=float)
        return np.broadcast_to(values.reshape(values.shape + (1,) * (len(shape) - values.ndim)), shape)

    # Take the bank at each code's frequency
    bank, _ = model._bank_exact(fixed, figures.frequency)
    # Take the varactor branch through its coupling
    gate = model._varactor_exact(point, fixed, figures.gate_swing, figures.tuning_units) + fixed.gate_parasitic
    coupling = fixed.coupling.reshape((-1,) + (1,) * (gate.ndim - 1))
    varactor = coupling * gate / (coupling + gate)
    parts = {"pair": across("pair"), "bank": bank[:, :, 0, :], "varactor": varactor[:, :, 0, :],
             "wiring": across("wiring"), "spiral": across("spiral"), "buffer": across("buffer"),
             "coupling_plate": across("coupling_plate")}
    total = figures.capacitance[:, :, 0, :]
    parts["calibration"], source = calibration_capacitance(model, total, parts)
    return parts, source


def state_codes(high):
    """The lowest and highest code of an inductor state."""
    codes = [code for code, (on, _) in enumerate(CODES) if on == high]
    return codes[0], codes[-1]


def corner_budget(frequency, capacitance, inductance):
    """Ratios, range and seam of one corner from its figures, each (codes, levels) in SI units.

    The inductance of each state is taken where the states meet, code 3 at the top vtune
    level and code 4 at the lowest. f_min and f_max are the least lower edge and the
    greatest upper edge over the codes, as the coverage rows take them, and end_codes
    names the codes that set them. Each state's tuning ratio is (f at its highest code and
    the top level over f at its lowest code and the lowest level)^2, its capacitance ratio
    times the ratio of its own inductances at the same two points. The seam factor is
    (f of code 4 at the lowest level over f of code 3 at the top)^2, so that the off
    state's tuning ratio times the seam factor times the on state's is the range when
    codes 0 and 7 set its ends.
    """
    lower, upper, _, _ = band_edges(frequency)
    first, top = 0, frequency.shape[-1] - 1
    off_code, on_code = SEAM_CODES
    ratios, tuning, own = {}, {}, {}
    for state, high in (("off", False), ("on", True)):
        lowest, highest = state_codes(high)
        ratios[state] = float(capacitance[lowest, first] / capacitance[highest, top])
        tuning[state] = float((frequency[highest, top] / frequency[lowest, first]) ** 2)
        own[state] = float(inductance[lowest, first] / inductance[highest, top])
    inductance_off, inductance_on = float(inductance[off_code, top]), float(inductance[on_code, first])
    fmin, fmax = float(np.min(lower)), float(np.max(upper))
    return {"inductance_off": inductance_off, "inductance_on": inductance_on,
            "inductance_ratio": inductance_off / inductance_on, "capacitance_ratio": ratios,
            "fmin": fmin, "fmax": fmax, "range": (fmax / fmin) ** 2,
            "seam_overlap_pct": float(overlap_pct((lower[off_code], upper[off_code]),
                                                  (lower[on_code], upper[on_code]))),
            "tuning_ratio": tuning, "state_inductance_ratio": own,
            "seam_factor": float((frequency[on_code, first] / frequency[off_code, top]) ** 2),
            "end_codes": (int(np.argmin(lower)), int(np.argmax(upper)))}


def range_budget(spec, model, point, figures=None):
    """The range budget of a point at every corner, as a JSON-ready mapping.

    It holds the inductance ratio at the seam, the capacitance ratio within each state,
    their products, the range that the model reaches against the one the coverage rows
    need, the seam's overlap, each state's own tuning and inductance ratio, the seam factor
    and the split of the tank capacitance at the two ends of the range. A split that does
    not sum to the tank capacitance fails, and so does a range that the tuning ratios and
    the seam factor do not give, as where a code other than 0 or 7 sets an end.
    """
    if figures is None:
        figures = model.figures(point, exact=True)
    capacitance = figures.capacitance[:, :, 0, :]
    levels = (0, model.levels.size - 1)
    parts, source = capacitance_parts(model, point, figures)
    corners = []
    for index, corner in enumerate(model.corners):
        found = corner_budget(figures.frequency[index, :, 0, :], capacitance[index], figures.inductance[index, :, 0, :])
        splits = []
        for code, level in zip(SPLIT_CODES, levels):
            values = {name: float(part[index, code, level]) / tank.FEMTO for name, part in parts.items()}
            total = float(capacitance[index, code, level]) / tank.FEMTO
            try:
                check_split(values, total, f"the capacitance split of code {code} at {corner.name}")
            except SizingError as error:
                raise TankError(str(error)) from None
            splits.append({"code": code, "vtune_v": rounded(model.levels[level], 6),
                           "parts_ff": {name: rounded(value, 4) for name, value in values.items()},
                           "total_ff": rounded(total, 4)})
        ratio = rounded(found["inductance_ratio"], 6)
        capacitance_ratio = {state: rounded(value, 6) for state, value in found["capacitance_ratio"].items()}
        tuning = {state: rounded(value, 6) for state, value in found["tuning_ratio"].items()}
        seam, reached = rounded(found["seam_factor"], 6), rounded(found["range"], 6)
        try:
            check_factors(tuning, seam, reached, found["end_codes"], f"the range budget at {corner.name}")
        except SizingError as error:
            raise TankError(str(error)) from None
        corners.append({
            "name": corner.name,
            "inductance_nh": {"off": rounded(found["inductance_off"] * 1e9, 6),
                              "on": rounded(found["inductance_on"] * 1e9, 6)},
            "inductance_ratio": ratio, "capacitance_ratio": capacitance_ratio,
            "product": {state: rounded(ratio * value, 6) for state, value in capacitance_ratio.items()},
            "fmin_ghz": rounded(found["fmin"] / 1e9, 6), "fmax_ghz": rounded(found["fmax"] / 1e9, 6),
            "range": reached, "seam_overlap_pct": rounded(found["seam_overlap_pct"], 4),
            "tuning_ratio": tuning, "seam_factor": seam,
            "state_inductance_ratio": {state: rounded(value, 6)
                                       for state, value in found["state_inductance_ratio"].items()},
            "split": splits,
        })
    return {"needed": rounded(needed_range(spec), 6), "seam_codes": list(SEAM_CODES),
            "split_codes": list(SPLIT_CODES), "split_tolerance_ff": SPLIT_TOLERANCE_FF,
            "calibration_source": source, "corners": corners}


def fingers_of_switch(width_um):
    return kit.switch_fingers(width_um)


def fingers_of_pair(width_um):
    return kit.pair_fingers(width_um)


def sizing_document(spec, model, solution, corners, command, kit_folder, wiring_source, calibration=None):
    """The sizing as a JSON-ready mapping."""
    point = solution.point
    varactor = point.varactor
    wiring = model.wiring
    elements = tank.spiral_elements(point.spiral, tank.START_FREQUENCY, model.corners[0].temp_c)
    divider = tank.gate_divider(varactor.gate_bias_v)
    document = {
        "format": FORMAT,
        "generated": f"Generated by {command}, do not edit.",
        "specification": spec.path,
        "kit_tables": str(kit_folder),
        "vtune_v": rounded(model.levels, 6),
        "wiring": {
            "source": wiring_source,
            "tank_ff": rounded(wiring.tank / tank.FEMTO, 4), "tap_ff": rounded(wiring.tap / tank.FEMTO, 4),
            "tune_ff": rounded(wiring.tune / tank.FEMTO, 4), "gate_ff": rounded(wiring.gate / tank.FEMTO, 4),
            "bit0_node_ff": rounded(wiring.bit0_node / tank.FEMTO, 4),
            "bit1_node_ff": rounded(wiring.bit1_node / tank.FEMTO, 4),
            "c1_parallel_ff": rounded(wiring.c1_parallel / tank.FEMTO, 4),
            "c2_parallel_ff": rounded(wiring.c2_parallel / tank.FEMTO, 4),
        },
        "assumptions": {
            "varactor_q": tank.VARACTOR_Q,
            "varactor_q_frequency_ghz": rounded(tank.VARACTOR_Q_FREQUENCY / 1e9, 6),
            "tail_floor_v": tank.TAIL_FLOOR_V,
            "swing_cap_v": {corner.name: rounded(cap, 6) for corner, cap in zip(model.corners,
                                                                                swing_cap(spec, model, point))},
            "decoder_and_bias_ma": rounded(tank.DECODER_CURRENT * 1e3, 6),
            "slope_factor": tank.SLOPE_FACTOR,
            "coupling_plate_ff": rounded(tank.plate_capacitance(point.varactor.coupling_side_um) / tank.FEMTO, 4),
            "bias_resistor_ohm": {corner.name: rounded(tank.rppd_resistance(corner.res), 2)
                                  for corner in model.corners},
            "bias_end_ff": rounded(tank.rppd_end_capacitance() / tank.FEMTO, 4),
            "gate_divider_thevenin_ohm": {corner.name: rounded(divider.thevenin(corner.res), 2)
                                          for corner in model.corners},
            "gate_divider_ma": {corner.name: rounded(divider.current(corner.res, corner.vdd_v) * 1e3, 5)
                                for corner in model.corners},
            "tuning_pole_aim_mhz": rounded(tank.TUNING_POLE_AIM_HZ / 1e6, 3),
            "pair_output_conductance": "the pair table's gds at each code's own current density, with gate and drain "
                                       "at vdd and the source at the tail node",
            "loop_gain_target": spec.startup.loop_gain_target,
            "stress_headroom_v": STRESS_HEADROOM_V,
        },
        "spiral": {
            "outer_diameter_um": point.spiral.outer_diameter_um, "width_um": point.spiral.width_um,
            "spacing_um": point.spiral.spacing_um, "turns": point.spiral.turns, "tap_turns": point.spiral.tap_turns,
            "l1_nh": rounded(elements.l1 * 1e9, 5), "l2_nh": rounded(elements.l2 * 1e9, 5),
            "mutual_nh": rounded(elements.mutual * 1e9, 5),
        },
        "bank_capacitance_ff": {corner.name: {"c1": rounded(point.c1_units * corner.cmim[tank.BANK_UNIT_UM] / tank.FEMTO, 4),
                                              "c2": rounded(point.c2_units * corner.cmim[tank.BANK_UNIT_UM] / tank.FEMTO, 4)}
                                for corner in model.corners},
        "inductor_switch": {"device": tank.INDUCTOR_SWITCH, "w_um": point.inductor_switch_w_um,
                            "l_um": tank.SWITCH_L_UM, "fingers": fingers_of_switch(point.inductor_switch_w_um)},
        "bank": {
            "unit": {"w_um": tank.BANK_UNIT_UM, "l_um": tank.BANK_UNIT_UM},
            "bit0": {"units_per_side": point.c1_units, "switch_w_um": point.bit0_switch_w_um,
                     "switch_l_um": tank.SWITCH_L_UM, "switch_fingers": fingers_of_switch(point.bit0_switch_w_um)},
            "bit1": {"units_per_side": point.c2_units, "switch_w_um": point.bit1_switch_w_um,
                     "switch_l_um": tank.SWITCH_L_UM, "switch_fingers": fingers_of_switch(point.bit1_switch_w_um)},
            "bias": dict(BANK_BIAS),
            "array": dict(BANK_ARRAY),
        },
        "varactor": {
            "device": tank.PAIR_DEVICE, "unit_w_um": varactor.unit_w_um, "l_um": tank.VARACTOR_L_UM,
            "segments": [{"segment": index, "units": 2 ** index,
                          "w_um": rounded(2 ** index * varactor.unit_w_um, 2)} for index in range(varactor.segments)],
            "coupling": {"device": "cap_cmim", "w_um": varactor.coupling_side_um, "l_um": varactor.coupling_side_um,
                         "capacitance_ff": {corner.name: rounded(tank.cmim_capacitance(corner.cmim,
                                                                                        varactor.coupling_side_um)
                                                                 / tank.FEMTO, 4) for corner in model.corners}},
            "gate_bias_v": varactor.gate_bias_v,
            "gate_divider": {"units_above": divider.above, "units_below": divider.below,
                             "w_um": divider.w_um, "l_um": divider.l_um},
            "bias_resistor": {"w_um": tank.VARACTOR_BIAS_W_UM, "l_um": tank.VARACTOR_BIAS_L_UM},
            "decoder": [{"code": code, "tuning_units": varactor.tuning_units[code],
                         "segments_on_vtune": list(varactor.segments_on(code))} for code in range(len(CODES))],
        },
        "pair": {"device": tank.PAIR_DEVICE, "w_um": point.pair_w_um, "l_um": tank.PAIR_L_UM,
                 "fingers": fingers_of_pair(point.pair_w_um)},
        "tail": {"mirror_ratio": point.tail_ratio, "high_band_leg_ratio": point.high_band_leg_ratio,
                 "reference_units": TAIL_REFERENCE_UNITS,
                 "ibias_ua": {corner.name: rounded(corner.ibias * 1e6, 4) for corner in model.corners}},
        "corners": [],
        "solver": {"evaluations": solution.evaluations, "start": solution.start + 1,
                   "least_aim_margin": rounded(solution.least, 6)},
        "at_bounds": at_bounds(values_of(point)),
        "calibration": calibration if calibration is not None else uncalibrated_record(),
        BUDGET_KEY: range_budget(spec, model, point),
    }
    for corner in corners:
        entry = {"name": corner["name"], "temp_c": corner["temp_c"],
                 "figures": {key: rounded(value, 6) for key, value in corner["rows"].items()},
                 "margins": {key: rounded(value, 6) for key, value in corner["margins"].items()}, "codes": []}
        for code in corner["codes"]:
            high, bank = CODES[code["code"]]
            bit0, bit1 = tank.equations.bank_code_bits(bank)
            entry["codes"].append({
                "code": code["code"], "inductor_switch": "on" if high else "off",
                "bank_bits_on": [name for name, state in (("C1", bit0), ("C2", bit1)) if state],
                "tuning_units": code["tuning_units"],
                "frequency_ghz": rounded(code["frequency"] / 1e9, 6),
                "capacitance_ff": rounded(code["capacitance"] / tank.FEMTO, 4),
                "r_parallel_ohm": rounded(code["r_parallel"], 3),
                "swing_v": rounded(code["swing"], 5),
                "lower_ghz": rounded(code["lower"] / 1e9, 6), "upper_ghz": rounded(code["upper"] / 1e9, 6),
                "centre_ghz": rounded(code["centre"] / 1e9, 6),
                "kvco_mhz_per_v": rounded(code["kvco"] / 1e6, 4),
                "loop_gain": rounded(code["loop_gain"], 5),
                "tail_ma": rounded(code["tail_current"] * 1e3, 5),
                "core_current_ma": rounded(code["core_current"] * 1e3, 5),
                "stress_v": rounded(code["stress"], 5),
            })
        document["corners"].append(entry)
    rows = summary_rows(spec, corners)
    document["rows"] = [{**row, "limit": row["limit"], "value": rounded(row["value"], 6),
                         "margin": rounded(row["margin"], 6)} for row in rows]
    document["least_margin"] = rounded(min(row["margin"] for row in rows), 6)
    document["misses"] = [row["row"] for row in rows if not row["meets"]]
    return document


def least_draw(spec, corner):
    """Current of one corner that the core draws before any tail current, in A.

    It is the reference, the decoder and the off level, the gate-bias divider at its least
    over the bias range, and the smallest tail that the mirror allows.
    """
    reference = spec.ibias.at(corner.temp_c) * 1e-6
    currents = []
    for bias in np.arange(tank.BIAS_RANGE_V[0], tank.BIAS_RANGE_V[1] + 1e-9, 0.005):
        try:
            currents.append(tank.gate_divider(float(bias)).current(corner.res, corner.vdd_v))
        except TankError:
            continue
    divider = min(currents)
    tail = reference * next(variable.low for variable in VARIABLES if variable.name == "tail_ratio")
    return reference + tank.DECODER_CURRENT + divider + tail


def out_of_reach(spec):
    """Lines naming each row that no point can meet, and why, found before any solve."""
    lines = []
    limit = spec.row("core_current")
    if limit is not None and limit.sense == "max":
        for corner in spec.corners:
            least = least_draw(spec, corner)
            if least * 1e3 > limit.value:
                lines.append(f"core_current: at most {limit.value:g} mA, but at {corner.name} the reference, the "
                             f"decoder, the gate-bias divider and the least tail draw {least * 1e3:.3f} mA")
                break
    return lines


# Run

def size(spec, kit_folder, wiring=None, log=print, evaluations=POLISH_EVALUATIONS, calibration=None, starts=()):
    """Solve a specification and return the model, the solution and its exact corners.

    starts holds extra starting points after the fixed ones, each (name, values).
    """
    started = time.perf_counter()
    corners = tank.read_kit(kit_folder, spec)
    model = TankModel(spec, corners, wiring, calibration)
    log(f"size: read the kit tables of {', '.join(corner.name for corner in corners)} from {kit_folder}")
    solver = Solver(spec, model, evaluations, log, starts)
    solution = solver.solve()
    _, exact = evaluate(spec, model, solution.point)
    log(f"size: solved in {time.perf_counter() - started:.2f} s with {solution.evaluations} evaluations")
    return model, solution, exact
