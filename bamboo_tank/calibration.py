# Calibration on the benches

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bamboo_tank import equations, sizing_file, tank
from bamboo_tank.prediction import CODES, PredictionError, read_values

# Rounds of the fit, each one exact evaluation of the benched point
ROUNDS = 3
# The fit has converged when each state's mean centre error, each bit's mean step error and
# each state's mean swing ratio lie within these
CENTRE_RESIDUAL = 0.001
STEP_RESIDUAL_F = 0.5e-15
SWING_RESIDUAL = 0.005
# Bounds of the terms, beyond which the model is not what the benches measure
MOST_CAPACITANCE_F = 200e-15
MOST_BIT_CAPACITANCE_F = 100e-15
SWING_FACTOR_RANGE = (0.5, 2.0)
STATES = ("off", "on")
BITS = ("bit0", "bit1")
# Bank bits on in each code, (codes, bits)
BIT_ON = np.array([equations.bank_code_bits(int(bank)) for bank in tank.BANK_CODE])

# Held-out check
# A calibration predicts every edge of a benched core that it was not fitted on within this share
HELD_OUT_LIMIT = 0.01
CASE_FILES = ("bands_values.csv", "sizing.json", "wiring.json")
EDGES = ("lower", "upper")


class CalibrationError(Exception):
    """A values file or benched sizing that cannot be fitted."""


@dataclass(frozen=True)
class Fit:
    """Fitted terms, the rounds they took, and their residuals.

    centre_error and swing_ratio hold each state's, and step_error each bit's for each
    state, in F.
    """
    calibration: tank.Calibration
    rounds: int
    centre_error: tuple
    step_error: tuple
    swing_ratio: tuple

    def record(self, values_path, benched_path):
        """The sizing.json section of the fit."""
        per_state = lambda values, scale, digits: {state: round(value * scale, digits)
                                                   for state, value in zip(STATES, values)}
        terms = self.calibration
        return {
            "values": str(values_path), "benched": str(benched_path), "rounds": self.rounds,
            "base_ff": per_state(terms.base, 1 / tank.FEMTO, 4),
            "bit0_ff": per_state(terms.bit0, 1 / tank.FEMTO, 4),
            "bit1_ff": per_state(terms.bit1, 1 / tank.FEMTO, 4),
            "swing_factor": per_state(terms.swing_factor, 1, 5),
            "centre_error_pct": per_state(self.centre_error, 100, 4),
            "bit0_step_error_ff": per_state(self.step_error[0], 1 / tank.FEMTO, 4),
            "bit1_step_error_ff": per_state(self.step_error[1], 1 / tank.FEMTO, 4),
            "swing_ratio": per_state(self.swing_ratio, 1, 5),
        }


def term_text(calibration):
    """The terms of a calibration on one line, in fF and as swing factors."""
    return "; ".join(
        f"{state} base {calibration.base[index] / tank.FEMTO:+.3f} fF, bit 0 {calibration.bit0[index] / tank.FEMTO:+.3f} fF, "
        f"bit 1 {calibration.bit1[index] / tank.FEMTO:+.3f} fF, swing x{calibration.swing_factor[index]:.4f}"
        for index, state in enumerate(STATES))


def bench_table(values, corner_names):
    """The bench's lower and upper edge in Hz and swing in V, as arrays (corners, codes)."""
    found = {(row["corner"], row["code"]): row for row in values}
    missing = [f"code {code} at {name}" for name in corner_names for code in range(CODES) if (name, code) not in found]
    if missing:
        raise CalibrationError(f"the values lack {', '.join(missing[:3])}"
                               + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))
    table = lambda key, scale: np.array([[found[(name, code)][key] * scale for code in range(CODES)]
                                         for name in corner_names])
    return table("low_ghz", 1e9), table("high_ghz", 1e9), table("swing_v", 1.0)


def unbent_swing(swing, voltage_limit):
    """The current-limited swing that bends over into the given swing, the inverse of tank.bent_swing."""
    share = swing / voltage_limit
    if np.any(share >= 1):
        raise CalibrationError(f"the bench swings {float(np.max(swing)):.4g} V, at or above the model's voltage "
                               f"limit of {float(np.min(voltage_limit)):.4g} V, which no swing factor reaches")
    return swing / (1 - share ** tank.SWING_BEND) ** (1 / tank.SWING_BEND)


def state_means(values):
    """Mean of an array (corners, codes) over each inductor state's codes."""
    return tuple(float(np.mean(values[:, tank.HIGH_BAND == high])) for high in (False, True))


def needed_capacitance(figures, bench):
    """Capacitance that each edge needs on each tank node to land on the bench, (corners, codes, edges).

    With the model's inductance held, the capacitance that puts an edge on the bench's
    frequency is C (f_model / f_bench)^2, so an edge needs C ((f_model / f_bench)^2 - 1) more.
    """
    low, high, _ = bench
    frequency = figures.frequency[:, :, 0, :]
    capacitance = figures.capacitance[:, :, 0, :]
    return np.stack([capacitance[:, :, level] * ((frequency[:, :, level] / edge) ** 2 - 1)
                     for edge, level in ((low, 0), (high, -1))], axis=-1)


def state_terms(needed):
    """Base and bit terms of each state, off then on, from the capacitance that each code needs.

    needed is (codes,). A bit's term is its step error, the mean step of the needed
    capacitance from the state's codes with that bit off to those with it on, which is the
    bench's step less the model's. The base takes the rest of the state's mean. With the
    four codes of a state these are the least-squares terms. Returns the bases (states,)
    and the bit terms (bits, states).
    """
    bases, bits = [], [[], []]
    for high in (False, True):
        state = tank.HIGH_BAND == high
        values, on = needed[state], BIT_ON[state]
        steps = [float(np.mean(values[on[:, bit]]) - np.mean(values[~on[:, bit]])) for bit in range(len(BITS))]
        bases.append(float(np.mean(values)) - sum(step * float(np.mean(on[:, bit])) for bit, step in enumerate(steps)))
        for bit, step in enumerate(steps):
            bits[bit].append(step)
    return tuple(bases), tuple(tuple(values) for values in bits)


def residuals(figures, bench):
    """Each state's mean centre error, each bit's mean step error in F and each state's mean swing ratio."""
    low, high, swing = bench
    frequency = figures.frequency[:, :, 0, :]
    centre = (low + high) / 2 / ((frequency[:, :, 0] + frequency[:, :, -1]) / 2) - 1
    _, steps = state_terms(np.mean(needed_capacitance(figures, bench), axis=(0, 2)))
    ratio = swing / figures.swing[:, :, 0, -1]
    return state_means(centre), steps, tuple(math.exp(value) for value in state_means(np.log(ratio)))


def step(calibration, figures, bench, voltage_limit):
    """Terms that move the model onto the bench's edges, steps and swing at the benched point.

    Each code takes the mean over corners and edges of the capacitance that it needs, and
    state_terms splits those into each state's base and bit terms. The factor that puts the
    swing at vtune 1.2 V on the bench's is the ratio of their current-limited swings, and
    each state takes the mean over its codes and corners.
    """
    _, _, swing = bench
    bases, bits = state_terms(np.mean(needed_capacitance(figures, bench), axis=(0, 2)))
    limit = voltage_limit[:, None]
    target = unbent_swing(swing, limit)
    model = unbent_swing(np.minimum(figures.swing[:, :, 0, -1], 0.999999 * limit), limit)
    factors = state_means(np.log(target / model))
    add = lambda old, new: tuple(before + after for before, after in zip(old, new))
    return tank.Calibration(
        base=add(calibration.base, bases), bit0=add(calibration.bit0, bits[0]), bit1=add(calibration.bit1, bits[1]),
        swing_factor=tuple(old * math.exp(new) for old, new in zip(calibration.swing_factor, factors)))


def check_terms(calibration):
    """Fail with one message that names every term past its bound."""
    past = []
    for name, values, most in (("base", calibration.base, MOST_CAPACITANCE_F),
                               ("bit 0", calibration.bit0, MOST_BIT_CAPACITANCE_F),
                               ("bit 1", calibration.bit1, MOST_BIT_CAPACITANCE_F)):
        for state, value in zip(STATES, values):
            if not math.isfinite(value) or abs(value) > most:
                past.append(f"{value / tank.FEMTO:+.4g} fF on each node for {name} in the {state} state, "
                            f"beyond {most / tank.FEMTO:g} fF")
    for state, value in zip(STATES, calibration.swing_factor):
        if not math.isfinite(value) or not SWING_FACTOR_RANGE[0] <= value <= SWING_FACTOR_RANGE[1]:
            past.append(f"a swing factor of {value:.4g} in the {state} state, outside "
                        f"{SWING_FACTOR_RANGE[0]:g} to {SWING_FACTOR_RANGE[1]:g}")
    if past:
        raise CalibrationError(f"the fit asks {' and '.join(past)}")


def converged(centre, steps, ratio):
    """Whether every residual lies within its bound."""
    return (all(abs(value) <= CENTRE_RESIDUAL for value in centre)
            and all(abs(value) <= STEP_RESIDUAL_F for values in steps for value in values)
            and all(abs(value - 1) <= SWING_RESIDUAL for value in ratio))


def fit(spec, corners, wiring, point, values, rounds=ROUNDS, log=print):
    """Fit the calibration terms of a benched point to its bench values, within a count of rounds.

    Each round evaluates the point exactly with the terms so far. It stops when every
    residual lies within CENTRE_RESIDUAL, STEP_RESIDUAL_F and SWING_RESIDUAL, and fails
    when the count runs out first or a term passes its bound.
    """
    bench = bench_table(values, [corner.name for corner in corners])
    calibration = tank.Calibration()
    voltage_limit = np.array([corner.vdd_v - tank.TAIL_FLOOR_V for corner in corners])
    for number in range(1, rounds + 1):
        model = tank.TankModel(spec, corners, wiring, calibration)
        try:
            figures = model.figures(point, exact=True)
        except tank.TankError as error:
            raise CalibrationError(f"round {number}: {error}") from None
        centre, steps, ratio = residuals(figures, bench)
        log(f"calibrate: round {number}: {term_text(calibration)}")
        log(f"calibrate: round {number} residuals: "
            + "; ".join(f"{state} centre {100 * centre[index]:+.3f} %, step of bit 0 {steps[0][index] / tank.FEMTO:+.3f} fF, "
                        f"bit 1 {steps[1][index] / tank.FEMTO:+.3f} fF, swing x{ratio[index]:.4f}"
                        for index, state in enumerate(STATES)))
        if converged(centre, steps, ratio):
            return Fit(calibration, number, centre, steps, ratio)
        calibration = step(calibration, figures, bench, voltage_limit)
        check_terms(calibration)
    raise CalibrationError(f"the fit does not converge within {rounds} rounds: the mean centre error reads "
                           f"{100 * max(abs(value) for value in centre):.3f} %, a bit's step error "
                           f"{max(abs(value) for values in steps for value in values) / tank.FEMTO:.3f} fF and the "
                           f"swing ratio {max(abs(value - 1) for value in ratio) * 100:.3f} % off, against "
                           f"{100 * CENTRE_RESIDUAL:g} %, {STEP_RESIDUAL_F / tank.FEMTO:g} fF and "
                           f"{100 * SWING_RESIDUAL:g} %")


def read_bench_values(path):
    """The rows of a values file, as bamboo_tank.prediction collect writes it."""
    try:
        return read_values(path)
    except PredictionError as error:
        raise CalibrationError(str(error)) from None


# Held-out check

@dataclass(frozen=True)
class Case:
    """A benched core: its folder, design point, extracted wiring and bench values."""
    folder: Path
    point: tank.TankPoint
    wiring: tank.Wiring
    values: list


def read_case(folder):
    """A benched core from a folder that holds its bands_values.csv, sizing.json and wiring.json."""
    from bamboo_tank.extracted import ExtractedError

    folder = Path(folder)
    missing = [name for name in CASE_FILES if not (folder / name).is_file()]
    if missing:
        raise CalibrationError(f"{folder} lacks {' and '.join(missing)}, which a benched core needs")
    values = read_bench_values(folder / "bands_values.csv")
    try:
        document = sizing_file.read_sizing(folder / "sizing.json")
        point = sizing_file.point_of(document)
        wiring = sizing_file.wiring_of(document, folder / "wiring.json")
    except (sizing_file.SizingError, ExtractedError) as error:
        raise CalibrationError(str(error)) from None
    except KeyError as error:
        raise CalibrationError(f"{folder / 'sizing.json'}: wiring lacks {error.args[0]}") from None
    return Case(folder, point, wiring, values)


def edge_errors(figures, values, corner_names):
    """The predicted lower and upper edges against the bench's, as predicted / bench - 1, each (corners, codes)."""
    low, high, _ = bench_table(values, corner_names)
    frequency = figures.frequency[:, :, 0, :]
    return frequency[:, :, 0] / low - 1, frequency[:, :, -1] / high - 1


def largest_error(lower, upper, corner_names):
    """The edge error largest in size, as (error, corner, code, edge), the first of equal ones."""
    errors = np.stack([lower, upper], axis=-1)
    if not np.all(np.isfinite(errors)):
        raise CalibrationError("an edge error is not a number, so the largest cannot be told")
    corner, code, edge = np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
    return float(errors[corner, code, edge]), corner_names[corner], int(code), EDGES[edge]


@dataclass(frozen=True)
class HeldOut:
    """The edge errors of a calibration on a benched core that it was not fitted on."""
    fitted: str
    predicted: str
    fit: Fit
    corner_names: tuple
    lower: np.ndarray
    upper: np.ndarray

    def largest(self, corner=None):
        """The largest edge error over every corner, or at one, as largest_error gives it."""
        if corner is None:
            return largest_error(self.lower, self.upper, self.corner_names)
        if corner not in self.corner_names:
            raise CalibrationError(f"the held-out check has no corner {corner}")
        index = self.corner_names.index(corner)
        return largest_error(self.lower[index:index + 1], self.upper[index:index + 1], (corner,))

    def passed(self, limit=HELD_OUT_LIMIT):
        """Whether every corner's largest edge error lies within limit."""
        return all(abs(self.largest(name)[0]) <= limit for name in self.corner_names)

    def lines(self):
        """A table of every code's edge errors at every corner, each corner's largest and the largest."""
        lines = [f"held out: fitted on {self.fitted}, predicting {self.predicted}: {term_text(self.fit.calibration)}",
                 f"{'corner':<7}{'code':>5}{'lower %':>10}{'upper %':>10}"]
        for index, name in enumerate(self.corner_names):
            for code in range(len(tank.CODES)):
                lines.append(f"{name:<7}{code:>5}{100 * self.lower[index, code]:>+10.3f}"
                             f"{100 * self.upper[index, code]:>+10.3f}")
        # Name each corner's largest, then the largest of all
        for name in self.corner_names + (None,):
            error, corner, code, edge = self.largest(name)
            verdict = "within" if abs(error) <= HELD_OUT_LIMIT else "BEYOND"
            lines.append(f"largest {'of all' if name is None else 'at ' + name}: {100 * error:+.3f} % on the {edge} "
                         f"edge of code {code} at {corner}, {verdict} {100 * HELD_OUT_LIMIT:g} %")
        return lines


def held_out(spec, corners, fitted_case, predicted_case, rounds=ROUNDS, log=print):
    """Fit on one benched core and predict the edges of another, which the fit never sees."""
    log(f"calibrate: fitting on {fitted_case.folder}")
    fitted = fit(spec, corners, fitted_case.wiring, fitted_case.point, fitted_case.values, rounds, log)
    names = tuple(corner.name for corner in corners)
    try:
        figures = tank.TankModel(spec, corners, predicted_case.wiring, fitted.calibration).figures(
            predicted_case.point, exact=True)
    except tank.TankError as error:
        raise CalibrationError(f"the prediction of {predicted_case.folder}: {error}") from None
    lower, upper = edge_errors(figures, predicted_case.values, names)
    return HeldOut(str(fitted_case.folder), str(predicted_case.folder), fitted, names, lower, upper)
