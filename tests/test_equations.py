# Tank equations

import math
from pathlib import Path

import numpy as np
import pytest
import sympy
from scipy import integrate

from bamboo_tank import equations
from bamboo_tank.equations import (EquationError, bank_capacitance, bank_capacitance_for_code, bank_code_bits,
                                   bank_conductance, figure_of_merit, inductance_switch_off, inductance_switch_on,
                                   inductor_quality, kvco, large_signal_capacitance, leeson_phase_noise,
                                   loop_gain, parallel_resistance, resistance_switch_off, resistance_switch_on,
                                   resonance_frequency, signal_power, tank_quality, tank_swing, tuning_figure_of_merit)
from bamboo_tank.varactor import VaractorError, read_cv_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "equations"
KIT_TABLE = ROOT / "tests" / "cases" / "kit" / "varactor_cv.csv"
NANO = 1e-9
FEMTO = 1e-15
OMEGA = 2 * math.pi * 5.5e9


def compare(name, computed, reference, tolerance, unit=""):
    """Print a comparison and fail it as a listed miss when it is out of tolerance."""
    difference = computed - reference
    state = "ok" if abs(difference) <= tolerance else "MISS"
    print(f"compare {name}: computed {computed:.4f}{unit}, reference {reference:.4f}{unit}, "
          f"difference {difference:+.4f}{unit}, tolerance {tolerance:g}{unit}: {state}")
    assert state == "ok", f"{name} misses by {difference:+.4f}{unit}"


# Switched inductor

def test_switch_off_reduces_to_paper_equation_1():
    print("inductor: switch off with mutual 0 against equation (1)")
    expressions = equations.inductor_expressions()
    names = expressions.symbols
    l1, l2, c_off, omega = names["l1"], names["l2"], names["c_off"], names["omega"]
    paper = l1 + l2 / (1 - omega ** 2 * l2 * c_off)
    limit = {names["mutual"]: 0, names["r2"]: 0}
    assert sympy.simplify(expressions.inductance_off.subs(limit) - paper) == 0
    value = inductance_switch_off(l1=1.0 * NANO, l2=0.4 * NANO, c_off=350 * FEMTO, omega=2 * math.pi * 4.5e9)
    hand = 1.0 + 0.4 / (1 - (2 * math.pi * 4.5e9) ** 2 * 0.4e-9 * 350e-15)
    compare("low-band inductance with 350 fF", value / NANO, hand, 1e-9, " nH")


def test_switch_on_reduces_to_paper_equation_2():
    print("inductor: switch on with mutual 0 tends to L1 as r_on falls")
    expressions = equations.inductor_expressions()
    names = expressions.symbols
    l1, l2, r_on, omega = names["l1"], names["l2"], names["r_on"], names["omega"]
    at_zero_mutual = expressions.inductance_on.subs({names["mutual"]: 0, names["r2"]: 0})
    assert sympy.limit(at_zero_mutual, r_on, 0) == l1
    assert sympy.simplify(at_zero_mutual - (l1 + l2 * r_on ** 2 / (r_on ** 2 + omega ** 2 * l2 ** 2))) == 0
    value = inductance_switch_on(l1=1.0 * NANO, l2=0.4 * NANO, r_on=1e-3, omega=OMEGA)
    compare("high-band inductance with 1 mohm", value / NANO, 1.0, 1e-6, " nH")


def test_coupled_side_against_hand_calculation():
    print("inductor: L1 1.0 nH, L2 0.4 nH, k 0.3")
    mutual = 0.3 * math.sqrt(1.0 * 0.4) * NANO
    print(f"inductor: M = {mutual / NANO:.4f} nH")
    off = inductance_switch_off(l1=1.0 * NANO, l2=0.4 * NANO, c_off=350 * FEMTO, omega=2 * math.pi * 1e6, mutual=mutual)
    on = inductance_switch_on(l1=1.0 * NANO, l2=0.4 * NANO, r_on=1e-3, omega=OMEGA, mutual=mutual)
    # L1 + L2 + 2M = 1.0 + 0.4 + 0.3795 and L1 - M^2/L2 = 1.0 - 0.036/0.4
    compare("switch off, L1 + L2 + 2M", off / NANO, 1.7795, 1e-3, " nH")
    compare("switch on, L1 - M^2/L2", on / NANO, 0.9100, 1e-3, " nH")


def test_on_resistance_seen_in_series():
    print("inductor: series resistance of a 2 ohm switch across 0.4 nH")
    reactance = OMEGA * 0.4 * NANO
    hand = 2.0 * reactance ** 2 / (2.0 ** 2 + reactance ** 2)
    compare("series resistance, mutual 0", resistance_switch_on(1.0 * NANO, 0.4 * NANO, 2.0, OMEGA), hand, 1e-9, " ohm")
    # Raise it by (1 + M/L2)^2 when the switch is far below the reactance of L2
    mutual = 0.1 * NANO
    coupled = resistance_switch_on(1.0 * NANO, 0.4 * NANO, 0.01, OMEGA, mutual=mutual)
    compare("series resistance over r_on, M 0.1 nH", coupled / 0.01, 1.25 ** 2, 1e-4)


def mesh_impedance(l1, l2, mutual, r1, r2, switch, omega):
    """One side's impedance from its two meshes, the side current I = 1 and the L2 branch current J.

    V = (R1 + sL1) I + sM J + Z_s (I - J) and 0 = (R2 + sL2) J + sM I - Z_s (I - J).
    """
    s = 1j * omega
    matrix = np.array([[1.0, -(s * mutual - switch)], [0.0, r2 + s * l2 + switch]])
    right = np.array([r1 + s * l1 + switch, switch - s * mutual])
    voltage, _ = np.linalg.solve(matrix, right)
    return voltage


@pytest.mark.parametrize("state", ["on", "off"])
def test_l2_branch_against_mesh_analysis(state):
    print(f"inductor: L1 1.0 nH with 1.5 ohm, L2 0.4 nH with 0.8 ohm, M 0.1 nH, switch {state}")
    side = dict(l1=1.0 * NANO, l2=0.4 * NANO, mutual=0.1 * NANO)
    if state == "on":
        switch = 2.0
        inductance = inductance_switch_on(r_on=switch, omega=OMEGA, r2=0.8, **side)
        resistance = resistance_switch_on(r_on=switch, omega=OMEGA, r2=0.8, r1=1.5, **side)
    else:
        switch = 1 / (1j * OMEGA * 350 * FEMTO)
        inductance = inductance_switch_off(c_off=350 * FEMTO, omega=OMEGA, r2=0.8, **side)
        resistance = resistance_switch_off(c_off=350 * FEMTO, omega=OMEGA, r2=0.8, r1=1.5, **side)
    hand = mesh_impedance(r1=1.5, r2=0.8, switch=switch, omega=OMEGA, **side)
    compare(f"inductance, switch {state}", inductance / NANO, hand.imag / OMEGA / NANO, 1e-9, " nH")
    compare(f"series resistance, switch {state}", resistance, hand.real, 1e-9, " ohm")


def test_r2_counts_once_in_the_l2_branch():
    print("inductor: M = L2 weights the switch by 4 and R2 by 1, where R2 beside the switch read 4")
    side = dict(l1=1.0 * NANO, l2=0.4 * NANO, omega=OMEGA, mutual=0.4 * NANO)
    switch, r2, r1 = 0.01, 0.01, 1.0
    new = resistance_switch_on(r_on=switch, r2=r2, r1=r1, **side)
    old = r1 + resistance_switch_on(r_on=switch + r2, **side)
    # 1 + 4 x 0.01 + 0.01, and 1 + 4 x 0.02 with R2 beside the switch
    compare("series resistance, R2 in the L2 branch", new, 1.05, 1e-5, " ohm")
    compare("series resistance, R2 beside the switch", old, 1.08, 1e-5, " ohm")


def test_off_resistance_reduces_without_coupling():
    print("inductor: switch off with mutual 0 and R1 0 is R2 / ((1 - w^2 L2 C)^2 + (w C R2)^2)")
    expressions = equations.inductor_expressions()
    names = expressions.symbols
    l2, c_off, omega, r2 = names["l2"], names["c_off"], names["omega"], names["r2"]
    reduced = expressions.resistance_off.subs({names["mutual"]: 0, names["r1"]: 0})
    hand = r2 / ((1 - omega ** 2 * l2 * c_off) ** 2 + (omega * c_off * r2) ** 2)
    assert sympy.simplify(reduced - hand) == 0
    # Expect R1 in series in both states
    for resistance in (expressions.resistance_off, expressions.resistance_on):
        assert sympy.simplify(sympy.diff(resistance, names["r1"]) - 1) == 0


def test_branch_resistance_limits():
    print("inductor: r1 and r2 of 0 pass, -1 pohm fails")
    on = dict(l1=1.0 * NANO, l2=0.4 * NANO, r_on=2.0, omega=OMEGA)
    off = dict(l1=1.0 * NANO, l2=0.4 * NANO, c_off=350 * FEMTO, omega=OMEGA)
    assert resistance_switch_on(**on, r2=0.0, r1=0.0) == pytest.approx(resistance_switch_on(**on), rel=1e-12)
    assert inductance_switch_off(**off, r2=0.0) == pytest.approx(inductance_switch_off(**off), rel=1e-12)
    assert resistance_switch_off(**off, r2=0.0, r1=0.0) == 0.0
    for function, arguments in ((inductance_switch_on, on), (resistance_switch_on, on),
                                (inductance_switch_off, off), (resistance_switch_off, off)):
        with pytest.raises(EquationError, match="r2 must not be negative"):
            function(**arguments, r2=-1e-12)
    with pytest.raises(EquationError, match="r1 must not be negative"):
        resistance_switch_on(**on, r1=-1e-12)
    with pytest.raises(EquationError, match="r1 must not be negative"):
        resistance_switch_off(**off, r1=-1e-12)
    with pytest.raises(EquationError, match="r2 is not finite"):
        resistance_switch_off(**off, r2=float("nan"))
    with pytest.raises(EquationError, match="r2 is not a number"):
        inductance_switch_on(**on, r2="0.8")


def test_coupling_limit():
    print("inductor: coupling coefficient 0.999 passes, 1.0 fails")
    limit = math.sqrt(1.0 * 0.4) * NANO
    assert inductance_switch_off(1.0 * NANO, 0.4 * NANO, 0.0, OMEGA, mutual=0.999 * limit) > 0
    with pytest.raises(EquationError, match="coupling coefficient of 1, which must lie below 1"):
        inductance_switch_off(1.0 * NANO, 0.4 * NANO, 0.0, OMEGA, mutual=limit)
    with pytest.raises(EquationError, match="coupling coefficient of 1.001, which must lie below 1"):
        inductance_switch_on(1.0 * NANO, 0.4 * NANO, 1.0, OMEGA, mutual=-1.001 * limit)


def test_switch_resonance_limit():
    print("inductor: just below the L2 and c_off resonance passes, just above fails")
    resonance = 1 / math.sqrt(0.4 * NANO * 350 * FEMTO)
    assert inductance_switch_off(1.0 * NANO, 0.4 * NANO, 350 * FEMTO, 0.999 * resonance) > 1.0 * NANO
    with pytest.raises(EquationError, match="resonance"):
        inductance_switch_off(1.0 * NANO, 0.4 * NANO, 350 * FEMTO, 1.001 * resonance)


@pytest.mark.parametrize("name, arguments", [
    ("l1", dict(l1=-1.0 * NANO, l2=0.4 * NANO, c_off=350 * FEMTO, omega=OMEGA)),
    ("l2", dict(l1=1.0 * NANO, l2=0.0, c_off=350 * FEMTO, omega=OMEGA)),
    ("c_off", dict(l1=1.0 * NANO, l2=0.4 * NANO, c_off=-1e-18, omega=OMEGA)),
    ("omega", dict(l1=1.0 * NANO, l2=0.4 * NANO, c_off=350 * FEMTO, omega=0.0)),
    ("l1", dict(l1="1n", l2=0.4 * NANO, c_off=350 * FEMTO, omega=OMEGA)),
    ("mutual", dict(l1=1.0 * NANO, l2=0.4 * NANO, c_off=350 * FEMTO, omega=OMEGA, mutual=float("nan"))),
])
def test_bad_switch_off_inputs(name, arguments):
    print(f"inductor: bad {name} fails")
    with pytest.raises(EquationError, match=name):
        inductance_switch_off(**arguments)


def test_switch_on_resistance_limit():
    print("inductor: r_on of 1 uohm passes, 0 fails")
    assert inductance_switch_on(1.0 * NANO, 0.4 * NANO, 1e-6, OMEGA) == pytest.approx(1.0 * NANO, rel=1e-9)
    with pytest.raises(EquationError, match="r_on must be positive"):
        inductance_switch_on(1.0 * NANO, 0.4 * NANO, 0.0, OMEGA)
    with pytest.raises(EquationError, match="r_on must be positive"):
        resistance_switch_on(1.0 * NANO, 0.4 * NANO, -2.0, OMEGA)


# Capacitor bank

BANK = dict(c_off=(20 * FEMTO, 40 * FEMTO), r_on=(10.0, 5.0), omega=OMEGA)


def test_bank_off_is_paper_equation_3():
    print("bank: both bits off against equation (3)")
    value = bank_capacitance(65 * FEMTO, 135 * FEMTO, False, False, **BANK)
    hand = 65 / (1 + 65 / 20) + 135 / (1 + 135 / 40)
    compare("both off", value / FEMTO, hand, 1e-9, " fF")


def test_bank_on_is_series_rc():
    print("bank: both bits on, series RC in parallel form")
    value = bank_capacitance(65 * FEMTO, 135 * FEMTO, True, True, **BANK)
    first = 65 / (1 + (OMEGA * 10.0 * 65e-15) ** 2)
    second = 135 / (1 + (OMEGA * 5.0 * 135e-15) ** 2)
    compare("both on", value / FEMTO, first + second, 1e-9, " fF")
    ideal = bank_capacitance(65 * FEMTO, 135 * FEMTO, True, True, c_off=BANK["c_off"], r_on=(0.0, 0.0), omega=OMEGA)
    compare("both on with ideal switches, C1 + C2", ideal / FEMTO, 200.0, 1e-9, " fF")
    conductance = bank_conductance(65 * FEMTO, 135 * FEMTO, True, False, **BANK)
    hand = OMEGA ** 2 * 10.0 * 65e-15 ** 2 / (1 + (OMEGA * 10.0 * 65e-15) ** 2)
    compare("bit 0 on, conductance", conductance * 1e6, hand * 1e6, 1e-9, " uS")
    assert bank_conductance(65 * FEMTO, 135 * FEMTO, False, False, **BANK) == 0.0


def test_bank_codes_fall_in_capacitance():
    print("bank: codes 0 to 3 give falling capacitance")
    assert [bank_code_bits(code) for code in range(4)] == [(True, True), (False, True), (True, False), (False, False)]
    values = [bank_capacitance_for_code(65 * FEMTO, 135 * FEMTO, code, **BANK) for code in range(4)]
    print("bank: " + ", ".join(f"code {code} {value / FEMTO:.2f} fF" for code, value in enumerate(values)))
    assert all(earlier > later for earlier, later in zip(values, values[1:]))


@pytest.mark.parametrize("code", [-1, 4, 1.0, "1", True])
def test_bad_bank_code(code):
    print(f"bank: code {code!r} fails")
    with pytest.raises(EquationError, match="bank code"):
        bank_code_bits(code)


def test_bank_switch_resistance_limit():
    print("bank: r_on 0 passes, just below 0 fails")
    assert bank_capacitance(65 * FEMTO, 135 * FEMTO, True, True, c_off=BANK["c_off"], r_on=(0.0, 0.0), omega=OMEGA) > 0
    with pytest.raises(EquationError, match="r_on of bit 1 must not be negative"):
        bank_capacitance(65 * FEMTO, 135 * FEMTO, True, True, c_off=BANK["c_off"], r_on=(0.0, -1e-9), omega=OMEGA)


@pytest.mark.parametrize("name, change", [
    ("c1", dict(c1=0.0)),
    ("c2", dict(c2=-135 * FEMTO)),
    ("bit0_on", dict(bit0_on=1)),
    ("c_off", dict(c_off=(20 * FEMTO,))),
    ("c_off of bit 0", dict(c_off=(0.0, 40 * FEMTO))),
    ("r_on", dict(r_on="10")),
    ("omega", dict(omega=-OMEGA)),
])
def test_bad_bank_inputs(name, change):
    print(f"bank: bad {name} fails")
    arguments = dict(c1=65 * FEMTO, c2=135 * FEMTO, bit0_on=True, bit1_on=False, **BANK)
    arguments.update(change)
    with pytest.raises(EquationError, match=name):
        bank_capacitance(**arguments)


# Resonance and Kvco

def test_resonance_against_hand_calculation():
    print("resonance: 1.0 nH with 700 fF on each side")
    compare("resonance", resonance_frequency(1.0 * NANO, 700 * FEMTO) / 1e9, 6.0155, 1e-4, " GHz")
    with pytest.raises(EquationError, match="inductance must be positive"):
        resonance_frequency(-1.0 * NANO, 700 * FEMTO)
    with pytest.raises(EquationError, match="capacitance must be positive"):
        resonance_frequency(1.0 * NANO, 0.0)


@pytest.mark.parametrize("frequencies", [[6.00e9, 5.96e9, 5.94e9, 5.93e9], [5.93e9, 5.94e9, 5.96e9, 6.00e9]])
def test_kvco_takes_the_steepest_step_in_both_orders(frequencies):
    print(f"kvco: steepest step at the {'start' if frequencies[0] > frequencies[1] else 'end'}")
    assert kvco([0.0, 0.1, 0.2, 0.3], frequencies) == pytest.approx(400e6, rel=1e-9)


@pytest.mark.parametrize("vtune, frequencies, message", [
    ([0.0, 0.1, 0.1], [6e9, 5.9e9, 5.8e9], "rise strictly"),
    ([0.0, 0.1], [6e9, 5.9e9, 5.8e9], "same number of levels"),
    ([0.0], [6e9], "at least two"),
    ([0.0, 0.1], [6e9, 0.0], "frequency must be positive"),
])
def test_bad_kvco_inputs(vtune, frequencies, message):
    print(f"kvco: fails with '{message}'")
    with pytest.raises(EquationError, match=message):
        kvco(vtune, frequencies)


# Large-signal varactor

@pytest.mark.parametrize("bias, amplitude", [(1.2, 0.5), (1.0, 0.36), (0.8, 0.8)])
def test_large_signal_of_linear_curve_is_exact(bias, amplitude):
    print(f"varactor: linear curve at {bias} V with {amplitude} V swing")
    voltages = np.linspace(0.0, 2.0, 9)
    capacitances = (20.0 + 15.0 * voltages) * FEMTO
    value = large_signal_capacitance(voltages, capacitances, bias, amplitude)
    compare("linear curve", value / FEMTO, 20.0 + 15.0 * bias, 1e-9, " fF")


def test_large_signal_against_hand_calculation():
    print("varactor: 100 fF up to 0 V, falling to 50 fF at 1 V, swing 0 +- 1 V")
    # C_eff = (2/pi) [integral of 100 sin^2 over 0 to pi - integral of 50 cos sin^2 over 0 to pi/2]
    #       = (2/pi) (50 pi - 50/3) = 100 - 100/(3 pi) = 89.390 fF
    value = large_signal_capacitance([-1.0, 0.0, 1.0], [100 * FEMTO, 100 * FEMTO, 50 * FEMTO], 0.0, 1.0)
    compare("two-segment curve", value / FEMTO, 89.390, 1e-3, " fF")


def test_large_signal_against_quadrature():
    print("varactor: steep curve of 41 points against numerical quadrature")
    voltages = np.linspace(0.0, 2.0, 41)
    capacitances = (16.0 + 25.0 * (1 + np.tanh((voltages - 1.5) / 0.12))) * FEMTO
    value = large_signal_capacitance(voltages, capacitances, 1.2, 0.5)
    weight = lambda theta: np.interp(1.2 + 0.5 * math.cos(theta), voltages, capacitances) * (1 - math.cos(2 * theta))
    points = np.arccos(np.clip((voltages - 1.2) / 0.5, -1, 1))
    quadrature = integrate.quad(weight, 0.0, math.pi, points=points[(points > 0) & (points < math.pi)], limit=200)[0] / math.pi
    compare("tanh curve", value / FEMTO, quadrature / FEMTO, 1e-6, " fF")


def test_large_signal_swing_limits():
    print("varactor: a swing that reaches the curve's end passes, 1 mV past it fails")
    voltages, capacitances = [0.0, 1.0, 2.0], [20 * FEMTO, 60 * FEMTO, 70 * FEMTO]
    assert large_signal_capacitance(voltages, capacitances, 1.2, 0.8) > 0
    with pytest.raises(EquationError, match="leaves the curve"):
        large_signal_capacitance(voltages, capacitances, 1.2, 0.801)
    with pytest.raises(EquationError, match="leaves the curve"):
        large_signal_capacitance(voltages, capacitances, 0.5, 0.501)
    with pytest.raises(EquationError, match="amplitude must be positive"):
        large_signal_capacitance(voltages, capacitances, 1.2, 0.0)


@pytest.mark.parametrize("voltages, capacitances, message", [
    ([0.0, 1.0, 1.0], [20e-15, 60e-15, 70e-15], "rise strictly"),
    ([0.0, 1.0], [20e-15, 60e-15, 70e-15], "same number of points"),
    ([0.0, 1.0, 2.0], [20e-15, -60e-15, 70e-15], "must not be negative"),
    ([0.0, 1.0, 2.0], [20e-15, float("inf"), 70e-15], "not finite"),
])
def test_bad_curves(voltages, capacitances, message):
    print(f"varactor: curve fails with '{message}'")
    with pytest.raises(EquationError, match=message):
        large_signal_capacitance(voltages, capacitances, 1.0, 0.5)


# Swing, loop gain and losses

def test_swing_and_loop_gain():
    print("tank: 2 mA into 300 ohm, gm 10 mS on 250 ohm")
    compare("swing", tank_swing(2e-3, 300.0), 0.3820, 1e-4, " V")
    compare("loop gain", loop_gain(10e-3, 250.0), 2.5, 1e-12)
    with pytest.raises(EquationError, match="tail_current must be positive"):
        tank_swing(0.0, 300.0)
    with pytest.raises(EquationError, match="r_parallel must be positive"):
        loop_gain(10e-3, -250.0)


def test_tank_losses():
    print("tank: inductor Q 10 and capacitor Q 40 at 5.5 GHz with 1.2 nH")
    compare("tank Q", tank_quality(10.0, 40.0), 8.0, 1e-12)
    compare("tank Q, swapped", tank_quality(40.0, 10.0), 8.0, 1e-12)
    compare("R_p", parallel_resistance(1.2 * NANO, 5.5e9, 10.0, 40.0), 8.0 * OMEGA * 1.2e-9, 1e-9, " ohm")
    compare("inductor Q of 4 ohm", inductor_quality(1.2 * NANO, 4.0, 5.5e9), OMEGA * 1.2e-9 / 4.0, 1e-12)
    compare("signal power of 0.5 V on 250 ohm", signal_power(0.5, 250.0) * 1e3, 1.0, 1e-12, " mW")
    with pytest.raises(EquationError, match="capacitor_q must be positive"):
        tank_quality(10.0, 0.0)
    with pytest.raises(EquationError, match="inductance must be positive"):
        parallel_resistance(-1.2 * NANO, 5.5e9, 10.0, 40.0)
    with pytest.raises(EquationError, match="swing must be positive"):
        signal_power(0.0, 250.0)


# Phase noise

LEESON = dict(carrier=5.5e9, offset=1e6, power=1e-3, inductor_q=10.0, capacitor_q=40.0, noise_factor=2.0)


def test_leeson_against_hand_calculation():
    print("leeson: 5.5 GHz, 1 MHz, 1 mW, F 2, tank Q 8, no flicker")
    # 10 lg(4 k 300.15 / 1 mW) = -167.805 dB and 10 lg(1 + 343.75^2) = 50.725 dB
    result = leeson_phase_noise(**LEESON)
    print(f"leeson: took tank Q {result.tank_quality:g}")
    assert result.tank_quality == pytest.approx(8.0)
    compare("phase noise", result.level, -117.080, 0.005, " dBc/Hz")


def test_leeson_flicker_term():
    print("leeson: flicker corner at the offset doubles the noise")
    plain = leeson_phase_noise(**LEESON).level
    flicker = leeson_phase_noise(**LEESON, flicker_corner=1e6).level
    compare("flicker at the corner", flicker - plain, 10 * math.log10(2), 1e-9, " dB")


def test_leeson_is_dimensionally_consistent():
    print("leeson: scaling carrier, offset and corner together leaves the level")
    base = leeson_phase_noise(**dict(LEESON, offset=1e5), flicker_corner=3e5).level
    scaled = leeson_phase_noise(**dict(LEESON, carrier=5.5e10, offset=1e6), flicker_corner=3e6).level
    compare("scaled frequencies", scaled, base, 1e-9, " dBc/Hz")


@pytest.mark.parametrize("change, message", [
    (dict(offset=5.5e9), "below the carrier"),
    (dict(power=0.0), "power must be positive"),
    (dict(noise_factor=0.99), "noise_factor must be at least 1"),
    (dict(inductor_q=-10.0), "inductor_q must be positive"),
    (dict(flicker_corner=-1.0), "flicker_corner must not be negative"),
])
def test_bad_leeson_inputs(change, message):
    print(f"leeson: fails with '{message}'")
    with pytest.raises(EquationError, match=message):
        leeson_phase_noise(**dict(LEESON, **change))


def test_leeson_noise_factor_limit():
    print("leeson: noise factor 1 passes")
    assert leeson_phase_noise(**dict(LEESON, noise_factor=1.0)).level < -100


# Figures of merit

# Table 1 of the dual-band paper gives the core's DC power as 15.3 (18.5) mW for the
# low (high) band. Section 3 quotes the same figures as I_DD in mA at 0.9 V, and the
# table's FoM entries follow from them read as mW.
PAPER_BANDS = [
    ("low band", 24.482e9, -105.1, 15.3e-3, -181.3, -194.3),
    ("high band", 43.308e9, -95.3, 18.5e-3, -175.4, -188.3),
]
TOTAL_TUNING_PCT = 46.3


@pytest.mark.parametrize("band, carrier, noise, power, fom_table, fom_r_table", PAPER_BANDS)
def test_figures_of_merit_against_paper_table(band, carrier, noise, power, fom_table, fom_r_table):
    print(f"fom: {band}, {carrier / 1e9:g} GHz, {noise:g} dBc/Hz at 1 MHz, {power * 1e3:g} mW")
    fom = figure_of_merit(noise, carrier, 1e6, power)
    fom_r = tuning_figure_of_merit(fom, TOTAL_TUNING_PCT)
    compare(f"FoM {band}", fom, fom_table, 0.5, " dBc/Hz")
    compare(f"FoM_r {band}", fom_r, fom_r_table, 0.5, " dBc/Hz")


@pytest.mark.parametrize("arguments, message", [
    ((-105.1, 24.482e9, 1e6, 0.0), "power must be positive"),
    ((-105.1, 1e6, 1e6, 15.3e-3), "below the carrier"),
    (("-105.1", 24.482e9, 1e6, 15.3e-3), "phase_noise is not a number"),
])
def test_bad_figure_of_merit_inputs(arguments, message):
    print(f"fom: fails with '{message}'")
    with pytest.raises(EquationError, match=message):
        figure_of_merit(*arguments)
    with pytest.raises(EquationError, match="tuning_range_pct must be positive"):
        tuning_figure_of_merit(-181.0, 0.0)


# Varactor table

def test_read_small_table():
    print("table: reads the small case table")
    table = read_cv_table(CASES / "varactor_cv_small.csv")
    curve = table.curve("tt", 27)
    assert list(curve.vgate) == [0.0, 1.0, 2.0]
    assert list(curve.vtune) == [0.0, 1.2]
    assert curve.capacitance[0, 1] == pytest.approx(60 * FEMTO)
    assert curve.capacitance[1, 2] == pytest.approx(56 * FEMTO)
    assert table.curve("ss", 125).capacitance[1, 0] == pytest.approx(15.2 * FEMTO)
    print("table: vtune 0.6 V lies halfway between the columns")
    assert curve.column(0.6)[1] == pytest.approx(39 * FEMTO)
    with pytest.raises(VaractorError, match="no curve for ff at -40 C"):
        table.curve("ff", -40)
    with pytest.raises(VaractorError, match="outside the table"):
        curve.column(1.21)
    with pytest.raises(VaractorError, match="leaves the curve"):
        curve.large_signal([0.0], 1.2, 0.81)


def test_missing_table_fails(tmp_path):
    print("table: a missing file fails")
    with pytest.raises(VaractorError, match="cannot read"):
        read_cv_table(tmp_path / "absent.csv")


GOOD = (CASES / "varactor_cv_small.csv").read_text()


@pytest.mark.parametrize("label, text, message", [
    ("empty", "", "no header"),
    ("header only", "corner,temp_c,vgate_v,vtune_v,c_ff\n", "no rows"),
    ("wrong header", GOOD.replace("c_ff", "c_pf"), "header"),
    ("short row", GOOD.replace("tt,27,1.0,0.0,60.0", "tt,27,1.0,60.0"), "4 fields"),
    ("not a number", GOOD.replace("tt,27,1.0,0.0,60.0", "tt,27,1.0,0.0,sixty"), "c_ff is not a number"),
    ("not finite", GOOD.replace("tt,27,1.0,0.0,60.0", "tt,27,1.0,0.0,nan"), "c_ff is not finite"),
    ("negative", GOOD.replace("tt,27,1.0,0.0,60.0", "tt,27,1.0,0.0,-60.0"), "must be positive"),
    ("blank corner", GOOD.replace("tt,27,1.0,0.0,60.0", ",27,1.0,0.0,60.0"), "corner is not a name"),
    ("repeated point", GOOD.replace("tt,27,1.0,0.0,60.0", "tt,27,2.0,0.0,60.0"), "repeats"),
    ("missing point", GOOD.replace("tt,27,1.0,0.0,60.0\n", ""), "misses 1 points"),
    ("one vtune", "corner,temp_c,vgate_v,vtune_v,c_ff\ntt,27,0,0,20\ntt,27,1,0,60\n", "at least two"),
])
def test_garbled_table_fails(tmp_path, label, text, message):
    print(f"table: {label} fails")
    path = tmp_path / "varactor_cv.csv"
    path.write_text(text)
    with pytest.raises(VaractorError, match=message):
        read_cv_table(path)


# Kvco against swing

def test_kvco_rises_as_swing_falls():
    print(f"kvco: reading the kit C-V table {KIT_TABLE.relative_to(ROOT)}")
    # Fail while the table is missing
    curve = read_cv_table(KIT_TABLE).curve("tt", 27)
    levels = np.round(np.arange(13) * 0.1, 6)
    inductance, fixed = 1.0 * NANO, 600 * FEMTO
    # Scale the varactor to 120 fF from vtune 0 to 1.2 V at 0.5 V swing
    reference = curve.large_signal(levels, 1.2, 0.5)
    scale = 120 * FEMTO / (reference[0] - reference[-1])
    print(f"kvco: varactor scale {scale:.3f} of the W 10 um, L 0.5 um device")
    slopes = {}
    for swing in (0.5, 0.36):
        frequencies = resonance_frequency(inductance, fixed + scale * curve.large_signal(levels, 1.2, swing))
        slopes[swing] = kvco(levels, frequencies)
        print(f"kvco: swing {swing} V, {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz, "
              f"Kvco {slopes[swing] / 1e6:.1f} MHz/V")
    rise = slopes[0.36] / slopes[0.5] - 1
    print(f"kvco: rise {100 * rise:.1f} % from 0.5 to 0.36 V, least 15 %")
    assert rise >= 0.15, f"Kvco rises only {100 * rise:.1f} %"
