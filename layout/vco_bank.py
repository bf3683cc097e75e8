# Capacitor bank layout

import sys
from pathlib import Path

import pya

# Share the parameter reader and drawing primitives with the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bamboo_tank.centroid import common_centroid_row  # noqa: E402
from bamboo_tank.params import ParamsError, read_bank_params  # noqa: E402
from drawing import Drawing, draw_ring, pcell as kit_pcell  # noqa: E402
from drawing import CONT, RING_WIDTH, fail as stop  # noqa: E402

# Guard ring margin, um
RING_MARGIN = 3.0


def fail(message):
    stop("vco_bank", message)


def pcell(layout, name, params):
    return kit_pcell(layout, name, params, owner="vco_bank")


def read_params(path):
    try:
        bank = read_bank_params(path)
    except ParamsError as error:
        fail(str(error))
    return {
        "unit": bank.unit_w_um, "unit_l": bank.unit_l_um,
        "c1": bank.bits[0].units_per_side, "c2": bank.bits[1].units_per_side,
        "switch": [(bit.switch_w_um, bit.switch_l_um, bit.switch_fingers) for bit in bank.bits],
        "bias": (bank.bias_w_um, bank.bias_l_um),
        "px": bank.pitch_x_um, "py": bank.pitch_y_um,
    }


def draw_switch(draw, layout, x0, y0, width, length, fingers):
    """One multi-finger switch; returns the x of its first even and odd strips."""
    device = pcell(layout, "nmos", {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
    draw.place(device, x0, y0)
    pitch = 0.51 if length == 0.13 else None
    if pitch is None:
        fail(f"switch length {length} um is not drawn by this generator, only 0.13 um")
    height = width / fingers
    strips = [x0 + 0.15 + pitch * k for k in range(fingers + 1)]
    gates = [x0 + 0.405 + pitch * k for k in range(fingers)]
    # Join the gate fingers above the device
    top = y0 + height
    draw.box("GatPoly", gates[0] - 0.15, top + 0.18, gates[-1] + 0.15, top + 0.68)
    for gate in gates:
        draw.square("Cont", gate, top + 0.43, CONT)
    draw.box("Metal1", gates[0] - 0.13, top + 0.28, gates[-1] + 0.13, top + 0.58)
    # Tie even strips with Metal1 below the device
    evens, odds = strips[0::2], strips[1::2]
    for strip in evens:
        draw.box("Metal1", strip - 0.08, y0 - 0.55, strip + 0.08, y0)
    draw.box("Metal1", evens[0] - 0.08, y0 - 0.55, evens[-1] + 0.08, y0 - 0.25)
    # Tie odd strips with Metal2 across the device
    middle = y0 + height / 2
    for strip in odds:
        draw.via(strip, middle, "Metal1", "Metal2")
    draw.box("Metal2", odds[0] - 0.21, middle - 0.25, odds[-1] + 0.21, middle + 0.25)
    return {"even_bar": (evens[0], y0 - 0.4), "odd_bar": (odds[0], middle),
            "gate": (gates[0], top + 0.43), "right": strips[-1] + 0.15}


def draw_resistor(draw, layout, x_right, y, width, length):
    """One horizontal rppd; returns its left and right terminal centres."""
    resistor = pcell(layout, "rppd", {"w": f"{width}u", "l": f"{length}u", "b": "0"})
    # Turned by 90 degrees, the body runs from x_right - length to x_right
    draw.place(resistor, x_right, y - width / 2, 90)
    terminal = 0.28
    return (x_right - length - terminal, y), (x_right + terminal, y)


def main():
    params = read_params(globals().get("params", "design/sizing.json"))
    out = globals().get("out", "build/gds/vco_bank.gds")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("vco_bank")
    draw = Drawing(layout, top)

    unit, px, py = params["unit"], params["px"], params["py"]
    if unit != params["unit_l"]:
        fail("the unit must be square")
    plate = 0.6
    unit_cell = pcell(layout, "cmim", {"w": f"{unit}u", "l": f"{unit}u"})

    # Place the units, a row of mirror pairs inside a ring of dummies
    try:
        row = common_centroid_row(params["c1"], params["c2"])
    except ValueError as error:
        fail(str(error))
    columns = len(row) + 2
    centre = unit / 2
    active_y = py
    for column in range(columns):
        for line in range(3):
            draw.place(unit_cell, column * px, line * py)

    # Set the bus heights, mirrored about the active row
    middle = active_y + centre
    buses = {"c1p": middle + 4.15, "c2p": middle + 5.75, "c1n": middle - 4.15, "c2n": middle - 5.75}
    tank = {"p": middle + 7.75, "n": middle - 7.75}
    metal4_width, metal2_top_width = 0.8, 2.0

    # Wire the active units to their buses
    for column, name in enumerate(row, start=1):
        x = column * px
        side = name[-1]
        sense = 1 if side == "p" else -1
        edge = active_y + (unit + plate if side == "p" else -plate)
        draw.via(x + centre, middle, "TopMetal1", "TopMetal2")
        draw.wire("TopMetal2", x + centre, middle, x + centre, tank[side] + sense * 1.0, 2.0)
        stub = x + unit - 0.35
        draw.wire("Metal5", stub, edge - sense * 0.3, stub, buses[name] + sense * 0.25, 0.5)
        draw.via(stub, buses[name], "Metal4", "Metal5")

    # Run the tank buses on TopMetal2
    first, last = px + centre - 1.0, len(row) * px + centre + 1.0
    for side, y in tank.items():
        draw.wire("TopMetal2", first, y, last, y, metal2_top_width)
        draw.label("TopMetal2", "outp" if side == "p" else "outn", first + 1.0, y)

    # Tie the dummies, top plates on TopMetal2 and bottom plates on Metal5
    ring_left, ring_right = centre, (columns - 1) * px + centre
    ring_bottom, ring_top = centre, 2 * py + centre
    for column in range(columns):
        for line in range(3):
            if line == 1 and 0 < column < columns - 1:
                continue
            draw.via(column * px + centre, line * py + centre, "TopMetal1", "TopMetal2")
    for y in (ring_bottom, ring_top):
        draw.wire("TopMetal2", ring_left - 1.0, y, ring_right + 1.0, y, 2.0)
    # Tie each side column to one ring only, so that outp leaves on the left and outn on the right
    middle_dummy = py + centre
    draw.wire("TopMetal2", ring_left, ring_bottom - 1.0, ring_left, middle_dummy + 1.0, 2.0)
    draw.wire("TopMetal2", ring_right, middle_dummy - 1.0, ring_right, ring_top + 1.0, 2.0)
    span = (columns - 1) * px + unit + plate
    for line in (0, 2):
        draw.box("Metal5", -plate, line * py - plate, span, line * py + unit + plate)
    for column in (0, columns - 1):
        draw.box("Metal5", column * px - plate, -plate, column * px + unit + plate, 2 * py + unit + plate)

    # Take vss down from both dummy rings at the lower left corner
    tab_y = -2.4
    draw.box("Metal5", -plate, -4.6, unit + plate, 0)
    draw.wire("TopMetal2", ring_left, ring_bottom, ring_left, tab_y - 1.0, 2.0)
    draw.via(ring_left, tab_y, "Metal5", "TopMetal2")
    vss_drop = (ring_left, -4.0)
    draw.via(*vss_drop, "Metal1", "Metal5")

    # Tie the upper dummy ring to Metal5 beyond the last column as well
    corner_x = span + 2.0
    draw.box("Metal5", span - plate, 2 * py - plate, corner_x + 0.5, 2 * py + unit + plate)
    draw.wire("TopMetal2", ring_right, ring_top, corner_x + 1.0, ring_top, 2.0)
    draw.via(corner_x, ring_top, "Metal5", "TopMetal2")

    # Place the switches right of the array
    switch_x = columns * px + 8.0
    # Stack bit 1 below bit 0, clear of its gate bar and of bit 0's Metal1 bar
    height1 = params["switch"][1][0] / params["switch"][1][2]
    switch_y = {"0": middle + 2.25}
    switch_y["1"] = switch_y["0"] - 0.55 - 1.0 - 0.68 - height1
    drops = {"c1p": columns * px + 2.0, "c2p": columns * px + 3.2,
             "c2n": columns * px + 4.4, "c1n": columns * px + 5.6}
    switches = {}
    for bit, (width, length, fingers) in zip("01", params["switch"]):
        switches[bit] = draw_switch(draw, layout, switch_x, switch_y[bit], width, length, fingers)
        draw.label("Metal1", f"g{bit}", *switches[bit]["gate"])

    # Bring the bottom-plate buses to their drops on Metal3
    resistor_right = columns * px - 1.5
    resistor_y = {"c1p": -2.8, "c2p": -4.8, "c2n": -6.8, "c1n": -8.8}
    bars = {}
    for name in buses:
        bit = "0" if name.startswith("c1") else "1"
        bars[name] = switches[bit]["odd_bar" if name.endswith("p") else "even_bar"]
    for name, y in buses.items():
        x = drops[name]
        draw.wire("Metal4", px + unit - 0.75, y, x + 0.25, y, metal4_width)
        draw.via(x, y, "Metal3", "Metal4")
        # Run the drop past its bus, its switch bar and its resistor
        reach = [y, bars[name][1], resistor_y[name]]
        draw.wire("Metal3", x, max(reach) + 0.25, x, min(reach) - 0.25, 0.5)

    # Connect the drops to the switch bars on Metal2
    for name, bar in bars.items():
        x = drops[name]
        draw.via(x, bar[1], "Metal2", "Metal3")
        draw.wire("Metal2", x - 0.21, bar[1], bar[0] + 0.21, bar[1], 0.42)
        if name.endswith("n"):
            draw.via(bar[0], bar[1], "Metal1", "Metal2")

    # Place the bias resistors below the array
    bias_w, bias_l = params["bias"]
    ends = {}
    for name, y in resistor_y.items():
        left, right = draw_resistor(draw, layout, resistor_right, y, bias_w, bias_l)
        ends[name] = left
        x = drops[name]
        draw.via(right[0], y, "Metal1", "Metal2")
        draw.via(x, y, "Metal2", "Metal3")
        draw.wire("Metal2", right[0], y, x, y, 0.42)

    # Join each bit's two resistors at its complement port
    gb0_x = ends["c1p"][0]
    for name in ("c1p", "c1n"):
        draw.via(gb0_x, resistor_y[name], "Metal1", "Metal3")
    draw.wire("Metal3", gb0_x, resistor_y["c1p"] + 0.21, gb0_x, resistor_y["c1n"] - 0.21, 0.5)
    draw.label("Metal3", "gb0", gb0_x, (resistor_y["c1p"] + resistor_y["c1n"]) / 2)
    for name in ("c2p", "c2n"):
        draw.via(gb0_x, resistor_y[name], "Metal1", "Metal2")
    draw.wire("Metal2", gb0_x, resistor_y["c2p"] + 0.21, gb0_x, resistor_y["c2n"] - 0.21, 0.42)
    draw.label("Metal2", "gb1", gb0_x, (resistor_y["c2p"] + resistor_y["c2n"]) / 2)

    # Close the guard ring of substrate ties around everything
    inner = top.dbbox()
    x1, y1 = inner.left - RING_MARGIN, inner.bottom - RING_MARGIN
    x2, y2 = inner.right + RING_MARGIN, inner.top + RING_MARGIN
    draw_ring(draw, x1, y1, x2, y2)
    draw.wire("Metal1", x1 + RING_WIDTH / 2, vss_drop[1], vss_drop[0], vss_drop[1], 0.42)
    draw.label("Metal1", "vss", x1 + RING_WIDTH / 2, (y1 + y2) / 2)

    layout.write(out)
    print(f"vco_bank: wrote {out}, {columns} by 3 units, {inner.width():.1f} by {inner.height():.1f} um inside the ring")


main()
