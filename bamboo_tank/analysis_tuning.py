# Tuning path analysis

import math
from pathlib import Path

import numpy as np

from bamboo_tank.waveforms import AnalysisError, wrdata_lines, wrdata_rows

# Most poles that a fit takes, enough for the first core's divider, bias resistor and tank
POLES = 6
# Pole relocations of the vector fit
RELOCATIONS = 30
# Frequency unit of the fit, which keeps its matrices well scaled
UNIT_HZ = 1e6
# A pole whose step share is less than this share of the response's largest value moves nothing
LEAST_RESIDUE_SHARE = 0.01
# Largest misfit of a fit, as a share of the response's largest value
MOST_MISFIT = 0.01
# Points that one response needs
LEAST_POINTS = 20


def read_response(path):
    """Frequency and the complex response of each net of an ngspice ac wrdata file.

    With wr_singlescale and wr_vecnames, each complex vector is a pair of columns under one
    name, its real part and then its imaginary part.
    """
    path = Path(path)
    names, lines = wrdata_lines(path, AnalysisError)
    if not names or names[0] != "frequency" or len(names) % 2 == 0 or names[1::2] != names[2::2]:
        raise AnalysisError(f"{path} does not begin with frequency and a real and imaginary column per vector")
    table = np.array(wrdata_rows(path, names, lines, AnalysisError))
    if table.shape[0] < LEAST_POINTS:
        raise AnalysisError(f"{path} holds {table.shape[0]} frequencies, at least {LEAST_POINTS} needed")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise AnalysisError(f"{path} frequency does not rise from above 0 Hz")
    responses = {names[index]: table[:, index] + 1j * table[:, index + 1] for index in range(1, len(names), 2)}
    return frequency, responses


def response_of(responses, net, where):
    """One net's response, by name with or without v()."""
    for name in (f"v({net})", net):
        if name in responses:
            return responses[name]
    raise AnalysisError(f"{where} lacks v({net})")


def _pairs(poles):
    """Index of each pole's place: a real pole alone, a complex pole with its conjugate after it."""
    kinds, index = [], 0
    while index < poles.size:
        if abs(poles[index].imag) > 1e-12 * max(abs(poles[index]), 1.0):
            kinds += ["first", "second"]
            index += 2
        else:
            kinds.append("real")
            index += 1
    return kinds


def _basis(s, poles, kinds):
    """Real-valued partial fractions: 1 / (s - a), and for a pair 1 / (s - a) + 1 / (s - a*) and
    j / (s - a) - j / (s - a*)."""
    columns = []
    for index, kind in enumerate(kinds):
        pole = poles[index]
        if kind == "real":
            columns.append(1.0 / (s - pole.real))
        elif kind == "first":
            columns.append(1.0 / (s - pole) + 1.0 / (s - np.conj(pole)))
        else:
            other = poles[index - 1]
            columns.append(1j / (s - other) - 1j / (s - np.conj(other)))
    return np.stack(columns, axis=1)


def _ordered(poles):
    """Stable poles with each complex pair together, upper half first."""
    poles = np.where(poles.real > 0, -np.conj(poles), poles)
    real = sorted(pole.real for pole in poles if abs(pole.imag) <= 1e-12 * max(abs(pole), 1.0))
    upper = sorted((pole for pole in poles if pole.imag > 1e-12 * max(abs(pole), 1.0)), key=abs)
    ordered = [complex(value) for value in real]
    for pole in upper:
        ordered += [pole, np.conj(pole)]
    return np.array(ordered, dtype=complex)


def _least_squares(matrix, values):
    """Real least squares of a complex system."""
    stacked = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([values.real, values.imag])
    solution, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    return solution


def fit_poles(frequency, response, count=POLES):
    """Pole frequencies in Hz, their step shares and the constant of a vector fit, and its misfit share.

    The fit is response = d + sum c / (s - a) with count poles a, which start log-spaced over the
    sweep and move by the vector fitting method's relocation. A pole's frequency is |a| / 2 pi,
    and its step share |c / a| is what it adds to the response between far below and far above it.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < LEAST_POINTS or frequency.size != response.size:
        raise AnalysisError(f"a pole fit needs {LEAST_POINTS} or more frequencies with a response each")
    scale = float(np.max(np.abs(response)))
    if scale == 0:
        raise AnalysisError("the response is zero at every frequency")
    s = 1j * frequency / UNIT_HZ
    poles = -np.logspace(math.log10(frequency[0] / UNIT_HZ), math.log10(frequency[-1] / UNIT_HZ), count).astype(complex)

    # Move the poles to the zeros of the weighting function
    for _ in range(RELOCATIONS):
        kinds = _pairs(poles)
        basis = _basis(s, poles, kinds)
        matrix = np.hstack([basis, np.ones((s.size, 1)), -response[:, None] * basis])
        solution = _least_squares(matrix, response)
        weights = solution[count + 1:]
        state = np.zeros((count, count))
        column = np.zeros(count)
        for index, kind in enumerate(kinds):
            if kind == "real":
                state[index, index] = poles[index].real
                column[index] = 1.0
            elif kind == "first":
                alpha, beta = poles[index].real, poles[index].imag
                state[index:index + 2, index:index + 2] = [[alpha, beta], [-beta, alpha]]
                column[index] = 2.0
        poles = _ordered(np.linalg.eigvals(state - np.outer(column, weights)))

    # Take the residues at the final poles
    kinds = _pairs(poles)
    basis = _basis(s, poles, kinds)
    solution = _least_squares(np.hstack([basis, np.ones((s.size, 1))]), response)
    misfit = float(np.max(np.abs(basis @ solution[:count] + solution[count] - response)))
    shares = []
    for index, kind in enumerate(kinds):
        if kind == "real":
            residue = solution[index]
        elif kind == "first":
            residue = solution[index] - 1j * solution[index + 1]
        else:
            residue = solution[index - 1] + 1j * solution[index]
        shares.append(abs(residue / poles[index]))
    frequencies = np.abs(poles) * UNIT_HZ
    order = np.argsort(frequencies, kind="stable")
    return frequencies[order], np.array(shares)[order], float(solution[count]), misfit / scale


def lowest_pole(frequency, response, where="the response"):
    """The lowest pole in Hz whose residue moves the response, and the fit's misfit share.

    The fit takes the fewest poles, up to POLES, that leave a misfit within MOST_MISFIT.
    """
    for count in range(1, POLES + 1):
        poles, residues, _, misfit = fit_poles(frequency, response, count)
        if misfit <= MOST_MISFIT:
            break
    else:
        raise AnalysisError(f"{where}: {POLES} poles leave a misfit of {100 * misfit:.3g} % of the response, "
                            f"more than {100 * MOST_MISFIT:g} %")
    scale = float(np.max(np.abs(response)))
    moving = [pole for pole, share in zip(poles, residues) if share >= LEAST_RESIDUE_SHARE * scale]
    if not moving:
        raise AnalysisError(f"{where}: no pole moves the response by {100 * LEAST_RESIDUE_SHARE:g} % or more")
    lowest = min(moving)
    if not frequency[0] <= lowest <= frequency[-1]:
        raise AnalysisError(f"{where}: its lowest pole, {lowest:.4g} Hz, lies outside the swept "
                            f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return lowest, misfit


def tuning_figures(runs):
    """The tuning path's lowest pole in MHz, over named (frequency, response) runs, and its run."""
    if not runs:
        raise AnalysisError("the tuning bench needs at least one run")
    found = {name: lowest_pole(frequency, response, name)[0] for name, (frequency, response) in runs.items()}
    name = min(found, key=found.get)
    return found[name] / 1e6, name
