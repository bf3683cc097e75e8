# Reference runs

from pathlib import Path

import numpy as np
import pytest

from listed import expect_listed

from bamboo_tank import benches, reference
from bamboo_tank.analysis import Band
from bamboo_tank.analysis_startup import Run, Timing, measure_startup
from bamboo_tank.reference import Comparison, ReferenceError, loop_gain, resonance
from bamboo_tank.waveforms import read_waveforms

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.json"
SPEC = ROOT / "specs" / "cdr_clock.toml"
NETLISTS = ROOT / "build" / "netlist"
LEVELS = tuple(round(0.1 * index, 1) for index in range(13))

# Case of the loop-gain comparison
COMPARED_CORNER = "tt"
COMPARED_CODE = 4
COMPARED_VTUNE = 0.0


def tank(conductance, capacitance=300e-15, inductance=3e-9):
    """Frequencies about resonance and the impedance of a parallel G, C and L."""
    frequency = np.linspace(2e9, 8e9, 3001)
    omega = 2 * np.pi * frequency
    return frequency, 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


# Tank admittance

@pytest.mark.parametrize("conductance", [-5e-3, 1e-3])
def test_resonance_against_a_hand_calculation(conductance):
    found = resonance(*tank(conductance))
    hand = 1 / (2 * np.pi * np.sqrt(3e-9 * 300e-15))
    print(f"reference: G {conductance * 1e3:g} mS, resonance {found.frequency / 1e9:.6f} GHz against "
          f"{hand / 1e9:.6f} GHz, rate {found.rate:.6e} 1/s against {-conductance / 600e-15:.6e} 1/s")
    assert found.frequency == pytest.approx(hand, rel=1e-6)
    assert found.capacitance == pytest.approx(300e-15, rel=1e-4)
    assert found.rate == pytest.approx(-conductance / 600e-15, rel=1e-4)


def test_loop_gain_of_known_tanks():
    print("reference: -5 mS against 1 mS gives a loop gain of 6")
    assert loop_gain(resonance(*tank(-5e-3)), resonance(*tank(1e-3))) == pytest.approx(6.0, rel=1e-4)


@pytest.mark.parametrize("enabled, disabled, message", [
    (1e-3, 1e-3, "does not grow about its balanced point"),
    (-5e-3, -1e-3, "does not decay with en low"),
])
def test_loop_gain_of_a_wrong_tank_fails(enabled, disabled, message):
    print(f"reference: {message}")
    with pytest.raises(ReferenceError, match=message):
        loop_gain(resonance(*tank(enabled)), resonance(*tank(disabled)))


def test_sweep_without_the_resonance_fails():
    print("reference: a sweep that stops below the resonance")
    frequency, impedance = tank(1e-3)
    with pytest.raises(ReferenceError, match="0 times"):
        resonance(frequency[:500], impedance[:500])


def test_garbled_sweep_fails():
    print("reference: a sweep with a falling frequency")
    frequency, impedance = tank(1e-3)
    with pytest.raises(ReferenceError, match="rising frequencies"):
        resonance(frequency[::-1], impedance)


# Staircase comparisons

def band(frequencies):
    return Band(7, LEVELS, tuple(frequencies), 1.0, 1.0, 0.6)


FIXED = {level: 5.0e9 + 300e6 * level for level in LEVELS}


@pytest.mark.parametrize("offset, passed", [(0.99e6, True), (1.01e6, False), (-1.01e6, False)])
def test_edge_tolerance(offset, passed):
    print(f"reference: the staircase reads the 0 V edge {offset / 1e6:+g} MHz off")
    frequencies = [FIXED[level] for level in LEVELS]
    frequencies[0] += offset
    # Keep Kvco away from the 0 to 0.1 V step
    frequencies[6:] = [value + 10e6 for value in frequencies[6:]]
    fixed = dict(FIXED)
    fixed.update({level: value for level, value in zip(LEVELS, frequencies) if level >= 0.6})
    found = reference.staircase_comparisons(band(frequencies), fixed)
    edge = found[0]
    print(edge.line())
    assert edge.passed == passed


@pytest.mark.parametrize("share, passed", [(0.0099, True), (0.0101, False)])
def test_kvco_tolerance(share, passed):
    frequencies = [FIXED[level] for level in LEVELS]
    # Make 0.5 to 0.6 V the steepest step, with the staircase reading it share steeper
    frequencies[6:] = [value + 20e6 for value in frequencies[6:]]
    fixed = {level: value for level, value in zip(LEVELS, frequencies)}
    step = frequencies[6] - frequencies[5]
    frequencies[6:] = [value + share * step for value in frequencies[6:]]
    found = reference.staircase_comparisons(band(frequencies), fixed)
    print(found[-1].line())
    assert found[-1].name.endswith("0.5 to 0.6 V") and found[-1].passed == passed


@pytest.mark.parametrize("end", ["bottom", "top"])
def test_steepest_step_at_either_end(end):
    frequencies = [FIXED[level] for level in LEVELS]
    if end == "bottom":
        frequencies[1:] = [value + 30e6 for value in frequencies[1:]]
    else:
        frequencies[-1] += 30e6
    print(f"reference: the steepest step at the {end}")
    assert reference.steepest_step(band(frequencies)) == ((0.0, 0.1) if end == "bottom" else (1.1, 1.2))


def test_missing_fixed_run_fails():
    fixed = {level: value for level, value in FIXED.items() if level != 0.6}
    with pytest.raises(ReferenceError, match="no fixed-vtune run at 0.6 V"):
        reference.staircase_comparisons(band([FIXED[level] for level in LEVELS]), fixed)


def test_relative_comparison_line():
    line = Comparison("Kvco", 101.0, 100.0, 0.01, "MHz/V", relative=True).line()
    print(line)
    assert "tolerance 1 %" in line and line.endswith("ok")


# The core's loop gain, from the start-up bench and from the tank admittance

@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    for name in ("vco_core.spice", "vco_bank.spice"):
        assert (NETLISTS / name).is_file(), f"build/netlist/{name} is missing; run make build"
    settings = benches.bench_settings(SIZING, SPEC)
    return reference.Setup(settings, NETLISTS / "vco_core.spice", NETLISTS / "vco_bank.spice",
                           tmp_path_factory.mktemp("reference"))


def test_startup_loop_gain_against_the_tank_admittance(setup):
    print(f"reference: code {COMPARED_CODE} at vtune {COMPARED_VTUNE:g} V at {COMPARED_CORNER}, start-up bench "
          f"against the ac admittance about the balanced point")
    enabled, disabled, admittance = reference.run_loop_gain(setup, COMPARED_CORNER, COMPARED_CODE, COMPARED_VTUNE)
    print(f"reference: ac loop gain {admittance:.4f}, resonance {enabled.frequency / 1e9:.4f} GHz with en high and "
          f"{disabled.frequency / 1e9:.4f} GHz with en low")

    # Run the start-up bench on that one case
    folder = setup.folder / "startup"
    spiral, core = setup.prepare(folder)
    deck = benches.render_deck("startup", setup.settings, spiral, "standalone", setup.corner(COMPARED_CORNER), core,
                               codes=(COMPARED_CODE,), levels=(COMPARED_VTUNE,), command=reference.COMMAND)
    reference.run_ngspice(folder, "startup.sp", deck)
    enable_at, _, disable_at, _ = benches.startup_times(setup.settings.spec)
    timing = Timing(enable_at, setup.settings.spec.startup.after_enable_ns * 1e-9, disable_at)
    name = f"startup_code{COMPARED_CODE}_vtune{round(COMPARED_VTUNE * 1000)}mv"
    run = measure_startup(name, read_waveforms(folder / f"{name}_enable.txt"),
                          read_waveforms(folder / f"{name}_settled.txt"), timing, benches.SUPPLY,
                          setup.settings.stress_pairs)
    comparison = Comparison("loop gain", run.loop_gain, admittance, reference.LOOP_GAIN_TOLERANCE, "", relative=True)
    print(f"reference: {comparison.line()}")
    expect_listed(comparison.passed, "reference_loop_gain")


# Cheaper benches against the long ones

def case(vpp, gain):
    return Run("case", vpp, 3e-3, (gain - 1) * 1e9, 1e9, 1.5, ("outp", "tail"), 0.6)


@pytest.mark.parametrize("figure, change, passed", [
    ("code 0 upper edge", {"edge": 0.99e6}, True), ("code 0 upper edge", {"edge": 1.01e6}, False),
    ("code 0 swing", {"swing": 1.0099}, True), ("code 0 swing", {"swing": 1.0101}, False),
    ("case swing at 20 ns", {"vpp": 0.9901}, True), ("case swing at 20 ns", {"vpp": 0.9899}, False),
    ("case loop gain", {"gain": 1.0199}, True), ("case loop gain", {"gain": 1.0201}, False),
])
def test_cheap_tolerances(figure, change, passed):
    # Make the first step the steepest, so that a moved upper edge leaves Kvco alone
    frequencies = [FIXED[level] + (20e6 if level > 0 else 0.0) for level in LEVELS]
    cheap_frequencies = list(frequencies)
    cheap_frequencies[-1] += change.get("edge", 0.0)
    long = Band(0, LEVELS, tuple(frequencies), 1.0, 1.0, 0.6)
    cheap = Band(0, LEVELS, tuple(cheap_frequencies), change.get("swing", 1.0), 1.0, 0.6)
    found = reference.cheap_comparisons([long], [cheap], {"case": case(2.0, 5.0)},
                                        {"case": case(2.0 * change.get("vpp", 1.0), 5.0 * change.get("gain", 1.0))})
    chosen = next(comparison for comparison in found if comparison.name == figure)
    print(chosen.line())
    assert chosen.passed == passed
    assert all(comparison.passed for comparison in found if comparison.name != figure)


def test_cheap_runs_without_a_case_fail():
    long = Band(0, LEVELS, tuple(FIXED[level] for level in LEVELS), 1.0, 1.0, 0.6)
    with pytest.raises(ReferenceError, match="lack case"):
        reference.cheap_comparisons([long], [long], {"case": case(2.0, 5.0)}, {})


def test_cheap_comparison_of_a_missing_folder_fails(tmp_path):
    settings = benches.bench_settings(SIZING, SPEC)
    with pytest.raises(ReferenceError, match="cannot read"):
        reference.compare_cheap(settings, tmp_path / "long", tmp_path / "cheap", tmp_path / "a", tmp_path / "b")
