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
    return {"values": "none", "benched": "none", "rounds": 0,
            "capacitance_ff": {state: 0.0 for state in states}, "swing_factor": {state: 1.0 for state in states},
            "centre_error_pct": {state: 0.0 for state in states}, "swing_ratio": {state: 1.0 for state in states}}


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
CALIBRATION_KEYS = ("values", "benched", "rounds", "capacitance_ff", "swing_factor", "centre_error_pct",
                    "swing_ratio")
CODE_KEYS = ("code", "inductor_switch", "bank_bits_on", "tuning_units", "frequency_ghz", "capacitance_ff",
             "r_parallel_ohm", "swing_v", "lower_ghz", "upper_ghz", "centre_ghz", "kvco_mhz_per_v", "loop_gain",
             "tail_ma", "core_current_ma", "stress_v")
ROW_KEYS = ("row", "figure", "sense", "limit", "unit", "worst_corner", "value", "margin", "meets")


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
    _need(document["calibration"], CALIBRATION_KEYS, "calibration")
    for key in CALIBRATION_KEYS[3:]:
        _need(document["calibration"][key], ("off", "on"), f"calibration.{key}")
        for state in ("off", "on"):
            _number(document["calibration"][key][state], f"calibration.{key}.{state}")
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
