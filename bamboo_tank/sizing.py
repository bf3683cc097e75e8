# Sizing solver

import math
import time
from dataclasses import dataclass

import numpy as np

from bamboo_tank import kit, tank
from bamboo_tank.sizing_file import FORMAT, ROW_FIGURES, rounded, uncalibrated_record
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

class Options:
    """Margins of every code against every count of units on vtune, for the decoder search.

    Each figure is the least over corners. The search takes sub-bands adjacent in code as
    adjacent in frequency, and the exact evaluation then sorts them by centre.
    """

    def __init__(self, spec, figures, levels):
        limits = row_limits(spec)
        frequency = figures.frequency
        lower, upper, centre, _ = band_edges(frequency)
        slope = kvco(frequency, levels)
        self.count = frequency.shape[2]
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
        self.coverage_low = least(margin(lower[:, 0] / 1e9, limits["coverage_low"]))
        self.coverage_high = least(margin(upper[:, -1] / 1e9, limits["coverage_high"]))

        # Overlap of each pair of adjacent codes, by the options of both
        self.overlap = []
        for code in range(len(CODES) - 1):
            value = overlap_pct((lower[:, code, :, None], upper[:, code, :, None]),
                                (lower[:, code + 1, None, :], upper[:, code + 1, None, :]))
            self.overlap.append(least(margin(value, limits["overlap"])))
        self.centre = centre
        self.spacing_limit = limits["spacing"]

    def group(self, codes, coverage, coverage_code):
        """Best margin of one inductor state for each option of its edge code, and its choices."""
        count = self.count
        index = np.indices((count,) * 4).reshape(4, -1)
        value = np.full(index.shape[1], np.inf)
        for place, code in enumerate(codes):
            value = np.minimum(value, self.local[code][index[place]])
        for place in range(3):
            value = np.minimum(value, self.overlap[codes[place]][index[place], index[place + 1]])
        value = np.minimum(value, coverage[index[codes.index(coverage_code)]])
        centres = np.stack([self.centre[:, code, :][:, index[place]] for place, code in enumerate(codes)], axis=-1)
        spacing = np.nan_to_num(np.min(margin(spacing_pct(centres), self.spacing_limit), axis=0), nan=FAILED)
        value = np.minimum(value, spacing)
        return value.reshape((count,) * 4), index

    def best(self):
        """The decoder table (option index per code) with the greatest least margin, and that margin."""
        low, _ = self.group((0, 1, 2, 3), self.coverage_low, 0)
        high, _ = self.group((4, 5, 6, 7), self.coverage_high, 7)
        count = self.count
        # Take the best of each state for every option of the codes that meet at the junction
        low_flat = low.reshape(-1, count)
        low_choice = np.argmax(low_flat, axis=0)
        low_best = low_flat[low_choice, np.arange(count)]
        high_flat = high.reshape(count, -1)
        high_choice = np.argmax(high_flat, axis=1)
        high_best = high_flat[np.arange(count), high_choice]
        joint = np.minimum(np.minimum(low_best[:, None], high_best[None, :]), self.overlap[3])
        top, bottom = np.unravel_index(int(np.argmax(joint)), joint.shape)
        low_codes = np.unravel_index(int(low_choice[top]) * count + top, (count,) * 4)
        high_codes = np.unravel_index(int(bottom) * count ** 3 + int(high_choice[bottom]), (count,) * 4)
        return tuple(int(value) for value in low_codes + high_codes), float(joint[top, bottom])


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
    for code in range(len(CODES) - 1):
        value = overlap_pct((lower[:, code], upper[:, code]), (lower[:, code + 1], upper[:, code + 1]))
        pieces.append(margin(value, limits["overlap"]))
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

    def __init__(self, spec, model, evaluations=POLISH_EVALUATIONS, log=print):
        self.spec = spec
        self.model = model
        self.polish_evaluations = evaluations
        self.log = log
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
        results = []
        for number, start in enumerate(STARTS):
            values = {variable.name: on_grid(variable, start[variable.name]) for variable in VARIABLES}
            least, decoder = self.objective(values)
            self.log(f"size: search {number + 1} of {len(STARTS)} begins where the worst row's margin is "
                     f"{100 * least:+.1f} %")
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
            "pair_output_conductance": "the pair table's gds at 0.9 V drain-source, in proportion to the drain current",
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
        "calibration": calibration if calibration is not None else uncalibrated_record(),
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

def size(spec, kit_folder, wiring=None, log=print, evaluations=POLISH_EVALUATIONS, calibration=None):
    """Solve a specification and return the model, the solution and its exact corners."""
    started = time.perf_counter()
    corners = tank.read_kit(kit_folder, spec)
    model = TankModel(spec, corners, wiring, calibration)
    log(f"size: read the kit tables of {', '.join(corner.name for corner in corners)} from {kit_folder}")
    solver = Solver(spec, model, evaluations, log)
    solution = solver.solve()
    _, exact = evaluate(spec, model, solution.point)
    log(f"size: solved in {time.perf_counter() - started:.2f} s with {solution.evaluations} evaluations")
    return model, solution, exact
