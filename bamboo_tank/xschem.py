# xschem views

import os
import shutil
from pathlib import Path

from bamboo_tank import files, processes


class BuildError(Exception):
    """A view that could not be built."""


# Symbol pin offsets of the kit symbols
PINS = {
    "cap_cmim": [("c0", 0, -30), ("c1", 0, 30)],
    "sg13_lv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "sg13_lv_pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "rppd": [("P", 0, -30), ("M", 0, 30)],
}


def um(value):
    """A length in um as xschem's kit symbols take it."""
    return f"{value:.6g}u"


def placed_device(device, x, y, offsets, symbol_of, first_label):
    """One device at x, y for a schematic template, each pin tied to its net by a label."""
    pins = [{"x": x + dx, "y": y + dy, "flip": 0 if dx < 0 else 1, "net": device["nets"][pin],
             "index": first_label + number} for number, (pin, dx, dy) in enumerate(offsets)]
    properties = " ".join([f"name={device['name']}"] + [f"{key}={value}" for key, value
                                                        in device["properties"].items()])
    return {"symbol": symbol_of(device["symbol"]), "x": x, "y": y, "properties": properties, "pins": pins}


def place_devices(devices, pins_of, columns, row_pitch, symbol_of=lambda symbol: symbol):
    """Devices on a grid, each pin tied to its net by a label, for a schematic template."""
    placed = []
    label = 1
    for index, device in enumerate(devices):
        offsets = pins_of[device["symbol"]]
        placed.append(placed_device(device, 200 * (index % columns), row_pitch * (index // columns), offsets,
                                    symbol_of, label))
        label += len(offsets)
    return placed


# Grouped placement
COLUMN_PITCH = 200
TRACK_PITCH = 10
BAND_GAP = 40
GROUP_GAP = 120
# Nets that stay on labels, as the field draws supplies
LABELLED_NETS = ("vdd", "vss")


def wire_direction(offsets, pin, dx, dy):
    """The way, up or down, that a pin can run to a track without passing another pin of its
    symbol, or None where both ways pass one."""
    others = [other_dy for name, other_dx, other_dy in offsets if name != pin and other_dx == dx]
    free = {"up": not any(other < dy for other in others), "down": not any(other > dy for other in others)}
    for way in (("up", "down") if dy < 0 else ("down", "up")):
        if free[way]:
            return way
    return None


def place_groups(groups, pins_of, symbol_of=lambda symbol: symbol, labelled=LABELLED_NETS):
    """Devices in one row for each group, with a title above the row, for a schematic template.

    groups is a list of (title, devices). Every pin keeps its net label. Within a group, the
    pins of a net that is not labelled alone are also wired: each pin runs straight up or
    down to a track of its own net above or below the row, and the track joins them. No two
    pins of a band share a column, so a wire ends only on its own net.
    """
    placed, wires, titles = [], [], []
    label = 1
    top = 0
    for title, devices in groups:
        # Sort the pins of the row into the bands above and below it
        bands = {"up": {}, "down": {}}
        row = []
        for index, device in enumerate(devices):
            x = COLUMN_PITCH * index
            offsets = pins_of[device["symbol"]]
            row.append((device, x, offsets))
            for pin, dx, dy in offsets:
                net = device["nets"][pin]
                way = wire_direction(offsets, pin, dx, dy)
                if net not in labelled and way is not None:
                    bands[way].setdefault(net, []).append((x + dx, dy))
        for band in bands.values():
            for net in [net for net, pins in band.items() if len(pins) < 2]:
                del band[net]

        # Place the row below its title and the tracks above it
        offsets = [dy for _, _, row_offsets in row for _, _, dy in row_offsets]
        highest, lowest = min(offsets), max(offsets)
        centre = top - highest + BAND_GAP + TRACK_PITCH * len(bands["up"])
        titles.append({"text": title, "x": -100, "y": top - 40})
        for device, x, device_offsets in row:
            placed.append(placed_device(device, x, centre, device_offsets, symbol_of, label))
            label += len(device_offsets)

        # Wire each net of the bands to its track
        for way, edge, sign in (("up", highest, -1), ("down", lowest, 1)):
            for number, (net, pins) in enumerate(sorted(bands[way].items())):
                track = centre + edge + sign * (BAND_GAP // 2 + TRACK_PITCH * number)
                for x, dy in pins:
                    wires.append({"x1": x, "y1": centre + dy, "x2": x, "y2": track, "net": net})
                xs = sorted(x for x, _ in pins)
                wires.append({"x1": xs[0], "y1": track, "x2": xs[-1], "y2": track, "net": net})
        top = centre + lowest + BAND_GAP + TRACK_PITCH * len(bands["down"]) + GROUP_GAP
    return placed, wires, titles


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


def netlist_schematic(schematic, out_path, shown=None):
    """Netlist a schematic with xschem and the kit's rc file, keeping the old netlist on failure.

    shown is the schematic path that the netlist's first line names, where xschem ran on a
    staged copy of it.
    """
    kit = kit_root()
    xschem = tool("xschem")
    out_path = Path(out_path)
    try:
        with files.replaced(out_path) as partial:
            command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(kit / "libs.tech/xschem/xschemrc"),
                       "--tcl", "set top_is_subckt 1; set undo_type memory",
                       "-o", str(partial.parent.resolve()), "-N", partial.name, str(Path(schematic).resolve())]
            result = processes.run(command)
            text = partial.read_text() if partial.exists() else ""
            if result.returncode != 0 or ".subckt" not in text.lower():
                said = (result.stdout + result.stderr).strip() or "it printed nothing"
                raise BuildError(f"xschem exited with status {result.returncode} on {schematic} and wrote no "
                                 f"netlist: {said}")
            if shown is not None:
                partial.write_text(text.replace(str(Path(schematic).resolve()), str(Path(shown).resolve()), 1))
    except files.OutputError as error:
        raise BuildError(str(error)) from None
    return out_path
