# Sizing solver and sizing.json

import itertools
import json
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bamboo_tank import analysis, calibration, cli, equations, params, sizing, sizing_file, tank
from bamboo_tank.sizing import margin, worst
from bamboo_tank.sizing_file import SizingError, point_of, read_sizing
from bamboo_tank.spec import Limit, read_spec
from bamboo_tank.tank import TankError
from clirun import run
from listed import expect_listed

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "cdr_clock.toml"
KIT = ROOT / "tests" / "cases" / "kit"
CASES = ROOT / "tests" / "cases" / "sizing"
COMMITTED = ROOT / "design" / "sizing.json"
EXTRACTED = ROOT / "tests" / "cases" / "extracted" / "small.spice"
GARBLED_SPEC = ROOT / "tests" / "cases" / "spec" / "garbled.toml"

# Just past a limit, relative to the solved value
NUDGE = 1e-6

# The line of each row's limit in specs/cdr_clock.toml
LIMIT_LINES = {
    "coverage_low": "fmin", "coverage_high": "fmax", "overlap": "overlap", "spacing": "spacing", "kvco": "kvco",
    "core_current": "core_current", "startup_gain": "loop_gain", "device_stress": "device_stress",
}


# The wiring and calibration that make views solves with, as it names the files
WIRING = "design/wiring.json"
VALUES = "tests/cases/prediction/bands_values.csv"
BENCHED = "tests/cases/prediction/sizing.json"
BENCHED_WIRING = "tests/cases/prediction/wiring.json"
CALIBRATION = ["--extracted", WIRING, "--calibrate", VALUES, "--benched", BENCHED, "--benched-extracted", BENCHED_WIRING]


def command(out):
    return f"bamboo-tank size {SPEC.relative_to(ROOT)} --kit {KIT.relative_to(ROOT)} {' '.join(CALIBRATION)} --out {out}"


@pytest.fixture(scope="module")
def solved():
    print("sizing: solving specs/cdr_clock.toml with the kit tables of tests/cases/kit, calibrated as make views "
          "calibrates it", flush=True)
    spec = read_spec(SPEC)
    corners = tank.read_kit(KIT, spec)
    benched_document = read_sizing(ROOT / BENCHED)
    benched_wiring = sizing_file.wiring_of(benched_document, ROOT / BENCHED_WIRING)
    fit = calibration.fit(spec, corners, benched_wiring, point_of(benched_document),
                          calibration.read_bench_values(ROOT / VALUES), log=lambda line: print(line, flush=True))
    wiring = sizing_file.extracted_wiring(ROOT / WIRING)
    model, solution, corners = sizing.size(spec, KIT, wiring, log=lambda line: print(line, flush=True),
                                           calibration=fit.calibration)
    document = sizing.sizing_document(spec, model, solution, corners, command("solved.json"), KIT, WIRING,
                                      fit.record(VALUES, BENCHED))
    return spec, model, solution, corners, document


# Rows of the solved point

def test_rows_of_the_solved_point(solved):
    *_, document = solved
    for line in sizing_file.row_lines(document):
        print(f"sizing: {line}")
    for row in document["rows"]:
        expect_listed(row["meets"], f"sizing_{row['row']}")


def test_solved_point_on_the_layout_grid(solved):
    *_, document = solved
    print("sizing: widths on 0.01 um, bias on 5 mV, counts whole")
    for value in (document["spiral"]["outer_diameter_um"], document["inductor_switch"]["w_um"],
                  document["bank"]["bit0"]["switch_w_um"], document["bank"]["bit1"]["switch_w_um"],
                  document["varactor"]["unit_w_um"], document["varactor"]["coupling"]["w_um"], document["pair"]["w_um"]):
        assert abs(value * 100 - round(value * 100)) < 1e-6
    assert abs(document["varactor"]["gate_bias_v"] * 200 - round(document["varactor"]["gate_bias_v"] * 200)) < 1e-6
    assert document["spiral"]["tap_turns"] * 8 == int(document["spiral"]["tap_turns"] * 8)
    for bit in ("bit0", "bit1"):
        assert isinstance(document["bank"][bit]["units_per_side"], int)
        assert document["bank"][bit]["units_per_side"] % 2 == 0


def test_figures_equal_the_bench_analysis(solved):
    *_, corners, document = solved
    print("sizing: corner figures against bamboo_tank.analysis.band_figures on the same frequencies")
    levels = tuple(document["vtune_v"])
    for corner in corners:
        bands = [analysis.Band(code["code"], levels, tuple(code["frequency"]), 1.0, 1.0, 0.6)
                 for code in corner["codes"]]
        bench = analysis.band_figures(bands)
        # Leave out the bias figure, which the sizing does not predict
        del bench["ibias_headroom_v"]
        for key, value in bench.items():
            print(f"sizing: {corner['name']} {key}: sizing {corner['rows'][key]:.6f}, analysis {value:.6f}")
            assert corner["rows"][key] == pytest.approx(value, rel=1e-12, abs=1e-12)


# Limits

def spec_copy(tmp_path, row, value):
    """specs/cdr_clock.toml with one row's limit set to value."""
    key = LIMIT_LINES[row]
    text = SPEC.read_text()
    pattern = re.compile(rf"^({key} = \{{ (?:min|max) = )([-0-9.e+]+)", re.MULTILINE)
    assert len(pattern.findall(text)) == 1, f"no single limit line for {key}"
    text = pattern.sub(lambda match: match.group(1) + repr(float(value)), text)
    if row == "startup_gain":
        # The reader keeps the target at or above the row's limit, so it moves along
        text = re.sub(r"^loop_gain_target = .*$", f"loop_gain_target = {max(2.5, float(value))!r}", text,
                      flags=re.MULTILINE)
    path = tmp_path / f"{row}_{value!r}.toml"
    path.write_text(text)
    return read_spec(path)


@pytest.mark.parametrize("row", list(sizing.ROW_FIGURES))
def test_spec_just_past_each_limit_flips_the_margin(solved, tmp_path, row):
    spec, _, _, corners, _ = solved
    figure = sizing.ROW_FIGURES[row]
    limit = spec.row(row)
    worst_corner, least = worst({corner["name"]: corner["margins"][row] for corner in corners})
    value = next(corner["rows"][figure] for corner in corners if corner["name"] == worst_corner)
    # A max row meets a limit just above its value and misses one just below
    meets_at = value * (1 + NUDGE) if limit.sense == "max" else value * (1 - NUDGE)
    misses_at = value * (1 - NUDGE) if limit.sense == "max" else value * (1 + NUDGE)
    for limit_value, meets in ((meets_at, True), (misses_at, False)):
        changed = spec_copy(tmp_path, row, limit_value)
        margins = {corner["name"]: sizing.row_margins(changed, corner["rows"])[row] for corner in corners}
        name, result = worst(margins)
        print(f"sizing: {row} {figure} {value:.9g} at {worst_corner}, limit {limit.sense} {limit_value:.9g}: "
              f"margin {result:+.3g} at {name}")
        assert (result >= 0) == meets
        assert name == worst_corner


@pytest.mark.parametrize("sense, value, expected", [
    ("max", 3.9, 0.025), ("max", 4.1, -0.025), ("min", 4.1, 0.025), ("min", 3.9, -0.025)])
def test_margin_sense_both_ways(sense, value, expected):
    limit = Limit("x", sense, 4.0, "mA", ("core_current",), False)
    print(f"sizing: {value} against {sense} 4.0 gives {margin(value, limit):+.4f}")
    assert margin(value, limit) == pytest.approx(expected)


# Worst corner

@pytest.mark.parametrize("margins, expected", [
    ({"tt": 0.10, "ss": -0.02, "ff": 0.05}, ("ss", -0.02)),
    ({"ff": 0.05, "ss": -0.02, "tt": 0.10}, ("ss", -0.02)),
    ({"tt": -0.03, "ss": 0.01}, ("tt", -0.03)),
    ({"ss": 0.01, "tt": -0.03}, ("tt", -0.03)),
    ({"tt": 0.02, "ss": 0.02}, ("tt", 0.02)),
])
def test_worst_picks_the_least_in_both_orders(margins, expected):
    print(f"sizing: worst of {margins} is {worst(margins)}")
    assert worst(margins) == expected


def test_worst_counts_a_missing_figure_as_worst():
    name, value = worst({"tt": 0.1, "ss": float("nan"), "ff": -0.5})
    print(f"sizing: a NaN margin at {name} is the worst")
    assert name == "ss" and math.isnan(value)
    with pytest.raises(ValueError):
        worst({})


# Band figures

@pytest.mark.parametrize("first, second", [((4.0e9, 4.3e9), (4.2e9, 4.4e9)), ((4.2e9, 4.4e9), (4.0e9, 4.3e9))])
def test_overlap_in_both_orders(first, second):
    value = float(sizing.overlap_pct(first, second))
    print(f"sizing: overlap of {first} and {second} is {value:.4f} %, hand 33.3333 %")
    assert value == pytest.approx(100 * 0.1 / 0.3)


def test_gap_gives_negative_overlap():
    value = float(sizing.overlap_pct((4.0e9, 4.2e9), (4.25e9, 4.5e9)))
    print(f"sizing: a 50 MHz gap gives {value:.4f} %")
    assert value == pytest.approx(-100 * 0.05 / 0.25)


def test_spacing_against_hand():
    value = float(sizing.spacing_pct(np.array([1.0, 2.0, 3.5, 4.0])))
    print(f"sizing: steps 1, 1.5 and 0.5 about a mean of 1 deviate by {value:.4f} %")
    assert value == pytest.approx(50.0)


def test_kvco_picks_the_steepest_step_in_both_orders():
    levels = np.array([0.0, 0.1, 0.2, 0.3])
    for frequency in ([5.0e9, 5.01e9, 5.05e9, 5.06e9], [5.0e9, 5.04e9, 5.05e9, 5.06e9]):
        value = float(sizing.kvco(np.array(frequency), levels))
        print(f"sizing: Kvco of {frequency} is {value / 1e6:.1f} MHz/V")
        assert value == pytest.approx(400e6)


# First budget

# The first budget, an example tank per side: L1 + L2 and L1 in H, fixed, C1, C2 and varactor swing in F
FIRST_BUDGET = {"low_inductance": 1.4e-9, "high_inductance": 1.0e-9, "fixed": 600e-15, "c1": 65e-15,
                "c2": 135e-15, "varactor": 120e-15}
BUDGET_POINTS = 401


def budget_centres(budget, c2):
    """Sub-band centres of an ideal tank with the budget's figures, (states, codes)."""
    centres = []
    for inductance in (budget["low_inductance"], budget["high_inductance"]):
        row = []
        for code in range(4):
            bit0_on, bit1_on = equations.bank_code_bits(code)
            bank = bit0_on * budget["c1"] + bit1_on * c2
            edges = [equations.resonance_frequency(inductance, budget["fixed"] + bank + varactor)
                     for varactor in (budget["varactor"], 0.0)]
            row.append(sum(edges) / 2)
        centres.append(row)
    return np.array(centres)


def minimax_spacing(budget=FIRST_BUDGET, points=BUDGET_POINTS):
    """The C2 from C1 to 4 C1 that gives the least spacing deviation, and that deviation in percent.

    No C2 makes the steps equal, since two of the three steps are the C1 step at different
    total capacitance, so the least is a minimax over a fixed grid of C2.
    """
    best = None
    for c2 in np.linspace(budget["c1"], 4 * budget["c1"], points):
        deviation = float(np.max(sizing.spacing_pct(budget_centres(budget, c2))))
        if best is None or deviation < best[1]:
            best = (float(c2), deviation)
    return best


def test_minimax_spacing_on_the_first_budget():
    c2, deviation = minimax_spacing()
    doubled = float(np.max(sizing.spacing_pct(budget_centres(FIRST_BUDGET, 2 * 65e-15))))
    print(f"sizing: first budget minimax spacing {deviation:.2f} % with C2 = {c2 * 1e15:.1f} fF; "
          f"{doubled:.2f} % with C2 = 2 C1; the design review gives about 13 %")
    assert 0 < deviation < doubled
    assert 12.0 <= deviation <= 14.0


# Decoder search

def test_decoder_search_against_every_table(solved):
    spec, model, solution, _, _ = solved
    print("sizing: decoder search with three counts per code against all 6561 tables", flush=True)
    options = np.array([4, 6, 7])
    point = solution.point
    figures = model.figures(point, tuning_units=np.broadcast_to(options, (8, 3)), exact=False)
    search = sizing.Options(spec, figures, model.levels)
    choice, least = search.best()
    tables = np.array(list(itertools.product(range(3), repeat=8)))
    values = []
    for table in tables:
        picked = replace(figures, **{name: getattr(figures, name)[:, np.arange(8), table][:, :, None, :]
                                     for name in ("frequency", "capacitance", "inductance", "series_resistance",
                                                  "r_parallel", "swing", "gate_swing", "loop_gain", "tail_current",
                                                  "core_current", "stress", "tuning_pole")})
        values.append(float(np.min(sizing.margin_vector(spec, picked, model.levels))))
    values = np.array(values)
    # Take the preferred table of all by the search's own rule
    margins = search.margins(tables)
    every = sizing.preferred(margins, np.sum(options[tables], axis=1), search.flat(tables))
    print(f"sizing: search {least:+.6f} with {choice}, best of every table {np.max(values):+.6f}, preferred of "
          f"every table {tuple(int(value) for value in tables[every])}")
    assert np.max(np.abs(np.min(margins, axis=1) - values)) < 1e-12
    assert choice == tuple(int(value) for value in tables[every])
    assert np.max(values) - sizing.DECODER_TIE <= least <= np.max(values)
    assert least == pytest.approx(values[search.flat([choice])[0]], abs=1e-12)


# Stand-in figures for the decoder search, one vtune ramp per sub-band
STAND_IN_LEVELS = np.linspace(0.0, 1.2, 4)


def stand_in_figures(centre, width, units):
    """TankFigures of sub-bands with centres and widths (corners, codes, options) in Hz.

    Every figure but the frequency sits well inside its row, so that the sub-bands set
    every margin that the test looks at.
    """
    corners, codes, options = centre.shape
    shape = (corners, codes, options, STAND_IN_LEVELS.size)
    frequency = centre[..., None] + width[..., None] * (STAND_IN_LEVELS / 1.2 - 0.5)
    full = lambda value: np.full(shape, float(value))
    return tank.TankFigures(
        frequency=frequency, capacitance=full(1e-12), inductance=full(1e-9), series_resistance=full(1.0),
        r_parallel=full(500.0), swing=full(0.6), gate_swing=full(0.3), loop_gain=full(5.0), tail_current=full(1e-3),
        core_current=full(1e-3), stress=full(0.5), tuning_pole=full(1e9), gate_limit=np.full(corners, 1.0),
        levels=STAND_IN_LEVELS, corner_names=tuple(f"c{index}" for index in range(corners)),
        tuning_units=np.array(units), change=0.0)


def stand_in_bands(first, second, units):
    """Eight sub-bands 200 MHz apart and 300 MHz wide, with the overlap of codes 3 and 4 at -50 %.

    first and second, each (centre, width) in Hz by code, replace sub-bands of the first
    and second option. The least margin is that of the overlap, -6.
    """
    centre = np.repeat(np.linspace(4.55e9, 5.95e9, 8)[None, :, None], 2, axis=2)
    centre[0, 4:, :] += 0.25e9
    width = np.full(centre.shape, 0.3e9)
    for option, changes in enumerate((first, second)):
        for code, (middle, span) in changes.items():
            centre[0, code, option], width[0, code, option] = middle, span
    return stand_in_figures(centre, width, units)


@pytest.mark.parametrize("parked_first", [True, False])
def test_decoder_search_parks_only_where_a_row_needs_it(parked_first):
    spec = read_spec(SPEC)
    # Code 0 with 4 units is narrower, so its own Kvco and its next-least margin are better,
    # but no row needs it, as the overlap of codes 3 and 4 sets the least margin
    parked = {0: (4.6e9, 0.25e9)}
    steep = {0: (4.55e9, 0.6e9)}
    units = np.array([[4, 7]] * 8) if parked_first else np.array([[7, 4]] * 8)
    figures = stand_in_bands(parked if parked_first else steep, steep if parked_first else parked, units)
    search = sizing.Options(spec, figures, STAND_IN_LEVELS)
    choice, least = search.best()
    tables = np.array(list(itertools.product(range(2), repeat=8)))
    margins = np.sort(search.margins(tables), axis=1)
    whole, fewer = (1, 0) if parked_first else (0, 1)
    whole, fewer = search.flat([[whole] * 8, [fewer] + [whole] * 7])
    chosen = [int(units[code, index]) for code, index in enumerate(choice)]
    print(f"sizing: units {units[0].tolist()}: least {least:+.4f} with units {chosen}; next-least with code 0 "
          f"parked {margins[fewer, 1]:+.4f}, with every unit {margins[whole, 1]:+.4f}")
    assert least == pytest.approx(-6.0)
    assert margins[fewer, 0] == margins[whole, 0] and tuple(margins[fewer, 1:]) > tuple(margins[whole, 1:])
    assert chosen == [7] * 8


@pytest.mark.parametrize("better_first", [True, False])
def test_decoder_search_breaks_ties_on_the_next_least_margin(better_first):
    spec = read_spec(SPEC)
    # Code 2 has two options of equal units, whose Kvco margins are -0.25 and -0.5
    better, worse = {2: (4.95e9, 0.6e9)}, {2: (4.95e9, 0.72e9)}
    units = np.array([[7, 7]] * 8)
    figures = stand_in_bands(better if better_first else worse, worse if better_first else better, units)
    search = sizing.Options(spec, figures, STAND_IN_LEVELS)
    choice, least = search.best()
    picked = np.sort(search.margins([choice])[0])
    print(f"sizing: better option first {better_first}: least {least:+.4f}, next-least {picked[1]:+.4f}, "
          f"code 2 takes option {choice[2]}")
    assert least == pytest.approx(-6.0)
    assert picked[1] == pytest.approx(margins_of_kvco(0.6e9))
    assert choice[2] == (0 if better_first else 1)


def margins_of_kvco(width):
    """Hand margin of a Kvco of width / 1.2 V against its 400 MHz/V limit."""
    return (400.0 - width / 1.2 / 1e6) / 400.0


def test_preferred_picks_in_both_orders():
    # The first two tie within DECODER_TIE on the least and on units, and differ in the next-least
    margins = np.array([[-0.10, 0.20, 0.30], [-0.10 - sizing.DECODER_TIE / 2, 0.25, 0.30], [-0.05, 0.0, 0.1]])
    units = np.array([56, 56, 50])
    for order in ([0, 1, 2], [2, 1, 0], [1, 0, 2]):
        place = sizing.preferred(margins[order], units[order], np.arange(3))
        print(f"sizing: order {order} prefers table {order[place]}")
        assert order[place] == 2
    # Within the tie the most units win, then the next-least margin
    units = np.array([56, 56, 56])
    margins[2, 0] = -0.10 + sizing.DECODER_TIE / 2
    for order in ([0, 1, 2], [2, 1, 0], [1, 2, 0]):
        assert order[sizing.preferred(margins[order], units[order], np.arange(3))] == 1
    units = np.array([56, 55, 55])
    for order in ([0, 1, 2], [2, 1, 0]):
        assert order[sizing.preferred(margins[order], units[order], np.arange(3))] == 0


def test_overlaps_pair_sub_bands_in_frequency_order(tmp_path):
    # Ease spacing as far as the reader allows, as codes out of order give it a negative step
    spec = spec_copy(tmp_path, "spacing", 100.0)
    print("sizing: codes 1 and 2 out of order at the first corner only, 300 MHz wide sub-bands")
    centre = np.array([[4.5e9, 5.05e9, 4.7e9, 5.1e9, 5.3e9, 5.5e9, 5.7e9, 5.9e9],
                       [4.5e9, 4.7e9, 4.9e9, 5.1e9, 5.3e9, 5.5e9, 5.7e9, 5.9e9]])[:, :, None]
    figures = stand_in_figures(centre, np.full(centre.shape, 0.3e9), np.full((8, 1), 7))
    final = [sizing.row_margins(spec, sizing.corner_figures(figures, STAND_IN_LEVELS, corner, (7,) * 8)[0])["overlap"]
             for corner in range(2)]
    search = sizing.Options(spec, figures, STAND_IN_LEVELS)
    choice, least = search.best()
    overlaps = search.margins([choice])[0, 12:]
    smooth = float(np.min(sizing.margin_vector(spec, figures, STAND_IN_LEVELS)))
    # By hand, codes 2 and 1 leave a gap from 4.85 to 4.9 GHz, -16.7 % of 300 MHz, against 10 %
    hand = (100 * (4.85 - 4.9) / 0.3 - 10.0) / 10.0
    # In code order, codes 0 and 1 would read a gap of 250 MHz, -83.3 %
    code_order = (100 * (4.65 - 4.9) / 0.3 - 10.0) / 10.0
    print(f"sizing: overlap margin final {min(final):+.4f}, search {np.min(overlaps):+.4f} and {least:+.4f}, "
          f"smooth pieces {smooth:+.4f}, hand {hand:+.4f}, in code order {code_order:+.4f}")
    assert min(final) == pytest.approx(hand, abs=1e-9)
    assert np.min(overlaps) == pytest.approx(hand, abs=1e-9) and least == pytest.approx(hand, abs=1e-9)
    assert smooth == pytest.approx(hand, abs=1e-9)
    assert final[1] == pytest.approx((100 * 0.1 / 0.3 - 10.0) / 10.0)


def test_decoder_search_matches_every_table_where_the_states_cross():
    spec = read_spec(SPEC)
    rng = np.random.default_rng(20261223)
    crossed = 0
    for trial in range(12):
        corners, options = 1 + trial % 3, 2 + trial % 2
        centre = np.linspace(4.55e9, 5.75e9, 8)[None, :, None] + rng.normal(0, 0.1e9, (corners, 8, options))
        width = rng.uniform(0.1e9, 0.35e9, (corners, 8, options))
        units = np.broadcast_to(rng.choice(np.arange(1, 8), options, replace=False), (8, options))
        search = sizing.Options(spec, stand_in_figures(centre, width, units), STAND_IN_LEVELS)
        choice, least = search.best()
        tables = np.array(list(itertools.product(range(options), repeat=8)))
        margins = search.margins(tables)
        every = sizing.preferred(margins, np.sum(units[np.arange(8), tables], axis=1), search.flat(tables))
        picked = centre[:, np.arange(8), tables[every]]
        crossed += bool(np.any(np.max(picked[:, :4], axis=1) > np.min(picked[:, 4:], axis=1)))
        print(f"sizing: trial {trial}, {corners} corners, {options} options: search {choice} {least:+.4f}, every "
              f"table {tuple(int(value) for value in tables[every])} {np.min(margins[every]):+.4f}")
        assert choice == tuple(int(value) for value in tables[every])
        assert least == np.min(margins[every])
    print(f"sizing: the preferred table crossed the inductor states in {crossed} of 12 trials")
    assert crossed >= 2


# Starts and bounds

def test_given_start_is_snapped_and_clipped():
    point = point_of(read_sizing(ROOT / BENCHED))
    values, clipped = sizing.start_values(point)
    print(f"sizing: {BENCHED} as a start: clipped {clipped}")
    assert clipped == []
    assert values == {variable.name: sizing.on_grid(variable, sizing.values_of(point)[variable.name])
                      for variable in sizing.VARIABLES}
    wide = replace(point, inductor_switch_w_um=4000.0, pair_w_um=10.0)
    values, clipped = sizing.start_values(wide)
    print(f"sizing: a start outside the bounds: clipped {clipped}")
    assert clipped == [("inductor_switch_w_um", 4000.0, 3200.0), ("pair_w_um", 10.0, 25.0)]
    assert values["inductor_switch_w_um"] <= 3200.0 and values["pair_w_um"] >= 25.0


def test_given_start_joins_the_search_and_can_win(solved, monkeypatch):
    spec, model, solution, *_ = solved
    print("sizing: one fixed start and the solved point as a given start, no smooth rounds, 10 evaluations")
    monkeypatch.setattr(sizing, "STARTS", (sizing.STARTS[1],))
    monkeypatch.setattr(sizing, "SMOOTH_ROUNDS", 0)
    lines = []
    log = lambda line: (lines.append(line), print(line))
    given = ("the solved point", sizing.start_values(solution.point)[0])
    result = sizing.Solver(spec, model, 10, log, starts=[given]).solve()
    assert any("search 2 of 2, from the solved point, begins" in line for line in lines)
    assert lines[-1].startswith("size: search 2, from the solved point, gave the best point")
    assert result.start == 1 and result.least >= solution.least - sizing.DECODER_TIE


def test_size_start_garbled_or_missing_exits_2(tmp_path, capsys):
    for path, message in ((CASES / "garbled.json", "is not JSON"), (tmp_path / "none.json", "cannot read")):
        out = tmp_path / "s.json"
        status, printed, error = run(["size", str(SPEC), "--kit", str(KIT), "--start", str(path), "--out", str(out)],
                                     capsys)
        assert status == 2 and message in error and "--start" in error
        assert "search 1 of" not in printed and not out.exists()


def test_size_start_clipped_prints_one_line(tmp_path, capsys, monkeypatch):
    document = json.loads((ROOT / BENCHED).read_text())
    document["inductor_switch"]["w_um"] = 4000.0
    path = tmp_path / "wide.json"
    path.write_text(json.dumps(document))
    given = []

    def stopped(*arguments, starts=(), **keywords):
        given.extend(starts)
        raise TankError("stopped by the test before the solve")

    monkeypatch.setattr(sizing, "size", stopped)
    status, printed, _ = run(["size", str(SPEC), "--kit", str(KIT), "--start", str(path), "--start",
                              str(ROOT / BENCHED), "--out", str(tmp_path / "s.json")], capsys)
    lines = [line for line in printed.splitlines() if "clipped" in line]
    assert status == 2 and len(lines) == 1 and "inductor_switch_w_um 4000 to 3200" in lines[0]
    assert [name for name, _ in given] == [str(path), str(ROOT / BENCHED)]
    assert given[0][1]["inductor_switch_w_um"] <= 3200.0


@pytest.mark.parametrize("name, value, expected", [
    ("spiral_width_um", 5.0, "low"), ("spiral_width_um", 5.01, None),
    ("spiral_width_um", 20.0, "high"), ("spiral_width_um", 19.99, None),
    ("turns", 3, "low"), ("turns", 4, None), ("turns", 6, "high"),
    ("high_band_leg_ratio", 0, "low"), ("high_band_leg_ratio", 0.5, None),
    ("inductor_switch_w_um", sizing.on_grid(sizing.VARIABLES[8], 3200.0), "high"),
])
def test_at_bounds_at_and_just_inside(name, value, expected):
    values = {variable.name: sizing.on_grid(variable, (variable.low + variable.high) / 2)
              for variable in sizing.VARIABLES}
    values[name] = value
    found = sizing.at_bounds(values)
    print(f"sizing: {name} = {value}: {found}")
    assert found == ([] if expected is None else [{"variable": name, "bound": expected, "value": value}])


def test_sizing_lists_the_variables_at_bounds(solved):
    *_, solution, _, document = solved
    expected = sizing.at_bounds(sizing.values_of(solution.point))
    for entry in document["at_bounds"]:
        print(f"sizing: {entry['variable']} ends at its {entry['bound']} bound, {entry['value']}")
    assert document["at_bounds"] == expected
    sizing_file.check_document(document)


@pytest.mark.parametrize("entries, message", [
    ({"variable": "turns"}, "must be a list"),
    ([{"variable": "turns", "bound": "low"}], "lacks value"),
    ([{"variable": "colour", "bound": "low", "value": 1}], "not a search variable"),
    ([{"variable": "turns", "bound": "middle", "value": 3}], "not low or high"),
    ([{"variable": "turns", "bound": "low", "value": "three"}], "is not a finite number"),
    ([{"variable": "turns", "bound": "low", "value": 3}, {"variable": "turns", "bound": "high", "value": 6}],
     "a second time"),
])
def test_garbled_bounds_fail(solved, entries, message):
    *_, document = solved
    with pytest.raises(SizingError, match=message) as caught:
        sizing_file.check_document({**document, "at_bounds": entries})
    print(f"sizing: {caught.value}")


# Command line

def test_size_command_rebuilds_byte_equal(solved, tmp_path, capsys):
    *_, document = solved
    out = tmp_path / "solved.json"
    # Take the best point, as the calibrated sizing misses rows and exits 1
    arguments = ["size", str(SPEC), "--kit", str(KIT), "--extracted", str(ROOT / WIRING), "--calibrate",
                 str(ROOT / VALUES), "--benched", str(ROOT / BENCHED), "--benched-extracted", str(ROOT / BENCHED_WIRING),
                 "--out", str(tmp_path / "unwritten.json"), "--best", str(out)]
    expected_status = 1 if document["misses"] else 0
    status, printed, _ = run(arguments, capsys)
    assert status == expected_status and "least margin" in printed
    assert not (tmp_path / "unwritten.json").exists() or not document["misses"]
    first = out.read_bytes()
    status, _, _ = run(arguments, capsys)
    assert status == expected_status
    print(f"sizing: two runs wrote {len(first)} and {len(out.read_bytes())} bytes")
    assert out.read_bytes() == first
    # The solve of the fixture gives the same document but for the paths as given
    rebuilt = json.loads(first)
    expected = json.loads(sizing_file.dumps(document))
    for key in ("generated", "specification", "kit_tables"):
        assert rebuilt.pop(key) and expected.pop(key)
    for key in ("values", "benched"):
        assert rebuilt["calibration"].pop(key) and expected["calibration"].pop(key)
    assert rebuilt["wiring"].pop("source") and expected["wiring"].pop("source")
    assert rebuilt == expected
    read_sizing(out)


def test_committed_sizing_is_current(solved):
    *_, document = solved
    print(f"sizing: {COMMITTED.relative_to(ROOT)} against a rebuild from tests/cases/kit")
    committed = json.loads(COMMITTED.read_text())
    assert committed["generated"] == ("Generated by bamboo-tank size specs/cdr_clock.toml "
                                      f"{' '.join(CALIBRATION)}, do not edit.")
    rebuilt = json.loads(sizing_file.dumps(document))
    for key in ("generated", "specification", "kit_tables"):
        rebuilt.pop(key)
        committed.pop(key)
    differing = sorted(key for key in rebuilt if rebuilt[key] != committed.get(key))
    assert not differing, (f"design/sizing.json differs in {differing}; rebuild it with "
                           "make views")


def test_garbled_spec_exits_2(capsys):
    status, _, error = run(["size", str(GARBLED_SPEC), "--out", "/dev/null"], capsys)
    assert status == 2 and "is not TOML" in error


def test_missing_spec_exits_2(tmp_path, capsys):
    status, _, error = run(["size", str(tmp_path / "none.toml")], capsys)
    assert status == 2 and "cannot read" in error


def test_wrong_kit_exits_2(tmp_path, capsys):
    path = tmp_path / "nokit.toml"
    path.write_text(SPEC.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    status, _, error = run(["size", str(path)], capsys)
    assert status == 2 and "kit 'nokit' is not supported" in error


def test_impossible_spec_exits_2(tmp_path, capsys):
    path = tmp_path / "crossed.toml"
    path.write_text(SPEC.read_text().replace("fmin = { max = 4.5", "fmin = { max = 6.5"))
    status, _, error = run(["size", str(path)], capsys)
    assert status == 2 and "fmin" in error


def test_garbled_kit_table_exits_2(tmp_path, capsys):
    # Take the test tables with one of them cut short
    kit_folder = tmp_path / "kit"
    shutil.copytree(KIT, kit_folder)
    table = kit_folder / "pair.csv"
    table.write_text("\n".join(table.read_text().splitlines()[:4]) + "\n")
    status, _, error = run(["size", str(SPEC), "--kit", str(kit_folder), "--out", str(tmp_path / "s.json")], capsys)
    assert status == 2 and "pair.csv" in error and not (tmp_path / "s.json").exists()


def test_size_with_extracted_wiring(tmp_path, capsys):
    out = tmp_path / "extracted.json"
    status, printed, _ = run(["size", str(SPEC), "--kit", str(KIT), "--extracted", str(EXTRACTED), "--out", str(out),
                              "--best", str(out)], capsys)
    document = read_sizing(out)
    assert status == (1 if document["misses"] else 0)
    wiring = document["wiring"]
    print(f"sizing: wiring from {wiring['source']}: tank {wiring['tank_ff']} fF, tap {wiring['tap_ff']} fF, "
          f"tune {wiring['tune_ff']} fF")
    assert wiring["source"] == str(EXTRACTED)
    assert (wiring["tank_ff"], wiring["tap_ff"], wiring["tune_ff"], wiring["gate_ff"]) == pytest.approx(
        (6.6, 3.1, 2.3, 2.8))
    assert f"--extracted {EXTRACTED}" in document["generated"]


def test_garbled_extracted_exits_2(tmp_path, capsys):
    path = tmp_path / "garbled.spice"
    path.write_text(EXTRACTED.read_text().replace("Cw0 outp__a1 vss 4e-15", "Cw0 outp__a1 vss four"))
    status, _, error = run(["size", str(SPEC), "--kit", str(KIT), "--extracted", str(path),
                            "--out", str(tmp_path / "s.json")], capsys)
    assert status == 2 and "no value in farads" in error


# Reader

def test_committed_sizing_reads():
    document = read_sizing(COMMITTED)
    print(f"sizing: {COMMITTED.relative_to(ROOT)} reads, least margin {100 * document['least_margin']:+.2f} %")


def test_bank_object_follows_the_bank_schema():
    bank = params.read_bank_params(COMMITTED)
    print(f"sizing: bank of {COMMITTED.relative_to(ROOT)}: {bank}")
    assert (bank.unit_w_um, bank.unit_l_um) == (4.7, 4.7)
    assert (bank.bias_w_um, bank.bias_l_um) == (0.5, 40.0)
    assert (bank.pitch_x_um, bank.pitch_y_um) == (6.9, 13.4)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        read_sizing(tmp_path / "none.json")


def test_garbled_sizing_fails():
    with pytest.raises(SizingError, match=r"is not JSON: .* at line \d+ column \d+"):
        read_sizing(CASES / "garbled.json")


def broken(change):
    document = json.loads(COMMITTED.read_text())
    change(document)
    return document


@pytest.mark.parametrize("change, message", [
    (lambda document: document.pop("corners"), "lacks corners"),
    (lambda document: document["bank"]["bit0"].pop("switch_w_um"), "bank.bit0 lacks switch_w_um"),
    (lambda document: document["bank"]["bit1"].update(units_per_side=5), "must be even"),
    (lambda document: document["bank"]["bit1"].update(colour=1), "unknown key colour"),
    (lambda document: document["bank"]["unit"].update(w_um="wide"), "is not a finite number"),
    (lambda document: document["corners"][0]["codes"].pop(), "must hold 8 codes"),
    (lambda document: document["corners"][1]["codes"][3]["swing_v"].pop(), "swing_v must be a list of 13"),
    (lambda document: document["corners"][2]["figures"].pop("kvco_max_mhz_per_v"), "lacks kvco_max_mhz_per_v"),
    (lambda document: document["rows"].reverse(), "rows must list"),
    (lambda document: document.update(generated="written elsewhere"), "generated does not name"),
    (lambda document: document.update(format="other"), "format is"),
])
def test_incomplete_sizing_fails(tmp_path, change, message):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(broken(change)))
    with pytest.raises(SizingError, match=message) as caught:
        read_sizing(path)
    print(f"sizing: {caught.value}")


def test_solver_fails_without_a_start_it_can_evaluate(solved, monkeypatch):
    spec, model, *_ = solved
    print("sizing: a start whose spiral has no room for its turns")
    monkeypatch.setattr(sizing, "STARTS", (dict(sizing.STARTS[0], outer_diameter_um=120.0, spiral_width_um=14.0),))
    monkeypatch.setattr(sizing, "SPIRAL_SPACING_UM", 4.0)
    with pytest.raises(TankError, match="no starting point"):
        sizing.Solver(spec, model, log=print).solve()


def test_generated_line_names_every_start(monkeypatch):
    print("sizing: the generated line of a size run with two --start files")
    lines = []
    monkeypatch.setattr(cli, "command_size", lambda arguments: lines.append(cli.size_command_line(arguments)) or 0)
    assert cli.main(["size", "specs/cdr_clock.toml", "--start", "a.json", "--start", "b.json"]) == 0
    assert lines == ["bamboo-tank size specs/cdr_clock.toml --start a.json --start b.json"]
