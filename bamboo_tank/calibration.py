# Calibration on the benches

import math
from dataclasses import dataclass

import numpy as np

from bamboo_tank import tank
from bamboo_tank.prediction import CODES, PredictionError, read_values

# Rounds of the fit, each one exact evaluation of the benched point
ROUNDS = 3
# The fit has converged when each state's mean centre error and mean swing ratio lie within these
CENTRE_RESIDUAL = 0.001
SWING_RESIDUAL = 0.005
# Bounds of the terms, beyond which the model is not what the benches measure
MOST_CAPACITANCE_F = 200e-15
SWING_FACTOR_RANGE = (0.5, 2.0)
STATES = ("off", "on")


class CalibrationError(Exception):
    """A values file or benched sizing that cannot be fitted."""


@dataclass(frozen=True)
class Fit:
    """Fitted terms, the rounds they took, and each state's residuals with them."""
    calibration: tank.Calibration
    rounds: int
    centre_error: tuple
    swing_ratio: tuple

    def record(self, values_path, benched_path):
        """The sizing.json section of the fit."""
        return {
            "values": str(values_path), "benched": str(benched_path), "rounds": self.rounds,
            "capacitance_ff": {state: round(value / tank.FEMTO, 4)
                               for state, value in zip(STATES, self.calibration.capacitance)},
            "swing_factor": {state: round(value, 5) for state, value in zip(STATES, self.calibration.swing_factor)},
            "centre_error_pct": {state: round(100 * value, 4) for state, value in zip(STATES, self.centre_error)},
            "swing_ratio": {state: round(value, 5) for state, value in zip(STATES, self.swing_ratio)},
        }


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


def residuals(figures, bench):
    """Each state's mean centre error and mean swing ratio of the bench against the model."""
    low, high, swing = bench
    frequency = figures.frequency[:, :, 0, :]
    centre = (low + high) / 2 / ((frequency[:, :, 0] + frequency[:, :, -1]) / 2) - 1
    ratio = swing / figures.swing[:, :, 0, -1]
    return state_means(centre), tuple(math.exp(value) for value in state_means(np.log(ratio)))


def step(calibration, figures, bench, voltage_limit):
    """Terms that move the model onto the bench's edges and swing at the benched point.

    The capacitance that puts each edge on the bench's frequency is C (f_model / f_bench)^2,
    and the factor that puts the swing at vtune 1.2 V on the bench's is the ratio of their
    current-limited swings. Each state takes the mean over its codes, corners and edges.
    """
    low, high, swing = bench
    frequency = figures.frequency[:, :, 0, :]
    capacitance = figures.capacitance[:, :, 0, :]
    added = []
    for model_edge, bench_edge, level in ((frequency[:, :, 0], low, 0), (frequency[:, :, -1], high, -1)):
        added.append(capacitance[:, :, level] * ((model_edge / bench_edge) ** 2 - 1))
    extra = state_means((added[0] + added[1]) / 2)
    limit = voltage_limit[:, None]
    target = unbent_swing(swing, limit)
    model = unbent_swing(np.minimum(figures.swing[:, :, 0, -1], 0.999999 * limit), limit)
    factors = state_means(np.log(target / model))
    return tank.Calibration(
        capacitance=tuple(old + new for old, new in zip(calibration.capacitance, extra)),
        swing_factor=tuple(old * math.exp(new) for old, new in zip(calibration.swing_factor, factors)))


def check_terms(calibration):
    for state, value in zip(STATES, calibration.capacitance):
        if not math.isfinite(value) or abs(value) > MOST_CAPACITANCE_F:
            raise CalibrationError(f"the fit asks {value / tank.FEMTO:.4g} fF more on each node in the {state} state, "
                                   f"beyond {MOST_CAPACITANCE_F / tank.FEMTO:g} fF")
    for state, value in zip(STATES, calibration.swing_factor):
        if not math.isfinite(value) or not SWING_FACTOR_RANGE[0] <= value <= SWING_FACTOR_RANGE[1]:
            raise CalibrationError(f"the fit asks a swing factor of {value:.4g} in the {state} state, outside "
                                   f"{SWING_FACTOR_RANGE[0]:g} to {SWING_FACTOR_RANGE[1]:g}")


def fit(spec, corners, wiring, point, values, rounds=ROUNDS, log=print):
    """Fit the calibration terms of a benched point to its bench values, within a count of rounds.

    Each round evaluates the point exactly with the terms so far. It stops when every
    state's residuals lie within CENTRE_RESIDUAL and SWING_RESIDUAL, and fails when the
    count runs out first.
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
        centre, ratio = residuals(figures, bench)
        log(f"calibrate: round {number}: "
            + ", ".join(f"{state} {calibration.capacitance[index] / tank.FEMTO:+.3f} fF and x{calibration.swing_factor[index]:.4f}, "
                        f"centre {100 * centre[index]:+.3f} %, swing x{ratio[index]:.4f}"
                        for index, state in enumerate(STATES)))
        if all(abs(value) <= CENTRE_RESIDUAL for value in centre) and \
                all(abs(value - 1) <= SWING_RESIDUAL for value in ratio):
            return Fit(calibration, number, centre, ratio)
        calibration = step(calibration, figures, bench, voltage_limit)
        check_terms(calibration)
    raise CalibrationError(f"the fit does not converge within {rounds} rounds: the mean centre error reads "
                           f"{100 * max(abs(value) for value in centre):.3f} % and the swing ratio "
                           f"{max(abs(value - 1) for value in ratio) * 100:.3f} % off, against "
                           f"{100 * CENTRE_RESIDUAL:g} % and {100 * SWING_RESIDUAL:g} %")


def read_bench_values(path):
    """The rows of a values file, as bamboo_tank.prediction collect writes it."""
    try:
        return read_values(path)
    except PredictionError as error:
        raise CalibrationError(str(error)) from None
