# Capacitor bank views

import os
import shutil
import subprocess
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from bamboo_tank import files
from bamboo_tank.params import read_bank_params

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "layout" / "vco_bank.py"
PORTS = ["outp", "outn", "g0", "gb0", "g1", "gb1", "vss"]

# Symbol pin offsets of the kit symbols
PINS = {
    "cap_cmim": [("c0", 0, -30), ("c1", 0, 30)],
    "sg13_lv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "rppd": [("P", 0, -30), ("M", 0, 30)],
}


class BuildError(Exception):
    """A view that could not be built."""


def um(value):
    """A length in metres as xschem's kit symbols take it."""
    return f"{value:.4g}u"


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


def place_devices(devices, pins_of, columns, row_pitch, symbol_of=lambda symbol: symbol):
    """Devices on a grid, each pin tied to its net by a label, for a schematic template."""
    placed = []
    label = 0
    for index, device in enumerate(devices):
        x, y = 200 * (index % columns), row_pitch * (index // columns)
        pins = []
        for pin, dx, dy in pins_of[device["symbol"]]:
            label += 1
            pins.append({"x": x + dx, "y": y + dy, "flip": 0 if dx < 0 else 1,
                         "net": device["nets"][pin], "index": label})
        properties = " ".join([f"name={device['name']}"] + [f"{key}={value}" for key, value
                                                            in device["properties"].items()])
        placed.append({"symbol": symbol_of(device["symbol"]), "x": x, "y": y, "properties": properties,
                       "pins": pins})
    return placed


def render_schematic(params, source, command):
    """The bank's xschem schematic as text."""
    environment = Environment(loader=PackageLoader("bamboo_tank", "templates"),
                              undefined=StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template("vco_bank.sch.j2")
    ports = [{"name": name, "x": -200, "y": 60 * index} for index, name in enumerate(PORTS)]
    placed = place_devices(bank_devices(params), PINS, columns=8, row_pitch=200)
    return template.render(ports=ports, devices=placed, source=source, command=command)


def write_schematic(params_path, out_path):
    """Render the schematic of a parameter file into out_path."""
    params = read_bank_params(params_path)
    text = render_schematic(params, Path(params_path).as_posix(),
                            f"bamboo-tank emit --bank {Path(params_path).as_posix()}")
    return files.write_text(out_path, text)


def kit_root():
    """The IHP kit folder under PDK_ROOT, or a BuildError."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BuildError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise BuildError(f"{kit} is missing")
    return kit


def tool(name):
    """The path of a tool on PATH, or a BuildError."""
    path = shutil.which(name)
    if path is None:
        raise BuildError(f"{name} is not on PATH")
    return path


def netlist_schematic(schematic, out_path):
    """Netlist a schematic with xschem and the kit's rc file, keeping the old netlist on failure."""
    kit = kit_root()
    xschem = tool("xschem")
    out_path = Path(out_path)
    try:
        with files.replaced(out_path) as partial:
            command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(kit / "libs.tech/xschem/xschemrc"),
                       "--tcl", "set top_is_subckt 1; set undo_type memory",
                       "-o", str(partial.parent.resolve()), "-N", partial.name, str(Path(schematic).resolve())]
            result = subprocess.run(command, capture_output=True, text=True)
            text = partial.read_text() if partial.exists() else ""
            if result.returncode != 0 or ".subckt" not in text.lower():
                said = (result.stdout + result.stderr).strip() or "it printed nothing"
                raise BuildError(f"xschem exited with status {result.returncode} on {schematic} and wrote no "
                                 f"netlist: {said}")
    except files.OutputError as error:
        raise BuildError(str(error)) from None
    return out_path


def build_layout(params_path, out_path):
    """Run the KLayout generator on a parameter file."""
    kit = kit_root()
    read_bank_params(params_path)
    klayout = tool("klayout")
    out_path = Path(out_path)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit / "libs.tech/klayout"))
    try:
        with files.replaced(out_path) as partial:
            command = [klayout, "-zz", "-rd", f"params={params_path}", "-rd", f"out={partial}", "-r", str(GENERATOR)]
            result = subprocess.run(command, capture_output=True, text=True, env=environment)
            print(result.stdout, end="")
            if result.returncode != 0 or not partial.exists():
                raise BuildError(f"the bank generator failed, and {out_path} is kept as it was:\n"
                                 f"{result.stdout}{result.stderr}")
    except files.OutputError as error:
        raise BuildError(str(error)) from None
    return out_path
