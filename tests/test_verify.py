# Verify command

import math
import os
import statistics
from pathlib import Path

import pytest

from clirun import run

from bamboo_tank import verify
from bamboo_tank.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.json"
SPEC = ROOT / "specs" / "cdr_clock.toml"
SPECIFICATION = read_spec(SPEC)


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
    from bamboo_tank import cli
    out = tmp_path_factory.mktemp("verify")
    before = Path.cwd()
    os.chdir(ROOT)
    try:
        print("verify: the short form, tt, two samples, code 0", flush=True)
        status = cli.main(["verify", str(SIZING), "--corners", "tt", "--mc", "2", "--codes", "0", "--out", str(out),
                           "--jobs", "2"])
    finally:
        os.chdir(before)
    return status, out


def test_short_form_writes_its_report(short_run):
    status, out = short_run
    text = (out / verify.REPORT).read_text()
    assert status == 0 and (out / verify.PLOT).stat().st_size > 0
    for heading in ("## Runs", "## Rows at each corner", "## Sub-bands of each code", "## Misses of the tool's own",
                    "## Mismatch spread"):
        assert heading in text
    assert "| tt | 0 |" in text
    assert "| startup_mismatch | min 0.6 V |" in text
    # Fewer than eight codes make no values file for the calibration
    assert not (out / verify.VALUES).exists()


def test_short_form_samples_differ(short_run):
    _, out = short_run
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
    import json
    from bamboo_tank import calibration, prediction
    values = ROOT / "tests" / "cases" / "prediction" / "bands_values.csv"
    comparisons = prediction.compare(json.loads(SIZING.read_text()), prediction.read_values(values))
    path = verify.write_code_values(comparisons, tmp_path / verify.VALUES, "bamboo-tank verify in a test")
    print(f"verify: {path.read_text().splitlines()[0]}")
    assert prediction.read_values(path) == prediction.read_values(values)
    assert calibration.read_bench_values(path)
    assert "written by bamboo-tank verify in a test" in path.read_text().splitlines()[0]
