# Pair loop gain against the start-up bench

import math
import re
from pathlib import Path

import numpy as np
import pytest

from listed import expect_listed

from bamboo_tank import sizing_file, tank
from bamboo_tank.sizing_file import wiring_of
from bamboo_tank.reference import Comparison
from bamboo_tank.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pair_loop_gain"
BENCH_LOG = CASES / "startup_tt_post.txt"
REFERENCE_LOG = CASES / "reference_tt_code0_vtune1200mv.txt"
# The benched core's sizing and wiring, which design/sizing.json held when the bench ran
SIZING = ROOT / "tests" / "cases" / "prediction" / "sizing.json"
WIRING = ROOT / "tests" / "cases" / "prediction" / "wiring.json"
SPEC = ROOT / "specs" / "cdr_clock.toml"
KIT = ROOT / "tests" / "cases" / "kit"

# The plan's check of the model's loop gain against the bench
LOOP_GAIN_TOLERANCE = 0.10
# The compared case is the least loop gain of the tt bench, the one that the startup_gain row takes there
CORNER, CODE, VTUNE_MV = "tt", 0, 1200
CODES = range(8)
VTUNE_LEVELS_MV = (0, 1200)
BENCH_LINE = re.compile(r"^startup: startup_code(\d)_vtune(\d+)mv: .*, loop gain ([^,]+), ")
REFERENCE_LINE = re.compile(r"^reference: en (high|low): resonance [-+\d.eE]+ GHz, conductance ([-+\d.eE]+) mS, ")


class CaseError(Exception):
    """A bench or reference log of the case folder that cannot be compared."""


# Case logs

def read_text(path, generator):
    """A log's lines after its first, which must name where it came from and what wrote it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("# ") or generator not in lines[0]:
        raise CaseError(f"{path} does not begin with a line that names {generator}")
    return lines[1:]


def read_bench_log(path):
    """Loop gain of every start-up case of a post log, by code and vtune in mV."""
    gains = {}
    for line in read_text(path, "bamboo_tank.analysis"):
        if not line.startswith("startup: startup_code"):
            continue
        found = BENCH_LINE.match(line)
        if not found:
            raise CaseError(f"{path}: unparsed case line: {line}")
        key = (int(found.group(1)), int(found.group(2)))
        try:
            value = float(found.group(3))
        except ValueError:
            raise CaseError(f"{path}: the loop gain of code {key[0]} at {key[1]} mV is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CaseError(f"{path}: the loop gain of code {key[0]} at {key[1]} mV is not positive: {value}")
        if key in gains:
            raise CaseError(f"{path} holds code {key[0]} at {key[1]} mV twice")
        gains[key] = value
    missing = [(code, level) for code in CODES for level in VTUNE_LEVELS_MV if (code, level) not in gains]
    if missing:
        raise CaseError(f"{path} lacks code {missing[0][0]} at {missing[0][1]} mV")
    return gains


def read_reference_log(path):
    """The differential conductances of the tank with en high and with en low, in S."""
    found = {}
    for line in read_text(path, "bamboo_tank.reference"):
        match = REFERENCE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2)) * 1e-3
    if set(found) != {"high", "low"}:
        raise CaseError(f"{path} lacks the conductance with en {'high' if 'high' not in found else 'low'}")
    return found["high"], found["low"]


# Model

@pytest.fixture(scope="module")
def model_figures():
    """The model's figures of the benched sizing, with its calibration and extracted wiring."""
    print(f"pair loop gain: the model of {SIZING.relative_to(ROOT)} with {WIRING.relative_to(ROOT)}", flush=True)
    spec = read_spec(SPEC)
    document = sizing_file.read_sizing(SIZING)
    point = sizing_file.point_of(document)
    record = document["calibration"]
    # The benched sizing records one calibration capacitance for each inductor state
    states = ("off", "on")
    calibration = tank.Calibration(base=tuple(record["capacitance_ff"][state] * tank.FEMTO for state in states),
                                   swing_factor=tuple(record["swing_factor"][state] for state in states))
    model = tank.TankModel(spec, tank.read_kit(KIT, spec), wiring_of(document, WIRING), calibration)
    return model, point, model.fixed(point), model.figures(point, exact=True)


def model_loop_gain(figures, corner, code, vtune_mv):
    corner_index = figures.corner_names.index(corner)
    level = int(np.flatnonzero(np.isclose(figures.levels * 1000, vtune_mv))[0])
    return float(figures.loop_gain[corner_index, code, 0, level])


# Comparisons

def test_pair_loop_gain_against_the_startup_bench(model_figures):
    _, point, fixed, figures = model_figures
    bench = read_bench_log(BENCH_LOG)
    # Show every case at tt, then compare the one case
    for (code, level), value in sorted(bench.items()):
        density = fixed.tail_current[figures.corner_names.index(CORNER), code] / 2 / point.pair_w_um * 1e6
        print(f"pair loop gain: code {code} at {level} mV, {density:.2f} uA/um: model "
              f"{model_loop_gain(figures, CORNER, code, level):.4f}, bench {value:.4f}")
    comparison = Comparison(f"model loop gain of code {CODE} at {VTUNE_MV} mV at {CORNER}",
                            model_loop_gain(figures, CORNER, CODE, VTUNE_MV), bench[(CODE, VTUNE_MV)],
                            LOOP_GAIN_TOLERANCE, "", relative=True)
    print(f"pair loop gain: {comparison.line().replace('bench', 'model', 1).replace('reference', 'bench', 1)}")
    expect_listed(comparison.passed, "pair_loop_gain")


def test_compared_case_is_the_least_at_tt():
    bench = read_bench_log(BENCH_LOG)
    least = min(bench, key=bench.get)
    print(f"pair loop gain: least at tt is code {least[0]} at {least[1]} mV, {bench[least]:.4f}")
    assert least == (CODE, VTUNE_MV)


def test_pair_conductance_against_the_reference_run(model_figures):
    _, _, fixed, figures = model_figures
    high, low = read_reference_log(REFERENCE_LOG)
    # Each node sees twice the differential conductance, and en high adds gds - gm to it
    measured = 2 * (low - high)
    corner = figures.corner_names.index(CORNER)
    net = float(fixed.transconductance[corner, CODE] - fixed.output_conductance[corner, CODE])
    comparison = Comparison(f"pair gm - gds of code {CODE} at {CORNER}", net * 1e3, measured * 1e3,
                            LOOP_GAIN_TOLERANCE, "mS", relative=True)
    print(f"pair loop gain: {comparison.line().replace('bench', 'model', 1)}, from the ac run's conductances "
          f"{high * 1e3:.5f} mS with en high and {low * 1e3:.5f} mS with en low")
    assert comparison.passed


@pytest.mark.parametrize("model, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_comparison_just_past_ten_percent(model, passed):
    comparison = Comparison("synthetic", model, 1.0, LOOP_GAIN_TOLERANCE, "", relative=True)
    print(f"pair loop gain: {comparison.line()}")
    assert comparison.passed is passed


# Garbled case logs

def edited(tmp_path, source, change):
    path = tmp_path / source.name
    path.write_text(change(source.read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n", 1)[1], "does not begin with a line"),
    (lambda text: re.sub(r"\nstartup: startup_code5_vtune0mv[^\n]*", "", text), "lacks code 5 at 0 mV"),
    (lambda text: text.replace("loop gain 4.13,", "loop gain four,", 1), "code 0 at 1200 mV is not a number"),
    (lambda text: text.replace("loop gain 4.13,", "loop gain -4.13,", 1), "code 0 at 1200 mV is not positive"),
    (lambda text: text.replace("loop gain 4.13,", "loop gain nan,", 1), "code 0 at 1200 mV is not positive"),
    (lambda text: text.replace("startup_code1_vtune0mv", "startup_code0_vtune0mv", 1), "code 0 at 0 mV twice"),
    (lambda text: text.replace(", loop gain 4.668", ", gain 4.668", 1), "unparsed case line"),
])
def test_garbled_bench_log_fails(tmp_path, change, message):
    print(f"pair loop gain: garbled bench log, {message}")
    with pytest.raises(CaseError, match=message):
        read_bench_log(edited(tmp_path, BENCH_LOG, change))


def test_missing_logs_fail(tmp_path):
    print("pair loop gain: missing logs and a reference log without its en low line")
    with pytest.raises(CaseError, match="cannot read"):
        read_bench_log(tmp_path / "post.log")
    with pytest.raises(CaseError, match="cannot read"):
        read_reference_log(tmp_path / "reference.log")
    path = edited(tmp_path, REFERENCE_LOG, lambda text: re.sub(r"\nreference: en low[^\n]*", "", text))
    with pytest.raises(CaseError, match="lacks the conductance with en low"):
        read_reference_log(path)
