# Specification reader

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from bamboo_tank.arguments import module_parser, parse
from bamboo_tank.tomlfile import load_toml

KIT = "ihp-sg13g2"

# Rows of signoff/vco_core.limits.toml that the specification carries
ROWS = (
    "coverage_low", "coverage_high", "overlap", "spacing", "kvco", "core_current",
    "startup", "startup_gain", "startup_mismatch", "phase_noise", "buffer_swing", "device_stress",
)

# Limits row whose count of mismatch samples the specification holds
SAMPLED_ROW = "startup_mismatch"

# Reference current laws that the benches model
LAWS = {"ptat": "proportional to absolute temperature"}


class SpecError(Exception):
    """A specification or limits file that cannot be used."""


@dataclass(frozen=True)
class Rule:
    """Type and allowed range of one key.

    A bound is a number or the dotted name of another key, such as
    "vtune.max_v". An open bound excludes its own value.
    """
    kind: str
    low: object = None
    high: object = None
    unit: str = ""
    sense: str = ""
    choices: tuple = ()
    low_open: bool = False
    high_open: bool = False
    note: str = ""


def number(low, high, unit, **options):
    return Rule("number", low, high, unit, **options)


def whole(low, high, unit=""):
    return Rule("whole", low, high, unit)


def limit(sense, low, high, unit, **options):
    return Rule("limit", low, high, unit, sense=sense, **options)


def text(*choices):
    return Rule("text", choices=choices)


FLAG = Rule("flag")
NAME = Rule("text")

# Keys and allowed ranges
# The supply range is that of the kit's lv devices, whose drain-source maximum is 1.5 V.
# Each vtune level adds a settling window to every bands transient, hence the cap on levels.
SUPPLY_NOTE = "so the supply range does not contain the nominal supply"
SECTIONS = {
    "supply": {
        "nominal_v": number(0.9, 1.5, "V"),
        "min_v": number(0.9, "supply.nominal_v", "V", note=SUPPLY_NOTE),
        "max_v": number("supply.nominal_v", 1.5, "V", note=SUPPLY_NOTE),
        "core_current": limit("max", 0.1, 20.0, "mA"),
    },
    "temperature": {
        "min_c": number(-55.0, "temperature.max_c", "C"),
        "max_c": number("temperature.min_c", 150.0, "C"),
    },
    "vtune": {
        "min_v": number(0.0, "vtune.max_v", "V", high_open=True),
        "max_v": number("vtune.min_v", "supply.nominal_v", "V", low_open=True),
        "levels": whole(2, 25),
    },
    "ibias": {
        "current_ua": number(1.0, 500.0, "uA"),
        "at_temp_c": number(-55.0, 150.0, "C"),
        "law": text(*LAWS),
    },
    "load": {
        "buffer_input_ff": number(0.0, 500.0, "fF"),
        "buffer_input_estimated": FLAG,
        "sampler_ff": number(0.0, 500.0, "fF"),
    },
    "bands": {
        "fmin": limit("max", 1.0, "bands.fmax", "GHz", high_open=True),
        "fmax": limit("min", "bands.fmin", 30.0, "GHz", low_open=True),
        "overlap": limit("min", 0.0, 100.0, "%"),
        "spacing": limit("max", 0.0, 100.0, "%"),
        "kvco": limit("max", 10.0, 5000.0, "MHz/V"),
    },
    "startup": {
        "after_enable_ns": number(1.0, 1000.0, "ns"),
        "swing": limit("min", 0.01, 6.0, "V"),
        "mismatch_samples": whole(1, 1000),
        "loop_gain": limit("min", 1.0, 10.0, ""),
        "loop_gain_target": number("startup.loop_gain", 10.0, ""),
    },
    "stretch": {
        "phase_noise": limit("max", -200.0, -20.0, "dBc/Hz"),
        "phase_noise_carrier_ghz": number("bands.fmin", "bands.fmax", "GHz"),
        "phase_noise_offset_mhz": number(0.001, 100.0, "MHz"),
        "buffer_swing": limit("min", 1.0, 2400.0, "mV"),
        "device_stress": limit("max", 0.5, 3.0, "V"),
    },
}
CORNER = {
    "name": NAME,
    "process": text("tt", "ss", "ff", "sf", "fs"),
    "vdd_v": number("supply.min_v", "supply.max_v", "V"),
    "temp_c": number("temperature.min_c", "temperature.max_c", "C"),
    "res": text("typ", "wcs", "bcs"),
    "cap": text("typ", "wcs", "bcs"),
}


@dataclass(frozen=True)
class Limit:
    key: str
    sense: str
    value: float
    unit: str
    rows: tuple
    stretch: bool

    def __str__(self):
        return f"{self.sense} {show(self.value)} {self.unit}".rstrip()


@dataclass(frozen=True)
class Supply:
    nominal_v: float
    min_v: float
    max_v: float
    core_current: Limit


@dataclass(frozen=True)
class Temperature:
    min_c: float
    max_c: float


@dataclass(frozen=True)
class Vtune:
    min_v: float
    max_v: float
    levels: int

    @property
    def step_v(self):
        return (self.max_v - self.min_v) / (self.levels - 1)

    @property
    def levels_v(self):
        return tuple(round(self.min_v + index * self.step_v, 9) for index in range(self.levels))


@dataclass(frozen=True)
class Ibias:
    current_ua: float
    at_temp_c: float
    law: str

    def at(self, temp_c):
        """Reference current in uA at temp_c, proportional to absolute temperature."""
        return self.current_ua * (temp_c + 273.15) / (self.at_temp_c + 273.15)


@dataclass(frozen=True)
class Load:
    buffer_input_ff: float
    buffer_input_estimated: bool
    sampler_ff: float


@dataclass(frozen=True)
class Bands:
    fmin: Limit
    fmax: Limit
    overlap: Limit
    spacing: Limit
    kvco: Limit


@dataclass(frozen=True)
class Startup:
    after_enable_ns: float
    swing: Limit
    mismatch_samples: int
    loop_gain: Limit
    loop_gain_target: float


@dataclass(frozen=True)
class Stretch:
    phase_noise: Limit
    phase_noise_carrier_ghz: float
    phase_noise_offset_mhz: float
    buffer_swing: Limit
    device_stress: Limit


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float
    res: str
    cap: str


@dataclass(frozen=True)
class Spec:
    path: str
    kit: str
    supply: Supply
    temperature: Temperature
    vtune: Vtune
    ibias: Ibias
    load: Load
    bands: Bands
    startup: Startup
    stretch: Stretch
    corners: tuple

    def limits(self):
        """Every limit, in file order."""
        found = []
        for section in SECTIONS:
            for key, rule in SECTIONS[section].items():
                if rule.kind == "limit":
                    found.append(getattr(getattr(self, section), key))
        return tuple(found)

    def row(self, name):
        """The limit that matches a row of the limits file, or None."""
        for item in self.limits():
            if name in item.rows:
                return item
        return None


CLASSES = {
    "supply": Supply, "temperature": Temperature, "vtune": Vtune, "ibias": Ibias,
    "load": Load, "bands": Bands, "startup": Startup, "stretch": Stretch,
}


def show(value):
    """A number as it would be written, exact enough to tell neighbours apart."""
    if isinstance(value, str):
        return value
    if isinstance(value, bool):
        return str(value).lower()
    if not isinstance(value, (int, float)):
        return repr(value)
    if float(value).is_integer() and abs(value) < 1e15:
        return str(int(value))
    return repr(float(value))


# Types

def typed(where, value, rule):
    """Check the type of one value and return it."""
    if rule.kind in ("number", "whole"):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{where} is not a number: {value!r}")
        if not math.isfinite(value):
            raise SpecError(f"{where} is not a finite number: {value!r}")
        if rule.kind == "whole" and not isinstance(value, int):
            raise SpecError(f"{where} must be a whole number: {value!r}")
        return value
    if rule.kind == "flag":
        if not isinstance(value, bool):
            raise SpecError(f"{where} must be true or false: {value!r}")
        return value
    if not isinstance(value, str) or not value:
        raise SpecError(f"{where} must be a text: {value!r}")
    if rule.choices and value not in rule.choices:
        raise SpecError(f"{where} is {value!r}, which is not one of {', '.join(rule.choices)}")
    return value


def limit_value(where, key, table, rule, stretch):
    """Check one inline limit table and return its Limit."""
    other = "min" if rule.sense == "max" else "max"
    if not isinstance(table, dict):
        raise SpecError(f"{where} must be a table such as {{ {rule.sense} = ..., rows = [...] }}")
    if other in table:
        raise SpecError(f"{where} is a {rule.sense} limit, so it takes {rule.sense} and not {other}")
    keys = {rule.sense, "rows"} | ({"unit"} if rule.unit else set())
    missing, extra = keys - set(table), set(table) - keys
    if missing:
        raise SpecError(f"{where} lacks {sorted(missing)[0]}")
    if extra:
        raise SpecError(f"{where} has unknown key {sorted(extra)[0]}")
    value = typed(f"{where} {rule.sense}", table[rule.sense], number(None, None, rule.unit))
    if rule.unit and table["unit"] != rule.unit:
        raise SpecError(f"{where} unit is {table['unit']!r} and must be {rule.unit!r}")
    rows = table["rows"]
    if not isinstance(rows, list) or not rows or not all(isinstance(row, str) for row in rows):
        raise SpecError(f"{where} rows must be a list of row names")
    for row in rows:
        if row not in ROWS:
            raise SpecError(f"{where} names row {row!r}, which is not a row of the specification")
    return Limit(key, rule.sense, value, rule.unit, tuple(rows), stretch)


def keys_of(where, table, rules):
    """Check that a table holds exactly the expected keys."""
    if not isinstance(table, dict):
        raise SpecError(f"{where} is not a table")
    missing, extra = set(rules) - set(table), set(table) - set(rules)
    if missing:
        raise SpecError(f"{where} lacks {sorted(missing)[0]}")
    if extra:
        raise SpecError(f"{where} has unknown key {sorted(extra)[0]}")


# Ranges

def bound(values, edge):
    """The value and name of a bound, which is a number or another key."""
    if isinstance(edge, str):
        section, key = edge.split(".")
        return values[edge], f"[{section}] {key} = {show(values[edge])}"
    return edge, None


def in_range(where, value, rule, values):
    """Check a value against its rule's range."""
    unit = f" {rule.unit}" if rule.unit else ""
    note = f", {rule.note}" if rule.note else ""
    low, low_name = bound(values, rule.low)
    high, high_name = bound(values, rule.high)
    if value < low or (rule.low_open and value == low):
        if low_name:
            relation = "is not above" if rule.low_open else "is below"
            raise SpecError(f"{where} = {show(value)}{unit} {relation} {low_name}{unit}{note}")
        raise SpecError(f"{where} = {show(value)}{unit} is below its least allowed value {show(low)}{unit}")
    if value > high or (rule.high_open and value == high):
        if high_name:
            relation = "is not below" if rule.high_open else "is above"
            raise SpecError(f"{where} = {show(value)}{unit} {relation} {high_name}{unit}{note}")
        raise SpecError(f"{where} = {show(value)}{unit} is above its greatest allowed value {show(high)}{unit}")


# Reader

def read_spec(path):
    """Read and check a specification file. It raises SpecError and writes nothing."""
    path = Path(path)
    table = load_toml(path, SpecError)
    try:
        return checked(table, path)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None


def checked(table, path):
    """Build the Spec from a parsed table."""
    # Check top-level names
    expected = ["kit", *SECTIONS, "corner"]
    for name in table:
        if name not in expected:
            kind = "section" if isinstance(table[name], (dict, list)) else "key"
            raise SpecError(f"unknown {kind} {name}")
    for name in expected:
        if name not in table:
            raise SpecError(f"missing {'key' if name == 'kit' else 'section'} {name}")

    # Check the kit
    kit = table["kit"]
    if not isinstance(kit, str):
        raise SpecError(f"kit must be a text: {kit!r}")
    if kit != KIT:
        raise SpecError(f"kit {kit!r} is not supported, only {KIT!r}")

    # Check types section by section
    values, limits, parts = {}, [], {}
    for section, rules in SECTIONS.items():
        keys_of(f"[{section}]", table[section], rules)
        fields = {}
        for key, rule in rules.items():
            where = f"[{section}] {key}"
            if rule.kind == "limit":
                item = limit_value(where, key, table[section][key], rule, section == "stretch")
                limits.append(item)
                fields[key] = item
                values[f"{section}.{key}"] = item.value
            else:
                fields[key] = typed(where, table[section][key], rule)
                values[f"{section}.{key}"] = fields[key]
        parts[section] = fields

    # Check that each row is named once
    named = [row for item in limits for row in item.rows]
    for row in ROWS:
        if named.count(row) > 1:
            raise SpecError(f"row {row} is named by more than one limit")
        if row not in named:
            raise SpecError(f"no limit names row {row}")

    # Check corner types
    corners = table["corner"]
    if not isinstance(corners, list) or not corners:
        raise SpecError("corner must be one or more [[corner]] tables")
    names = []
    for index, corner in enumerate(corners):
        keys_of(f"[[corner]] {index + 1}", corner, CORNER)
        for key, rule in CORNER.items():
            typed(f"[[corner]] {index + 1} {key}", corner[key], rule)
        if corner["name"] in names:
            raise SpecError(f"corner {corner['name']} is given twice")
        names.append(corner["name"])

    # Check ranges in file order
    for section, rules in SECTIONS.items():
        for key, rule in rules.items():
            if rule.kind in ("number", "whole", "limit"):
                where = f"[{section}] {key}" + (f" {rule.sense}" if rule.kind == "limit" else "")
                in_range(where, values[f"{section}.{key}"], rule, values)
    for corner in corners:
        for key, rule in CORNER.items():
            if rule.kind == "number":
                in_range(f"corner {corner['name']} {key}", corner[key], rule, values)

    return Spec(
        path=str(path), kit=kit,
        **{section: CLASSES[section](**fields) for section, fields in parts.items()},
        corners=tuple(Corner(**corner) for corner in corners))


# Comparison with the locked limits

@dataclass(frozen=True)
class Difference:
    row: str
    what: str
    spec: object
    limits: object

    def __str__(self):
        return (f"{self.row}: {self.what} is {show(self.spec)} in the specification "
                f"and {show(self.limits)} in the limits")


def same(mine, theirs):
    """Equal values, where true and false never equal a number."""
    if isinstance(mine, bool) or isinstance(theirs, bool):
        return mine is theirs
    return mine == theirs


def read_limits(path):
    """Parse a limits file and check the fields that the comparison uses."""
    path = Path(path)
    table = load_toml(path, SpecError)
    rows, corners = table.get("spec"), table.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{path} has no [[spec]] rows")
    if not isinstance(corners, list) or not corners:
        raise SpecError(f"{path} has no [[corner]] tables")
    for index, row in enumerate(rows, start=1):
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise SpecError(f"{path}: [[spec]] {index} has no name")
        senses = [sense for sense in ("min", "max") if sense in row]
        if len(senses) != 1:
            raise SpecError(f"{path}: row {row['name']} must have exactly one of min and max")
        value = row[senses[0]]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{path}: row {row['name']} {senses[0]} is not a number: {value!r}")
    for index, corner in enumerate(corners, start=1):
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
            raise SpecError(f"{path}: [[corner]] {index} has no name")
    return table


def compare_with_limits(spec, limits_path):
    """Differences between a Spec and a limits file, empty when they agree."""
    table = read_limits(limits_path)
    differences = []

    # Compare the kit
    if table.get("kit") != spec.kit:
        differences.append(Difference("kit", "the kit", spec.kit, table.get("kit")))

    # Compare rows in the order of the limits file
    seen = []
    for row in table["spec"]:
        name = row["name"]
        seen.append(name)
        item = spec.row(name)
        if item is None:
            differences.append(Difference(name, "the row", "absent", "present"))
            continue
        sense = "min" if "min" in row else "max"
        pairs = [
            ("the sense", item.sense, sense),
            ("the limit", item.value, row[sense]),
            ("the unit", item.unit or "none", row.get("unit", "none")),
            ("stretch", item.stretch, row.get("stretch", False)),
            ("the sample count", spec.startup.mismatch_samples if name == SAMPLED_ROW else "none",
             row.get("samples", "none")),
        ]
        for what, mine, theirs in pairs:
            if not same(mine, theirs):
                differences.append(Difference(name, what, mine, theirs))
    for item in spec.limits():
        for name in item.rows:
            if name not in seen:
                differences.append(Difference(name, "the row", "present", "absent"))

    # Compare corners by name
    theirs = {corner["name"]: corner for corner in table["corner"]}
    mine = {corner.name: corner for corner in spec.corners}
    for name in theirs:
        if name not in mine:
            differences.append(Difference(f"corner {name}", "the corner", "absent", "present"))
    for name, corner in mine.items():
        if name not in theirs:
            differences.append(Difference(f"corner {name}", "the corner", "present", "absent"))
            continue
        other = theirs[name]
        for what, key in (("process", "process"), ("vdd_v", "vdd"), ("temp_c", "temp"),
                          ("res", "res"), ("cap", "cap")):
            value = getattr(corner, what)
            if not same(value, other.get(key, "none")):
                differences.append(Difference(f"corner {name}", what, value, other.get(key, "none")))
    return differences


# Summary

def summary(spec):
    """Lines of the summary table."""
    lines = [f"Specification {spec.path}, kit {spec.kit}", "", f"{'Row':<18} {'Limit':<20} Key"]
    for section in SECTIONS:
        for key, rule in SECTIONS[section].items():
            if rule.kind == "limit":
                item = getattr(getattr(spec, section), key)
                for row in item.rows:
                    tag = " (stretch)" if item.stretch else ""
                    lines.append(f"{row:<18} {str(item):<20} {section}.{key}{tag}")
    supply, vtune, ibias, load = spec.supply, spec.vtune, spec.ibias, spec.load
    estimate = ", an estimate" if load.buffer_input_estimated else ""
    lines += [
        "", f"{'Condition':<18} Value",
        f"{'supply':<18} {show(supply.nominal_v)} V, {show(supply.min_v)} to {show(supply.max_v)} V",
        f"{'temperature':<18} {show(spec.temperature.min_c)} to {show(spec.temperature.max_c)} C",
        f"{'vtune':<18} {show(vtune.min_v)} to {show(vtune.max_v)} V in {vtune.levels} levels "
        f"of {show(round(vtune.step_v, 9))} V",
        f"{'ibias':<18} {show(ibias.current_ua)} uA at {show(ibias.at_temp_c)} C, {LAWS[ibias.law]}",
        f"{'buffer input':<18} {show(load.buffer_input_ff)} fF on each tank node{estimate}",
        f"{'sampler':<18} {show(load.sampler_ff)} fF on each buffer output",
        f"{'start-up window':<18} {show(spec.startup.after_enable_ns)} ns after enable, "
        f"{spec.startup.mismatch_samples} mismatch samples",
        f"{'loop gain target':<18} {show(spec.startup.loop_gain_target)}",
        f"{'phase noise at':<18} {show(spec.stretch.phase_noise_offset_mhz)} MHz from "
        f"{show(spec.stretch.phase_noise_carrier_ghz)} GHz",
        "", f"{'Corner':<8} {'Process':<8} {'Supply':<8} {'Temp':<8} {'Res':<4} Cap",
    ]
    for corner in spec.corners:
        lines.append(f"{corner.name:<8} {corner.process:<8} {show(corner.vdd_v) + ' V':<8} "
                     f"{show(corner.temp_c) + ' C':<8} {corner.res:<4} {corner.cap}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # Parse the arguments
    parser = module_parser("python -m bamboo_tank.spec",
                           "Check a specification and compare it with the sign-off limits")
    parser.add_argument("spec", help="specification, such as specs/cdr_clock.toml")
    parser.add_argument("--limits", help="sign-off limits file to compare every row with")
    arguments, status = parse(parser, argv)
    if arguments is None:
        return status
    limits_path = arguments.limits

    # Read and print
    try:
        spec = read_spec(arguments.spec)
        differences = compare_with_limits(spec, limits_path) if limits_path else []
    except SpecError as error:
        print(f"spec: {error}", file=sys.stderr)
        return 2
    print("\n".join(summary(spec)))

    # Compare with the limits
    if limits_path:
        print()
        for difference in differences:
            print(f"differs: {difference}")
        if differences:
            print(f"{len(differences)} differences from {limits_path}")
            return 1
        print(f"every row equals {limits_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
