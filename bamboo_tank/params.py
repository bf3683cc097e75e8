# Bank parameter file reader

import json
import math
from dataclasses import dataclass
from pathlib import Path

from bamboo_tank import files



class ParamsError(Exception):
    """A parameter file that cannot be used."""


@dataclass(frozen=True)
class Bit:
    units_per_side: int
    switch_w_um: float
    switch_l_um: float
    switch_fingers: int


@dataclass(frozen=True)
class BankParams:
    unit_w_um: float
    unit_l_um: float
    bits: tuple
    bias_w_um: float
    bias_l_um: float
    pitch_x_um: float
    pitch_y_um: float


# Narrowest switch finger the nmos PCell draws, in nm
FINGER_MIN_NM = 150

SECTIONS = {
    "unit": {"w_um", "l_um"},
    "bit0": {"units_per_side", "switch_w_um", "switch_l_um", "switch_fingers"},
    "bit1": {"units_per_side", "switch_w_um", "switch_l_um", "switch_fingers"},
    "bias": {"w_um", "l_um"},
    "array": {"pitch_x_um", "pitch_y_um"},
}


def read_sizing_bank(path):
    """The bank object of a sizing.json."""
    text = files.read_text(path, ParamsError)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("bank"), dict):
        raise ParamsError(f"{path} has no bank object")
    return data["bank"]


def _number(path, table, section, key, kind):
    value = table[section][key]
    where = f"{path}: bank.{section}.{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where} is not a number: {value!r}")
    if value <= 0:
        raise ParamsError(f"{where} must be positive: {value!r}")
    if kind is int and value != int(value):
        raise ParamsError(f"{where} must be a whole count: {value!r}")
    return kind(value)


def read_bank_params(path):
    """Read and check the bank's sizes, the bank object of a sizing.json."""
    path = Path(path)
    table = read_sizing_bank(path)

    # Check sections and keys
    unknown = set(table) - set(SECTIONS)
    if unknown:
        raise ParamsError(f"{path}: bank has unknown section {sorted(unknown)[0]}")
    for section, keys in SECTIONS.items():
        if section not in table:
            raise ParamsError(f"{path}: bank lacks {section}")
        missing, extra = keys - set(table[section]), set(table[section]) - keys
        if missing:
            raise ParamsError(f"{path}: bank.{section} lacks {sorted(missing)[0]}")
        if extra:
            raise ParamsError(f"{path}: bank.{section} has unknown key {sorted(extra)[0]}")

    bits = tuple(
        Bit(_number(path, table, name, "units_per_side", int), _number(path, table, name, "switch_w_um", float),
            _number(path, table, name, "switch_l_um", float), _number(path, table, name, "switch_fingers", int))
        for name in ("bit0", "bit1"))
    for index, bit in enumerate(bits):
        if bit.units_per_side % 2:
            raise ParamsError(f"{path}: bank.bit{index}.units_per_side must be even for a common-centroid row")
        # Keep each finger on the kit's 5 nm drawing grid
        finger_nm = bit.switch_w_um / bit.switch_fingers * 1000
        if abs(finger_nm - round(finger_nm / 5) * 5) > 1e-6 or finger_nm < FINGER_MIN_NM:
            raise ParamsError(f"{path}: bank.bit{index} switch fingers of {finger_nm / 1000:g} um are not a multiple of "
                              f"0.005 um of at least {FINGER_MIN_NM / 1000:g} um")
    return BankParams(
        _number(path, table, "unit", "w_um", float), _number(path, table, "unit", "l_um", float), bits,
        _number(path, table, "bias", "w_um", float), _number(path, table, "bias", "l_um", float),
        _number(path, table, "array", "pitch_x_um", float), _number(path, table, "array", "pitch_y_um", float))
