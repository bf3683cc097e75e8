# Verify command

import copy
import dataclasses
import json
import math
import os
import statistics
from pathlib import Path

import pytest

from clirun import run

from bamboo_tank import prediction, verify
from bamboo_tank.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.json"
SPEC = ROOT / "specs" / "cdr_clock.toml"
SPECIFICATION = read_spec(SPEC)
CASES = ROOT / "tests" / "cases" / "verify"
PREDICTION = json.loads((CASES / "startup_prediction.json").read_text())


def limit(row):
    return SPECIFICATION.row(row)


# Inputs

def test_corners_keep_their_order():
    names = [corner.name for corner in verify.parse_corners("ss,tt", SPECIFICATION)]
    print(f"verify: corners {names}")
    assert names == ["ss", "tt"]


@pytest.mark.parametrize("text", ["nokit", "tt,nokit", "tt,,ss", "tt,tt", ""])
def test_unknown_or_garbled_corners_fail(text):
    print(f"verify: --corners {text!r}")
    with pytest.raises(verify.VerifyError):
        verify.parse_corners(text, SPECIFICATION)


@pytest.mark.parametrize("text", ["8", "-1", "0,0", "a", "0,,1"])
def test_garbled_codes_fail(text):
    print(f"verify: --codes {text!r}")
    with pytest.raises(verify.VerifyError):
        verify.parse_codes(text)


def test_samples_take_seeds_in_turn_at_the_first_corner():
    corners = verify.parse_corners("ss,tt", SPECIFICATION)
    found = verify.conditions(corners, 3, 7)
    print(f"verify: {[(item.name, item.seed) for item in found]}")
    assert [item.name for item in found] == ["ss", "tt", "ss_sample_1", "ss_sample_2", "ss_sample_3"]
    assert [item.seed for item in found[2:]] == [7, 8, 9]
    sample = found[2].corner
    assert (sample.process, sample.res, sample.cap) == ("ss_mismatch", "wcs_mismatch", "wcs_mismatch")
    assert found[0].corner.process == "ss" and found[0].sample == 0


# Worst and spread

@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_follows_the_limit_in_both_orders(values):
    print(f"verify: worst of {values}")
    assert verify.worst(values, "min") == 1.0
    assert verify.worst(values, "max") == 2.0


def test_worst_of_an_unknown_sense_fails():
    with pytest.raises(verify.VerifyError):
        verify.worst([1.0], "most")


def test_spread_against_a_hand_calculation():
    # Swings of 0.7, 0.8 and 0.9 V: mean 0.8, sample sigma 0.1
    found = verify.spread("startup_mismatch", "vpp_min_v", [0.9, 0.7, 0.8], limit("startup_mismatch"))
    print(f"verify: {found}")
    assert found.mean == pytest.approx(0.8)
    assert found.sigma == pytest.approx(0.1)
    assert found.worst == 0.7 and found.count == 3 and found.outside == 0


@pytest.mark.parametrize("row, figure, inside, past", [
    ("startup_mismatch", "vpp_min_v", 0.6, 0.5999),
    ("coverage_low", "fmin_ghz", 4.5, 4.5001),
    ("kvco", "kvco_max_mhz_per_v", 400.0, 400.01)])
def test_spread_counts_a_sample_just_past_the_limit(row, figure, inside, past):
    found = verify.spread(row, figure, [inside, past], limit(row))
    print(f"verify: {row} at {inside} and {past}: {found.outside} outside, worst {found.worst}")
    assert found.outside == 1 and found.worst == past


def test_spread_of_one_sample_has_no_sigma():
    found = verify.spread("startup_mismatch", "vpp_min_v", [0.8], limit("startup_mismatch"))
    assert math.isnan(found.sigma) and verify.number(found.sigma, 3) == "n/a"


@pytest.mark.parametrize("values", [[], [0.8, math.nan]])
def test_spread_of_no_or_garbled_samples_fails(values):
    print(f"verify: spread of {values}")
    with pytest.raises(verify.VerifyError):
        verify.spread("startup_mismatch", "vpp_min_v", values, limit("startup_mismatch"))


def test_band_rows_need_all_eight_codes():
    assert verify.band_rows({0: None}, [0]) == {}


# Command line

@pytest.mark.parametrize("count", ["0", "-3", "two"])
def test_no_or_negative_sample_count_fails(count, tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        run(["verify", str(SIZING), "--mc", count, "--out", str(tmp_path)], capsys)
    err = capsys.readouterr().err
    print(err)
    assert stopped.value.code == 2 and "--mc" in err
    assert not (tmp_path / verify.REPORT).exists()


def test_seed_below_one_fails(tmp_path, capsys):
    status, _, err = run(["verify", str(SIZING), "--seed", "0", "--out", str(tmp_path)], capsys)
    assert status == 2 and "--seed" in err


def test_missing_sizing_fails(tmp_path, capsys):
    status, _, err = run(["verify", str(tmp_path / "absent.json"), "--out", str(tmp_path)], capsys)
    assert status == 2 and "absent.json" in err
    assert not (tmp_path / verify.REPORT).exists()


def test_unknown_corner_fails(tmp_path, capsys):
    status, _, err = run(["verify", str(SIZING), "--corners", "tt,nokit", "--out", str(tmp_path)], capsys)
    assert status == 2 and "nokit" in err
    assert not (tmp_path / verify.REPORT).exists()


def test_netlist_without_the_core_fails(tmp_path, capsys):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    status, _, err = run(["verify", str(SIZING), "--netlist", str(netlist), "--out", str(tmp_path / "out")], capsys)
    assert status == 2 and "vco_core" in err


def test_failed_simulation_keeps_the_last_report(tmp_path, capsys, monkeypatch):
    # Put an ngspice on PATH that fails every run
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: a deliberate failure of the test' >&2\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "out"
    out.mkdir()
    (out / verify.REPORT).write_text("the last good report\n")
    monkeypatch.chdir(ROOT)
    status, _, err = run(["verify", str(SIZING), "--corners", "tt", "--mc", "1", "--codes", "0", "--out", str(out),
                          "--jobs", "2"], capsys)
    assert status == 1 and "deliberate failure" in err and "not written" in err
    assert (out / verify.REPORT).read_text() == "the last good report\n"
    assert not (out / verify.PLOT).exists()


# Short form

@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    """One corner, two samples and one code of the committed sizing's schematic."""
    out = tmp_path_factory.mktemp("verify")
    lines = []

    def progress(line):
        lines.append(line)
        print(line, flush=True)

    before = Path.cwd()
    os.chdir(ROOT)
    try:
        print("verify: the short form, tt, two samples, code 0", flush=True)
        verdict = verify.verify(SIZING, SPEC, "tt", 2, code_text="0", out=out, workers=2, progress=progress)
    finally:
        os.chdir(before)
    return verdict, out, lines


def test_short_form_writes_its_report(short_run):
    verdict, out, _ = short_run
    text = (out / verify.REPORT).read_text()
    assert verdict.report == out / verify.REPORT and verdict.plot == out / verify.PLOT
    assert verdict.plot.stat().st_size > 0
    for heading in ("## Verdict", "## Runs", "## Rows at each corner", "## Sub-bands of each code",
                    "## Start-up of each code", "## Misses of the tool's own", "## Mismatch spread"):
        assert heading in text
    assert "| tt | 0 |" in text
    assert "| startup_mismatch | min 0.6 V |" in text
    # Fewer than eight codes make no values file for the calibration
    assert not (out / verify.VALUES).exists()


def test_short_form_lists_its_misses_first(short_run):
    verdict, out, _ = short_run
    lines = (out / verify.REPORT).read_text().splitlines()
    print(f"verify: {len(verdict.misses)} misses, the first {verdict.misses[0]}")
    assert lines[:3] == ["# Verification of the VCO core", "", "## Verdict"]
    listed = lines[lines.index("## Verdict"):lines.index("## Runs")]
    assert [f"- {line}" for line in verdict.misses] == [line for line in listed if line.startswith("- ")]
    # Code 0 alone leaves the band rows undecided, and the schematic misses the centre check
    assert "coverage_low at tt: not decided, as the band rows need all eight codes and only codes 0 ran" \
        in verdict.misses
    assert any(line.startswith("code 0 at tt: centre") for line in verdict.misses)


def test_short_form_notes_the_extracted_wiring(short_run):
    _, out, printed = short_run
    notes = [line for line in printed if "wiring of an extracted core" in line]
    print(f"verify: {notes}")
    assert len(notes) == 1 and "design/wiring.json" in notes[0]
    assert printed.index(notes[0]) < next(index for index, line in enumerate(printed) if " run 1 of " in line)
    runs = (out / verify.REPORT).read_text().split("## Rows at each corner")[0]
    assert "| Wiring | the sizing was solved with the wiring of an extracted core, design/wiring.json," in runs


def test_short_form_names_each_start_up_swing(short_run):
    _, _, printed = short_run
    lines = [line for line in printed if "tt startup code 0:" in line]
    print(f"verify: {lines}")
    assert len(lines) == 1
    assert "peak-to-peak swing" in lines[0] and "at vtune 0 mV, peak-to-peak swing" in lines[0]
    assert lines[0].endswith(" V at vtune 1200 mV")


def test_short_form_samples_differ(short_run):
    _, out, _ = short_run
    logs = [(out / "runs" / name / "startup_code0" / "startup.sp").read_text() for name in
            ("tt", "tt_sample_1", "tt_sample_2")]
    assert "mos_tt_mismatch" in logs[1] and "mos_tt_mismatch" not in logs[0]
    assert ".option seed=1" in logs[1] and ".option seed=2" in logs[2]
    rows = [line for line in (out / verify.REPORT).read_text().splitlines() if line.startswith("| startup_mismatch")]
    cells = [cell.strip() for cell in rows[0].split("|")[1:-1]]
    print(f"verify: {cells}")
    # A sigma of zero would show that the seeds changed nothing
    assert float(cells[5]) > 0
    assert statistics.fmean([float(cells[4])]) != float(cells[2])


# CACE

def test_cace_is_left_out_for_another_netlist_or_fewer_codes():
    assert verify.cace_reason(None, list(range(8))) is None
    assert "CACE netlists the schematic" in verify.cace_reason("build/extracted/vco_core_folded.spice",
                                                               list(range(8)))
    assert "only codes 0, 3" in verify.cace_reason(None, [0, 3])


def test_cace_that_cannot_run_leaves_the_corners_to_batch(tmp_path):
    corners = verify.parse_corners("tt", SPECIFICATION)
    results, found = verify.run_corners_in_cace(tmp_path / "vco_core.yaml", corners, None, 1,
                                                str(tmp_path / "absent_cace"), print)
    print(f"verify: {found.line}")
    assert results is None and not found.ran and found.line.startswith("CACE did not run bands_tt, startup_tt")


class Found:
    def __init__(self, figures):
        self.figures = figures


def outcome_with(rows):
    condition = verify.Condition("tt", SPECIFICATION.corners[0], 1)
    return verify.Outcome(condition, {}, [], [], rows)


MEASURED = {"fmin_ghz": 4.5, "fmax_ghz": 6.1, "overlap_min_pct": 12.0, "spacing_dev_pct": 20.0,
            "kvco_max_mhz_per_v": 390.0, "vpp_min_v": 1.8, "idd_max_ma": 3.1, "loop_gain_min": 4.0}
GIVEN = {"bands_tt": {"coverage_low": 4.5, "coverage_high": 6.1, "overlap": 12.0, "spacing": 20.0, "kvco": 390.0},
         "startup_tt": {"startup": 1.8, "core_current": 3.1, "startup_gain": 4.0}}


@pytest.mark.parametrize("row, figure, shift, agrees", [
    ("kvco", "kvco_max_mhz_per_v", 390.0 * 1.9e-6, True), ("kvco", "kvco_max_mhz_per_v", 390.0 * 2.1e-6, False),
    ("startup", "vpp_min_v", -1.8 * 1.9e-6, True), ("startup", "vpp_min_v", -1.8 * 2.1e-6, False)])
def test_cace_figures_must_match_the_waveforms(row, figure, shift, agrees):
    corners = verify.parse_corners("tt", SPECIFICATION)
    given = {parameter: dict(rows) for parameter, rows in GIVEN.items()}
    parameter = "bands_tt" if figure in dict((f, r) for r, f in verify.BAND_ROWS) else "startup_tt"
    given[parameter][row] += shift
    print(f"verify: CACE's {row} off by {shift:.3g}")
    if agrees:
        verify.check_cace_figures(Found(given), [outcome_with(dict(MEASURED))], corners)
    else:
        with pytest.raises(verify.RunError, match=row):
            verify.check_cace_figures(Found(given), [outcome_with(dict(MEASURED))], corners)


def test_cace_summary_without_a_row_fails():
    corners = verify.parse_corners("tt", SPECIFICATION)
    given = {parameter: dict(rows) for parameter, rows in GIVEN.items()}
    del given["startup_tt"]["startup_gain"]
    with pytest.raises(verify.RunError, match="lacks startup_gain"):
        verify.check_cace_figures(Found(given), [outcome_with(dict(MEASURED))], corners)


def test_code_values_read_back_as_calibration_input(tmp_path):
    from bamboo_tank import calibration
    values = ROOT / "tests" / "cases" / "prediction" / "bands_values.csv"
    comparisons = prediction.compare(json.loads(SIZING.read_text()), prediction.read_values(values))
    path = verify.write_code_values(comparisons, tmp_path / verify.VALUES, "bamboo-tank verify in a test")
    print(f"verify: {path.read_text().splitlines()[0]}")
    assert prediction.read_values(path) == prediction.read_values(values)
    assert calibration.read_bench_values(path)
    assert "written by bamboo-tank verify in a test" in path.read_text().splitlines()[0]


# Start-up of each code

@dataclasses.dataclass(frozen=True)
class Start:
    """A stand-in for a start-up run, in V, A and a ratio."""
    vpp: float
    idd: float
    loop_gain: float


def nominal(name="tt"):
    return verify.Condition(name, SPECIFICATION.corners[0], 1)


def sample():
    return verify.Condition("tt_sample_1", SPECIFICATION.corners[0], 1, 1)


# Code 4 draws more in its first run and gains least in its second
HIGH = ("run", "startup_code4_vtune0mv", Start(1.80, 3.1e-3, 5.2))
LOW = ("run", "startup_code4_vtune1200mv", Start(1.82, 2.9e-3, 4.8))


@pytest.mark.parametrize("cases", [[HIGH, LOW], [LOW, HIGH]])
def test_code_takes_the_greater_current_and_least_gain_in_both_orders(cases):
    current, gain = verify.code_startup(cases, "code 4 at tt")
    print(f"verify: {[case for _, case, _ in cases]}: {current:.3f} mA, loop gain {gain}")
    assert current == pytest.approx(3.1) and gain == 4.8


@pytest.mark.parametrize("cases", [[], [("swing", "startup_code4_vtune0mv", 1.8)],
                                   [HIGH, ("swing", "startup_code4_vtune1200mv", 1.8)],
                                   [("run", "startup_code4_vtune0mv", Start(1.8, math.nan, 4.8))]])
def test_code_without_settled_runs_fails(cases):
    print(f"verify: start-up cases {cases}")
    with pytest.raises(verify.RunError, match="code 4 at tt"):
        verify.code_startup(cases, "code 4 at tt")


def test_prediction_of_a_code_is_read_from_that_code():
    print(f"verify: code 0 at tt predicts {verify.predicted_startup(PREDICTION, 'tt', 0)}")
    assert verify.predicted_startup(PREDICTION, "tt", 0) == (1.8824, 6.90523)
    assert verify.predicted_startup(PREDICTION, "tt", 4) == (3.0324, 4.97495)


@pytest.mark.parametrize("key, value", [("core_current_ma", None), ("loop_gain", None), ("core_current_ma", 0),
                                        ("loop_gain", 0.0), ("core_current_ma", -1.9), ("core_current_ma", "1.88"),
                                        ("loop_gain", True), ("loop_gain", math.nan)])
def test_missing_or_garbled_prediction_fails(key, value):
    document = copy.deepcopy(PREDICTION)
    code = document["corners"][0]["codes"][0]
    if value is None:
        del code[key]
    else:
        code[key] = value
    print(f"verify: code 0 at tt with {key} = {value!r}")
    with pytest.raises(verify.VerifyError, match=key):
        verify.predicted_startup(document, "tt", 0)


@pytest.mark.parametrize("corner, code", [("ff", 0), ("tt", 3)])
def test_prediction_of_an_absent_corner_or_code_fails(corner, code):
    print(f"verify: the prediction of code {code} at {corner}")
    with pytest.raises(verify.VerifyError, match=f"code {code} at {corner}"):
        verify.predicted_startup(PREDICTION, corner, code)


def test_each_code_meets_its_own_prediction():
    low = [("run", "startup_code0_vtune0mv", Start(1.9, 1.90e-3, 7.0)),
           ("run", "startup_code0_vtune1200mv", Start(1.9, 1.85e-3, 6.8))]
    outcomes = [verify.Outcome(nominal(), {}, [], [], {}, {0: low, 4: [HIGH, LOW]}),
                verify.Outcome(sample(), {}, [], [], {}, {0: [("swing", "startup_code0_vtune0mv", 1.9)]})]
    found = verify.startup_comparisons(PREDICTION, outcomes, [0, 4])
    for item in found:
        print(f"verify: code {item.code} at {item.corner}: {item.current_ma:.3f} mA against "
              f"{item.predicted_current_ma}, loop gain {item.loop_gain} against {item.predicted_loop_gain}")
    assert [(item.corner, item.code) for item in found] == [("tt", 0), ("tt", 4)]
    # Code 0 against its own 1.8824 mA, not the worst of the codes, 3.0324 mA
    assert found[0].current_error == pytest.approx(1.90 / 1.8824 - 1)
    assert found[0].loop_gain_error == pytest.approx(6.8 / 6.90523 - 1)
    assert found[1].current_error == pytest.approx(3.1 / 3.0324 - 1)
    assert found[1].loop_gain_error == pytest.approx(4.8 / 4.97495 - 1)


def test_code_that_did_not_run_fails():
    print("verify: code 0 at tt with no start-up run")
    outcomes = [verify.Outcome(nominal(), {}, [], [], {}, {4: [HIGH, LOW]})]
    with pytest.raises(verify.RunError, match="code 0 at tt"):
        verify.startup_comparisons(PREDICTION, outcomes, [0, 4])


def test_outcome_keeps_each_code_apart():
    condition = nominal()
    results = {verify.Job(condition, "startup", 4): [HIGH, LOW],
               verify.Job(condition, "startup", 0): [("run", "startup_code0_vtune0mv", Start(1.9, 1.9e-3, 7.0))]}
    outcome = verify.outcome_of(condition, results, [0, 4])
    print(f"verify: rows {outcome.rows}")
    assert outcome.startups[4] == [HIGH, LOW] and len(outcome.startups[0]) == 1
    assert outcome.rows["idd_max_ma"] == pytest.approx(3.1) and outcome.rows["loop_gain_min"] == 4.8


# Start-up line

@pytest.mark.parametrize("kind, value", [("run", Start(1.8164, 3e-3, 5.0)), ("swing", 1.8164)])
def test_start_up_line_names_each_case(kind, value):
    job = verify.Job(nominal(), "startup", 3)
    figures = [(kind, "startup_code3_vtune0mv", value), ("swing", "startup_code3_vtune1200mv", 1.8203)]
    line = verify.summary(job, figures)
    print(f"verify: {line}")
    assert line == "peak-to-peak swing 1.816 V at vtune 0 mV, peak-to-peak swing 1.820 V at vtune 1200 mV"


# Verdict

def test_rows_all_inside_miss_nothing():
    print(f"verify: rows {MEASURED}")
    outcomes = [outcome_with(dict(MEASURED))]
    assert verify.row_misses(SPECIFICATION, outcomes, list(range(8))) == []


@pytest.mark.parametrize("row, figure, value, missed", [
    ("startup", "vpp_min_v", 0.6, False), ("startup", "vpp_min_v", 0.5999, True),
    ("core_current", "idd_max_ma", 4.0, False), ("core_current", "idd_max_ma", 4.0001, True)])
def test_row_just_past_its_limit_misses(row, figure, value, missed):
    rows = dict(MEASURED, **{figure: value})
    found = verify.row_misses(SPECIFICATION, [outcome_with(rows)], list(range(8)))
    print(f"verify: {row} at {value}: {found}")
    assert found == ([f"{row} at tt: {figure} {value:.6g} outside {limit(row)}"] if missed else [])


def test_row_of_a_sample_is_no_corner_row():
    rows = dict(MEASURED, vpp_min_v=0.1)
    outcome = verify.Outcome(sample(), {}, [], [], rows)
    assert verify.row_misses(SPECIFICATION, [outcome], list(range(8))) == []


def test_row_without_a_figure_misses():
    rows = {key: value for key, value in MEASURED.items() if key != "loop_gain_min"}
    found = verify.row_misses(SPECIFICATION, [outcome_with(rows)], list(range(8)))
    print(f"verify: {found}")
    assert found == ["startup_gain at tt: not decided, as the benches gave no loop_gain_min"]


def test_band_rows_of_fewer_codes_are_not_decided():
    rows = {key: value for key, value in MEASURED.items() if key in ("vpp_min_v", "idd_max_ma", "loop_gain_min")}
    found = verify.row_misses(SPECIFICATION, [outcome_with(rows)], [0, 3])
    print(f"verify: {found}")
    assert len(found) == len(verify.BAND_ROWS)
    assert all(line.endswith("only codes 0, 3 ran") for line in found)


def spreads_inside():
    return [verify.spread(row, figure, [MEASURED[figure]] * 2, limit(row)) for row, figure in verify.SAMPLE_ROWS]


def test_samples_all_inside_miss_nothing():
    print("verify: every sampled row inside its limit")
    assert verify.sample_misses(spreads_inside(), SPECIFICATION, list(range(8)), "tt") == []


@pytest.mark.parametrize("values, outside", [([0.6, 0.6], 0), ([0.6, 0.5999], 1), ([0.5999, 0.6], 1),
                                             ([0.5, 0.5999], 2)])
def test_sample_row_names_how_many_samples_miss(values, outside):
    found_spreads = spreads_inside()[:-1] + [verify.spread("startup_mismatch", "vpp_min_v", values,
                                                           limit("startup_mismatch"))]
    found = verify.sample_misses(found_spreads, SPECIFICATION, list(range(8)), "tt")
    print(f"verify: samples {values}: {found}")
    if outside:
        assert len(found) == 1
        assert found[0].startswith(f"startup_mismatch: {outside} of 2 mismatch samples at tt outside min 0.6 V")
    else:
        assert found == []


def test_sample_row_without_a_figure_misses():
    found = verify.sample_misses(spreads_inside()[:-1], SPECIFICATION, list(range(8)), "tt")
    print(f"verify: {found}")
    assert found == ["startup_mismatch on the mismatch samples at tt: not decided, as the benches gave no vpp_min_v"]


def comparison(centre):
    """Code 0 at tt with its centre off by the share centre, and its swing and Kvco as predicted."""
    predicted = {"low_ghz": 5.0, "high_ghz": 5.2, "kvco_mhz_per_v": 300.0, "swing_v": 0.9}
    simulated = dict(predicted, low_ghz=5.0 * (1 + centre), high_ghz=5.2 * (1 + centre))
    return prediction.CodeComparison("tt", 0, predicted, simulated)


@pytest.mark.parametrize("centre, missed", [(0.0799, False), (0.0801, True)])
def test_the_tool_s_own_checks_are_misses(centre, missed):
    comparisons = [comparison(centre)]
    outcomes = [outcome_with(dict(MEASURED)), verify.Outcome(sample(), {}, [], [], {})]
    found = verify.misses_of(SPECIFICATION, outcomes, spreads_inside(), comparisons, list(range(8)))
    print(f"verify: centre {100 * centre:+.2f} %: {found}")
    assert isinstance(found, tuple)
    assert found == tuple(prediction.misses(comparisons))
    assert bool(found) == missed


def test_misses_come_in_order_of_corner_rows_sample_rows_and_checks():
    rows = dict(MEASURED, kvco_max_mhz_per_v=401.0)
    found_spreads = spreads_inside()[:-1] + [verify.spread("startup_mismatch", "vpp_min_v", [0.5, 0.7],
                                                           limit("startup_mismatch"))]
    outcomes = [outcome_with(rows), verify.Outcome(sample(), {}, [], [], {})]
    found = verify.misses_of(SPECIFICATION, outcomes, found_spreads, [comparison(0.1)], list(range(8)))
    print(f"verify: {found}")
    assert [line.split(":")[0] for line in found] == ["kvco at tt", "startup_mismatch", "code 0 at tt"]


def test_verdict_is_frozen():
    print("verify: a Verdict refuses a new misses")
    verdict = verify.Verdict(Path("report.md"), Path("bands.png"), ())
    with pytest.raises(dataclasses.FrozenInstanceError):
        verdict.misses = ("a miss",)


# Wiring

@pytest.mark.parametrize("source, netlist, noted", [
    ("estimate", None, False), ("design/wiring.json", None, True),
    ("build/extracted/vco_core_folded.spice", None, True),
    ("design/wiring.json", "build/extracted/vco_core_folded.spice", False)])
def test_wiring_note_only_for_extracted_wiring_on_the_schematic(source, netlist, noted):
    document = {"wiring": {"source": source}}
    note = verify.wiring_note(verify.wiring_source(document), netlist)
    print(f"verify: {source} with --netlist {netlist}: {note}")
    assert (note is not None) == noted
    if noted:
        assert source in note and "schematic" in note and "not meant for it" in note
    assert ("estimate" if source == "estimate" else source) in verify.wiring_cell(source, netlist)


@pytest.mark.parametrize("document", [{}, {"wiring": {}}, {"wiring": {"source": ""}}, {"wiring": {"source": 3}},
                                      {"wiring": "design/wiring.json"}])
def test_missing_or_garbled_wiring_source_fails(document):
    print(f"verify: wiring of {document}")
    with pytest.raises(verify.VerifyError, match="wiring"):
        verify.wiring_source(document)


# Report

FACTS = {"command": "bamboo-tank verify in a test", "sizing": "sizing.json", "spec": "spec.toml",
         "netlist": "the schematic", "wiring": "the sizing's estimate, as it was solved with no extraction",
         "samples": 2, "sample_corner": "tt", "seed": 1, "runner": "none", "runs": 0, "workers": 1, "cpu_s": 0.0,
         "cace": "CACE did not run."}


def report_of(misses):
    startups = [verify.StartupComparison("tt", 4, 3.0324, 3.1, 4.97495, 4.8)]
    return verify.report(PREDICTION, SPECIFICATION, FACTS, [outcome_with(dict(MEASURED))], [], spreads_inside(),
                         [4], misses, startups)


def test_report_opens_with_every_row_met():
    lines = report_of(()).splitlines()
    print(f"verify: {lines[:5]}")
    assert lines[:5] == ["# Verification of the VCO core", "", "## Verdict", "",
                         "Every row of the specification and every check of the tool's own was met."]


def test_report_opens_with_its_misses():
    misses = ("kvco at tt: kvco_max_mhz_per_v 401 outside max 400 MHz/V", "code 0 at tt: centre +10.00 %, beyond 8 %")
    lines = report_of(misses).splitlines()
    listed = lines[lines.index("## Verdict"):lines.index("## Runs")]
    print(f"verify: {listed}")
    assert lines[2] == "## Verdict"
    assert [line for line in listed if line.startswith("- ")] == [f"- {line}" for line in misses]


def test_report_sets_each_code_beside_its_own_prediction():
    text = report_of(())
    print(f"verify: {[line for line in text.splitlines() if line.startswith('| tt | 4 |')]}")
    assert "| tt | 4 | 3.032 / 3.100 (+2.2 %) | 4.97 / 4.80 (-3.5 %) |" in text
    assert "| Wiring | the sizing's estimate, as it was solved with no extraction |" in text


# Inputs refused before any run

def sizing_with(tmp_path, change):
    document = json.loads(SIZING.read_text())
    change(document)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(document))
    return path


@pytest.mark.parametrize("name, change", [
    ("core_current_ma", lambda document: document["corners"][0]["codes"][3].update(core_current_ma=0)),
    ("loop_gain", lambda document: document["corners"][0]["codes"][3].update(loop_gain=-1.0)),
    ("wiring", lambda document: document["wiring"].pop("source"))])
def test_garbled_sizing_fails_before_any_run(name, change, tmp_path):
    printed = []
    with pytest.raises(verify.VerifyError, match=name) as failed:
        verify.verify(sizing_with(tmp_path, change), SPEC, "tt", 1, out=tmp_path / "out", progress=printed.append)
    print(f"verify: {failed.value}")
    assert printed == [] and not (tmp_path / "out").exists()


def test_misses_without_a_sample_fail():
    print("verify: misses of tt alone, with no sample")
    with pytest.raises(verify.VerifyError, match="no mismatch sample"):
        verify.misses_of(SPECIFICATION, [outcome_with(dict(MEASURED))], [], [], list(range(8)))
