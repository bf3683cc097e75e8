# sizing.json

import json
import math
from pathlib import Path

import numpy as np

from bamboo_tank import files, params
from bamboo_tank.spiral import SpiralGeometry
from bamboo_tank.tank import CODES, TankPoint, Varactor

FORMAT = "bamboo-tank sizing 1"

# Rows that the sizing predicts, with the figure of each as the benches name it
ROW_FIGURES = {
    "coverage_low": "fmin_ghz",
    "coverage_high": "fmax_ghz",
    "overlap": "overlap_min_pct",
    "spacing": "spacing_dev_pct",
    "kvco": "kvco_max_mhz_per_v",
    "core_current": "idd_max_ma",
    "startup_gain": "loop_gain_min",
    "device_stress": "stress_max_v",
}


class SizingError(Exception):
    """A sizing file that cannot be used."""


def rounded(value, digits):
    if isinstance(value, (list, tuple, np.ndarray)):
        return [rounded(item, digits) for item in value]
    value = round(float(value), digits)
    return 0.0 if value == 0 else value


def uncalibrated_record():
    """The sizing.json section of a sizing solved without calibration."""
    states = ("off", "on")
    record = {"values": "none", "benched": "none", "rounds": 0}
    for key in CALIBRATION_KEYS[3:]:
        record[key] = {state: 1.0 if key in ("swing_factor", "swing_ratio") else 0.0 for state in states}
    return record


def point_of(document):
    """The TankPoint that a sizing.json describes."""
    try:
        spiral, varactor, bank = document["spiral"], document["varactor"], document["bank"]
        units = tuple(row["tuning_units"] for row in varactor["decoder"])
        return TankPoint(
            spiral=SpiralGeometry(spiral["outer_diameter_um"], spiral["width_um"], spiral["spacing_um"],
                                  spiral["turns"], spiral["tap_turns"]),
            c1_units=bank["bit0"]["units_per_side"], c2_units=bank["bit1"]["units_per_side"],
            bit0_switch_w_um=bank["bit0"]["switch_w_um"], bit1_switch_w_um=bank["bit1"]["switch_w_um"],
            inductor_switch_w_um=document["inductor_switch"]["w_um"],
            varactor=Varactor(varactor["unit_w_um"], len(varactor["segments"]), varactor["coupling"]["w_um"],
                              varactor["gate_bias_v"], units),
            pair_w_um=document["pair"]["w_um"], tail_ratio=document["tail"]["mirror_ratio"],
            high_band_leg_ratio=document["tail"]["high_band_leg_ratio"])
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizing does not describe a point: {error}") from None


def miss_lines(document):
    """One line for each row that misses, with its margin and, for coverage, the ratio it needs."""
    rows = {row["row"]: row for row in document["rows"]}
    lines = []
    for name in document["misses"]:
        row = rows[name]
        unit = f" {row['unit']}" if row["unit"] else ""
        lines.append(f"{name} misses: {row['value']:.6g}{unit} at {row['worst_corner']} against {row['sense']} "
                     f"{row['limit']:g}{unit}, margin {100 * row['margin']:+.2f} %")
    if "coverage_low" in document["misses"] or "coverage_high" in document["misses"]:
        needed = rows["coverage_high"]["limit"] / rows["coverage_low"]["limit"]
        reached = min(corner["figures"]["fmax_ghz"] / corner["figures"]["fmin_ghz"] for corner in document["corners"])
        lines.append(f"coverage needs a tuning ratio of {needed:.4g} from {rows['coverage_low']['limit']:g} to "
                     f"{rows['coverage_high']['limit']:g} GHz, and the best point reaches {reached:.4g}")
    return lines


def row_lines(document):
    """One line for each row of a sizing, with its worst corner and margin."""
    lines = []
    for row in document["rows"]:
        unit = f" {row['unit']}" if row["unit"] else ""
        verdict = "meets" if row["meets"] else "MISSES"
        lines.append(f"{row['row']:<14} {row['figure']:<20} {row['value']:>10.4f}{unit:<7} at {row['worst_corner']:<3} "
                     f"against {row['sense']} {row['limit']:g}{unit}, margin {100 * row['margin']:+.2f} %, {verdict}")
    return lines


def ordered(value):
    """A copy with every object's keys sorted."""
    if isinstance(value, dict):
        return {key: ordered(value[key]) for key in sorted(value)}
    if isinstance(value, list):
        return [ordered(item) for item in value]
    return value


def dumps(document):
    """The text of a sizing.json, its generated line first and every other key sorted."""
    first = {"generated": document["generated"]} if "generated" in document else {}
    rest = ordered({key: value for key, value in document.items() if key != "generated"})
    return json.dumps({**first, **rest}, indent=1) + "\n"


# Reader

TOP_KEYS = ("format", "generated", "specification", "kit_tables", "vtune_v", "wiring", "assumptions", "spiral",
            "inductor_switch", "bank", "bank_capacitance_ff", "varactor", "pair", "tail", "corners", "solver",
            "calibration", "rows", "least_margin", "misses")
# The calibration record, whose keys after the first three each hold an off and an on value
CALIBRATION_KEYS = ("values", "benched", "rounds", "base_ff", "bit0_ff", "bit1_ff", "swing_factor", "centre_error_pct",
                    "bit0_step_error_ff", "bit1_step_error_ff", "swing_ratio")
# Sizings written before the bank bits' terms record one capacitance for each state. They are
# still read as benched cores, whose terms no fit reuses, and never written.
EARLIER_CALIBRATION_KEYS = ("values", "benched", "rounds", "capacitance_ff", "swing_factor", "centre_error_pct",
                            "swing_ratio")
CODE_KEYS = ("code", "inductor_switch", "bank_bits_on", "tuning_units", "frequency_ghz", "capacitance_ff",
             "r_parallel_ohm", "swing_v", "lower_ghz", "upper_ghz", "centre_ghz", "kvco_mhz_per_v", "loop_gain",
             "tail_ma", "core_current_ma", "stress_v")
ROW_KEYS = ("row", "figure", "sense", "limit", "unit", "worst_corner", "value", "margin", "meets")

# Range budget
BUDGET_KEY = "range_budget"
BUDGET_KEYS = ("needed", "seam_codes", "split_codes", "split_tolerance_ff", "calibration_source", "corners")
BUDGET_CORNER_KEYS = ("name", "inductance_nh", "inductance_ratio", "capacitance_ratio", "product", "fmin_ghz",
                      "fmax_ghz", "range", "seam_overlap_pct", "tuning_ratio", "seam_factor",
                      "state_inductance_ratio", "split")
# Codes 3 and 4 meet at the seam of the inductor states, and codes 0 and 7 hold the ends of the range
SEAM_CODES = (3, 4)
SPLIT_CODES = (0, 7)
SPLIT_PARTS = ("pair", "bank", "varactor", "wiring", "spiral", "buffer", "coupling_plate", "calibration")
CALIBRATION_SOURCES = ("model", "remainder")
# The parts of the tank capacitance sum to it within this, in fF on each node. The model's last
# pass takes the bank and the varactor at the pass before, and the file rounds each to 0.1 aF.
SPLIT_TOLERANCE_FF = 0.01
# Ratios that the file holds beside the figures they come from agree within this share
BUDGET_RATIO_TOLERANCE = 1e-5
# The off state's tuning ratio times the seam factor times the on state's gives the range
# within this share. The identity is exact, and the file rounds each of the four to 1e-6,
# which moves the product by at most about 2e-6 of itself.
RANGE_FACTOR_TOLERANCE = 1e-5


def _need(table, keys, where):
    if not isinstance(table, dict):
        raise SizingError(f"{where} is not an object")
    for key in keys:
        if key not in table:
            raise SizingError(f"{where} lacks {key}")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} is not a finite number: {value!r}")
    return value


def _numbers(values, count, where):
    if not isinstance(values, list) or len(values) != count:
        raise SizingError(f"{where} must be a list of {count} numbers")
    for index, value in enumerate(values):
        _number(value, f"{where}[{index}]")
    return values


def check_bank(bank, where="bank"):
    """Hold the bank object to the schema that bamboo_tank/params.py checks."""
    _need(bank, params.SECTIONS, where)
    unknown = sorted(set(bank) - set(params.SECTIONS))
    if unknown:
        raise SizingError(f"{where} has unknown section {unknown[0]}")
    for section, keys in params.SECTIONS.items():
        _need(bank[section], sorted(keys), f"{where}.{section}")
        extra = sorted(set(bank[section]) - keys)
        if extra:
            raise SizingError(f"{where}.{section} has unknown key {extra[0]}")
        for key in keys:
            value = _number(bank[section][key], f"{where}.{section}.{key}")
            if value <= 0:
                raise SizingError(f"{where}.{section}.{key} must be positive: {value!r}")
            if key in ("units_per_side", "switch_fingers") and not isinstance(value, int):
                raise SizingError(f"{where}.{section}.{key} must be a whole count: {value!r}")
    for section in ("bit0", "bit1"):
        if bank[section]["units_per_side"] % 2:
            raise SizingError(f"{where}.{section}.units_per_side must be even for a common-centroid row")


def check_split(parts, total, where):
    """Hold a capacitance split, part to fF, to its total within SPLIT_TOLERANCE_FF."""
    summed = sum(parts.values())
    if not abs(summed - total) <= SPLIT_TOLERANCE_FF:
        raise SizingError(f"{where} sums to {summed:.4f} fF against a tank capacitance of {total:.4f} fF, "
                          f"{summed - total:+.4f} fF beyond the {SPLIT_TOLERANCE_FF:g} fF that it may differ")


def check_factors(tuning_ratio, seam_factor, reached, end_codes, where):
    """Hold the off state's tuning ratio x the seam factor x the on state's to the range within RANGE_FACTOR_TOLERANCE.

    end_codes are the codes whose lower and upper edge set f_min and f_max, which the
    message names, as the product runs from code 0 to code 7.
    """
    product = tuning_ratio["off"] * seam_factor * tuning_ratio["on"]
    if not abs(product - reached) <= RANGE_FACTOR_TOLERANCE * abs(reached):
        first, last = SPLIT_CODES
        lowest, highest = end_codes
        raise SizingError(f"{where}: tuning_ratio.off x seam_factor x tuning_ratio.on is {product:.6f} against a "
                          f"range of {reached:.6f}, {product / reached - 1:+.3e} of it, beyond the "
                          f"{RANGE_FACTOR_TOLERANCE:g} that they may differ. f_min is the lower edge of code "
                          f"{lowest} and f_max the upper edge of code {highest}, while the factors run from code "
                          f"{first} to code {last}")


def _agrees(value, expected, where):
    if not abs(value - expected) <= BUDGET_RATIO_TOLERANCE * abs(expected):
        raise SizingError(f"{where} reads {value!r} where its figures give {expected:.6g}")


def check_budget(document):
    """Hold the range budget of a sizing to its schema, its own figures and the corners' figures."""
    if BUDGET_KEY not in document:
        raise SizingError(f"the sizing lacks {BUDGET_KEY}, which bamboo-tank size writes since the range budget "
                          f"was added, so size it again")
    budget = document[BUDGET_KEY]
    _need(budget, BUDGET_KEYS, BUDGET_KEY)
    needed = _number(budget["needed"], f"{BUDGET_KEY}.needed")
    if needed <= 0:
        raise SizingError(f"{BUDGET_KEY}.needed must be positive: {needed!r}")
    for key, codes in (("seam_codes", SEAM_CODES), ("split_codes", SPLIT_CODES)):
        if budget[key] != list(codes):
            raise SizingError(f"{BUDGET_KEY}.{key} is {budget[key]!r}, not {list(codes)!r}")
    if budget["split_tolerance_ff"] != SPLIT_TOLERANCE_FF:
        raise SizingError(f"{BUDGET_KEY}.split_tolerance_ff is {budget['split_tolerance_ff']!r}, "
                          f"not {SPLIT_TOLERANCE_FF!r}")
    if budget["calibration_source"] not in CALIBRATION_SOURCES:
        raise SizingError(f"{BUDGET_KEY}.calibration_source is {budget['calibration_source']!r}, not one of "
                          f"{', '.join(CALIBRATION_SOURCES)}")
    corners = budget["corners"]
    names = [corner.get("name") if isinstance(corner, dict) else None for corner in document["corners"]]
    if not isinstance(corners, list) or [corner.get("name") if isinstance(corner, dict) else None
                                         for corner in corners] != names:
        raise SizingError(f"{BUDGET_KEY}.corners must list the corners {', '.join(map(str, names))} in that order")
    for corner, figures in zip(corners, document["corners"]):
        where = f"{BUDGET_KEY} corner {corner['name']}"
        _need(corner, BUDGET_CORNER_KEYS, where)
        for key in ("inductance_nh", "capacitance_ratio", "product", "tuning_ratio", "state_inductance_ratio"):
            _need(corner[key], ("off", "on"), f"{where} {key}")
            for state in ("off", "on"):
                if _number(corner[key][state], f"{where} {key}.{state}") <= 0:
                    raise SizingError(f"{where} {key}.{state} must be positive: {corner[key][state]!r}")
        for key in ("inductance_ratio", "fmin_ghz", "fmax_ghz", "range", "seam_factor"):
            if _number(corner[key], f"{where} {key}") <= 0:
                raise SizingError(f"{where} {key} must be positive: {corner[key]!r}")
        _number(corner["seam_overlap_pct"], f"{where} seam_overlap_pct")
        # Hold each ratio to the figures it comes from
        inductance = corner["inductance_nh"]
        _agrees(corner["inductance_ratio"], inductance["off"] / inductance["on"], f"{where} inductance_ratio")
        for state in ("off", "on"):
            _agrees(corner["product"][state], corner["inductance_ratio"] * corner["capacitance_ratio"][state],
                    f"{where} product.{state}")
        _agrees(corner["range"], (corner["fmax_ghz"] / corner["fmin_ghz"]) ** 2, f"{where} range")
        for key in ("fmin_ghz", "fmax_ghz"):
            _agrees(corner[key], figures["figures"][key], f"{where} {key}")
        # Hold the tuning ratios, the seam factor and each state's inductances to the codes' figures
        codes = figures["codes"]
        frequency = lambda code, level: codes[code]["frequency_ghz"][level]
        capacitance = lambda code, level: codes[code]["capacitance_ff"][level]
        first, last = SPLIT_CODES
        seam_off, seam_on = SEAM_CODES
        for state, lowest, highest in (("off", first, seam_off), ("on", seam_on, last)):
            _agrees(corner["tuning_ratio"][state], (frequency(highest, -1) / frequency(lowest, 0)) ** 2,
                    f"{where} tuning_ratio.{state}")
            # Take each inductance as 1 / ((2 pi f)^2 C), whose constant cancels in the ratio
            _agrees(corner["state_inductance_ratio"][state],
                    frequency(highest, -1) ** 2 * capacitance(highest, -1)
                    / (frequency(lowest, 0) ** 2 * capacitance(lowest, 0)), f"{where} state_inductance_ratio.{state}")
            _agrees(corner["tuning_ratio"][state],
                    corner["capacitance_ratio"][state] * corner["state_inductance_ratio"][state],
                    f"{where} tuning_ratio.{state} against capacitance_ratio x state_inductance_ratio")
        _agrees(corner["seam_factor"], (frequency(seam_on, 0) / frequency(seam_off, -1)) ** 2, f"{where} seam_factor")
        # Hold the three factors to the range, naming the codes that set its ends
        ends = (min(range(len(codes)), key=lambda code: codes[code]["lower_ghz"]),
                max(range(len(codes)), key=lambda code: codes[code]["upper_ghz"]))
        check_factors(corner["tuning_ratio"], corner["seam_factor"], corner["range"], ends, where)
        splits = corner["split"]
        if not isinstance(splits, list) or [split.get("code") if isinstance(split, dict) else None
                                            for split in splits] != list(SPLIT_CODES):
            raise SizingError(f"{where} split must hold codes {', '.join(map(str, SPLIT_CODES))} in that order")
        # Take code 0 at the lowest vtune level and code 7 at the top
        for split, level in zip(splits, (document["vtune_v"][0], document["vtune_v"][-1])):
            at = f"{where} code {split['code']}"
            _need(split, ("code", "vtune_v", "parts_ff", "total_ff"), at)
            if _number(split["vtune_v"], f"{at} vtune_v") != level:
                raise SizingError(f"{at} is taken at {split['vtune_v']!r} V, not at {level!r} V")
            parts = split["parts_ff"]
            _need(parts, SPLIT_PARTS, f"{at} parts_ff")
            extra = sorted(set(parts) - set(SPLIT_PARTS))
            if extra:
                raise SizingError(f"{at} parts_ff has unknown part {extra[0]}")
            for name in SPLIT_PARTS:
                _number(parts[name], f"{at} parts_ff.{name}")
            check_split(parts, _number(split["total_ff"], f"{at} total_ff"), f"{at}'s split")


def read_sizing(path):
    """Read and check a sizing.json."""
    path = Path(path)
    text = files.read_text(path, SizingError)
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not JSON: {error.msg} at line {error.lineno} column {error.colno}") from None
    try:
        check_document(document)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None
    return document


def check_calibration(record):
    """Hold a calibration record to its keys, each term a number for each inductor state."""
    keys = EARLIER_CALIBRATION_KEYS if isinstance(record, dict) and "capacitance_ff" in record else CALIBRATION_KEYS
    _need(record, keys, "calibration")
    unknown = sorted(set(record) - set(keys))
    if unknown:
        raise SizingError(f"calibration has unknown key {unknown[0]}")
    _number(record["rounds"], "calibration.rounds")
    for key in keys[3:]:
        _need(record[key], ("off", "on"), f"calibration.{key}")
        for state in ("off", "on"):
            _number(record[key][state], f"calibration.{key}.{state}")


def check_document(document):
    _need(document, TOP_KEYS, "the sizing")
    if document["format"] != FORMAT:
        raise SizingError(f"format is {document['format']!r}, not {FORMAT!r}")
    if not isinstance(document["generated"], str) or not document["generated"].startswith("Generated by "):
        raise SizingError("generated does not name the command that wrote the file")
    levels = document["vtune_v"]
    if not isinstance(levels, list) or len(levels) < 2:
        raise SizingError("vtune_v must list at least two levels")
    _numbers(levels, len(levels), "vtune_v")
    check_bank(document["bank"])
    _need(document["spiral"], ("outer_diameter_um", "width_um", "spacing_um", "turns", "tap_turns"), "spiral")
    _need(document["varactor"], ("unit_w_um", "segments", "coupling", "gate_bias_v", "gate_divider",
                                 "bias_resistor", "decoder"), "varactor")
    _need(document["varactor"]["gate_divider"], ("units_above", "units_below", "w_um", "l_um"),
          "varactor.gate_divider")
    decoder = document["varactor"]["decoder"]
    if not isinstance(decoder, list) or len(decoder) != len(CODES):
        raise SizingError(f"varactor.decoder must hold {len(CODES)} codes")
    _need(document["pair"], ("w_um", "l_um"), "pair")
    _need(document["tail"], ("mirror_ratio", "high_band_leg_ratio"), "tail")
    _need(document["inductor_switch"], ("w_um", "l_um"), "inductor_switch")
    _need(document["varactor"]["coupling"], ("w_um", "l_um"), "varactor.coupling")
    # Hold every size that the views and benches read to a number
    for table, keys, where in (
            (document["spiral"], ("outer_diameter_um", "width_um", "spacing_um", "turns", "tap_turns"), "spiral"),
            (document["inductor_switch"], ("w_um", "l_um"), "inductor_switch"),
            (document["pair"], ("w_um", "l_um"), "pair"),
            (document["tail"], ("mirror_ratio", "high_band_leg_ratio"), "tail"),
            (document["varactor"], ("unit_w_um", "gate_bias_v"), "varactor"),
            (document["varactor"]["coupling"], ("w_um", "l_um"), "varactor.coupling"),
            (document["varactor"]["gate_divider"], ("units_above", "units_below", "w_um", "l_um"),
             "varactor.gate_divider")):
        for key in keys:
            _number(table[key], f"{where}.{key}")
    for index, row in enumerate(decoder):
        _need(row, ("code", "tuning_units", "segments_on_vtune"), f"varactor.decoder[{index}]")
        _number(row["tuning_units"], f"varactor.decoder[{index}].tuning_units")
    check_calibration(document["calibration"])
    corners = document["corners"]
    if not isinstance(corners, list) or not corners:
        raise SizingError("corners must be a list of one or more corners")
    for corner in corners:
        _need(corner, ("name", "temp_c", "figures", "margins", "codes"), "a corner")
        name = corner["name"]
        _number(corner["temp_c"], f"corner {name} temp_c")
        _need(corner["figures"], ROW_FIGURES.values(), f"corner {name} figures")
        _need(corner["margins"], ROW_FIGURES, f"corner {name} margins")
        for key in ROW_FIGURES.values():
            _number(corner["figures"][key], f"corner {name} figures.{key}")
        codes = corner["codes"]
        if not isinstance(codes, list) or len(codes) != len(CODES):
            raise SizingError(f"corner {name} must hold {len(CODES)} codes")
        for index, code in enumerate(codes):
            where = f"corner {name} code {index}"
            _need(code, CODE_KEYS, where)
            if code["code"] != index:
                raise SizingError(f"{where} is numbered {code['code']!r}")
            for key in ("frequency_ghz", "capacitance_ff", "r_parallel_ohm", "swing_v"):
                _numbers(code[key], len(levels), f"{where} {key}")
            for key in ("lower_ghz", "upper_ghz", "centre_ghz", "kvco_mhz_per_v", "loop_gain", "tail_ma",
                        "core_current_ma", "stress_v"):
                _number(code[key], f"{where} {key}")
    rows = document["rows"]
    if not isinstance(rows, list) or [row.get("row") if isinstance(row, dict) else None for row in rows] != list(ROW_FIGURES):
        raise SizingError(f"rows must list {', '.join(ROW_FIGURES)} in that order")
    for row in rows:
        _need(row, ROW_KEYS, f"row {row['row']}")
        for key in ("limit", "value", "margin"):
            _number(row[key], f"row {row['row']} {key}")
    _number(document["least_margin"], "least_margin")
    if BOUNDS_KEY in document:
        check_bounds(document[BOUNDS_KEY])
    if BUDGET_KEY in document:
        check_budget(document)


# Search variables that end at a bound
# Sizings written before the solver reported its bounds lack the list, such as the benched
# cores that the calibration reads, so the reader checks it where it is present.
BOUNDS_KEY = "at_bounds"
BOUNDS = ("low", "high")


def check_bounds(entries):
    """Hold the list of search variables at a bound to its schema."""
    from bamboo_tank.sizing import VARIABLES

    names = [variable.name for variable in VARIABLES]
    if not isinstance(entries, list):
        raise SizingError(f"{BOUNDS_KEY} must be a list")
    seen = set()
    for index, entry in enumerate(entries):
        where = f"{BOUNDS_KEY}[{index}]"
        _need(entry, ("variable", "bound", "value"), where)
        if entry["variable"] not in names:
            raise SizingError(f"{where} names {entry['variable']!r}, which is not a search variable")
        if entry["variable"] in seen:
            raise SizingError(f"{where} names {entry['variable']} a second time")
        seen.add(entry["variable"])
        if entry["bound"] not in BOUNDS:
            raise SizingError(f"{where}.bound is {entry['bound']!r}, not low or high")
        _number(entry["value"], f"{where}.value")


# Wiring of a benched core

def wiring_of(document, extracted=None):
    """The wiring of a benched core: from its extraction when given, else as its sizing recorded it."""
    from bamboo_tank import tank
    femto = tank.FEMTO
    recorded = document["wiring"]
    wiring = tank.Wiring(tank=recorded["tank_ff"] * femto, tap=recorded["tap_ff"] * femto,
                         tune=recorded["tune_ff"] * femto, gate=recorded.get("gate_ff", 0.0) * femto,
                         bit0_node=recorded["bit0_node_ff"] * femto, bit1_node=recorded["bit1_node_ff"] * femto,
                         c1_parallel=recorded["c1_parallel_ff"] * femto, c2_parallel=recorded["c2_parallel_ff"] * femto,
                         source=recorded["source"])
    return extracted_wiring(extracted, wiring) if extracted else wiring


def extracted_wiring(path, base=None):
    """A wiring whose tank, tap, tune and gate terms come from an extracted netlist or wiring file."""
    from dataclasses import replace

    from bamboo_tank import tank
    from bamboo_tank.extracted import read_wiring
    figures = read_wiring(path)
    return replace(base or tank.Wiring(), tank=figures["tank"], tap=figures["tap"], tune=figures["tune"],
                   gate=figures["gate"], source=str(path))
