# Specification reader and limits

import copy
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bamboo_tank import spec as spec_module
from bamboo_tank.spec import SpecError, compare_with_limits, read_spec

ROOT = Path(__file__).resolve().parent.parent
CLEAN = ROOT / "specs" / "cdr_clock.toml"
LIMITS = ROOT / "signoff" / "vco_core.limits.toml"
CASES = ROOT / "tests" / "cases" / "spec"


def up(value):
    return math.nextafter(float(value), math.inf)


def down(value):
    return math.nextafter(float(value), -math.inf)


# Spec copies

def clean_table():
    return tomllib.loads(CLEAN.read_text())


def toml_value(value):
    """One value in TOML syntax."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"


def dump(table):
    """TOML text of a specification table."""
    lines = [f"{key} = {toml_value(value)}" for key, value in table.items()
             if not isinstance(value, dict) and not (isinstance(value, list) and value and isinstance(value[0], dict))]
    for name, section in table.items():
        if isinstance(section, dict):
            lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in section.items()]
        elif isinstance(section, list) and section and isinstance(section[0], dict):
            for item in section:
                lines += ["", f"[[{name}]]"] + [f"{key} = {toml_value(value)}" for key, value in item.items()]
    return "\n".join(lines) + "\n"


def assign(table, field, value):
    """Set a field such as supply.min_v, bands.fmin (its limit) or corner.tt.vdd_v ('*' for every corner)."""
    parts = field.split(".")
    if parts[0] == "corner":
        for corner in table["corner"]:
            if parts[1] in ("*", corner["name"]):
                corner[parts[2]] = value
        return
    section, key = parts
    target = table[section][key]
    if isinstance(target, dict):
        sense = "min" if "min" in target else "max"
        target[sense] = value
    else:
        table[section][key] = value


def written(tmp_path, changes=None, table=None):
    """A copy of the clean specification with fields changed."""
    table = copy.deepcopy(table if table is not None else clean_table())
    for field, value in (changes or {}).items():
        assign(table, field, value)
    path = tmp_path / "spec.toml"
    path.write_text(dump(table))
    return path


def edited(tmp_path, old, new, source=CLEAN, name="spec.toml", every=False):
    """A copy of a file with one piece of text changed, or every copy of it."""
    text = source.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, -1 if every else 1))
    return path


def run_module(*arguments, cwd):
    """Run python -m bamboo_tank.spec as a subprocess."""
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "bamboo_tank.spec", *map(str, arguments)],
                          cwd=cwd, env=environment, capture_output=True, text=True)


# Clean file

def test_clean_spec_reads():
    print("spec: clean specs/cdr_clock.toml")
    spec = read_spec(CLEAN)
    assert spec.kit == "ihp-sg13g2"
    assert (spec.supply.nominal_v, spec.supply.min_v, spec.supply.max_v) == (1.2, 1.14, 1.26)
    assert (spec.temperature.min_c, spec.temperature.max_c) == (-40, 125)
    assert spec.vtune.levels_v == tuple(round(0.1 * index, 9) for index in range(13))
    assert spec.bands.fmin.sense == "max" and spec.bands.fmin.value == 4.5
    assert spec.bands.fmax.sense == "min" and spec.bands.fmax.value == 6.0
    assert spec.startup.after_enable_ns == 20 and spec.startup.swing.value == 0.6
    assert spec.startup.loop_gain.value == 2.0 and spec.startup.loop_gain_target == 2.5
    assert spec.load.buffer_input_estimated and spec.load.sampler_ff == 50
    assert spec.ibias.current_ua == 50 and spec.ibias.at_temp_c == 27 and spec.ibias.law == "ptat"
    assert [corner.name for corner in spec.corners] == ["tt", "ss", "ff"]
    assert [(c.temp_c, c.res, c.cap) for c in spec.corners] == [(27, "typ", "typ"), (125, "wcs", "wcs"),
                                                                (-40, "bcs", "bcs")]
    assert all(item.stretch == (item.rows[0] in ("phase_noise", "buffer_swing", "device_stress"))
               for item in spec.limits())
    print(f"spec: {len(spec.limits())} limits and {len(spec.corners)} corners read")


def test_spec_is_frozen():
    print("spec: the object cannot be changed")
    spec = read_spec(CLEAN)
    with pytest.raises(AttributeError):
        spec.supply.nominal_v = 1.3


def test_ibias_follows_absolute_temperature():
    print("spec: ibias at the corner temperatures")
    ibias = read_spec(CLEAN).ibias
    for temp_c in (-40, 27, 125):
        print(f"spec: ibias {ibias.at(temp_c):.3f} uA at {temp_c} C")
    assert ibias.at(27) == pytest.approx(50.0)
    assert ibias.at(125) == pytest.approx(50.0 * 398.15 / 300.15)
    assert ibias.at(-40) == pytest.approx(50.0 * 233.15 / 300.15)


def test_module_prints_summary(tmp_path):
    print("spec: python -m bamboo_tank.spec on the clean file")
    result = run_module(CLEAN, cwd=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    for row in spec_module.ROWS:
        assert re.search(rf"^{row} ", result.stdout, re.M), row
    assert "an estimate" in result.stdout and "13 levels of 0.1 V" in result.stdout


# Ranges

# Each case is a field, a value at or just inside its bound that passes, a value just past it that
# fails, the other fields that the passing value needs, and a piece of the failure message.
EDGES = [
    ("supply.nominal_v", "low", 0.9, down(0.9), {"supply.min_v": 0.9, "vtune.max_v": 0.9}, "least allowed value 0.9"),
    ("supply.nominal_v", "high", 1.5, up(1.5), {"supply.max_v": 1.5}, "greatest allowed value 1.5"),
    ("supply.min_v", "low", 0.9, down(0.9), {}, "least allowed value 0.9"),
    ("supply.min_v", "high", 1.2, up(1.2), {}, "above [supply] nominal_v = 1.2 V, so the supply range"),
    ("supply.max_v", "low", 1.2, down(1.2), {}, "below [supply] nominal_v = 1.2 V, so the supply range"),
    ("supply.max_v", "high", 1.5, up(1.5), {}, "greatest allowed value 1.5"),
    ("supply.core_current", "low", 0.1, down(0.1), {}, "least allowed value 0.1 mA"),
    ("supply.core_current", "high", 20.0, up(20.0), {}, "greatest allowed value 20 mA"),
    ("temperature.min_c", "low", -55.0, down(-55.0), {}, "least allowed value -55 C"),
    ("temperature.min_c", "high", 125.0, up(125.0), {"corner.*.temp_c": 125}, "above [temperature] max_c = 125 C"),
    ("temperature.max_c", "low", -40.0, down(-40.0), {"corner.*.temp_c": -40}, "above [temperature] max_c"),
    ("temperature.max_c", "high", 150.0, up(150.0), {}, "greatest allowed value 150 C"),
    ("vtune.min_v", "low", 0.0, down(0.0), {}, "least allowed value 0 V"),
    ("vtune.min_v", "high", down(1.2), 1.2, {}, "not below [vtune] max_v = 1.2 V"),
    ("vtune.max_v", "low", up(0.0), 0.0, {}, "not below [vtune] max_v = 0 V"),
    ("vtune.max_v", "high", 1.2, up(1.2), {}, "above [supply] nominal_v = 1.2 V"),
    ("vtune.levels", "low", 2, 1, {}, "least allowed value 2"),
    ("vtune.levels", "high", 25, 26, {}, "greatest allowed value 25"),
    ("ibias.current_ua", "low", 1.0, down(1.0), {}, "least allowed value 1 uA"),
    ("ibias.current_ua", "high", 500.0, up(500.0), {}, "greatest allowed value 500 uA"),
    ("ibias.at_temp_c", "low", -55.0, down(-55.0), {}, "least allowed value -55 C"),
    ("ibias.at_temp_c", "high", 150.0, up(150.0), {}, "greatest allowed value 150 C"),
    ("load.buffer_input_ff", "low", 0.0, down(0.0), {}, "least allowed value 0 fF"),
    ("load.buffer_input_ff", "high", 500.0, up(500.0), {}, "greatest allowed value 500 fF"),
    ("load.sampler_ff", "low", 0.0, down(0.0), {}, "least allowed value 0 fF"),
    ("load.sampler_ff", "high", 500.0, up(500.0), {}, "greatest allowed value 500 fF"),
    ("bands.fmin", "low", 1.0, down(1.0), {}, "least allowed value 1 GHz"),
    ("bands.fmin", "high", down(6.0), 6.0, {"stretch.phase_noise_carrier_ghz": 6.0}, "not below [bands] fmax = 6"),
    ("bands.fmax", "low", up(4.5), 4.5, {"stretch.phase_noise_carrier_ghz": 4.5}, "not below [bands] fmax = 4.5"),
    ("bands.fmax", "high", 30.0, up(30.0), {}, "greatest allowed value 30 GHz"),
    ("bands.overlap", "low", 0.0, down(0.0), {}, "least allowed value 0 %"),
    ("bands.overlap", "high", 100.0, up(100.0), {}, "greatest allowed value 100 %"),
    ("bands.spacing", "low", 0.0, down(0.0), {}, "least allowed value 0 %"),
    ("bands.spacing", "high", 100.0, up(100.0), {}, "greatest allowed value 100 %"),
    ("bands.kvco", "low", 10.0, down(10.0), {}, "least allowed value 10 MHz/V"),
    ("bands.kvco", "high", 5000.0, up(5000.0), {}, "greatest allowed value 5000 MHz/V"),
    ("startup.after_enable_ns", "low", 1.0, down(1.0), {}, "least allowed value 1 ns"),
    ("startup.after_enable_ns", "high", 1000.0, up(1000.0), {}, "greatest allowed value 1000 ns"),
    ("startup.swing", "low", 0.01, down(0.01), {}, "least allowed value 0.01 V"),
    ("startup.swing", "high", 6.0, up(6.0), {}, "greatest allowed value 6 V"),
    ("startup.mismatch_samples", "low", 1, 0, {}, "least allowed value 1"),
    ("startup.mismatch_samples", "high", 1000, 1001, {}, "greatest allowed value 1000"),
    ("startup.loop_gain", "low", 1.0, down(1.0), {}, "least allowed value 1"),
    ("startup.loop_gain", "high", 10.0, up(10.0), {"startup.loop_gain_target": 10.0}, "greatest allowed value 10"),
    ("startup.loop_gain_target", "low", 2.0, down(2.0), {}, "below [startup] loop_gain = 2"),
    ("startup.loop_gain_target", "high", 10.0, up(10.0), {}, "greatest allowed value 10"),
    ("stretch.phase_noise", "low", -200.0, down(-200.0), {}, "least allowed value -200 dBc/Hz"),
    ("stretch.phase_noise", "high", -20.0, up(-20.0), {}, "greatest allowed value -20 dBc/Hz"),
    ("stretch.phase_noise_carrier_ghz", "low", 4.5, down(4.5), {}, "below [bands] fmin = 4.5 GHz"),
    ("stretch.phase_noise_carrier_ghz", "high", 6.0, up(6.0), {}, "above [bands] fmax = 6 GHz"),
    ("stretch.phase_noise_offset_mhz", "low", 0.001, down(0.001), {}, "least allowed value 0.001 MHz"),
    ("stretch.phase_noise_offset_mhz", "high", 100.0, up(100.0), {}, "greatest allowed value 100 MHz"),
    ("stretch.buffer_swing", "low", 1.0, down(1.0), {}, "least allowed value 1 mV"),
    ("stretch.buffer_swing", "high", 2400.0, up(2400.0), {}, "greatest allowed value 2400 mV"),
    ("stretch.device_stress", "low", 0.5, down(0.5), {}, "least allowed value 0.5 V"),
    ("stretch.device_stress", "high", 3.0, up(3.0), {}, "greatest allowed value 3 V"),
    ("corner.tt.vdd_v", "low", 1.14, down(1.14), {}, "corner tt vdd_v = 1.13999"),
    ("corner.tt.vdd_v", "high", 1.26, up(1.26), {}, "above [supply] max_v = 1.26 V"),
    ("corner.ss.temp_c", "low", -40, down(-40.0), {}, "below [temperature] min_c = -40 C"),
    ("corner.ff.temp_c", "high", 125, up(125.0), {}, "corner ff temp_c = 125.00000000000001 C is above"),
]
EDGE_IDS = [f"{field}-{side}" for field, side, *_ in EDGES]


@pytest.mark.parametrize("field, side, inside, past, companions, message", EDGES, ids=EDGE_IDS)
def test_value_at_bound_passes(tmp_path, field, side, inside, past, companions, message):
    print(f"range: {field} = {inside!r} at its {side} bound passes")
    spec = read_spec(written(tmp_path, {**companions, field: inside}))
    if not field.startswith("corner"):
        section, key = field.split(".")
        value = getattr(getattr(spec, section), key)
        assert getattr(value, "value", value) == inside


@pytest.mark.parametrize("field, side, inside, past, companions, message", EDGES, ids=EDGE_IDS)
def test_value_past_bound_fails(tmp_path, field, side, inside, past, companions, message):
    print(f"range: {field} = {past!r} past its {side} bound fails")
    with pytest.raises(SpecError, match=re.escape(message)):
        read_spec(written(tmp_path, {**companions, field: past}))


def test_every_number_has_both_bounds_tested():
    print("range: every numeric key of the reader has a low and a high case")
    fields = {f"{section}.{key}" for section, rules in spec_module.SECTIONS.items()
              for key, rule in rules.items() if rule.kind in ("number", "whole", "limit")}
    fields |= {f"corner.{key}" for key, rule in spec_module.CORNER.items() if rule.kind == "number"}
    tested = {(re.sub(r"^corner\.\w+\.", "corner.", field), side) for field, side, *_ in EDGES}
    assert {(field, side) for field in fields for side in ("low", "high")} == tested


@pytest.mark.parametrize("low, high", [(125.0, 124.0), (124.0, 125.0)])
def test_temperature_order_both_ways(tmp_path, low, high):
    print(f"range: temperature min_c {low} against max_c {high}")
    path = written(tmp_path, {"temperature.min_c": low, "temperature.max_c": high, "corner.*.temp_c": 124.0})
    if low > high:
        with pytest.raises(SpecError, match=r"min_c = 125 C is above \[temperature\] max_c = 124 C"):
            read_spec(path)
    else:
        assert read_spec(path).temperature.max_c == high


@pytest.mark.parametrize("nominal, message", [
    (1.1, "min_v = 1.14 V is above [supply] nominal_v = 1.1 V, so the supply range does not contain"),
    (1.3, "max_v = 1.26 V is below [supply] nominal_v = 1.3 V, so the supply range does not contain"),
])
def test_nominal_outside_supply_range_fails(tmp_path, nominal, message):
    print(f"range: nominal supply {nominal} V outside 1.14 to 1.26 V")
    with pytest.raises(SpecError, match=re.escape(message)):
        read_spec(written(tmp_path, {"supply.nominal_v": nominal, "vtune.max_v": 1.0}))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_number_not_finite_fails(tmp_path, value):
    print(f"range: supply nominal_v = {value}")
    with pytest.raises(SpecError, match="not a finite number"):
        read_spec(written(tmp_path, {"supply.nominal_v": value}))


# Types, keys and kit

def remove(table, field):
    parts = field.split(".")
    del (table[parts[0]] if len(parts) > 1 else table)[parts[-1]]
    return table


TABLE_CASES = [
    ("kit", lambda t: t.update(kit="nokit"), "kit 'nokit' is not supported, only 'ihp-sg13g2'"),
    ("kit type", lambda t: t.update(kit=1), "kit must be a text"),
    ("kit missing", lambda t: remove(t, "kit"), "missing key kit"),
    ("section missing", lambda t: remove(t, "stretch"), "missing section stretch"),
    ("corner missing", lambda t: remove(t, "corner"), "missing section corner"),
    ("unknown section", lambda t: t.update(extra={"value": 1.0}), "unknown section extra"),
    ("unknown top key", lambda t: t.update(colour=1), "unknown key colour"),
    ("section not a table", lambda t: t.update(supply=1.2), "[supply] is not a table"),
    ("unknown key", lambda t: t["vtune"].update(step_v=0.1), "[vtune] has unknown key step_v"),
    ("missing key", lambda t: remove(t, "vtune.levels"), "[vtune] lacks levels"),
    ("bool number", lambda t: t["supply"].update(nominal_v=True), "[supply] nominal_v is not a number: True"),
    ("text number", lambda t: t["supply"].update(nominal_v="1.2"), "[supply] nominal_v is not a number: '1.2'"),
    ("float count", lambda t: t["vtune"].update(levels=13.0), "[vtune] levels must be a whole number"),
    ("text flag", lambda t: t["load"].update(buffer_input_estimated="yes"), "must be true or false"),
    ("number law", lambda t: t["ibias"].update(law=1), "[ibias] law must be a text"),
    ("unknown law", lambda t: t["ibias"].update(law="constant"), "'constant', which is not one of ptat"),
    ("limit as number", lambda t: t["bands"].update(fmin=4.5), "[bands] fmin must be a table"),
    ("limit sense", lambda t: t["bands"].update(fmin={"min": 4.5, "unit": "GHz", "rows": ["coverage_low"]}),
     "[bands] fmin is a max limit, so it takes max and not min"),
    ("limit value missing", lambda t: remove(t["bands"], "fmin.max"), "[bands] fmin lacks max"),
    ("limit unit missing", lambda t: remove(t["bands"], "fmin.unit"), "[bands] fmin lacks unit"),
    ("limit unknown key", lambda t: t["bands"]["fmin"].update(typical=5.0), "[bands] fmin has unknown key typical"),
    ("limit unit", lambda t: t["bands"]["fmin"].update(unit="MHz"), "fmin unit is 'MHz' and must be 'GHz'"),
    ("limit text", lambda t: t["bands"]["kvco"].update(max="400"), "[bands] kvco max is not a number"),
    ("unitless limit", lambda t: t["startup"]["loop_gain"].update(unit="V"), "loop_gain has unknown key unit"),
    ("rows not list", lambda t: t["bands"]["kvco"].update(rows="kvco"), "kvco rows must be a list"),
    ("rows empty", lambda t: t["bands"]["kvco"].update(rows=[]), "kvco rows must be a list"),
    ("unknown row", lambda t: t["bands"]["kvco"].update(rows=["kvco_peak"]), "names row 'kvco_peak'"),
    ("row twice", lambda t: t["bands"]["spacing"].update(rows=["spacing", "kvco"]),
     "row kvco is named by more than one limit"),
    ("row unnamed", lambda t: t["startup"]["swing"].update(rows=["startup"]), "no limit names row startup_mismatch"),
    ("corner not list", lambda t: t.update(corner={"name": "tt"}), "[[corner]] tables"),
    ("corner empty", lambda t: t.update(corner=[]), "[[corner]] tables"),
    ("corner key missing", lambda t: remove(t["corner"][1], "cap"), "[[corner]] 2 lacks cap"),
    ("corner unknown key", lambda t: t["corner"][0].update(vtune=0.6), "[[corner]] 1 has unknown key vtune"),
    ("corner process", lambda t: t["corner"][2].update(process="fast"), "'fast', which is not one of tt, ss, ff"),
    ("corner res", lambda t: t["corner"][0].update(res="max"), "'max', which is not one of typ, wcs, bcs"),
    ("corner cap", lambda t: t["corner"][0].update(cap=1), "[[corner]] 1 cap must be a text"),
    ("corner twice", lambda t: t["corner"][1].update(name="tt"), "corner tt is given twice"),
    ("corner vdd type", lambda t: t["corner"][0].update(vdd_v="1.2"), "[[corner]] 1 vdd_v is not a number"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in TABLE_CASES],
                         ids=[case[0] for case in TABLE_CASES])
def test_bad_table_fails(tmp_path, change, message):
    print(f"reader: expects {message!r}")
    table = clean_table()
    change(table)
    with pytest.raises(SpecError, match=re.escape(message)):
        read_spec(written(tmp_path, table=table))


def test_missing_file_fails(tmp_path):
    print("reader: missing file")
    with pytest.raises(SpecError, match="cannot read .*absent.toml"):
        read_spec(tmp_path / "absent.toml")


def test_garbled_toml_fails():
    print("reader: garbled TOML")
    with pytest.raises(SpecError, match="garbled.toml is not TOML"):
        read_spec(CASES / "garbled.toml")


def test_binary_file_fails(tmp_path):
    print("reader: a file that is not text")
    path = tmp_path / "spec.toml"
    path.write_bytes(b"kit = \"\xff\xfe\"\n")
    with pytest.raises(SpecError, match="not text"):
        read_spec(path)


def test_empty_file_fails(tmp_path):
    print("reader: empty file")
    path = tmp_path / "spec.toml"
    path.write_text("")
    with pytest.raises(SpecError, match="missing key kit"):
        read_spec(path)


# Command line

@pytest.mark.parametrize("name, make, message", [
    ("missing", lambda folder: folder / "absent.toml", "cannot read"),
    ("garbled", lambda folder: CASES / "garbled.toml", "is not TOML"),
    ("nokit", lambda folder: edited(folder, 'kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit 'nokit' is not supported"),
    ("range", lambda folder: edited(folder, "max_v = 1.26", "max_v = 1.1"), "so the supply range does not contain"),
    ("unknown key", lambda folder: edited(folder, "levels = 13", "levels = 13\nstep_v = 0.1"), "unknown key step_v"),
])
def test_module_exits_2_with_one_message(tmp_path, name, make, message):
    print(f"cli: {name} file exits 2")
    path = make(tmp_path)
    before = sorted(tmp_path.iterdir())
    result = run_module(path, cwd=tmp_path)
    print(f"cli: stderr {result.stderr.strip()}")
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and message in result.stderr
    assert sorted(tmp_path.iterdir()) == before


@pytest.mark.parametrize("arguments", [[], ["a.toml", "b.toml"], ["--limits"], ["a.toml", "--other", "b"]])
def test_module_usage_exits_2(tmp_path, arguments):
    print(f"cli: arguments {arguments}")
    result = run_module(*arguments, cwd=tmp_path)
    assert result.returncode == 2 and result.stderr.startswith("usage:")


def test_reader_writes_nothing(tmp_path):
    print("reader: no file appears beside a clean or a garbled spec")
    good = edited(tmp_path, "", "", name="good.toml")
    bad = edited(tmp_path, "[vtune]", "[vtune", name="bad.toml")
    before = sorted(tmp_path.iterdir())
    read_spec(good)
    with pytest.raises(SpecError):
        read_spec(bad)
    assert run_module(good, cwd=tmp_path).returncode == 0
    assert run_module(bad, cwd=tmp_path).returncode == 2
    assert run_module(good, "--limits", LIMITS, cwd=tmp_path).returncode == 0
    assert sorted(tmp_path.iterdir()) == before


# Locked limits

LOCKED = tomllib.loads(LIMITS.read_text())


@pytest.mark.parametrize("row", LOCKED["spec"], ids=[row["name"] for row in LOCKED["spec"]])
def test_limit_equals_locked_row(row):
    sense = "min" if "min" in row else "max"
    item = read_spec(CLEAN).row(row["name"])
    assert item is not None, f"{row['name']} has no limit in the specification"
    print(f"limits: {row['name']} specification {item.sense} {item.value}, locked {sense} {row[sense]}, "
          f"difference {item.value - row[sense]:g}")
    assert (item.sense, item.value) == (sense, row[sense])


def test_corners_equal_locked_corners():
    spec = read_spec(CLEAN)
    mine = [(c.name, c.process, c.vdd_v, c.temp_c, c.res, c.cap) for c in spec.corners]
    theirs = [(c["name"], c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in LOCKED["corner"]]
    print(f"limits: corners {mine}")
    assert mine == theirs


def test_comparison_of_clean_files_is_empty():
    print("limits: compare_with_limits on the clean specification")
    differences = compare_with_limits(read_spec(CLEAN), LIMITS)
    for difference in differences:
        print(f"limits: {difference}")
    assert differences == []


# One limit changed in a copy of the specification, up and down
CHANGED = [
    ("fmin = { max = 4.5,", ["4.4", "4.6"], ["coverage_low"]),
    ("fmax = { min = 6.0,", ["5.9", "6.1"], ["coverage_high"]),
    ("overlap = { min = 10.0,", ["9.9", "10.1"], ["overlap"]),
    ("spacing = { max = 25.0,", ["24.0", "26.0"], ["spacing"]),
    ("kvco = { max = 400.0,", ["399.0", "401.0"], ["kvco"]),
    ("core_current = { max = 4.0,", ["3.9", "4.1"], ["core_current"]),
    ("swing = { min = 0.6,", ["0.59", "0.61"], ["startup", "startup_mismatch"]),
    ("loop_gain = { min = 2.0,", ["1.9", "2.1"], ["startup_gain"]),
    ("phase_noise = { max = -105.0,", ["-106.0", "-104.0"], ["phase_noise"]),
    ("buffer_swing = { min = 300.0,", ["290.0", "310.0"], ["buffer_swing"]),
    ("device_stress = { max = 1.5,", ["1.4", "1.6"], ["device_stress"]),
]


@pytest.mark.parametrize("old, new, rows", [(old, re.sub(r"-?[\d.]+,$", f"{value},", old), rows)
                                            for old, values, rows in CHANGED for value in values])
def test_changed_limit_makes_comparison_fail(tmp_path, old, new, rows):
    print(f"limits: {old!r} becomes {new!r}")
    differences = compare_with_limits(read_spec(edited(tmp_path, old, new)), LIMITS)
    for difference in differences:
        print(f"limits: {difference}")
    assert [(item.row, item.what) for item in differences] == [(row, "the limit") for row in rows]


def test_changed_samples_make_comparison_fail(tmp_path):
    print("limits: 10 mismatch samples become 20")
    path = edited(tmp_path, "mismatch_samples = 10", "mismatch_samples = 20")
    differences = compare_with_limits(read_spec(path), LIMITS)
    assert [(item.row, item.what, item.spec, item.limits) for item in differences] == [
        ("startup_mismatch", "the sample count", 20, 10)]


def test_changed_corner_makes_comparison_fail(tmp_path):
    print("limits: the ss corner at 120 C")
    path = edited(tmp_path, "temp_c = 125", "temp_c = 120")
    differences = compare_with_limits(read_spec(path), LIMITS)
    assert [(item.row, item.what, item.spec, item.limits) for item in differences] == [
        ("corner ss", "temp_c", 120, 125)]


KVCO_ROW = 'name = "kvco"\nfigure = "bands.kvco_max_mhz_per_v"\nmax = 400\nunit = "MHz/V"\n'
NOISE_ROW = 'unit = "dBc/Hz"\ncell = "vco_core"\nstretch = true\n'
LIMITS_CHANGED = [
    ("sense", KVCO_ROW, KVCO_ROW.replace("max =", "min ="), [("kvco", "the sense")]),
    ("unit", KVCO_ROW, KVCO_ROW.replace("MHz/V", "GHz/V"), [("kvco", "the unit")]),
    ("value", KVCO_ROW, KVCO_ROW.replace("400", "380"), [("kvco", "the limit")]),
    ("stretch", NOISE_ROW, NOISE_ROW.replace("stretch = true\n", ""), [("phase_noise", "stretch")]),
    ("stretch number", NOISE_ROW, NOISE_ROW.replace("true", "1"), [("phase_noise", "stretch")]),
    ("samples", "samples = 10", "samples = 12", [("startup_mismatch", "the sample count")]),
    ("kit", 'kit = "ihp-sg13g2"', 'kit = "nokit"', [("kit", "the kit")]),
    ("row dropped", KVCO_ROW, 'name = "kvco_peak"\nfigure = "bands.kvco_max_mhz_per_v"\nmax = 400\nunit = "MHz/V"\n',
     [("kvco_peak", "the row"), ("kvco", "the row")]),
    ("corner renamed", 'name = "ff"\nprocess = "ff"', 'name = "fs"\nprocess = "ff"',
     [("corner fs", "the corner"), ("corner ff", "the corner")]),
    ("corner supply", "vdd = 1.2\ntemp = 27", "vdd = 1.26\ntemp = 27", [("corner tt", "vdd_v")]),
    ("corner key dropped", 'res = "wcs"\n', "", [("corner ss", "res")]),
]


@pytest.mark.parametrize("old, new, expected", [case[1:] for case in LIMITS_CHANGED],
                         ids=[case[0] for case in LIMITS_CHANGED])
def test_changed_locked_file_makes_comparison_fail(tmp_path, old, new, expected):
    limits = edited(tmp_path, old, new, source=LIMITS, name="limits.toml")
    differences = compare_with_limits(read_spec(CLEAN), limits)
    for difference in differences:
        print(f"limits: {difference}")
    assert [(item.row, item.what) for item in differences] == expected


@pytest.mark.parametrize("name, make, message", [
    ("missing", lambda folder: folder / "absent.toml", "cannot read"),
    ("garbled", lambda folder: edited(folder, "[[spec]]", "[[spec]", source=LIMITS, name="limits.toml"), "not TOML"),
    ("no sense", lambda folder: CASES / "limits_without_sense.toml", "row kvco must have exactly one of min and max"),
    ("both senses", lambda folder: edited(folder, "max = 400\n", "max = 400\nmin = 0\n", source=LIMITS,
                                          name="limits.toml"), "row kvco must have exactly one of min and max"),
    ("text value", lambda folder: edited(folder, "max = 400", 'max = "400"', source=LIMITS, name="limits.toml"),
     "row kvco max is not a number"),
    ("no rows", lambda folder: edited(folder, "[[spec]]", "[[check]]", source=LIMITS, name="limits.toml",
                                           every=True),
     "has no [[spec]] rows"),
    ("no corners", lambda folder: edited(folder, "[[corner]]", "[[case]]", source=LIMITS,
                                              name="limits.toml", every=True),
     "has no [[corner]] tables"),
    ("nameless row", lambda folder: edited(folder, 'name = "kvco"\n', "", source=LIMITS, name="limits.toml"),
     "has no name"),
])
def test_bad_locked_file_fails(tmp_path, name, make, message):
    print(f"limits: {name} locked file raises")
    with pytest.raises(SpecError, match=re.escape(message)):
        compare_with_limits(read_spec(CLEAN), make(tmp_path))


def test_module_reports_differences(tmp_path):
    print("cli: --limits with one changed limit exits 1")
    path = edited(tmp_path, "kvco = { max = 400.0,", "kvco = { max = 410.0,")
    result = run_module(path, "--limits", LIMITS, cwd=tmp_path)
    print(result.stdout.splitlines()[-2:])
    assert result.returncode == 1
    assert "differs: kvco: the limit is 410 in the specification and 400 in the limits" in result.stdout
    clean = run_module(CLEAN, "--limits", LIMITS, cwd=tmp_path)
    assert clean.returncode == 0 and "every row equals" in clean.stdout
