# Range budget

import copy
import csv
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bamboo_tank import bands, calibration, sizing, sizing_file, tank
from bamboo_tank.sizing_file import (RANGE_FACTOR_TOLERANCE, SPLIT_PARTS, SPLIT_TOLERANCE_FF, SizingError,
                                     check_document, check_factors, check_split)
from bamboo_tank.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "cdr_clock.toml"
KIT = ROOT / "tests" / "cases" / "kit"
COMMITTED = ROOT / "design" / "sizing.json"

# The calibration and wiring that make views solves with, as it names the files
WIRING = "design/wiring.json"
VALUES = "tests/cases/prediction/bands_values.csv"
BENCHED = "tests/cases/prediction/sizing.json"
BENCHED_WIRING = "tests/cases/prediction/wiring.json"

# Hand calculation
# Each part of the split lands within this share of the hand figure, well inside the 2 to 6 %
# that separates the closest parts of the split
HAND_TOLERANCE = 0.001
THETA_POINTS = 20001
GATE_SWING_PASSES = 30
# Constants that the model takes from the kit's Magic rules and ITF stack, typed out again
EPSILON0 = 8.8541878128e-12
TOPMETAL2_OXIDE_M = 11.23e-6
TOPMETAL2_PERMITTIVITY = 4.1
TOPMETAL2_FRINGE_AF_PER_UM = 31.175
METAL5_AREA_AF_PER_UM2 = 7.136
METAL5_PERIMETER_AF_PER_UM = 27.527
RPPD_AREA_AF_PER_UM2 = 90.0
RPPD_PERIMETER_AF_PER_UM = 25.0
RPPD_HEAD_UM = 0.86
VARACTOR_BIAS_W_UM, VARACTOR_BIAS_L_UM = 0.5, 5.6
VARACTOR_TABLE_W_UM = 10.0
BANK_UNIT_UM = 4.7


def budgeted(folder, log=print):
    """The committed point evaluated with the tree's model, calibrated as make views calibrates it.

    Returns the path of the sizing.json written to folder, the document, and the model, point
    and figures that made it. The benched sizing is read as plain JSON, as it predates the budget.
    """
    spec = read_spec(SPEC)
    corners = tank.read_kit(KIT, spec)
    benched = json.loads((ROOT / BENCHED).read_text())
    log(f"budget: fitting the calibration on {BENCHED} as make views does")
    fit = calibration.fit(spec, corners, sizing_file.wiring_of(benched, ROOT / BENCHED_WIRING), sizing_file.point_of(benched),
                          calibration.read_bench_values(ROOT / VALUES), log=log)
    committed = json.loads(COMMITTED.read_text())
    point = sizing_file.point_of(committed)
    model = tank.TankModel(spec, corners, sizing_file.extracted_wiring(ROOT / WIRING), fit.calibration)
    log("budget: evaluating the point of design/sizing.json with the model of the tree")
    figures, exact = sizing.evaluate(spec, model, point)
    solver = committed["solver"]
    solution = sizing.Solution(point, solver["least_aim_margin"], solver["evaluations"], solver["start"] - 1)
    command = (f"bamboo-tank size specs/cdr_clock.toml --kit tests/cases/kit --extracted {WIRING} --calibrate {VALUES} "
               f"--benched {BENCHED} --benched-extracted {BENCHED_WIRING} at the point of design/sizing.json")
    document = sizing.sizing_document(spec, model, solution, exact, command, KIT, WIRING, fit.record(VALUES, BENCHED))
    check_document(document)
    path = Path(folder) / "sizing.json"
    path.write_text(sizing_file.dumps(document))
    return path, document, model, point, figures


@pytest.fixture(scope="module")
def evaluated(tmp_path_factory):
    return budgeted(tmp_path_factory.mktemp("budget"))


def budget_corner(document, name):
    return next(corner for corner in document["range_budget"]["corners"] if corner["name"] == name)


# Split

def test_split_sums_to_the_tank_capacitance(evaluated):
    _, document, model, point, figures = evaluated
    parts, source = sizing.capacitance_parts(model, point, figures)
    print(f"budget: calibration from the {source}")
    assert source == "model"
    residual = np.abs(figures.capacitance[:, :, 0, :] - sum(parts.values())) / tank.FEMTO
    print(f"budget: the parts of every code, level and corner sum to the tank capacitance within "
          f"{np.max(residual):.6f} fF, against {SPLIT_TOLERANCE_FF} fF")
    assert np.max(residual) <= SPLIT_TOLERANCE_FF
    for corner in document["range_budget"]["corners"]:
        for split in corner["split"]:
            summed = sum(split["parts_ff"].values())
            print(f"budget: {corner['name']} code {split['code']}: parts {summed:.4f} fF, total {split['total_ff']:.4f} fF")
            assert list(split["parts_ff"]) == list(SPLIT_PARTS)


class Unreadable:
    """A calibration whose capacitance the budget cannot read, which only names its terms."""
    capacitance = (0.0, 0.0)


def test_calibration_as_the_remainder(evaluated):
    _, document, model, point, figures = evaluated
    parts, _ = sizing.capacitance_parts(model, point, figures)
    kept = model.calibration
    model.calibration = Unreadable()
    try:
        rest, source = sizing.capacitance_parts(model, point, figures)
    finally:
        model.calibration = kept
    difference = np.max(np.abs(rest["calibration"] - parts["calibration"])) / tank.FEMTO
    print(f"budget: with a calibration it cannot read, the budget takes the {source}, "
          f"{difference:.6f} fF from the model's own terms")
    assert source == "remainder" and difference <= SPLIT_TOLERANCE_FF


@pytest.mark.parametrize("sign", (1, -1))
def test_split_just_outside_its_tolerance_fails(sign):
    parts = {name: 10.0 + index for index, name in enumerate(SPLIT_PARTS)}
    total = sum(parts.values())
    inside, outside = total + sign * SPLIT_TOLERANCE_FF * 0.999, total + sign * SPLIT_TOLERANCE_FF * 1.001
    check_split(parts, inside, "a split just inside")
    print(f"budget: a split {sign * SPLIT_TOLERANCE_FF * 0.999:+.6f} fF off passes")
    with pytest.raises(SizingError, match="beyond the 0.01 fF"):
        check_split(parts, outside, "a split just outside")
    print(f"budget: a split {sign * SPLIT_TOLERANCE_FF * 1.001:+.6f} fF off fails")


@pytest.mark.parametrize("sign", (1, -1))
def test_document_with_a_split_just_outside_fails(evaluated, sign):
    _, document, *_ = evaluated
    document = copy.deepcopy(document)
    split = document["range_budget"]["corners"][1]["split"][1]
    parts = split["parts_ff"]
    # Move the pair so that the parts sum just past the tolerance
    parts["pair"] += split["total_ff"] + sign * SPLIT_TOLERANCE_FF * 1.001 - sum(parts.values())
    with pytest.raises(SizingError, match="code 7's split sums to"):
        check_document(document)
    parts["pair"] += -sign * SPLIT_TOLERANCE_FF * 0.002
    check_document(document)
    print(f"budget: a document whose split is {sign * 1.001 * SPLIT_TOLERANCE_FF:+.5f} fF off fails, "
          f"{sign * 0.999 * SPLIT_TOLERANCE_FF:+.5f} fF passes")


# Ratios against the document's own figures

def test_ratios_against_the_code_figures(evaluated):
    _, document, *_ = evaluated
    for corner in document["corners"]:
        found = budget_corner(document, corner["name"])
        codes = corner["codes"]
        # Take f_min and f_max over the codes, as the coverage rows do
        fmin = min(code["lower_ghz"] for code in codes)
        fmax = max(code["upper_ghz"] for code in codes)
        reached = (fmax / fmin) ** 2
        print(f"budget: {corner['name']}: (f_max / f_min)^2 from the codes ({fmax:.6f} / {fmin:.6f} GHz)^2 = "
              f"{reached:.6f}, budget {found['range']:.6f}")
        assert found["range"] == pytest.approx(reached, rel=1e-6)
        # Take L as 1 / ((2 pi f)^2 C) from each code's frequency and capacitance
        inductance = lambda code, level: 1 / ((2 * math.pi * codes[code]["frequency_ghz"][level] * 1e9) ** 2
                                              * codes[code]["capacitance_ff"][level] * 1e-15) * 1e9
        off, on = inductance(3, -1), inductance(4, 0)
        print(f"budget: {corner['name']}: L off {off:.5f} nH (code 3 at the top), L on {on:.5f} nH (code 4 at 0 V), "
              f"ratio {off / on:.5f}, budget {found['inductance_ratio']:.5f}")
        assert found["inductance_nh"]["off"] == pytest.approx(off, rel=1e-5)
        assert found["inductance_nh"]["on"] == pytest.approx(on, rel=1e-5)
        capacitance = lambda code, level: codes[code]["capacitance_ff"][level]
        ratios = {"off": capacitance(0, 0) / capacitance(3, -1), "on": capacitance(4, 0) / capacitance(7, -1)}
        for state, value in ratios.items():
            print(f"budget: {corner['name']}: C ratio {state} {value:.5f}, budget {found['capacitance_ratio'][state]:.5f}")
            assert found["capacitance_ratio"][state] == pytest.approx(value, rel=1e-5)
        # Take the seam's overlap of codes 3 and 4 as a share of the wider
        first, second = codes[3], codes[4]
        shared = min(first["upper_ghz"], second["upper_ghz"]) - max(first["lower_ghz"], second["lower_ghz"])
        wider = max(first["upper_ghz"] - first["lower_ghz"], second["upper_ghz"] - second["lower_ghz"])
        print(f"budget: {corner['name']}: seam overlap {100 * shared / wider:.3f} %, budget "
              f"{found['seam_overlap_pct']:.3f} %")
        assert found["seam_overlap_pct"] == pytest.approx(100 * shared / wider, abs=2e-3)
        # Find the codes that set f_min and f_max
        lowest = min(range(8), key=lambda code: codes[code]["lower_ghz"])
        highest = max(range(8), key=lambda code: codes[code]["upper_ghz"])
        print(f"budget: {corner['name']}: f_min is the lower edge of code {lowest}, f_max the upper edge of code "
              f"{highest}")
        assert (lowest, highest) == (0, 7)
        # Take each state's tuning as (f high / f low)^2 and its own L ratio over the same two points
        frequency = lambda code, level: codes[code]["frequency_ghz"][level]
        tuning = {"off": (frequency(3, -1) / frequency(0, 0)) ** 2, "on": (frequency(7, -1) / frequency(4, 0)) ** 2}
        own = {"off": inductance(0, 0) / inductance(3, -1), "on": inductance(4, 0) / inductance(7, -1)}
        for state in ("off", "on"):
            print(f"budget: {corner['name']}: tuning {state} {tuning[state]:.6f}, budget "
                  f"{found['tuning_ratio'][state]:.6f}; own L ratio {own[state]:.6f}, budget "
                  f"{found['state_inductance_ratio'][state]:.6f}; C ratio x own L ratio "
                  f"{ratios[state] * own[state]:.6f}")
            assert found["tuning_ratio"][state] == pytest.approx(tuning[state], rel=1e-5)
            assert found["state_inductance_ratio"][state] == pytest.approx(own[state], rel=1e-5)
            assert ratios[state] * own[state] == pytest.approx(tuning[state], rel=1e-5)
        seam = (frequency(4, 0) / frequency(3, -1)) ** 2
        product = tuning["off"] * seam * tuning["on"]
        print(f"budget: {corner['name']}: seam factor {seam:.6f}, budget {found['seam_factor']:.6f}; "
              f"{tuning['off']:.6f} x {seam:.6f} x {tuning['on']:.6f} = {product:.6f} against the range {reached:.6f}; "
              f"{tuning['off'] * tuning['on']:.6f} with a seam of zero overlap")
        assert found["seam_factor"] == pytest.approx(seam, rel=1e-5)
        assert product == pytest.approx(reached, rel=1e-5)
        # Hold the seam factor below 1 exactly where codes 3 and 4 overlap
        assert (seam < 1) == (shared > 0)
    needed = (6.0 / 4.5) ** 2
    print(f"budget: needed {document['range_budget']['needed']}, (6.0 / 4.5)^2 = {needed:.6f}")
    assert document["range_budget"]["needed"] == pytest.approx(needed, abs=1e-6)


# Picks

def synthetic_corner(lowest_code, highest_code):
    """Figures of eight flat-topped codes whose least lower edge and greatest upper edge lie where named."""
    lower = np.linspace(4.6e9, 5.6e9, 8)
    upper = lower + 0.15e9
    lower[lowest_code] = 4.5e9
    upper[highest_code] = 6.1e9
    frequency = np.linspace(lower, upper, 13).T
    capacitance = np.full(frequency.shape, 600e-15)
    inductance = 1 / ((2 * np.pi * frequency) ** 2 * capacitance)
    return frequency, capacitance, inductance


@pytest.mark.parametrize("lowest, highest", ((0, 7), (1, 6), (6, 1)))
def test_range_takes_the_least_and_greatest_edge(lowest, highest):
    found = sizing.corner_budget(*synthetic_corner(lowest, highest))
    print(f"budget: least lower edge at code {lowest}, greatest upper at code {highest}: f_min "
          f"{found['fmin'] / 1e9:.3f} GHz, f_max {found['fmax'] / 1e9:.3f} GHz, range {found['range']:.4f}, "
          f"end codes {found['end_codes']}")
    assert found["fmin"] == 4.5e9 and found["fmax"] == 6.1e9
    assert found["range"] == pytest.approx((6.1 / 4.5) ** 2)
    assert found["end_codes"] == (lowest, highest)
    # Hold the factors to the range only where codes 0 and 7 set its ends
    arguments = (found["tuning_ratio"], found["seam_factor"], found["range"], found["end_codes"], "a synthetic corner")
    if (lowest, highest) == (0, 7):
        check_factors(*arguments)
        print("budget: the factors give the range")
    else:
        with pytest.raises(SizingError, match=f"lower edge of code {lowest} and f_max the upper edge of code {highest}"):
            check_factors(*arguments)
        print("budget: the factors miss the range, and the message names the codes that set its ends")


@pytest.mark.parametrize("sign", (1, -1))
def test_factors_just_outside_their_tolerance_fail(sign):
    tuning, seam = {"off": 1.33, "on": 1.34}, 0.96
    product = tuning["off"] * seam * tuning["on"]
    inside = product / (1 + sign * 0.999 * RANGE_FACTOR_TOLERANCE)
    outside = product / (1 + sign * 1.001 * RANGE_FACTOR_TOLERANCE)
    check_factors(tuning, seam, inside, (0, 7), "factors just inside")
    print(f"budget: factors {sign * 0.999 * RANGE_FACTOR_TOLERANCE:+.4e} of the range off pass")
    with pytest.raises(SizingError, match="beyond the 1e-05 that they may differ"):
        check_factors(tuning, seam, outside, (0, 7), "factors just outside")
    print(f"budget: factors {sign * 1.001 * RANGE_FACTOR_TOLERANCE:+.4e} of the range off fail")


@pytest.mark.parametrize("share, passes", ((0.999, True), (1.001, False)))
def test_document_whose_range_ends_at_another_code(evaluated, share, passes):
    _, document, *_ = evaluated
    document = copy.deepcopy(document)
    found = document["range_budget"]["corners"][0]
    corner = document["corners"][0]
    # Lower code 1's lower edge below code 0's, so that the range outgrows the factors by the share
    product = found["tuning_ratio"]["off"] * found["seam_factor"] * found["tuning_ratio"]["on"]
    reached = product / (1 - share * RANGE_FACTOR_TOLERANCE)
    fmin = found["fmax_ghz"] / math.sqrt(reached)
    assert fmin < corner["codes"][0]["lower_ghz"]
    corner["codes"][1]["lower_ghz"] = corner["codes"][1]["frequency_ghz"][0] = fmin
    corner["figures"]["fmin_ghz"] = found["fmin_ghz"] = fmin
    found["range"] = reached
    if passes:
        check_document(document)
        print(f"budget: a range that code 1 sets {share:g} of the tolerance past the factors passes")
    else:
        ends = "f_min is the lower edge of code 1 and f_max the upper edge of code 7"
        with pytest.raises(SizingError, match=ends) as raised:
            check_document(document)
        print(f"budget: a range that code 1 sets {share:g} of the tolerance past the factors fails: {raised.value}")


def test_sizing_refuses_a_range_that_another_code_ends(evaluated):
    _, document, model, point, figures = evaluated
    spec = read_spec(SPEC)
    moved = copy.copy(figures)
    moved.frequency = figures.frequency.copy()
    # Move code 1 at the lowest level 1 % below code 0 at tt
    moved.frequency[0, 1, :, 0] = 0.99 * figures.frequency[0, 0, :, 0]
    ends = "f_min is the lower edge of code 1 and f_max the upper edge of code 7"
    with pytest.raises(tank.TankError, match=ends) as raised:
        sizing.range_budget(spec, model, point, moved)
    print(f"budget: {raised.value}")
    sizing.range_budget(spec, model, point, figures)
    print("budget: the figures as evaluated give a budget")


# Verdict

NEEDED = 1.7778


def verdict_corner(joined, reached):
    """A budget corner whose tuning ratios multiply to joined and, with its seam factor, to reached."""
    return {"name": "tt", "tuning_ratio": {"off": 1.3, "on": joined / 1.3}, "seam_factor": reached / joined}


@pytest.mark.parametrize("joined, reached, outcome", (
    (NEEDED * 1.0001, NEEDED * 1.00005, "so the range is reached"),
    (NEEDED * 0.9999, NEEDED * 1.0001, "reached only through the gap at the seam"),
    (NEEDED * 1.0001, NEEDED * 0.9999, "the seam's overlap costs the shortfall"),
    (NEEDED * 0.9999, NEEDED * 0.9998, "the states' own tuning falls short before the seam"),
))
def test_verdict_on_each_side_of_the_needed_range(joined, reached, outcome):
    line = bands.verdict(verdict_corner(joined, reached), NEEDED)
    print(f"budget: {line}")
    assert outcome in line
    assert f"a range of {reached:.4f} against {NEEDED:.4f}, and {joined:.4f} with a seam of zero overlap" in line


def test_verdict_leaves_out_the_products():
    corner = verdict_corner(NEEDED * 0.99, NEEDED * 0.98)
    corner["product"] = {"off": 2.0, "on": 2.0}
    line = bands.verdict(corner, NEEDED)
    print(f"budget: products of 2.0 above the needed range leave the verdict at: {line}")
    assert "falls short before the seam" in line and "2.0000" not in line


# Hand calculation of one corner's split

def kit_rows(name, corner):
    with open(KIT / name) as table:
        rows = [line for line in table if not line.startswith("#")]
    return [row for row in csv.DictReader(rows) if row["corner"] == corner]


def interpolated(rows, width, key, where=lambda row: True):
    """A table column at width, linear between the rows that bracket it."""
    points = sorted((float(row["w_um"]), float(row[key])) for row in rows if where(row))
    for (low_w, low), (high_w, high) in zip(points[:-1], points[1:]):
        if low_w <= width <= high_w:
            return low + (high - low) * (width - low_w) / (high_w - low_w)
    raise AssertionError(f"{width} um lies outside the table's {key}")


def on_resistance(rows, width):
    # The on conductance is linear in width
    points = sorted((float(row["w_um"]), 1 / float(row["ron_ohm"])) for row in rows
                    if row["device"] == "sg13_lv_nmos" and row["state"] == "on")
    for (low_w, low), (high_w, high) in zip(points[:-1], points[1:]):
        if low_w <= width <= high_w:
            return 1 / (low + (high - low) * (width - low_w) / (high_w - low_w))
    raise AssertionError(f"{width} um lies outside the switch table")


def square_cmim_ff(cmim, side):
    """A square cap_cmim from the two table sizes, by area and perimeter."""
    (small, small_c), (large, large_c) = sorted(cmim.items())
    # Solve c = a s^2 + 4 p s for a and p
    determinant = small ** 2 * 4 * large - large ** 2 * 4 * small
    area = (small_c * 4 * large - large_c * 4 * small) / determinant
    perimeter = (small ** 2 * large_c - large ** 2 * small_c) / determinant
    return area * side ** 2 + perimeter * 4 * side


def large_signal_ff(vgate, capacitance, bias, amplitude):
    """(2 / pi) times the integral of C(bias + A cos theta) sin^2 theta over a half period, by the trapezoid rule."""
    theta = np.linspace(0, math.pi, THETA_POINTS)
    values = np.interp(bias + amplitude * np.cos(theta), vgate, capacitance) * np.sin(theta) ** 2
    return 2 / math.pi * float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(theta)))


def hand_split(document, committed, corner_name, code, level):
    """Each part on one tank node of one code and level at one corner, in fF, by hand."""
    spec = tomllib.loads(SPEC.read_text())
    corner = next(corner for corner in document["corners"] if corner["name"] == corner_name)
    figures = corner["codes"][code]
    frequency = figures["frequency_ghz"][level] * 1e9
    swing = figures["swing_v"][level]
    omega = 2 * math.pi * frequency
    wiring = document["wiring"]
    vdd = next(item["vdd_v"] for item in spec["corner"] if item["name"] == corner_name)
    cmim = {float(row["w_um"]): float(row["c_ff"]) for row in kit_rows("cmim.csv", corner_name)}
    switches = kit_rows("switches.csv", corner_name)
    parts = {}

    # Pair, cgg + cdd + cdg + cgd of one device per um at half the code's tail, linear in the
    # log of the density and in width
    pair = kit_rows("pair.csv", corner_name)
    width = committed["pair"]["w_um"]
    density = math.log(figures["tail_ma"] / 2 * 1e3 / width)
    node = ("cgg_ff", "cdd_ff", "cdg_ff", "cgd_ff")

    def per_um(table_width):
        points = sorted((math.log(float(row["density_ua_per_um"])),
                         sum(float(row[column]) for column in node) / table_width)
                        for row in pair if float(row["w_um"]) == table_width)
        return float(np.interp(density, [point[0] for point in points], [point[1] for point in points]))

    widths = sorted({float(row["w_um"]) for row in pair})
    low, high = next((low, high) for low, high in zip(widths[:-1], widths[1:]) if low <= width <= high)
    parts["pair"] = (per_um(low) + (per_um(high) - per_um(low)) * (width - low) / (high - low)) * width

    # Bank, each bit on through half its switch or off in series with its drain
    bank = committed["bank"]
    bits_on = [bit in figures["bank_bits_on"] for bit in ("C1", "C2")]
    total = 0.0
    for index, (bit, on) in enumerate(zip(("bit0", "bit1"), bits_on)):
        capacitance = bank[bit]["units_per_side"] * cmim[BANK_UNIT_UM] + wiring[f"c{index + 1}_parallel_ff"]
        switch_w = bank[bit]["switch_w_um"]
        if on:
            resistance = on_resistance(switches, switch_w) / 2
            total += capacitance / (1 + (omega * resistance * capacitance * 1e-15) ** 2)
        else:
            off = lambda row: row["device"] == "sg13_lv_nmos" and row["state"] == "off"
            drain = (interpolated(switches, switch_w, "cdrain_ff", off) + interpolated(switches, switch_w, "cds_ff", off)
                     + wiring[f"bit{index}_node_ff"])
            total += capacitance * drain / (capacitance + drain)
    parts["bank"] = total

    # Varactor gate node in series with its coupling, the gate swing solved by passes
    varactor = committed["varactor"]
    rows = kit_rows("varactor_cv.csv", corner_name)
    column = lambda vtune: (np.array([float(row["vgate_v"]) for row in rows if float(row["vtune_v"]) == vtune]),
                            np.array([float(row["c_ff"]) for row in rows if float(row["vtune_v"]) == vtune]))
    vtune = document["vtune_v"][level]
    tuned_vgate, tuned = column(round(vtune, 3))
    parked_vgate, parked = column(round(vdd, 3))
    units_on = varactor["decoder"][code]["tuning_units"]
    units = sum(segment["units"] for segment in varactor["segments"])
    scale = varactor["unit_w_um"] / VARACTOR_TABLE_W_UM
    coupling = square_cmim_ff(cmim, varactor["coupling"]["w_um"])
    bias_end = (RPPD_AREA_AF_PER_UM2 * 0.5 * (VARACTOR_BIAS_L_UM + RPPD_HEAD_UM) * VARACTOR_BIAS_W_UM
                + RPPD_PERIMETER_AF_PER_UM * (VARACTOR_BIAS_L_UM + RPPD_HEAD_UM + VARACTOR_BIAS_W_UM)) / 1000
    gate = 0.0
    for _ in range(GATE_SWING_PASSES):
        gate_swing = swing * coupling / (coupling + gate) if gate else swing
        gate = (scale * (units_on * large_signal_ff(tuned_vgate, tuned, varactor["gate_bias_v"], gate_swing)
                         + (units - units_on) * large_signal_ff(parked_vgate, parked, varactor["gate_bias_v"], gate_swing))
                + bias_end + wiring["gate_ff"])
    parts["varactor"] = coupling * gate / (coupling + gate)

    # Tank wiring, the outer section's oxide, the buffer and the coupling plate
    parts["wiring"] = wiring["tank_ff"]
    spiral = committed["spiral"]
    outer, track, gap, turns = spiral["outer_diameter_um"], spiral["width_um"], spiral["spacing_um"], spiral["tap_turns"]
    inner = outer - 2 * turns * track - 2 * (turns - 1) * gap
    half_length = turns * 8 * math.tan(math.pi / 8) * (outer + inner) / 2 / 2
    per_area_af = EPSILON0 * TOPMETAL2_PERMITTIVITY / TOPMETAL2_OXIDE_M * 1e-12 * 1e18
    # Take half of the outer section's oxide on each side, as its other end sits at the tap
    parts["spiral"] = (per_area_af * track + 2 * TOPMETAL2_FRINGE_AF_PER_UM) * half_length / 1000 / 2
    parts["buffer"] = spec["load"]["buffer_input_ff"]
    side = varactor["coupling"]["w_um"]
    parts["coupling_plate"] = (METAL5_AREA_AF_PER_UM2 * side ** 2 + METAL5_PERIMETER_AF_PER_UM * 4 * side) / 1000

    # Calibration of the code's state and bank bits
    record = document["calibration"]
    state = figures["inductor_switch"]
    if "base_ff" in record:
        parts["calibration"] = (record["base_ff"][state] + bits_on[0] * record["bit0_ff"][state]
                                + bits_on[1] * record["bit1_ff"][state])
    else:
        parts["calibration"] = record["capacitance_ff"][state]
    return parts


@pytest.mark.parametrize("code, level", ((0, 0), (7, -1)))
def test_split_against_a_hand_calculation(evaluated, code, level):
    _, document, *_ = evaluated
    committed = json.loads(COMMITTED.read_text())
    hand = hand_split(document, committed, "tt", code, level)
    split = next(split for split in budget_corner(document, "tt")["split"] if split["code"] == code)
    for name in SPLIT_PARTS:
        value = split["parts_ff"][name]
        print(f"budget: tt code {code} {name}: sizing {value:.4f} fF, hand {hand[name]:.4f} fF, "
              f"{100 * (value / hand[name] - 1):+.4f} %")
    for name in SPLIT_PARTS:
        assert split["parts_ff"][name] == pytest.approx(hand[name], rel=HAND_TOLERANCE)
    # A swap of two parts would move both by more than the tolerance
    values = sorted(hand.values())
    closest = min(high / low - 1 for low, high in zip(values[:-1], values[1:]))
    print(f"budget: the closest parts lie {100 * closest:.2f} % apart, against {100 * HAND_TOLERANCE} %")
    assert closest > 2 * HAND_TOLERANCE
    summed = sum(hand.values())
    print(f"budget: tt code {code}: hand parts sum to {summed:.4f} fF, the sizing's tank {split['total_ff']:.4f} fF")
    assert summed == pytest.approx(split["total_ff"], rel=HAND_TOLERANCE)
