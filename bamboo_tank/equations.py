# Tank equations

import math
from functools import lru_cache
from typing import NamedTuple

import numpy as np
import sympy

# References, cited below by their short names
# The dual-band paper is "Design of a Millimeter-Wave Dual-Band Low Phase Noise VCO in 45 nm CMOS
# SOI Process", Acta Electronica Sinica 52(7), 2024. The GaAs paper is "Development of Millimeter
# Wave VCO MMIC with Low Phase Noise", Journal of Infrared and Millimeter Waves 25(4), 2006.

BOLTZMANN = 1.380649e-23
# Tuning-range FoM reference of the dual-band paper, table 1 note 2, in percent
TUNING_REFERENCE_PCT = 10.0


class EquationError(ValueError):
    """An input that the equations cannot take."""


class PhaseNoise(NamedTuple):
    level: float
    tank_quality: float


# Input checks

def _shown(array):
    return f"{array.item():g}" if array.size == 1 else f"{array.size} values"


def _array(name, value):
    if isinstance(value, (bool, np.bool_, str, bytes)) or value is None:
        raise EquationError(f"{name} is not a number: {value!r}")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise EquationError(f"{name} is not a number: {value!r}") from None
    if array.size == 0:
        raise EquationError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise EquationError(f"{name} is not finite: {_shown(array)}")
    return array


def _positive(name, value):
    array = _array(name, value)
    if np.any(array <= 0):
        raise EquationError(f"{name} must be positive: {_shown(array)}")
    return array


def _not_negative(name, value):
    array = _array(name, value)
    if np.any(array < 0):
        raise EquationError(f"{name} must not be negative: {_shown(array)}")
    return array


def _scalar(name, array):
    if array.ndim != 0:
        raise EquationError(f"{name} must be a single number, not {array.size} values")
    return array.item()


def _flag(name, value):
    if not isinstance(value, (bool, np.bool_)):
        raise EquationError(f"{name} must be True or False: {value!r}")
    return bool(value)


def _pair(name, value):
    if isinstance(value, (str, bytes)):
        raise EquationError(f"{name} must hold one value for each bit: {value!r}")
    try:
        first, second = value
    except (TypeError, ValueError):
        raise EquationError(f"{name} must hold one value for each bit: {value!r}") from None
    return first, second


def _result(array):
    array = np.asarray(array)
    return float(array) if array.ndim == 0 else array


# Switched inductor

class InductorExpressions(NamedTuple):
    impedance: sympy.Expr
    inductance_off: sympy.Expr
    resistance_off: sympy.Expr
    inductance_on: sympy.Expr
    resistance_on: sympy.Expr
    symbols: dict


@lru_cache(maxsize=None)
def inductor_expressions():
    """Series impedance of one spiral side and its parts in the two switch states.

    The side is L1 with R1 from the tank node to the tap, and the L2 branch, L2 with R2,
    from the tap to the centre tap, with the mutual inductance M between L1 and L2. The
    switch admittance Y lies across the whole L2 branch. The current enters L1 and its
    branch part flows through L2 and R2.
    """
    l1, l2, omega, c_off, r_on = sympy.symbols("l1 l2 omega c_off r_on", positive=True)
    r1, r2 = sympy.symbols("r1 r2", nonnegative=True)
    mutual = sympy.Symbol("mutual", real=True)
    admittance, current, branch = sympy.symbols("admittance current branch")
    s = sympy.I * omega
    # Solve the L2 current from the switch node
    across_l2 = (s * l2 + r2) * branch + s * mutual * current
    across_l1 = (s * l1 + r1) * current + s * mutual * branch
    solved = sympy.solve(sympy.Eq(across_l2 * admittance, current - branch), branch)[0]
    impedance = sympy.simplify(((across_l1 + across_l2) / current).subs(branch, solved))
    # Take the two switch states
    off = sympy.expand_complex(impedance.subs(admittance, s * c_off))
    on = sympy.expand_complex(impedance.subs(admittance, 1 / r_on))
    inductance_off = sympy.simplify(sympy.im(off) / omega)
    resistance_off = sympy.simplify(sympy.re(off))
    inductance_on = sympy.simplify(sympy.im(on) / omega)
    resistance_on = sympy.simplify(sympy.re(on))
    symbols = {"l1": l1, "l2": l2, "mutual": mutual, "omega": omega, "c_off": c_off,
               "r_on": r_on, "r1": r1, "r2": r2, "admittance": admittance}
    return InductorExpressions(impedance, inductance_off, resistance_off, inductance_on, resistance_on, symbols)


@lru_cache(maxsize=None)
def _inductor_functions():
    expressions = inductor_expressions()
    names = expressions.symbols
    off_arguments = [names[key] for key in ("l1", "l2", "c_off", "omega", "mutual", "r1", "r2")]
    on_arguments = [names[key] for key in ("l1", "l2", "r_on", "omega", "mutual", "r1", "r2")]
    return (sympy.lambdify(off_arguments, expressions.inductance_off, "numpy"),
            sympy.lambdify(off_arguments, expressions.resistance_off, "numpy"),
            sympy.lambdify(on_arguments, expressions.inductance_on, "numpy"),
            sympy.lambdify(on_arguments, expressions.resistance_on, "numpy"))


def _spiral_side(l1, l2, omega, mutual, r1, r2):
    l1 = _positive("l1", l1)
    l2 = _positive("l2", l2)
    omega = _positive("omega", omega)
    mutual = _array("mutual", mutual)
    r1 = _not_negative("r1", r1)
    r2 = _not_negative("r2", r2)
    # Keep the coupling coefficient below one
    coupling = np.abs(mutual) / np.sqrt(l1 * l2)
    if np.any(coupling >= 1):
        raise EquationError(f"mutual gives a coupling coefficient of {np.max(coupling):.4g}, which must lie below 1")
    return l1, l2, omega, mutual, r1, r2


def _switch_off(l1, l2, c_off, omega, mutual, r1, r2):
    l1, l2, omega, mutual, r1, r2 = _spiral_side(l1, l2, omega, mutual, r1, r2)
    c_off = _not_negative("c_off", c_off)
    # Stay below the resonance of L2 with the switch
    if np.any(omega * omega * l2 * c_off >= 1):
        raise EquationError("omega is at or above the resonance of l2 with c_off, where the side is no inductor")
    return l1, l2, c_off, omega, mutual, r1, r2


def _switch_on(l1, l2, r_on, omega, mutual, r1, r2):
    l1, l2, omega, mutual, r1, r2 = _spiral_side(l1, l2, omega, mutual, r1, r2)
    r_on = _positive("r_on", r_on)
    return l1, l2, r_on, omega, mutual, r1, r2


def inductance_switch_off(l1, l2, c_off, omega, mutual=0.0, r2=0.0):
    """Effective series inductance of one spiral side with the switch off, in H.

    c_off is the switch capacitance across the L2 branch as one side sees it. A switch
    between the two taps counts twice its drain-source capacitance and once its junction
    capacitance to the well. r2 is the resistance of L2. With mutual = 0 and r2 = 0 this
    is equation (1) of the dual-band paper (section 2.1).
    """
    return _result(_inductor_functions()[0](*_switch_off(l1, l2, c_off, omega, mutual, 0.0, r2)))


def resistance_switch_off(l1, l2, c_off, omega, mutual=0.0, r2=0.0, r1=0.0):
    """Series resistance of one spiral side with the switch off, in ohm.

    It is R1 plus R2 as the switch capacitance across the L2 branch raises it towards
    the resonance of L2 with c_off.
    """
    return _result(_inductor_functions()[1](*_switch_off(l1, l2, c_off, omega, mutual, r1, r2)))


def inductance_switch_on(l1, l2, r_on, omega, mutual=0.0, r2=0.0):
    """Effective series inductance of one spiral side with the switch on, in H.

    r_on is the on-resistance across the L2 branch as one side sees it, which is half
    the on-resistance of a switch between the two taps. r2 is the resistance of L2. As
    r_on and r2 go to zero this is L1 - M^2/L2, and with mutual = 0 and r2 = 0 equation
    (2) of the dual-band paper (section 2.1).
    """
    return _result(_inductor_functions()[2](*_switch_on(l1, l2, r_on, omega, mutual, 0.0, r2)))


def resistance_switch_on(l1, l2, r_on, omega, mutual=0.0, r2=0.0, r1=0.0):
    """Series resistance of one spiral side with the switch on, in ohm.

    With r1 = 0 and r2 = 0 it is the part that the on-resistance adds. When r_on and r2
    lie far below omega L2, the L2 branch carries M/L2 of the side's current against it
    and the switch carries both, so r_on counts (1 + M/L2)^2 times and r2 (M/L2)^2 times.
    """
    return _result(_inductor_functions()[3](*_switch_on(l1, l2, r_on, omega, mutual, r1, r2)))


# Capacitor bank

class BankExpressions(NamedTuple):
    capacitance_off: sympy.Expr
    capacitance_on: sympy.Expr
    conductance_on: sympy.Expr
    symbols: dict


@lru_cache(maxsize=None)
def bank_expressions():
    """Parallel capacitance and conductance of one bank bit on one side.

    The bit is the capacitor C from the tank node to the switch, and the switch is
    C_off to ground when off and R_on to ground when on.
    """
    capacitance, c_off, r_on, omega = sympy.symbols("capacitance c_off r_on omega", positive=True)
    s = sympy.I * omega
    # Form the branch admittance of each state
    off = sympy.expand_complex(1 / (1 / (s * capacitance) + 1 / (s * c_off)))
    on = sympy.expand_complex(1 / (1 / (s * capacitance) + r_on))
    capacitance_off = sympy.simplify(sympy.im(off) / omega)
    # Equation (4) of the dual-band paper (section 2.2) reads C/(1 + C/Y). Taking C/Y as
    # j omega C R_on, its real part is this
    capacitance_on = sympy.simplify(sympy.im(on) / omega)
    conductance_on = sympy.simplify(sympy.re(on))
    symbols = {"capacitance": capacitance, "c_off": c_off, "r_on": r_on, "omega": omega}
    return BankExpressions(capacitance_off, capacitance_on, conductance_on, symbols)


@lru_cache(maxsize=None)
def _bank_functions():
    expressions = bank_expressions()
    names = expressions.symbols
    off_arguments = [names["capacitance"], names["c_off"]]
    on_arguments = [names["capacitance"], names["r_on"], names["omega"]]
    return (sympy.lambdify(off_arguments, expressions.capacitance_off, "numpy"),
            sympy.lambdify(on_arguments, expressions.capacitance_on, "numpy"),
            sympy.lambdify(on_arguments, expressions.conductance_on, "numpy"))


def _bank_bits(c1, c2, bit0_on, bit1_on, c_off, r_on, omega):
    bits = []
    c_offs = _pair("c_off", c_off)
    r_ons = _pair("r_on", r_on)
    omega = _positive("omega", omega)
    for number, (capacitance, state) in enumerate(((c1, bit0_on), (c2, bit1_on))):
        bits.append((_positive(f"c{number + 1}", capacitance), _flag(f"bit{number}_on", state),
                     _positive(f"c_off of bit {number}", c_offs[number]),
                     _not_negative(f"r_on of bit {number}", r_ons[number])))
    return bits, omega


def bank_capacitance(c1, c2, bit0_on, bit1_on, c_off, r_on, omega):
    """Effective capacitance of the two-bit bank on one side, in F.

    c_off and r_on hold the switch of bit 0 and of bit 1 as one side sees it. The
    bank's switch sits between the two sides, so one side sees half its
    on-resistance and twice its drain-source capacitance. With both bits off this is equation (3) of the dual-band paper
    (section 2.2), and with both on the series RC form of its equation (4).
    """
    off, on, _ = _bank_functions()
    bits, omega = _bank_bits(c1, c2, bit0_on, bit1_on, c_off, r_on, omega)
    total = 0.0 * omega
    # Add each bit in its state
    for capacitance, state, switch_capacitance, switch_resistance in bits:
        if state:
            total = total + on(capacitance, switch_resistance, omega)
        else:
            total = total + off(capacitance, switch_capacitance)
    return _result(total)


def bank_conductance(c1, c2, bit0_on, bit1_on, c_off, r_on, omega):
    """Parallel conductance that the on-resistance of the bank adds on one side, in S."""
    _, _, conductance = _bank_functions()
    bits, omega = _bank_bits(c1, c2, bit0_on, bit1_on, c_off, r_on, omega)
    total = 0.0 * omega
    for capacitance, state, _, switch_resistance in bits:
        if state:
            total = total + conductance(capacitance, switch_resistance, omega)
    return _result(total)


def bank_code_bits(code):
    """Bits (bit 0, bit 1) that are on for a bank code 0 to 3, frequency rising with the code."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 3:
        raise EquationError(f"bank code must be a whole number from 0 to 3: {code!r}")
    return code & 1 == 0, code & 2 == 0


def bank_capacitance_for_code(c1, c2, code, c_off, r_on, omega):
    """Effective bank capacitance of one side for a bank code 0 to 3, in F."""
    bit0_on, bit1_on = bank_code_bits(code)
    return bank_capacitance(c1, c2, bit0_on, bit1_on, c_off=c_off, r_on=r_on, omega=omega)


# Tank resonance

def resonance_frequency(inductance, capacitance):
    """Resonance of one side, L with C, in Hz.

    The differential tank has twice the inductance and half the capacitance, so the
    product and the frequency are those of one side.
    """
    inductance = _positive("inductance", inductance)
    capacitance = _positive("capacitance", capacitance)
    return _result(1.0 / (2.0 * np.pi * np.sqrt(inductance * capacitance)))


def kvco(vtune, frequency):
    """Greatest slope of frequency against vtune between adjacent levels, in Hz/V."""
    vtune = _array("vtune", vtune)
    frequency = _positive("frequency", frequency)
    if vtune.ndim != 1 or vtune.shape != frequency.shape or vtune.size < 2:
        raise EquationError("vtune and frequency need the same number of levels, at least two")
    steps = np.diff(vtune)
    if np.any(steps <= 0):
        raise EquationError("vtune levels must rise strictly")
    return float(np.max(np.abs(np.diff(frequency)) / steps))


# Large-signal varactor

@lru_cache(maxsize=None)
def _segment_integral():
    """Antiderivative of (alpha + beta cos theta) sin^2 theta over theta."""
    theta, alpha, beta = sympy.symbols("theta alpha beta", real=True)
    antiderivative = sympy.integrate((alpha + beta * sympy.cos(theta)) * sympy.sin(theta) ** 2, theta)
    return sympy.lambdify([theta, alpha, beta], antiderivative, "numpy")


def large_signal_capacitance(voltages, capacitances, bias, amplitude):
    """Capacitance that an oscillator sees from a C-V curve under a sinusoidal swing, in F.

    The curve is linear between its points, and the swing is bias + amplitude cos theta.
    The result is C_eff = (1/pi) integral over 0 to pi of C(bias + amplitude cos theta)
    (1 - cos 2 theta) d theta, integrated exactly segment by segment.
    """
    # The tank's frequency follows the fundamental current that the varactor draws
    # against the fundamental voltage, and that current weights C by sin^2 theta, the
    # square of the voltage's rate of change. A plain time average of C would count the
    # slow swing peaks like the fast zero crossings and misplace Kvco.
    voltages = _array("voltages", voltages)
    capacitances = _not_negative("capacitances", capacitances)
    bias = _scalar("bias", _array("bias", bias))
    amplitude = _scalar("amplitude", _positive("amplitude", amplitude))
    if voltages.ndim != 1 or voltages.shape != capacitances.shape or voltages.size < 2:
        raise EquationError("voltages and capacitances need the same number of points, at least two")
    if np.any(np.diff(voltages) <= 0):
        raise EquationError("voltages must rise strictly")
    low, high = bias - amplitude, bias + amplitude
    margin = 1e-9 * max(1.0, abs(voltages[0]), abs(voltages[-1]))
    if low < voltages[0] - margin or high > voltages[-1] + margin:
        raise EquationError(f"the swing {low:.4g} to {high:.4g} V leaves the curve's {voltages[0]:.4g} to {voltages[-1]:.4g} V")
    # Split the half period at the curve points inside the swing
    inner = voltages[(voltages > low) & (voltages < high)]
    edges = np.concatenate(([high], inner[::-1], [low]))
    angles = np.arccos(np.clip((edges - bias) / amplitude, -1.0, 1.0))
    antiderivative = _segment_integral()
    total = 0.0
    # Integrate each linear piece in closed form
    for start, stop, upper, lower in zip(angles[:-1], angles[1:], edges[:-1], edges[1:]):
        index = int(np.clip(np.searchsorted(voltages, 0.5 * (upper + lower)) - 1, 0, voltages.size - 2))
        slope = (capacitances[index + 1] - capacitances[index]) / (voltages[index + 1] - voltages[index])
        alpha = capacitances[index] + slope * (bias - voltages[index])
        beta = slope * amplitude
        total += antiderivative(stop, alpha, beta) - antiderivative(start, alpha, beta)
    return float(2.0 / np.pi * total)


# Swing, loop gain and losses

def tank_swing(tail_current, r_parallel):
    """Swing amplitude on each side of a current-limited tank, (2/pi) I R_p, in V."""
    tail_current = _positive("tail_current", tail_current)
    r_parallel = _positive("r_parallel", r_parallel)
    return _result(2.0 / np.pi * tail_current * r_parallel)


def loop_gain(transconductance, r_parallel):
    """Small-signal loop gain gm R_p of the cross-coupled pair at the balanced point.

    It equals one plus the ratio of the envelope growth rate with the pair on to the
    ring-down rate with it off, which is how the startup_gain row measures it.
    """
    transconductance = _positive("transconductance", transconductance)
    r_parallel = _positive("r_parallel", r_parallel)
    return _result(transconductance * r_parallel)


def tank_quality(inductor_q, capacitor_q):
    """Quality factor of the tank from the inductor's and the capacitor's."""
    inductor_q = _positive("inductor_q", inductor_q)
    capacitor_q = _positive("capacitor_q", capacitor_q)
    return _result(1.0 / (1.0 / inductor_q + 1.0 / capacitor_q))


def parallel_resistance(inductance, frequency, inductor_q, capacitor_q):
    """Parallel resistance R_p of one side at resonance, Q_tank omega L, in ohm."""
    inductance = _positive("inductance", inductance)
    frequency = _positive("frequency", frequency)
    quality = tank_quality(inductor_q, capacitor_q)
    return _result(quality * 2.0 * np.pi * frequency * inductance)


def inductor_quality(inductance, series_resistance, frequency):
    """Quality factor omega L / R_s of an inductor with its series resistance."""
    inductance = _positive("inductance", inductance)
    series_resistance = _positive("series_resistance", series_resistance)
    frequency = _positive("frequency", frequency)
    return _result(2.0 * np.pi * frequency * inductance / series_resistance)


def signal_power(swing, r_parallel):
    """Power of the oscillation in the tank, in W.

    The differential amplitude is twice the swing on each side and the differential
    resistance twice R_p, so the power is swing^2 / R_p.
    """
    swing = _positive("swing", swing)
    r_parallel = _positive("r_parallel", r_parallel)
    return _result(swing * swing / r_parallel)


# Phase noise

def leeson_phase_noise(carrier, offset, power, *, inductor_q, capacitor_q, noise_factor,
                       flicker_corner=0.0, temperature_k=300.15):
    """Leeson phase noise in dBc/Hz with the tank Q, and the Q it took.

    L = 10 lg{(2 F k T / P_s) [1 + f_c/f_m + f0^2/(4 Q^2 f_m^2) + f0^2 f_c/(4 Q^2 f_m^3)]}
    """
    # The GaAs paper (section 1.2, equation 4) has FkT/(2 P_s), which holds with the
    # loaded Q of a reflective oscillator and reads 6 dB low with an LC tank's Q.
    # It also prints f_c squared in the last term, which is not a dimensionless ratio.
    carrier = _scalar("carrier", _positive("carrier", carrier))
    offset = _scalar("offset", _positive("offset", offset))
    power = _scalar("power", _positive("power", power))
    noise_factor = _scalar("noise_factor", _positive("noise_factor", noise_factor))
    flicker_corner = _scalar("flicker_corner", _not_negative("flicker_corner", flicker_corner))
    temperature_k = _scalar("temperature_k", _positive("temperature_k", temperature_k))
    quality = _scalar("tank quality", np.asarray(tank_quality(inductor_q, capacitor_q)))
    if noise_factor < 1:
        raise EquationError(f"noise_factor must be at least 1: {noise_factor:g}")
    if offset >= carrier:
        raise EquationError(f"offset {offset:g} Hz must lie below the carrier {carrier:g} Hz")
    # Multiply the resonator and flicker factors
    resonator = (carrier / (2.0 * quality * offset)) ** 2
    bracket = (1.0 + resonator) * (1.0 + flicker_corner / offset)
    level = 10.0 * math.log10(2.0 * noise_factor * BOLTZMANN * temperature_k / power * bracket)
    return PhaseNoise(level, quality)


# Figures of merit

def figure_of_merit(phase_noise, carrier, offset, power):
    """FoM = PN - 20 lg(f0/df) + 10 lg(P_DC/1 mW) of the dual-band paper, table 1 note 2, in dBc/Hz."""
    phase_noise = _scalar("phase_noise", _array("phase_noise", phase_noise))
    carrier = _scalar("carrier", _positive("carrier", carrier))
    offset = _scalar("offset", _positive("offset", offset))
    power = _scalar("power", _positive("power", power))
    if offset >= carrier:
        raise EquationError(f"offset {offset:g} Hz must lie below the carrier {carrier:g} Hz")
    return phase_noise - 20.0 * math.log10(carrier / offset) + 10.0 * math.log10(power / 1e-3)


def tuning_figure_of_merit(fom, tuning_range_pct):
    """FoM_r = FoM - 20 lg(FTR/10) of the dual-band paper, table 1 note 2, FTR in percent."""
    fom = _scalar("fom", _array("fom", fom))
    tuning_range_pct = _scalar("tuning_range_pct", _positive("tuning_range_pct", tuning_range_pct))
    return fom - 20.0 * math.log10(tuning_range_pct / TUNING_REFERENCE_PCT)
