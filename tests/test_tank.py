# Tank model

import math
import os
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from bamboo_tank import kit, sizing, tank
from bamboo_tank.equations import large_signal_capacitance
from bamboo_tank.kit import read_table
from bamboo_tank.spec import read_spec
from bamboo_tank.spiral import SpiralGeometry, spiral_elements
from bamboo_tank.tank import TankError, TankModel, TankPoint, Varactor, read_kit
from bamboo_tank.tomlfile import load_toml_keys
from bamboo_tank.varactor import read_cv_table
from listed import expect_listed

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "cdr_clock.toml"
KIT = ROOT / "tests" / "cases" / "kit"
FEMTO = 1e-15

# Comparison tolerances
HAND_TOLERANCE = 1e-3
CLOSED_FORM_TOLERANCE = 1e-9
GRID_TOLERANCE = 2e-4

# A point near the solved one, held here so that the tests do not follow the solver
POINT = TankPoint(
    spiral=SpiralGeometry(190.0, 10.0, 2.1, 5, 3.875), c1_units=2, c2_units=4, bit0_switch_w_um=25.0,
    bit1_switch_w_um=75.0, inductor_switch_w_um=750.0,
    varactor=Varactor(unit_w_um=3.2, segments=3, coupling_side_um=14.0, gate_bias_v=0.8,
                      tuning_units=(7, 6, 6, 6, 6, 6, 6, 6)),
    pair_w_um=130.0, tail_ratio=10.0, high_band_leg_ratio=48.0)


@pytest.fixture(scope="module")
def spec():
    return read_spec(SPEC)


@pytest.fixture(scope="module")
def model(spec):
    print("tank: reading the kit tables of tests/cases/kit", flush=True)
    return TankModel(spec, read_kit(KIT, spec))


@pytest.fixture(scope="module")
def exact(model):
    print("tank: exact figures of the test point", flush=True)
    return model.figures(POINT, exact=True)


def compare(name, model_value, hand_value, tolerance, unit="", reference="hand"):
    """Print both figures and their difference, and whether they agree within tolerance."""
    difference = model_value - hand_value
    relative = difference / hand_value
    passed = abs(relative) <= tolerance
    print(f"tank comparison {name}: model {model_value:.6g}{unit}, {reference} {hand_value:.6g}{unit}, "
          f"difference {difference:+.4g}{unit} ({100 * relative:+.5f} %), tolerance {100 * tolerance:g} %, "
          f"{'pass' if passed else 'MISS'}", flush=True)
    return passed


# Hand calculation of one code

def interpolated(rows, width, column, **match):
    """A table column at width, linear between the two table widths round it."""
    chosen = sorted((row for row in rows if all(row[key] == value for key, value in match.items())),
                    key=lambda row: row["w_um"])
    for low, high in zip(chosen, chosen[1:]):
        if low["w_um"] <= width <= high["w_um"]:
            share = (width - low["w_um"]) / (high["w_um"] - low["w_um"])
            return low[column] + share * (high[column] - low[column])
    raise AssertionError(f"{width} um is not inside the table")


def hand_pair(rows, corner_name, width, current):
    """cgg + cdd + cdg + cgd in F and gm and gds in S of a pair device, from the four table rows round it.

    gm and gds go linearly in log density on log scales, the capacitances linearly in log
    density, and every figure per um linearly in width.
    """
    density = current / width * 1e6
    chosen = [row for row in rows if row["corner"] == corner_name]
    widths = sorted({row["w_um"] for row in chosen})
    densities = sorted({row["density_ua_per_um"] for row in chosen})
    low_w = max(value for value in widths[:-1] if value <= width)
    high_w = widths[widths.index(low_w) + 1]
    low_j = max(value for value in densities[:-1] if value <= density)
    high_j = densities[densities.index(low_j) + 1]
    along_j = math.log(density / low_j) / math.log(high_j / low_j)
    along_w = (width - low_w) / (high_w - low_w)

    def per_um(row_width, column):
        low, high = (next(row for row in chosen if row["w_um"] == row_width and row["density_ua_per_um"] == value)
                     for value in (low_j, high_j))
        if column in ("gm_ms", "gds_ms"):
            return math.exp(math.log(low[column]) + along_j * math.log(high[column] / low[column])) / row_width
        return (low[column] + along_j * (high[column] - low[column])) / row_width

    def figure(column):
        return (per_um(low_w, column) * (1 - along_w) + per_um(high_w, column) * along_w) * width

    node = figure("cgg_ff") + figure("cdd_ff") + figure("cdg_ff") + figure("cgd_ff")
    return {"capacitance": node * FEMTO, "gm": figure("gm_ms") * 1e-3, "gds": figure("gds_ms") * 1e-3}


def quadrature(vgate, column, bias, amplitude):
    """(2/pi) integral of C(bias + amplitude cos t) sin^2 t over 0 to pi, by numerical quadrature."""
    def integrand(angle):
        return np.interp(bias + amplitude * math.cos(angle), vgate, column) * math.sin(angle) ** 2
    # Break the integral where the swing crosses a table point
    inside = [math.acos((value - bias) / amplitude) for value in vgate if abs(value - bias) < amplitude]
    value, _ = integrate.quad(integrand, 0.0, math.pi, points=inside or None, limit=200, epsabs=1e-22, epsrel=1e-12)
    return 2.0 / math.pi * value


def hand_code(spec, code, corner_name, level):
    """f, R_p, swing and loop gain of one code, corner and vtune level, step by step."""
    pair = read_table(KIT / "pair.csv", "pair")
    switches = read_table(KIT / "switches.csv", "switches")
    cmim = read_table(KIT / "cmim.csv", "cmim")
    curve = read_cv_table(KIT / "varactor_cv.csv").curve(corner_name, kit.CORNER_BY_NAME[corner_name].temp_c)
    corner = next(item for item in spec.corners if item.name == corner_name)
    temperature, vdd = corner.temp_c, corner.vdd_v
    high_band, bank_code = code >= 4, code % 4
    where = {"corner": corner_name}
    print(f"hand: code {code} at {corner_name}, vtune {spec.vtune.levels_v[level]} V", flush=True)

    # Tail of the code
    reference = spec.ibias.current_ua * 1e-6 * (temperature + 273.15) / (spec.ibias.at_temp_c + 273.15)
    tail = reference * (POINT.tail_ratio + (POINT.high_band_leg_ratio if high_band else 0))

    # Devices, with the pair's node capacitance at half the code's tail
    pair_capacitance = hand_pair(pair, corner_name, POINT.pair_w_um, tail / 2)["capacitance"]

    def switch(device, state, width):
        conductance = interpolated([{**row, "g": 1 / row["ron_ohm"]} for row in switches], width, "g",
                                   device=device, state=state, **where)
        capacitance = (interpolated(switches, width, "cdrain_ff", device=device, state=state, **where)
                       + interpolated(switches, width, "cds_ff", device=device, state=state, **where))
        return capacitance * FEMTO, 1 / conductance

    tap_switch, _ = switch("sg13_lv_pmos", "off", POINT.inductor_switch_w_um)
    _, inductor_switch_on = switch("sg13_lv_pmos", "on", POINT.inductor_switch_w_um)
    bit0_off, _ = switch("sg13_lv_nmos", "off", POINT.bit0_switch_w_um)
    _, bit0_on = switch("sg13_lv_nmos", "on", POINT.bit0_switch_w_um)
    bit1_off, _ = switch("sg13_lv_nmos", "off", POINT.bit1_switch_w_um)
    _, bit1_on = switch("sg13_lv_nmos", "on", POINT.bit1_switch_w_um)
    units = {row["w_um"]: row["c_ff"] * FEMTO for row in cmim if row["corner"] == corner_name}
    # A square cap_cmim is area a + perimeter p, solved from the two table sizes
    perimeter = (units[10.0] / 100.0 - units[4.7] / 4.7 ** 2) / (4 / 10.0 - 4 / 4.7)
    area = units[10.0] / 100.0 - 4 * perimeter / 10.0
    side = POINT.varactor.coupling_side_um
    coupling = area * side ** 2 + perimeter * 4 * side
    plate = (7.136 * side ** 2 + 27.527 * 4 * side) * 1e-18
    # Varactor bias rppd of 0.5 um by 5.6 um with its 0.86 um heads and 35 ohm um contacts
    sheet = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}[corner.res]
    bias_resistance = sheet * 5.6 / 0.506 + 2 * 35.0 / 0.5
    bias_end = (90.0 * 0.5 * 6.46 * 0.5 + 25.0 * (6.46 + 0.5)) * 1e-18
    # Gate-bias divider of the test point's 0.8 V, one unit above and two below, each 2 um by 11.3 um
    thevenin = (sheet * 11.3 / 2.006 + 2 * 35.0 / 2.0) * 2 / 3
    print(f"hand: pair {pair_capacitance / FEMTO:.3f} fF at {tail / 2 * 1e3:.4f} mA, inductor switch {inductor_switch_on:.4f} ohm on and "
          f"{tap_switch / FEMTO:.3f} fF off, coupling {coupling / FEMTO:.3f} fF, bias rppd {bias_resistance:.1f} ohm",
          flush=True)

    # Bank bits and wiring
    c1 = POINT.c1_units * units[4.7] + 1.0 * FEMTO
    c2 = POINT.c2_units * units[4.7] + 1.7 * FEMTO
    bits = [(c1, bit0_off + 27.9 * FEMTO, bit0_on / 2), (c2, bit1_off + 39.8 * FEMTO, bit1_on / 2)]
    bit_on = (bank_code & 1 == 0, bank_code & 2 == 0)
    vtune = spec.vtune.levels_v[level]
    tuned_units = POINT.varactor.tuning_units[code]
    parked_units = 7 - tuned_units
    scale = POINT.varactor.unit_w_um / 10.0

    # Passes to convergence
    frequency, swing, gate_node = 5e9, 0.5, 0.0
    for _ in range(60):
        omega = 2 * math.pi * frequency
        elements = spiral_elements(POINT.spiral, frequency, temperature)
        l1, l2, mutual = elements.l1, elements.l2, elements.mutual
        # Put half the switch, or its off capacitance with the tap's, across L2 with R2
        # Take half of each section's oxide capacitance at each of its ends, as the benches' spiral model does
        if high_band:
            admittance = 2 / inductor_switch_on
        else:
            admittance = 1j * omega * (tap_switch + (elements.c1 + elements.c2) / 2 + 10.0 * FEMTO)
        l2_branch = elements.r2 + 1j * omega * l2
        # Take the L2 current as a share of the side's, with M between L1 and L2
        branch = (1 - 1j * omega * mutual * admittance) / (1 + l2_branch * admittance)
        impedance = elements.r1 + 1j * omega * (l1 + mutual) + (l2_branch + 1j * omega * mutual) * branch
        inductance = impedance.imag / omega
        resistance = impedance.real
        bank, bank_conductance = 0.0, 0.0
        for (capacitance, off, on), state in zip(bits, bit_on):
            if state:
                admittance = 1 / (1 / (1j * omega * capacitance) + on)
                bank += admittance.imag / omega
                bank_conductance += admittance.real
            else:
                bank += capacitance * off / (capacitance + off)
        gate_swing = swing * coupling / (coupling + gate_node)
        tuned = quadrature(curve.vgate, curve.column(vtune), POINT.varactor.gate_bias_v, gate_swing)
        parked = quadrature(curve.vgate, curve.column(vdd), POINT.varactor.gate_bias_v, gate_swing)
        gate_node = (tuned_units * tuned + parked_units * parked) * scale + bias_end
        varactor = coupling * gate_node / (coupling + gate_node)
        capacitance = (pair_capacitance + spec.load.buffer_input_ff * FEMTO + elements.c1 / 2 + 16.1 * FEMTO + plate
                       + bank + varactor)
        # Spiral series loss and substrate loss, bank, varactor and bias resistor
        conductance = (resistance / (omega * inductance) ** 2 + 1 / elements.r_substrate + bank_conductance
                       + omega ** 2 * varactor ** 2 / (2 * math.pi * 5e9 * 30.0 * gate_node)
                       + (coupling / (coupling + gate_node)) ** 2 / bias_resistance)
        # The pair's output conductance at half the tail, from the pair table
        output = hand_pair(pair, corner_name, POINT.pair_w_um, tail / 2)["gds"]
        r_parallel = 1 / (conductance + output)
        frequency = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
        # Bend the current-limited swing into vdd less the 0.2 V tail floor
        current_limited = 2 / math.pi * tail * r_parallel
        swing = current_limited / (1 + (current_limited / (vdd - 0.2)) ** 4) ** 0.25
    thermal = 8.617333262e-5 * (temperature + 273.15)
    gm = min(hand_pair(pair, corner_name, POINT.pair_w_um, tail / 2)["gm"], tail / 2 / (1.3 * thermal))
    pole = 1 / (2 * math.pi * (bias_resistance + 2 * thevenin) * (coupling + gate_node))
    return {"frequency": frequency, "r_parallel": r_parallel, "swing": swing, "loop_gain": (gm - output) / conductance,
            "tuning_pole": pole}


@pytest.mark.parametrize("code, corner, level", [(5, "tt", 6), (0, "ss", 0)])
def test_hand_calculation_of_one_code(spec, model, exact, code, corner, level):
    hand = hand_code(spec, code, corner, level)
    index = [item.name for item in model.corners].index(corner)
    figures = {"frequency": exact.frequency, "r_parallel": exact.r_parallel, "swing": exact.swing,
               "loop_gain": exact.loop_gain, "tuning_pole": exact.tuning_pole}
    passed = True
    for name, unit in (("frequency", " Hz"), ("r_parallel", " ohm"), ("swing", " V"), ("loop_gain", ""),
                       ("tuning_pole", " Hz")):
        value = float(figures[name][index, code, 0, level])
        passed &= compare(f"{name} of code {code} at {corner}", value, hand[name], HAND_TOLERANCE, unit)
    expect_listed(passed, "tank_hand_calculation")


# Large-signal varactor

def test_closed_form_equals_equations():
    print("tank: closed-form large-signal table against equations.large_signal_capacitance")
    table = read_cv_table(KIT / "varactor_cv.csv")
    worst = 0.0
    for curve in table.curves.values():
        for bias in (0.6, 0.8, 0.95):
            for amplitude in (0.05, 0.3, 0.55):
                for level in (0, 3, 6, 12):
                    column = curve.capacitance[level]
                    reference = large_signal_capacitance(curve.vgate, column, bias, amplitude)
                    value = tank.large_signal_table(curve.vgate, column[None, :], bias, amplitude)[0]
                    worst = max(worst, abs(value / reference - 1))
    print(f"tank: largest relative difference {worst:.3g} over 108 points, tolerance {CLOSED_FORM_TOLERANCE:g}")
    assert worst <= CLOSED_FORM_TOLERANCE


def test_closed_form_is_nan_past_the_table():
    print("tank: a swing just past the C-V table's 0 V gives no figure")
    curve = read_cv_table(KIT / "varactor_cv.csv").curve("tt", 27)
    column = curve.capacitance[6][None, :]
    assert np.isfinite(tank.large_signal_table(curve.vgate, column, 0.6, 0.6)[0])
    assert np.isnan(tank.large_signal_table(curve.vgate, column, 0.6, 0.6001)[0])
    assert np.isnan(tank.large_signal_table(curve.vgate, column, 1.5, 0.5001)[0])


def test_fast_figures_against_exact(model, exact):
    print("tank: the solver's grid figures against the exact ones at the test point")
    fast = model.figures(POINT, exact=False)
    for name in ("frequency", "swing", "r_parallel"):
        value = getattr(fast, name)
        reference = getattr(exact, name)
        worst = float(np.max(np.abs(value / reference - 1)))
        print(f"tank: {name} differs by at most {100 * worst:.4f} %, tolerance {100 * GRID_TOLERANCE:g} %")
        assert worst <= GRID_TOLERANCE


def test_exact_passes_converge(exact):
    print(f"tank: the last exact pass moved the frequency by {exact.change:.3g}")
    assert exact.change < 1e-6


# Kit tables

def test_cmim_fit_returns_the_table_sizes(model):
    for corner in model.corners:
        for side in tank.CMIM_TABLE_UM:
            value = tank.cmim_capacitance(corner.cmim, side)
            print(f"tank: cap_cmim {side} um at {corner.name}: fit {value / FEMTO:.4f} fF, "
                  f"table {corner.cmim[side] / FEMTO:.4f} fF")
            assert value == pytest.approx(corner.cmim[side], rel=1e-12)


@pytest.mark.parametrize("device, state, inside, past", [
    ("sg13_lv_pmos", "on", 3200.0, 3200.01), ("sg13_lv_pmos", "off", 100.0, 99.99),
    ("sg13_lv_nmos", "on", 160.0, 160.01), ("sg13_lv_nmos", "off", 5.0, 4.99)])
def test_switch_width_just_past_the_table_fails(model, device, state, inside, past):
    corner = model.corners[0]
    print(f"tank: {device} {state} at {inside} um reads, at {past} um fails")
    capacitance, resistance = tank.switch_figures(corner, device, state, inside)
    assert capacitance > 0 and resistance > 0
    with pytest.raises(TankError, match="outside the kit table"):
        tank.switch_figures(corner, device, state, past)


@pytest.mark.parametrize("inside, past", [(25.0, 24.99), (200.0, 200.01)])
def test_pair_width_just_past_the_table_fails(model, inside, past):
    print(f"tank: pair at {inside} um reads, at {past} um fails")
    tank.pair_figures(model.corners[0], inside, 10e-6 * inside)
    with pytest.raises(TankError, match="pair width"):
        tank.pair_figures(model.corners[0], past, 10e-6 * past)


# Pair at its current density

# Points between the table's widths and densities, at the committed sizing's 109.56 um and
# its tails at tt, ss and ff, and near the 30 to 40 um that a loop gain of 2.5 needs
SECOND_SIMULATION_POINTS = [("tt", 109.56, 1.525e-3 / 2), ("ss", 109.56, 3.5484e-3 / 2),
                            ("ff", 109.56, 1.18459e-3 / 2), ("ss", 37.0, 3.5484e-3 / 2), ("tt", 30.0, 2.675e-3 / 2),
                            ("ff", 150.0, 0.4e-3), ("tt", 60.0, 0.2e-3)]
SECOND_SIMULATION_TOLERANCE = 0.01


@pytest.mark.parametrize("corner_name, width, current", SECOND_SIMULATION_POINTS + [
    ("tt", 25.0, 25e-6), ("ss", 200.0, 25.6e-3), ("ff", 50.0, 0.8e-3), ("tt", 137.0, 0.137e-3)])
def test_pair_figures_against_a_hand_interpolation(model, corner_name, width, current):
    corner = next(item for item in model.corners if item.name == corner_name)
    capacitance, _, gm, gds = tank.pair_figures(corner, width, current)
    hand = hand_pair(read_table(KIT / "pair.csv", "pair"), corner_name, width, current)
    passed = True
    for name, value, unit in (("capacitance", capacitance, " F"), ("gm", gm, " S"), ("gds", gds, " S")):
        passed &= compare(f"pair {name} at {width:g} um and {current * 1e3:.4g} mA at {corner_name}", float(value),
                          hand[name], CLOSED_FORM_TOLERANCE, unit)
    assert passed


def test_pair_figures_take_arrays(model):
    corner = model.corners[1]
    currents = np.array([0.2e-3, 1.0e-3, 3.0e-3])
    capacitance, current, gm, gds = tank.pair_figures(corner, 80.0, currents)
    print(f"tank: pair of 80 um at {currents * 1e3} mA: gm {gm * 1e3} mS, gds {gds * 1e3} mS")
    for index, value in enumerate(currents):
        alone = tank.pair_figures(corner, 80.0, value)
        assert (capacitance[index], gm[index], gds[index]) == (alone[0], alone[2], alone[3])
    assert np.all(np.diff(gm) > 0) and np.all(np.diff(gds) > 0) and np.all(np.diff(capacitance) > 0)
    assert list(current) == list(currents)
    assert tank.transconductance(corner, 80.0, currents) == pytest.approx(gm, rel=1e-15)
    assert tank.output_conductance(corner, 80.0, currents) == pytest.approx(gds, rel=1e-15)


@pytest.mark.parametrize("current, passed", [(25e-6, True), (24.9e-6, False), (3.2e-3, True), (3.21e-3, False),
                                             (np.array([1e-3, 24.9e-6]), False)])
def test_pair_density_just_past_the_table_fails(model, current, passed):
    corner = model.corners[0]
    print(f"tank: pair of 25 um at {np.asarray(current) * 1e3} mA")
    if passed:
        tank.pair_figures(corner, 25.0, current)
    else:
        with pytest.raises(TankError, match=r"pair current density 0\.996|pair current density 128\.4"):
            tank.pair_figures(corner, 25.0, current)


@pytest.mark.parametrize("tail_ratio, leg_ratio", [(10.0, 48.0), (58.0, -48.0)])
def test_pair_capacitance_of_each_code_at_its_own_current(model, tail_ratio, leg_ratio):
    # The second point runs the low band on the larger tail, which a negative leg gives
    point = replace(POINT, tail_ratio=tail_ratio, high_band_leg_ratio=leg_ratio)
    fixed = model.fixed(point)
    figures = model.figures(point, exact=False)
    parts, _ = sizing.capacitance_parts(model, point, figures)
    for index, corner in enumerate(model.corners):
        low, high = fixed.tail_current[index, 3], fixed.tail_current[index, 4]
        expected = [tank.pair_figures(corner, point.pair_w_um, current / 2)[0] for current in (low, high)]
        taken = [fixed.parts[index]["pair"][code] for code in (3, 4)]
        print(f"tank: {corner.name}: code 3 at {low / 2 * 1e3:.4f} mA takes {taken[0] / FEMTO:.3f} fF, code 4 at "
              f"{high / 2 * 1e3:.4f} mA takes {taken[1] / FEMTO:.3f} fF")
        assert taken == expected
        # Expect the larger current to carry the larger capacitance, whichever code has it
        assert (taken[1] > taken[0]) == (high > low) and low != high
        # Expect the fixed capacitance and the budget's split to take the code's own figure
        rest = fixed.fixed_capacitance[index] - fixed.parts[index]["pair"]
        assert np.ptp(rest) == pytest.approx(0.0, abs=1e-30)
        for code in (3, 4):
            assert fixed.fixed_capacitance[index, code] == pytest.approx(rest[0] + fixed.parts[index]["pair"][code],
                                                                         rel=1e-15)
            assert np.all(parts["pair"][index, code] == fixed.parts[index]["pair"][code])


@pytest.mark.parametrize("share, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_pair_density_of_a_code_just_below_the_table_fails(model, share, passed):
    # Size the pair so that the least half tail sits at the table's 1 uA/um, then widen it a little
    least = min(corner.ibias for corner in model.corners) * POINT.tail_ratio / 2
    width = least / 1e-6 * share
    point = replace(POINT, pair_w_um=width)
    print(f"tank: a pair of {width:.6f} um on a least half tail of {least * 1e3:.6f} mA")
    if passed:
        model.fixed(point)
    else:
        with pytest.raises(TankError, match=r"^pair current density 0\.999999 uA/um \(.* at ff lies outside the kit "
                                            r"table's 1 to 128 uA/um$"):
            model.fixed(point)


def test_pair_gm_stays_below_the_weak_inversion_bound(model):
    rows = read_table(KIT / "pair.csv", "pair")
    ratios = [row["gm_ms"] / row["id_ma"] * tank.SLOPE_FACTOR * tank.BOLTZMANN_OVER_CHARGE * (row["temp_c"] + 273.15)
              for row in rows]
    worst = rows[int(np.argmax(ratios))]
    print(f"tank: gm / (I / (n kT/q)) at most {max(ratios):.4f}, at {worst['corner']} "
          f"{worst['w_um']:g} um {worst['density_ua_per_um']:g} uA/um")
    assert max(ratios) < 1.0
    # A corner whose table gm is three times as high meets the bound at 1 uA/um
    corner = model.corners[1]
    high = replace(corner, pair={**corner.pair, "gm_ms": 3 * corner.pair["gm_ms"]})
    current = np.array([25e-6, 3.2e-3])
    bound = current / (tank.SLOPE_FACTOR * tank.BOLTZMANN_OVER_CHARGE * (corner.temp_c + 273.15))
    gains = tank.transconductance(high, 25.0, current)
    print(f"tank: tripled gm {gains * 1e3} mS against the bound {bound * 1e3} mS")
    assert gains[0] == bound[0] and gains[1] < bound[1]


def test_pair_table_that_is_no_grid_fails():
    rows = [row for row in read_table(KIT / "pair.csv", "pair") if row["corner"] == "tt"]
    print(f"tank: the tt pair rows less one of {len(rows)}")
    tank.pair_table(rows)
    with pytest.raises(TankError, match="no grid"):
        tank.pair_table(rows[1:])


@pytest.mark.parametrize("corner_name, width, current", SECOND_SIMULATION_POINTS)
def test_pair_figures_against_a_second_simulation(model, tmp_path, monkeypatch, corner_name, width, current):
    monkeypatch.setenv("PDK", kit.KIT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = kit.kit_folder()
    corner = next(item for item in model.corners if item.name == corner_name)
    # Run the device at this point as the kit table's cells run
    density = current / width * 1e6
    cells = kit.pair_point_cells(0, width, density)
    deck = kit.render_deck("pair", kit.CORNER_BY_NAME[corner_name], cells, folder / "libs.tech/ngspice/models", "test")
    print(f"tank: ngspice run of a pair device of {width:g} um at {density:.4g} uA/um at {corner_name}", flush=True)
    op, ac = kit.run_deck(tmp_path / "run", deck, kit.cell_vectors(cells), folder)
    row = kit.pair_rows(cells, op, ac)[0]
    capacitance, _, gm, gds = tank.pair_figures(corner, width, current)
    node = row["cgg_ff"] + row["cdd_ff"] + row["cdg_ff"] + row["cgd_ff"]
    passed = True
    for name, value, simulated in (("cgg + cdd + cdg + cgd", capacitance / FEMTO, node),
                                   ("gm", gm * 1e3, row["gm_ms"]), ("gds", gds * 1e3, row["gds_ms"])):
        passed &= compare(f"pair {name} at {width:g} um and {density:.4g} uA/um at {corner_name} against ngspice",
                          float(value), simulated, SECOND_SIMULATION_TOLERANCE, reference="ngspice")
    assert passed


# Cross-coupled pair

CROSS_BENCH = ROOT / "tests" / "cases" / "pair_cross" / "bench.toml"
CROSS_KEYS = ("frequency_hz", "vdd_v", "source_f", "feed_h", "coupling_f", "point")
CROSS_POINT_KEYS = ("corner", "w_um", "current_a")
# The transcapacitances are about a third of the node's capacitance, and the table's
# interpolation lands within 0.5 % of ngspice
CROSS_TOLERANCE = 0.01
# The two tank nodes move in antiphase to within this share
CROSS_BALANCE = 1e-3


class CrossInputError(Exception):
    """An input of the cross-coupled pair run that cannot be used."""


def positive_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CrossInputError(f"{where} must be a positive number: {value!r}")
    return float(value)


def read_cross_bench(path):
    """The fixed inputs of tests/cases/pair_cross/bench.toml, checked."""
    table = load_toml_keys(path, CROSS_KEYS, CrossInputError)
    bench = {key: positive_number(table[key], f"{path}: {key}") for key in CROSS_KEYS[:-1]}
    points = table["point"]
    if not isinstance(points, list) or not points:
        raise CrossInputError(f"{path}: point must be a list of tables")
    bench["point"] = []
    for number, point in enumerate(points, start=1):
        where = f"{path}: point {number}"
        if not isinstance(point, dict) or sorted(point) != sorted(CROSS_POINT_KEYS):
            raise CrossInputError(f"{where} must have exactly {', '.join(CROSS_POINT_KEYS)}")
        if point["corner"] not in kit.CORNER_BY_NAME:
            raise CrossInputError(f"{where}: corner {point['corner']!r} is not one of {', '.join(kit.CORNER_BY_NAME)}")
        bench["point"].append({"corner": point["corner"], "w_um": positive_number(point["w_um"], f"{where} w_um"),
                               "current_a": positive_number(point["current_a"], f"{where} current_a")})
    return bench


def cross_deck(bench, point, models):
    """One ac point of two kit devices cross-coupled, driven in antiphase at their drains."""
    corner = kit.CORNER_BY_NAME[point["corner"]]
    size = kit.mos_parameters(point["w_um"], kit.PAIR_L_UM, kit.pair_fingers(point["w_um"]))
    lines = ["Cross-coupled pair", "* Generated by tests/test_tank.py, do not edit.",
             f".lib '{models / 'cornerMOSlv.lib'}' {corner.mos}", f".temp {corner.temp_c}",
             f"vsupply vdd 0 dc {bench['vdd_v']:g}",
             # Hold the common source on the sink at ac ground
             f"isink s 0 dc {2 * point['current_a']:.9g}", f"csource s 0 {bench['source_f']:g}"]
    for node, other, phase in (("a", "b", 0), ("b", "a", 180)):
        lines += [f"x{node} {node} {other} s 0 {kit.PAIR_DEVICE} {size}",
                  # Feed the drain at vdd through an inductor that carries no ac
                  f"vfeed_{node} vdd feed_{node} dc 0", f"lfeed_{node} feed_{node} {node} {bench['feed_h']:g}",
                  # Drive the node through a capacitor that holds no dc
                  f"vdrive_{node} drive_{node} 0 dc 0 ac 1 {phase}",
                  f"cdrive_{node} drive_{node} {node} {bench['coupling_f']:g}"]
    vectors = ["i(vdrive_a)", "i(vfeed_a)", "i(vfeed_b)", "v(a)", "v(b)", "v(s)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              f"wrdata op.txt {' '.join(vectors)}", f"ac lin 1 {bench['frequency_hz']:g} {bench['frequency_hz']:g}",
              f"wrdata ac.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def cross_node(bench, point, op, ac):
    """Capacitance in F and conductance in S on node a of the cross-coupled run."""
    for node in "ab":
        current = op[f"i(vfeed_{node})"]
        if not abs(current - point["current_a"]) <= kit.PAIR_CURRENT_TOLERANCE * point["current_a"]:
            raise CrossInputError(f"device {node} carries {current * 1e3:.6g} mA, not {point['current_a'] * 1e3:.6g} mA")
    if not abs(ac["v(a)"] + ac["v(b)"]) <= CROSS_BALANCE * abs(ac["v(a)"]):
        raise CrossInputError(f"the nodes do not move in antiphase: v(a) {ac['v(a)']:.6g}, v(b) {ac['v(b)']:.6g}")
    # Take the current into node a through its coupling over its voltage
    admittance = -ac["i(vdrive_a)"] / ac["v(a)"]
    return admittance.imag / (2 * math.pi * bench["frequency_hz"]), admittance.real


def test_cross_bench_reads():
    bench = read_cross_bench(CROSS_BENCH)
    print(f"tank: {CROSS_BENCH.relative_to(ROOT)} holds {len(bench['point'])} points")
    assert [point["corner"] for point in bench["point"]] == ["tt", "ss", "ff", "tt"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("feed_h = 1.0\n", ""), "lacks feed_h"),
    (lambda text: text.replace("coupling_f = 1.0", "coupling_f = 0.0"), "coupling_f must be a positive"),
    (lambda text: text.replace('corner = "ss"', 'corner = "nokit"'), "corner 'nokit' is not one of"),
    (lambda text: text.replace("current_a = 0.7625e-3", "current_a = \"0.7625 mA\""), "current_a must be a positive"),
    (lambda text: text.replace("w_um = 32.0\n", ""), "point 4 must have exactly"),
    (lambda text: "drive_a = 1.0\n" + text, "unknown key drive_a"),
    (lambda text: text.replace("vdd_v = 1.2", "vdd_v = 1.2 V"), "is not TOML"),
])
def test_garbled_cross_bench_fails(tmp_path, change, message):
    path = tmp_path / "bench.toml"
    path.write_text(change(CROSS_BENCH.read_text()))
    print(f"tank: a garbled cross-coupled bench, {message}")
    with pytest.raises(CrossInputError, match=message):
        read_cross_bench(path)


def test_missing_cross_bench_fails(tmp_path):
    with pytest.raises(CrossInputError, match="cannot read"):
        read_cross_bench(tmp_path / "bench.toml")


CROSS_POINT = {"corner": "tt", "w_um": 100.0, "current_a": 1e-3}


def cross_run(share=0.0, balance=-1.0):
    """op and ac vectors of a synthetic cross-coupled run with 200 fF and -5 mS on node a."""
    omega = 2 * math.pi * 5e9
    voltage = 0.5 + 0.1j
    op = {"i(vfeed_a)": 1e-3 * (1 + share), "i(vfeed_b)": 1e-3}
    ac = {"v(a)": voltage, "v(b)": balance * voltage, "i(vdrive_a)": -(-5e-3 + 1j * omega * 200e-15) * voltage}
    return op, ac


def test_cross_node_of_known_currents():
    capacitance, conductance = cross_node({"frequency_hz": 5e9}, CROSS_POINT, *cross_run())
    print(f"tank: synthetic cross-coupled node reads {capacitance / FEMTO:.6g} fF and {conductance * 1e3:.6g} mS")
    assert capacitance == pytest.approx(200e-15, rel=1e-12) and conductance == pytest.approx(-5e-3, rel=1e-12)


@pytest.mark.parametrize("share, balance, message", [(0.011, -1.0, "device a carries"), (-0.011, -1.0, "device a carries"),
                                                     (0.0, -1.0011, "antiphase"), (0.0, -0.9989, "antiphase")])
def test_cross_node_just_past_its_checks_fails(share, balance, message):
    print(f"tank: a cross-coupled run {100 * share:+.1f} % off its current, v(b) {balance} v(a)")
    cross_node({"frequency_hz": 5e9}, CROSS_POINT, *cross_run(share * 0.9 / 1.1, -1 - (balance + 1) * 0.9 / 1.1))
    with pytest.raises(CrossInputError, match=message):
        cross_node({"frequency_hz": 5e9}, CROSS_POINT, *cross_run(share, balance))


@pytest.mark.parametrize("index", range(4))
def test_pair_node_capacitance_against_a_cross_coupled_pair(model, tmp_path, monkeypatch, index):
    monkeypatch.setenv("PDK", kit.KIT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = kit.kit_folder()
    bench = read_cross_bench(CROSS_BENCH)
    point = bench["point"][index]
    corner = next(item for item in model.corners if item.name == point["corner"])
    width, current = point["w_um"], point["current_a"]
    deck, vectors = cross_deck(bench, point, folder / "libs.tech/ngspice/models")
    print(f"tank: ngspice run of a cross-coupled pair of {width:g} um at {current * 1e3:.5g} mA a device at "
          f"{point['corner']}", flush=True)
    op, ac = kit.run_deck(tmp_path / "run", deck, vectors, folder)
    simulated, conductance = cross_node(bench, point, op, ac)
    capacitance, _, gm, gds = tank.pair_figures(corner, width, current)
    # Take the model without the transcapacitances, as it stood before them
    zero = np.zeros_like(corner.pair["cdg_ff"])
    bare = replace(corner, pair={**corner.pair, "cdg_ff": zero, "cgd_ff": zero})
    without, _, _, _ = tank.pair_figures(bare, width, current)
    where = f"at {width:g} um and {current / width * 1e6:.4g} uA/um at {point['corner']}"
    passed = compare(f"pair node capacitance {where} against the cross-coupled pair", float(capacitance) / FEMTO,
                     simulated / FEMTO, CROSS_TOLERANCE, " fF", "ngspice")
    passed &= compare(f"pair node conductance gds - gm {where} against the cross-coupled pair",
                      float(gds - gm) * 1e3, conductance * 1e3, CROSS_TOLERANCE, " mS", "ngspice")
    missed = compare(f"pair cgg + cdd alone {where} against the cross-coupled pair", float(without) / FEMTO,
                     simulated / FEMTO, CROSS_TOLERANCE, " fF", "ngspice")
    assert passed and not missed


def test_switch_resistance_interpolates_conductance(model):
    corner = model.corners[0]
    _, low = tank.switch_figures(corner, "sg13_lv_pmos", "on", 400.0)
    _, high = tank.switch_figures(corner, "sg13_lv_pmos", "on", 800.0)
    _, middle = tank.switch_figures(corner, "sg13_lv_pmos", "on", 600.0)
    hand = 1 / ((1 / low + 1 / high) / 2)
    print(f"tank: 600 um on-resistance {middle:.5f} ohm, hand {hand:.5f} ohm")
    assert middle == pytest.approx(hand, rel=1e-12)


def test_missing_kit_folder_fails(spec, tmp_path):
    print("tank: a folder without kit tables")
    with pytest.raises(TankError, match="cannot read"):
        read_kit(tmp_path / "none", spec)


def test_garbled_kit_table_fails(spec, tmp_path):
    print("tank: a pair table with a word for a number")
    for path in KIT.iterdir():
        shutil.copy(path, tmp_path / path.name)
    text = (tmp_path / "pair.csv").read_text().replace("17.2722", "many")
    (tmp_path / "pair.csv").write_text(text)
    with pytest.raises(TankError, match="not a number"):
        read_kit(tmp_path, spec)


def test_corner_not_characterised_fails(tmp_path):
    print("tank: a specification corner at a temperature the kit tables do not hold")
    text = SPEC.read_text().replace("temp_c = 125", "temp_c = 100")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(TankError, match="not one of the characterised kit corners"):
        read_kit(KIT, read_spec(path))


# Swing and tail

@pytest.mark.parametrize("ratio", [80.0, 100.0])
def test_swing_bends_into_the_voltage_limit(model, ratio):
    print(f"tank: a tail of ratio {ratio:g} holds the swing below vdd less the tail floor")
    strong = model.figures(TankPoint(**{**POINT.__dict__, "tail_ratio": ratio, "high_band_leg_ratio": ratio}),
                           exact=False)
    limit = model.corners[0].vdd_v - tank.TAIL_FLOOR_V
    print(f"tank: largest swing {np.max(strong.swing):.6f} V, voltage limit {limit:.6f} V")
    assert np.max(strong.swing) < limit
    assert np.max(model.figures(POINT, exact=False).swing) < limit
    # Reach within a tenth of the limit, which the case of ratio 80 did before the pair's cross capacitances
    near = limit * 0.9 < np.max(strong.swing)
    if ratio == 80.0:
        expect_listed(near, "swing_bend_case")
    else:
        assert near


@pytest.mark.parametrize("ratio, bent", [(0.5, 0.49248), (1.0, 0.84090), (3.0, 0.99694)])
def test_bent_swing_against_a_hand_calculation(ratio, bent):
    # x / (1 + x^4)^(1/4) at x = 0.5, 1 and 3 is 0.5 / 1.01527, 1 / 1.18921 and 3 / 3.00922
    value = tank.bent_swing(ratio * 1.0, 1.0)
    print(f"tank: a current-limited swing of {ratio} times the voltage limit bends to {value:.5f} of it")
    assert value == pytest.approx(bent, abs=1e-5)


def test_stress_counts_the_pair_and_the_bank(model):
    figures = model.figures(POINT, exact=True)
    fixed = model.fixed(POINT)
    swing = figures.swing
    # The pair sees 2A, and an off bit's switch the off level plus k A, or 2 k A from drain to source
    pair = 2 * swing
    bits = np.array([[not tank.equations.bank_code_bits(bank)[bit] for _, bank in tank.CODES] for bit in range(2)])
    worst_bank = np.zeros_like(swing)
    for bit in range(2):
        off = bits[bit][None, :, None, None]
        k = fixed.bank_share[:, bit][:, None, None, None]
        worst_bank = np.maximum(worst_bank, np.where(off, np.maximum(0.8 + k * swing, 2 * k * swing), 0.0))
    expected = np.maximum(np.maximum(pair, worst_bank), model.varactor_stress(POINT, figures.gate_swing,
                                                                              figures.tuning_units))
    print(f"tank: stress from {np.min(figures.stress):.4f} to {np.max(figures.stress):.4f} V, the pair's 2A at "
          f"most {np.max(pair):.4f} V, the bank's at most {np.max(worst_bank):.4f} V, shares "
          f"{fixed.bank_share[0]}")
    assert np.allclose(figures.stress, expected, rtol=0, atol=1e-12)
    assert np.all(fixed.bank_share > 0.5) and np.all(fixed.bank_share < 1)


def test_core_current_counts_tail_reference_decoder_and_gate_divider(spec, exact):
    reference = spec.ibias.at(125) * 1e-6
    # Three gate-divider units of 2 um by 11.3 um at wcs
    divider = 1.2 / (3 * (286.0 * 11.3 / 2.006 + 2 * 35.0 / 2.0))
    hand = (POINT.tail_ratio + POINT.high_band_leg_ratio + 1) * reference + 0.1e-3 + divider
    value = float(exact.core_current[1, 7, 0, 0])
    print(f"tank: code 7 core current at ss {value * 1e3:.5f} mA, hand {hand * 1e3:.5f} mA")
    assert value == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("bias, units, length", [(0.79, (12, 23), 0.71), (0.825, (5, 11), 1.97), (0.8, (1, 2), 11.3)])
def test_gate_divider_against_a_hand_calculation(bias, units, length):
    divider = tank.gate_divider(bias)
    above, below = units
    # Unit of 1000 ohm (above + below) / (above below) at 260 ohm/sq over 2.006 um, less 35 ohm of contacts
    unit = 1000.0 * (above + below) / (above * below)
    hand = round((unit - 35.0) * 2.006 / 260.0, 2)
    print(f"tank: gate divider for {bias} V, {divider.above} above and {divider.below} below, units "
          f"{divider.l_um} um long, hand {hand} um, Thevenin {divider.thevenin('typ'):.1f} ohm, "
          f"{divider.current('typ', 1.2) * 1e3:.4f} mA")
    assert (divider.above, divider.below) == units and divider.l_um == hand == length
    assert divider.thevenin("typ") == pytest.approx(1000.0, rel=0.01)
    assert divider.current("typ", 1.2) == pytest.approx(1.2 / ((above + below) * (260 * length / 2.006 + 35)))


def test_gate_divider_unit_stops_at_the_least_rppd_length():
    print("tank: a divider whose unit would be shorter than 0.5 um keeps 0.5 um")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(tank, "GATE_DIVIDER_THEVENIN_OHM", 100.0)
        assert tank.gate_divider(0.79).l_um == tank.RPPD_LEAST_L_UM


def test_divider_just_past_tolerance_fails():
    print("tank: a tap that no small divider reaches")
    # 0.79 V needs 35 units, so a limit of 34 is just too few
    with pytest.raises(tank.TankError, match="no divider"):
        tank.divider_units(0.79, most=34)
    assert tank.divider_units(0.79, most=35) == (12, 23)
    with pytest.raises(tank.TankError, match="outside"):
        tank.divider_units(1.2)


def test_kvco_rises_as_the_swing_falls(model):
    print("tank: Kvco of code 0 at ss as the tail falls")
    figures = {}
    for ratio in (POINT.tail_ratio, POINT.tail_ratio * 0.72):
        result = model.figures(TankPoint(**{**POINT.__dict__, "tail_ratio": ratio}), exact=False)
        frequency = result.frequency[1, 0, 0]
        figures[ratio] = (float(np.min(result.swing[1, 0, 0])), float(np.max(np.abs(np.diff(frequency)))) / 0.1)
    (high_swing, high_kvco), (low_swing, low_kvco) = figures.values()
    print(f"tank: swing {high_swing:.3f} V gives {high_kvco / 1e6:.1f} MHz/V, "
          f"swing {low_swing:.3f} V gives {low_kvco / 1e6:.1f} MHz/V")
    assert low_swing < high_swing and low_kvco > high_kvco


def test_gate_swing_past_the_table_fails_exactly(model):
    print("tank: a gate bias of 0.5 V under a full swing leaves the C-V table")
    point = TankPoint(**{**POINT.__dict__, "tail_ratio": 80.0, "high_band_leg_ratio": 80.0,
                         "varactor": Varactor(3.2, 3, 40.0, 0.5, POINT.varactor.tuning_units)})
    with pytest.raises(TankError, match="leaves the C-V table"):
        model.figures(point, exact=True)


def test_decoder_units_past_the_segments_fail(model):
    print("tank: eight units on vtune with three segments")
    with pytest.raises(TankError, match="units on vtune"):
        model.figures(POINT, tuning_units=np.full((8, 1), 8), exact=False)
    model.figures(POINT, tuning_units=np.full((8, 1), 7), exact=False)
