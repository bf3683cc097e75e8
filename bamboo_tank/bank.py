# Capacitor bank views

from pathlib import Path

from bamboo_tank import files
from bamboo_tank.params import read_bank_params
from bamboo_tank.render import render
from bamboo_tank.xschem import PINS, place_devices, um

PORTS = ["outp", "outn", "g0", "gb0", "g1", "gb1", "vss"]


def bank_devices(params):
    """Every device of the bank with its nets, in schematic order."""
    devices = []
    # Add the capacitor units, top plate on the tank node
    for bit, item in enumerate(params.bits):
        for side in "pn":
            for unit in range(item.units_per_side):
                devices.append({
                    "symbol": "cap_cmim",
                    "name": f"C{bit}{side}{unit}",
                    "properties": {"model": "cap_cmim", "w": um(params.unit_w_um), "l": um(params.unit_l_um),
                                   "m": "1", "spiceprefix": "X"},
                    "nets": {"c0": f"out{side}", "c1": f"d{bit}{side}"},
                })
    # Add the switches
    for bit, item in enumerate(params.bits):
        devices.append({
            "symbol": "sg13_lv_nmos",
            "name": f"M{bit}",
            "properties": {"model": "sg13_lv_nmos", "w": um(item.switch_w_um), "l": um(item.switch_l_um),
                           "ng": str(item.switch_fingers), "m": "1", "spiceprefix": "X"},
            "nets": {"D": f"d{bit}p", "G": f"g{bit}", "S": f"d{bit}n", "B": "vss"},
        })
    # Add the bias resistors to the complement
    for bit in range(len(params.bits)):
        for side in "pn":
            devices.append({
                "symbol": "rppd",
                "name": f"R{bit}{side}",
                "properties": {"model": "rppd", "w": um(params.bias_w_um), "l": um(params.bias_l_um),
                               "b": "0", "m": "1", "body": "vss", "spiceprefix": "X"},
                "nets": {"P": f"d{bit}{side}", "M": f"gb{bit}"},
            })
    return devices


def render_schematic(params, source, command):
    """The bank's xschem schematic as text."""
    ports = [{"name": name, "x": -200, "y": 60 * index} for index, name in enumerate(PORTS)]
    placed = place_devices(bank_devices(params), PINS, columns=8, row_pitch=200)
    return render("vco_bank.sch.j2", ports=ports, devices=placed, source=source, command=command)


def schematic_text(params_path):
    """The schematic of a parameter file or sizing.json as text."""
    params = read_bank_params(params_path)
    return render_schematic(params, Path(params_path).as_posix(),
                            f"bamboo-tank emit --bank {Path(params_path).as_posix()}")


def write_schematic(params_path, out_path):
    """Render the schematic of a parameter file into out_path."""
    return files.write_text(out_path, schematic_text(params_path))
