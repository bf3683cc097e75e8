# VCO core layout

import json
import sys
from pathlib import Path

import pya

# Share the drawing primitives with the bank generator
sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing, draw_ring, fail as stop, pcell as kit_pcell, snap  # noqa: E402

CELL = "vco_core"

# Wire and gap sizes, um
RISER = 0.29
BUS_SPACE = 0.6
ROW_TO_CHANNEL = 0.6
PAIR_GAP = 1.5
RING_MARGIN = 1.2
BLOCK_GAP = 5.0
TRACK_SPACE = 1.0
TRUNK_WIDTH = 2.0
NARROW = 0.6
# Distance from a capacitor's Metal5 edge to a via stack beside it, clear of its TopMetal1 plate
STACK_CLEARANCE = 2.4
# Distance from a trunk's edge to a coupling capacitor's MIM, clear of TopMetal1's spacing
CAP_TO_TRUNK = 2.6
# Distance from a row's devices to its rail, um
RAIL_GAP = 0.5
# Longest stretch of a row without a tie, um
TIE_SPACING = 24.0

# Current that a wire of thin metal may carry for each um of its width, mA. The kit's
# current-density table is not read here, so this figure is taken low for aluminium.
CURRENT_PER_UM_MA = 1.0

# Terminals and size parameters of each device that the core holds
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2, "vco_bank": 7}
SIZES = {"sg13_lv_nmos": ("w", "l"), "sg13_lv_pmos": ("w", "l"), "rppd": ("w", "l"), "cap_cmim": ("w", "l")}

# Varactor gate nets, which reach only their coupling capacitors
COUPLED = ("varactor_gate_p", "varactor_gate_n")

# Nets with a port on the core's lower edge, left to right
EDGE_PORTS = ["vss", "ibias", "en", "code0", "code1", "code2", "vtune"]


def fail(message):
    stop(CELL, message)


def pcell(layout, name, params):
    return kit_pcell(layout, name, params, owner=CELL)


# Netlist and sizing

def micrometres(text):
    """A SPICE length such as 4.88u, in um."""
    try:
        if text.endswith("u"):
            return float(text[:-1])
        return float(text) * 1e6
    except ValueError:
        fail(f"cannot read the length {text!r} in the core netlist")


def read_netlist(path):
    """The devices of subcircuit vco_core, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f"cannot read the core netlist {path}: {error.strerror}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not words[0].lower().startswith("x"):
            fail(f"{path}: the core holds {words[0]}, which is not a subcircuit instance")
        positional = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if values.get("m", "1") != "1":
            fail(f"{path}: {words[0]} has m={values['m']}, which this generator does not draw")
        if not positional or positional[-1] not in TERMINALS:
            fail(f"{path}: {words[0]} is no device that this generator draws: {line.strip()}")
        model = positional[-1]
        if len(positional) - 1 != TERMINALS[model] or any(key not in values for key in SIZES.get(model, ())):
            fail(f"{path}: {words[0]} needs {TERMINALS[model]} nets and {', '.join(SIZES.get(model, ()))} "
                 f"as a {model}: {line.strip()}")
        devices[words[0][1:]] = {"model": model, "nets": positional[:-1], "values": values}
    if not devices:
        fail(f"{path} holds no subcircuit {CELL}")
    return devices


def mos_size(device):
    values = device["values"]
    width = micrometres(values["w"])
    fingers = int(values.get("ng", "1"))
    return width / fingers, micrometres(values["l"]), fingers


# Units, the pieces that a row is drawn from

def mos_unit(device, fingers, swap=False, tied=None):
    """One unit of a MOS device: its strips' nets, source first, and its gate net."""
    drain, gate, source, _ = device["nets"]
    finger, length, _ = mos_size(device)
    if tied:
        drain = gate = source = tied
    if swap:
        drain, source = source, drain
    strips = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    return {"kind": kind, "finger": finger, "l": length, "fingers": fingers, "strips": strips, "gate": gate}


def split(device, fingers_per_unit):
    """The units of a device, each of fingers_per_unit fingers and the rest in the last."""
    _, _, fingers = mos_size(device)
    units = []
    while fingers > 0:
        take = min(fingers_per_unit, fingers)
        units.append(take)
        fingers -= take
    return units


def tap_unit(finger, kind="ntap"):
    return {"kind": kind, "finger": finger, "strips": ["vdd" if kind == "ntap" else "vss"]}


def with_ties(units, kind):
    """Insert ties of one kind at even places so that no stretch of the row runs past TIE_SPACING."""
    length = sum(advance(unit) for unit in units)
    pieces = int(length / TIE_SPACING) + 1
    if pieces == 1:
        return units
    finger = min(unit["finger"] for unit in units if unit["kind"] in ("nmos", "pmos"))
    tied = []
    for index, unit in enumerate(units):
        if index and index * pieces // len(units) != (index - 1) * pieces // len(units):
            tied.append(tap_unit(finger, kind))
        tied.append(unit)
    return tied


def resistor_unit(device, near_is_plus):
    plus, minus = device["nets"][0], device["nets"][1]
    values = device["values"]
    return {"kind": "rppd", "w": micrometres(values["w"]), "l": micrometres(values["l"]),
            "near": plus if near_is_plus else minus, "far": minus if near_is_plus else plus}


def chain(devices, names):
    """Resistors of a divider, turned so that each junction lies at one end of a neighbour pair."""
    return [resistor_unit(devices[name], near_is_plus=index % 2 == 1) for index, name in enumerate(names)]


def unit_width(unit):
    if unit["kind"] == "rppd":
        return unit["w"]
    if unit["kind"] in ("ntap", "ptap"):
        return 1.0
    return unit["fingers"] * (unit["l"] + 0.38) + 0.3


def unit_reach(unit):
    """How far a unit reaches toward its channel and away from it, um."""
    if unit["kind"] == "rppd":
        return unit["l"] + 1.22, 0.0
    if unit["kind"] in ("ntap", "ptap"):
        return unit["finger"] + 0.3, 0.3
    return unit["finger"] + 0.68, 0.5 if unit["kind"] == "pmos" else 0.18


def advance(unit):
    """Distance from one unit's origin to the next one's, um."""
    if unit["kind"] == "rppd":
        return unit["w"] + 1.5
    return unit_width(unit) + 0.9


# Rows

def tie_row(units):
    """A row of MOS units with ties among them, substrate ties in NMOS rows and well ties in PMOS rows."""
    kinds = {unit["kind"] for unit in units}
    if not kinds or not kinds <= {"nmos", "pmos", "ntap", "ptap"}:
        return units
    return with_ties(units, "ntap" if "pmos" in kinds else "ptap")


class Row:
    """Units side by side; side +1 has its channel above, -1 below.

    A rail, given as (net, width), runs along the row's far side on Metal1 to Metal3, and every
    strip and gate on its net goes down to it instead of up to the channel. That keeps the risers
    of one net from running beside those of another for the whole height of the channel.
    """

    def __init__(self, units, rail=None):
        self.units = units
        self.rail = rail
        self.near = max((unit_reach(unit)[0] for unit in units), default=0.0)
        self.far = max((unit_reach(unit)[1] for unit in units), default=0.0)
        if rail:
            self.far = max(self.far, RAIL_GAP + rail[1])
        self.width = 0.0
        if units:
            self.width = sum(advance(unit) for unit in units[:-1]) + unit_width(units[-1]) + 0.6

    def draw(self, draw, layout, x0, base, side):
        """Draw the units and the rail; return the risers as (x, net, start y) and the rail as a bus."""
        risers = []
        rail_net = self.rail[0] if self.rail else None
        x = x0 + 0.6
        for unit in self.units:
            if unit["kind"] == "rppd":
                risers += draw_resistor(draw, layout, x, base, side, unit)
            elif unit["kind"] in ("ntap", "ptap"):
                risers += draw_tap(draw, layout, x, base, side, unit, rail_net)
            else:
                risers += draw_mos(draw, layout, x, base, side, unit, rail_net)
            x += advance(unit)
        self.join_resistors(draw, x0, base, side)
        if not self.rail:
            return risers, None
        net, width = self.rail
        near, far = base - side * RAIL_GAP, base - side * (RAIL_GAP + width)
        draw.via_array(x0, near, x0 + self.width, far, "Metal1", "Metal3")
        return risers, (net, (near + far) / 2, width, x0, x0 + self.width)

    def join_resistors(self, draw, x0, base, side):
        """Join neighbour resistors that share a net at one end with Metal1."""
        x = x0 + 0.6
        places = []
        for unit in self.units:
            if unit["kind"] == "rppd":
                places.append((x, unit))
            x += advance(unit)
        for (x1, first), (x2, second) in zip(places, places[1:]):
            for end in ("near", "far"):
                if first[end] == second[end]:
                    y1, y2 = terminal_y(base, side, first, end), terminal_y(base, side, second, end)
                    if abs(y1 - y2) > 1e-6:
                        fail(f"resistors on {first[end]} are joined at unequal heights")
                    draw.box("Metal1", x1 + first["w"] / 2, y1 - 0.15, x2 + second["w"] / 2, y1 + 0.15)


def terminal_y(base, side, unit, end):
    distance = unit["l"] + 0.89 if end == "near" else 0.33
    return base + side * distance


def via_pad(draw, x, y):
    """A Metal1 pad and Via1 on a strip."""
    draw.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    draw.square("Via1", x, y, 0.19)


def riser_foot(draw, x, y, side):
    """Start a riser at a Via1: Metal2 below the channel's lower rows, Metal4 above it."""
    if side < 0:
        for metal, cut in (("Metal2", "Via2"), ("Metal3", "Via3")):
            draw.box(metal, x - RISER / 2, y - 0.25, x + RISER / 2, y + 0.25)
            draw.square(cut, x, y, 0.19)


def draw_mos(draw, layout, x, base, side, unit, rail_net=None):
    finger, length, fingers = unit["finger"], unit["l"], unit["fingers"]
    pitch = length + 0.38
    device = pcell(layout, unit["kind"], {"w": f"{round(finger * fingers, 4)}u", "l": f"{length}u",
                                          "ng": str(fingers)})
    draw.place(device, x, base, mirror=side < 0)

    def at(distance):
        return base + side * distance

    # Join the gate fingers beyond the device, with the contact off its left end
    last_gate = x + 0.34 + (fingers - 1) * pitch + length
    draw.box("GatPoly", x - 0.55, at(finger + 0.18), last_gate, at(finger + 0.68))
    gate_x, gate_y = x - 0.4, at(finger + 0.43)
    draw.square("Cont", gate_x, gate_y, 0.16)
    draw.box("Metal1", x - 0.55, at(finger + 0.25), x - 0.25, at(finger + 0.61))
    risers = []
    if unit["gate"] == rail_net:
        # Run the gate down beside the device to the rail
        draw.box("Metal1", x - 0.55, at(finger + 0.61), x - 0.25, at(-RAIL_GAP))
    else:
        draw.square("Via1", gate_x, gate_y, 0.19)
        riser_foot(draw, gate_x, gate_y, side)
        risers.append((gate_x, unit["gate"], gate_y))

    # Take every strip to the channel, or down to the rail
    for index, net in enumerate(unit["strips"]):
        strip_x, strip_y = x + 0.15 + index * pitch, at(finger / 2)
        if net == rail_net:
            draw.box("Metal1", strip_x - 0.08, at(0.0), strip_x + 0.08, at(-RAIL_GAP))
            continue
        via_pad(draw, strip_x, strip_y)
        riser_foot(draw, strip_x, strip_y, side)
        risers.append((strip_x, net, strip_y))
    return risers


def draw_tap(draw, layout, x, base, side, unit, rail_net=None):
    tap = pcell(layout, unit["kind"] + "1", {"w": "1u", "l": f"{unit['finger']}u"})
    draw.place(tap, x, base, mirror=side < 0)
    if unit["strips"][0] == rail_net:
        draw.box("Metal1", x + 0.08, base + side * 0.18, x + 0.92, base - side * RAIL_GAP)
        return []
    tap_x, tap_y = x + 0.5, base + side * unit["finger"] / 2
    via_pad(draw, tap_x, tap_y)
    riser_foot(draw, tap_x, tap_y, side)
    return [(tap_x, unit["strips"][0], tap_y)]


def draw_resistor(draw, layout, x, base, side, unit):
    resistor = pcell(layout, "rppd", {"w": f"{unit['w']}u", "l": f"{unit['l']}u", "b": "0"})
    draw.place(resistor, x, base + side * 0.61, mirror=side < 0)
    risers = []
    near_y = terminal_y(base, side, unit, "near")
    near_x = x + unit["w"] / 2
    if unit.get("near_riser", True):
        via_pad(draw, near_x, near_y)
        riser_foot(draw, near_x, near_y, side)
        risers.append((near_x, unit["near"], near_y))
    if unit.get("far_riser", True):
        # Run the far terminal's riser beside the body
        far_y = terminal_y(base, side, unit, "far")
        far_x = x - 0.45
        draw.box("Metal1", x - 0.6, far_y - 0.15, x + 0.1, far_y + 0.15)
        draw.square("Via1", far_x, far_y, 0.19)
        riser_foot(draw, far_x, far_y, side)
        risers.append((far_x, unit["far"], far_y))
    return risers


# Blocks

class Block:
    """A cell of row pairs, each pair facing one channel of Metal3 buses, inside a ring of ties."""

    def __init__(self, layout, name, pairs, nwell_rows=(), ties=True):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        draw = Drawing(layout, self.cell)
        # Keep a small block's rows free of ties, as its ring lies near enough to every device
        tie = tie_row if ties else list
        rows = []
        for pair in pairs:
            bottom, top, buses = pair[:3]
            rails = pair[3] if len(pair) > 3 else (None, None)
            rows.append((Row(tie(bottom), rails[0]), Row(tie(top), rails[1]), buses, pair[4] if len(pair) > 4
                         else BUS_SPACE))
        self.width = max(max(bottom.width, top.width) for bottom, top, *_ in rows)
        self.buses = []
        y = 0.0
        for index, (bottom, top, buses, spacing) in enumerate(rows):
            # Lay the lower row, the channel and the upper row
            base = y + bottom.far
            channel = base + bottom.near + ROW_TO_CHANNEL
            centres = {}
            for net, width in buses:
                if net in centres:
                    fail(f"{name}: bus {net} twice in one channel")
                centres[net] = channel + width / 2
                self.buses.append((net, channel + width / 2, width, -0.5, self.width + 0.5))
                draw.box("Metal3", -0.5, channel, self.width + 0.5, channel + width)
                channel += width + spacing
            channel_top = channel - spacing
            used = set()
            for row, row_base, side in ((bottom, base, 1), (top, channel_top + ROW_TO_CHANNEL + top.near, -1)):
                if not row.units:
                    continue
                x0 = (self.width - row.width) / 2
                risers, rail = row.draw(draw, layout, x0, row_base, side)
                if rail:
                    self.buses.append(rail)
                for x, net, start in risers:
                    if net not in centres:
                        fail(f"{name}: net {net} has no bus in its channel")
                    used.add(net)
                    centre = centres[net]
                    if side > 0:
                        draw.box("Metal2", x - RISER / 2, start - 0.145, x + RISER / 2, centre + 0.15)
                        draw.square("Via2", x, centre, 0.19)
                    else:
                        draw.box("Metal4", x - RISER / 2, centre - 0.15, x + RISER / 2, start + 0.25)
                        draw.square("Via3", x, centre, 0.19)
                if (index, side) in nwell_rows:
                    near, far = row.near + 0.25, row.far
                    draw.box("NWell", x0 - 0.3, row_base - side * far, x0 + row.width + 0.4,
                             row_base + side * near)
            unused = [net for net, _ in buses if net not in used]
            if unused:
                fail(f"{name}: bus {', '.join(unused)} reaches no unit")
            y = channel_top + ROW_TO_CHANNEL
            if top.units:
                y += top.near + top.far
            y += PAIR_GAP

        # Close a ring of substrate ties around the content
        inner = self.cell.dbbox()
        self.ring = (inner.left - RING_MARGIN - 1.0, inner.bottom - RING_MARGIN - 1.0,
                     inner.right + RING_MARGIN + 1.0, inner.top + RING_MARGIN + 1.0)
        draw_ring(draw, *self.ring)
        print(f"{CELL}: block {name}, {len(rows)} row pairs, "
              f"{self.ring[2] - self.ring[0]:.1f} by {self.ring[3] - self.ring[1]:.1f} um")

    def size(self):
        return self.ring[2] - self.ring[0], self.ring[3] - self.ring[1]


# Floorplan

class Core:
    """The top cell: blocks in one column, tracks on the left, the tank's trunks on either side."""

    def __init__(self, layout, devices):
        self.layout = layout
        self.devices = devices
        self.top = layout.create_cell(CELL)
        self.draw = Drawing(layout, self.top)
        self.placed = set()
        # Connections that each net's track must reach: (y, width, x of the wire's far end, layer)
        self.taps = {}
        self.joined = set()

    def device(self, name):
        if name not in self.devices:
            fail(f"the core netlist has no device {name}")
        self.placed.add(name)
        return self.devices[name]

    def place(self, block, x, y):
        """Put a block's ring at (x, y) and return its offset."""
        dx, dy = x - block.ring[0], y - block.ring[1]
        self.top.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DCplxTrans(1.0, 0, False, snap(dx), snap(dy))))
        return snap(dx), snap(dy)

    def reach_track(self, net, y, width, x_from, layer="Metal3", local=False):
        """Ask for a wire to the net's track; a lone local bus needs none, as its channel joins its units."""
        self.taps.setdefault(net, []).append((y, width, x_from, layer))
        if not local:
            self.joined.add(net)


def tail_current_ma(sizing_path):
    """The largest tail current that the sizing sets, from its bias current and mirror ratios."""
    try:
        sizing = json.loads(Path(sizing_path).read_text())
    except OSError as error:
        fail(f"cannot read the sizing {sizing_path}: {error.strerror}")
    except json.JSONDecodeError as error:
        fail(f"{sizing_path} is not JSON: {error}")
    tail = sizing.get("tail", {}) if isinstance(sizing, dict) else {}
    try:
        ratio = tail["mirror_ratio"] + tail["high_band_leg_ratio"]
        bias = max(tail["ibias_ua"].values())
    except (KeyError, TypeError, ValueError):
        fail(f"{sizing_path} has no tail object with mirror_ratio, high_band_leg_ratio and ibias_ua")
    return ratio * bias / 1000


def width_for(current_ma):
    """A thin-metal width that carries current_ma, in whole 0.5 um steps."""
    steps = int(current_ma / CURRENT_PER_UM_MA / 0.5) + 1
    return max(NARROW, 0.5 * steps)


def spread(counts, length):
    """A sequence of unit kinds with each kind spread evenly along it."""
    placed = {kind: 0 for kind in counts}
    sequence = []
    for position in range(length):
        # Take the kind that lags its share most
        kind = max(counts, key=lambda name: (counts[name] * (position + 1) / length - placed[name], counts[name]))
        placed[kind] += 1
        sequence.append(kind)
    return sequence


def pair_block(core, wide):
    """The cross-coupled pair, a checkerboard of two-finger units with dummies at each end."""
    plus, minus = core.device("MPAIRP"), core.device("MPAIRN")
    units = split(plus, 2)
    if split(minus, 2) != units:
        fail("MPAIRP and MPAIRN differ in size")
    count = len(units)
    first = count - count // 2
    lower = [plus if k % 2 == 0 else minus for k in range(first + count // 2)]
    rows = []
    for row in (lower[:count], [minus if device is plus else plus for device in lower[:count]]):
        dummy = mos_unit(plus, 2, tied="tail")
        rows.append([dummy] + [mos_unit(device, fingers) for device, fingers in zip(row, units)] + [dummy])
    # Keep the tank buses apart, as their coupling counts twice across the tank
    buses = [("outp", wide), ("outn", wide)]
    rails = (("tail", wide), ("tail", wide))
    return Block(core.layout, "vco_pair", [(rows[0], rows[1], buses, rails, 2.0)], ties=False)


def mirror_block(core, wide):
    """The tail mirror with its reference in the middle, the high-band leg and the enable devices."""
    reference, tail, leg = core.device("MREFERENCE"), core.device("MTAIL"), core.device("MLEG")
    counts = {"tail": len(split(tail, 2)), "leg": len(split(leg, 2))}
    sequence = spread(counts, counts["tail"] + counts["leg"])
    references = len(split(reference, 2))
    half = (len(sequence) + references) // 2 - references
    lower = sequence[:half]
    lower[len(lower) // 2:len(lower) // 2] = ["reference"] * references
    upper = sequence[half:][::-1]
    kinds = {"tail": tail, "leg": leg, "reference": reference}
    dummy = mos_unit(tail, 2, tied="vss")

    # Draw each device's own units, the odd finger of an odd device last
    sizes = {name: split(device, 2) for name, device in kinds.items()}

    def row(names):
        return [dummy] + [mos_unit(kinds[name], sizes[name].pop(0)) for name in names] + [dummy]

    switch = core.device("MLEGSWITCH")
    enable = [core.device(name) for name in ("MENABLE", "MSTEER", "MGATEOFF")]
    lower_units = [mos_unit(switch, fingers, swap=index % 2 == 1) for index, fingers in enumerate(split(switch, 5))]
    lower_units += [mos_unit(device, mos_size(device)[2]) for device in enable]
    mirror_buses = [("tail", wide), ("leg_drain", wide), ("mirror_gate", NARROW)]
    leg_buses = [("vss", NARROW), ("tail", wide), ("leg_drain", wide), ("high_band", NARROW),
                 ("mirror_gate", NARROW), ("ibias", NARROW), ("en", NARROW), ("enable_b", NARROW)]
    rails = (("vss", wide), ("vss", wide))
    return Block(core.layout, "vco_mirror", [(lower_units, [], leg_buses),
                                             (row(lower), row(upper), mirror_buses, rails)])


def logic_block(core):
    """The inverters of the enable, the inductor switch, the high-band leg and the bank, and the
    segment decoder's gates, tuning switches and park switches where the sizing has them."""
    names = [name for name, device in core.devices.items()
             if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos") and name not in ("MPAIRP", "MPAIRN")
             and name.startswith(("MN", "MP", "MTUNE"))]
    devices = [core.device(name) for name in names]
    lower = [mos_unit(device, mos_size(device)[2]) for device in devices if device["model"] == "sg13_lv_nmos"]
    upper = [mos_unit(device, mos_size(device)[2]) for device in devices if device["model"] == "sg13_lv_pmos"]
    upper = [tap_unit(2.0)] + upper + [tap_unit(2.0)]
    # Give every net of the gates a bus, supplies first
    nets = {net for unit in lower + upper for net in unit["strips"] + [unit.get("gate")] if net}
    buses = [(net, NARROW) for net in ("vss", "vdd")] + [(net, NARROW) for net in sorted(nets - {"vss", "vdd"})]
    return Block(core.layout, "vco_logic", [(lower, upper, buses)], nwell_rows={(0, -1)})


def switch_block(core, wide):
    """The inductor switch in units of equal source and drain strips, turned in turn."""
    switch = core.device("MSWITCH")
    finger = mos_size(switch)[0]
    units = [mos_unit(switch, fingers, swap=index % 2 == 1) for index, fingers in enumerate(split(switch, 11))]
    quarter = (len(units) + 3) // 4
    rows = [units[k * quarter:(k + 1) * quarter] for k in range(4)]
    rows = [[tap_unit(finger)] + row + [tap_unit(finger)] for row in rows]
    # Give both pairs tapn on the lower rail and tapp on the upper, so that each tap has one rail
    # beside the ring and one between the pairs
    lower = upper = ([("tapp", wide), ("vdd", NARROW), ("switch_gate", NARROW), ("tapn", wide)],
                     (("tapn", wide), ("tapp", wide)))
    return Block(core.layout, "vco_switch", [(rows[0], rows[1], *lower), (rows[2], rows[3], *upper)],
                 nwell_rows={(0, 1), (0, -1), (1, 1), (1, -1)})


def varactor_block(core):
    """The varactor halves in a checkerboard, the smallest segment in the middle columns."""
    segments = []
    index = 0
    while f"MVARACTOR{index}P" in core.devices:
        plus, minus = core.device(f"MVARACTOR{index}P"), core.device(f"MVARACTOR{index}N")
        if mos_size(plus) != mos_size(minus):
            fail(f"the varactor halves of segment {index} differ")
        segments.append((plus, minus))
        index += 1
    if not segments:
        fail("the core netlist has no varactor")
    columns = sum(mos_size(plus)[2] for plus, _ in segments)
    centre = (columns - 1) / 2
    order = sorted(range(columns), key=lambda column: (abs(column - centre), column))
    owner = [None] * columns
    for plus, minus in sorted(segments, key=lambda pair: mos_size(pair[0])[2]):
        for _ in range(mos_size(plus)[2]):
            owner[order.pop(0)] = (plus, minus)
    rows = [[], []]
    for column, (plus, minus) in enumerate(owner):
        first, second = (plus, minus) if column % 2 == 0 else (minus, plus)
        rows[0].append(mos_unit(first, 1))
        rows[1].append(mos_unit(second, 1))
    dummy = mos_unit(segments[0][0], 1, tied="vss")
    rows = [[dummy] + row + [dummy] for row in rows]
    # Bias each gate node from beside it, the plus side at the left end and the minus side at the right
    rows[0].insert(0, resistor_unit(core.device("RBIASP"), True))
    rows[1].append(resistor_unit(core.device("RBIASN"), True))
    nodes = sorted({plus["nets"][0] for plus, _ in segments})
    buses = [("varactor_gate_p", NARROW)] + [(node, NARROW) for node in nodes] + [("vss", NARROW),
                                                                               ("gate_bias", NARROW),
                                                                               ("varactor_gate_n", NARROW)]
    return Block(core.layout, "vco_varactor", [(rows[0], rows[1], buses)], ties=False)


def resistor_block(core):
    """The gate-bias divider below and the off-level divider above."""
    gate_names = sorted((name for name in core.devices if name.startswith("RGATEBIAS")), key=lambda n: int(n[9:]))
    off_names = sorted((name for name in core.devices if name.startswith("ROFFLEVEL")), key=lambda n: int(n[9:]))
    lower = chain(core.devices, gate_names)
    for name in gate_names + off_names:
        core.device(name)
    upper = chain(core.devices, off_names)
    buses = [("vdd", NARROW), ("vss", NARROW), ("gate_bias", NARROW), ("off_level", NARROW)]
    bus_nets = {net for net, _ in buses}
    for unit in lower + upper:
        unit["near_riser"] = unit["near"] in bus_nets
        unit["far_riser"] = unit["far"] in bus_nets
    return Block(core.layout, "vco_resistors", [(lower, upper, buses)])


def main():
    sizing_path = globals().get("sizing", "design/sizing.json")
    netlist_path = globals().get("netlist", "build/netlist/vco_core.spice")
    bank_path = globals().get("bank", "build/gds/vco_bank.gds")
    out = globals().get("out", "build/gds/vco_core.gds")

    devices = read_netlist(netlist_path)
    current = tail_current_ma(sizing_path)
    wide = width_for(current)
    print(f"{CELL}: tail current {current:.3f} mA at most, so the tank and tail wires are {wide} um wide")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    core = Core(layout, devices)

    blocks = {
        "resistors": resistor_block(core),
        "logic": logic_block(core),
        "mirror": mirror_block(core, wide),
        "pair": pair_block(core, wide),
        "varactor": varactor_block(core),
        "switch": switch_block(core, wide),
    }
    core.blocks = blocks
    assemble(core, bank_path, wide, sizing_path)

    missing = sorted(set(devices) - core.placed)
    if missing:
        fail(f"the generator draws no place for {', '.join(missing)}")
    layout.write(out)
    box = core.top.dbbox()
    print(f"{CELL}: wrote {out}, {box.width():.1f} by {box.height():.1f} um, "
          f"{box.width() * box.height():.0f} um2")


def read_bank(layout, bank_path):
    """Copy the bank cell into the layout and return it with its labels and array centre."""
    source_layout = pya.Layout()
    try:
        source_layout.read(bank_path)
    except Exception as error:
        fail(f"cannot read the bank layout {bank_path}: {str(error).splitlines()[0]}")
    source = source_layout.cell("vco_bank")
    if source is None:
        fail(f"{bank_path} has no cell vco_bank; run make layout first")
    bank = layout.create_cell("vco_bank")
    bank.copy_tree(source)
    labels = {}
    for index in source_layout.layer_indexes():
        info = source_layout.get_info(index)
        for shape in source.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.position()
                labels[shape.text_string] = (position.x, position.y, info.layer)
    wanted = ["outp", "outn", "g0", "g1", "gb0", "gb1", "vss"]
    missing = [name for name in wanted if name not in labels]
    if missing:
        fail(f"{bank_path} has no label {', '.join(missing)}")
    mim = pya.Region(source.begin_shapes_rec(source_layout.find_layer(36, 0))).bbox().to_dtype(source_layout.dbu)
    return bank, labels, source.dbbox(), mim.center().x


def capacitor(core, name, x_left, y_bottom):
    """Place a cap_cmim with its MIM's lower left corner at (x_left, y_bottom)."""
    device = core.device(name)
    width, length = micrometres(device["values"]["w"]), micrometres(device["values"]["l"])
    cell = pcell(core.layout, "cmim", {"w": f"{width}u", "l": f"{length}u"})
    core.draw.place(cell, x_left, y_bottom)
    top, bottom = device["nets"][0], device["nets"][1]
    return {"top": top, "bottom": bottom, "box": (x_left, y_bottom, x_left + width, y_bottom + length)}


def cap_ring(core, cap):
    """A ring of ties around a capacitor; returns the ring box."""
    x1, y1, x2, y2 = cap["box"]
    margin = 0.6 + RING_MARGIN + 1.0
    ring = (x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    draw_ring(core.draw, *ring)
    return ring


def assemble(core, bank_path, wide, sizing_path):
    """Place the blocks, the bank and the capacitors, and wire them."""
    draw = core.draw
    blocks = core.blocks
    bank, labels, bank_box, bank_centre = read_bank(core.layout, bank_path)
    core.placed.add("bank")

    # Set the trunks outside the widest part
    half = max([bank_box.right - bank_centre, bank_centre - bank_box.left]
               + [block.size()[0] / 2 for block in blocks.values()])
    trunk = {"outp": -(half + 6.0 + TRUNK_WIDTH / 2), "outn": half + 6.0 + TRUNK_WIDTH / 2}
    stub = {"tapp": trunk["outp"] - 8.0, "tapn": trunk["outn"] + 8.0}
    offsets, rings = {}, {}

    # Stack the blocks from the bottom
    y = 0.0
    for name in ("resistors", "logic", "mirror", "pair", "varactor"):
        block = blocks[name]
        width, height = block.size()
        offsets[name] = core.place(block, -width / 2, y)
        rings[name] = shifted(block.ring, offsets[name])
        y += height + BLOCK_GAP

    # Place the bank with its array centred, between runs for its gate wires
    y += 3.5
    bank_dx, bank_dy = snap(-bank_centre), snap(y - bank_box.bottom)
    core.top.insert(pya.DCellInstArray(bank.cell_index(), pya.DCplxTrans(1.0, 0, False, bank_dx, bank_dy)))
    bank_top = bank_box.top + bank_dy
    y = bank_top + 5.0 + BLOCK_GAP
    block = blocks["switch"]
    width, height = block.size()
    offsets["switch"] = core.place(block, -width / 2, y)
    rings["switch"] = shifted(block.ring, offsets["switch"])
    y_top = y + height + 4.0
    y_bottom = -6.0

    # Extend each block's buses to its trunk, stub or track
    lowest, landings = {}, {}
    for name, block in blocks.items():
        dx, dy = offsets[name]
        for net, centre, width, left, right in block.buses:
            centre += dy
            left, right = dx + left, dx + right
            if net in trunk or net in stub:
                x = trunk.get(net, stub.get(net))
                side = -1 if x < 0 else 1
                end = x - side * TRUNK_WIDTH / 2
                draw.box("Metal3", left if side < 0 else right, centre - width / 2, end, centre + width / 2)
                landings.setdefault(net, []).append([centre - width / 2, centre + width / 2])
                lowest[net] = min(lowest.get(net, centre), centre - width / 2)
            elif net not in COUPLED:
                core.reach_track(net, centre, width, left, local=True)
                # Mirror the wire's crossing of the outp trunk under the outn trunk, so that both
                # tank nodes see the same wires below them
                draw.box("Metal3", right, centre - width / 2, trunk["outn"] + TRUNK_WIDTH / 2 + 1.0,
                         centre + width / 2)

    # Land the buses on their trunks, with one stack of vias for buses closer than TopMetal1's spacing
    for net, spans in landings.items():
        x = trunk.get(net, stub.get(net))
        merged = []
        for low, high in sorted(spans):
            if merged and low - merged[-1][1] < 3.0:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        for low, high in merged:
            draw.via_array(x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high, "Metal3", "TopMetal2")

    # Tie every block's ring to vss at its lower left corner
    for name in ("logic", "mirror", "pair", "switch"):
        x1, y1, _, _ = rings[name]
        draw.via(x1 + 0.5, y1 + 0.5, "Metal1", "Metal3")
        core.reach_track("vss", y1 + 0.5, NARROW, x1 + 0.5)

    # Couple each varactor side to its trunk, the capacitors centred on the two gate buses
    varactor = blocks["varactor"]
    x1, y1, x2, y2 = rings["varactor"]
    buses = {bus[0]: bus[1] + offsets["varactor"][1] for bus in varactor.buses}
    middle = (buses["varactor_gate_p"] + buses["varactor_gate_n"]) / 2
    length = micrometres(core.devices["CCOUPLINGP"]["values"]["l"])
    side = micrometres(core.devices["CCOUPLINGN"]["values"]["w"])
    plus = capacitor(core, "CCOUPLINGP", trunk["outp"] + TRUNK_WIDTH / 2 + CAP_TO_TRUNK, middle - length / 2)
    minus = capacitor(core, "CCOUPLINGN", trunk["outn"] - TRUNK_WIDTH / 2 - CAP_TO_TRUNK - side, middle - length / 2)
    line = y1 + 0.5
    corners = [x1 + 0.5, x2 - 0.5]
    for cap, sense in ((plus, -1), (minus, 1)):
        cx1, cy1, cx2, cy2 = cap["box"]
        ring = cap_ring(core, cap)
        # Tie the ring to the varactor's ring on Metal2, across the gap between them
        low, high = max(ring[1], y1) + 0.5, min(ring[3], y2) - 0.5
        if high < low:
            fail(f"the ring of {cap['top']}'s capacitor lies beside no part of the varactor's ring")
        strap_y = (low + high) / 2
        near_side = ring[2] - 0.5 if sense < 0 else ring[0] + 0.5
        block_side = x1 + 0.5 if sense < 0 else x2 - 0.5
        for x in (near_side, block_side):
            draw.via(x, strap_y, "Metal1", "Metal2")
        draw.wire("Metal2", near_side, strap_y, block_side, strap_y, NARROW)
        # Bottom plate to the trunk on Metal5
        x = trunk[cap["bottom"]]
        centre_y = (cy1 + cy2) / 2
        near_edge = cx1 - 0.6 if sense < 0 else cx2 + 0.6
        draw.box("Metal5", x, centre_y - 1.0, near_edge, centre_y + 1.0)
        draw.via_array(x - TRUNK_WIDTH / 2, centre_y - 1.0, x + TRUNK_WIDTH / 2, centre_y + 1.0,
                       "Metal5", "TopMetal2")
        # Top plate on TopMetal2 to a stack on the varactor gate bus
        bus_y = buses[cap["top"]]
        if not cy1 + 1.4 <= bus_y <= cy2 - 1.4:
            fail(f"the {cap['top']} bus at {bus_y:.2f} um misses the plate of its coupling capacitor")
        plate_x = (cx1 + cx2) / 2
        stack_x = cx2 + 0.6 + STACK_CLEARANCE if sense < 0 else cx1 - 0.6 - STACK_CLEARANCE
        draw.via(plate_x, bus_y, "TopMetal1", "TopMetal2")
        draw.wire("TopMetal2", plate_x, bus_y, stack_x, bus_y, 2.0)
        draw.via(stack_x, bus_y, "Metal3", "TopMetal2")
        # Run the gate bus out to its capacitor
        width = next(bus[2] for bus in varactor.buses if bus[0] == cap["top"])
        bus_end = offsets["varactor"][0] + (-0.5 if sense < 0 else varactor.width + 0.5)
        draw.box("Metal3", bus_end - sense * 0.5, bus_y - width / 2, stack_x + sense * 0.21, bus_y + width / 2)
    for x in corners:
        draw.via(x, line, "Metal1", "Metal3")
    draw.box("Metal3", min(corners), line - NARROW / 2, max(corners), line + NARROW / 2)
    core.reach_track("vss", line, NARROW, min(corners))

    # Decouple bias nodes beside the resistors, the first on the left and the next on the right,
    # each capacitor's ring level with theirs
    x1, y1, x2, y2 = rings["resistors"]
    resistors = blocks["resistors"]
    buses = {bus[0]: bus[1] + offsets["resistors"][1] for bus in resistors.buses}
    bus_ends = (offsets["resistors"][0] - 0.5, offsets["resistors"][0] + resistors.width + 0.5)
    names = [name for name, device in core.devices.items()
             if device["model"] == "cap_cmim" and not name.startswith("CCOUPLING")]
    if len(names) > 2:
        fail(f"the generator places two decoupling capacitors beside the resistors, not {', '.join(names)}")
    line = y1 + 0.5
    corners = [x1 + 0.5, x2 - 0.5]
    for name, sense in zip(names, (-1, 1)):
        side = micrometres(core.devices[name]["values"]["w"])
        length = micrometres(core.devices[name]["values"]["l"])
        left = x1 - 6.0 - side - 0.6 if sense < 0 else x2 + 6.0 + 0.6
        top, bottom = core.devices[name]["nets"]
        for net in (top, bottom):
            if net not in buses:
                fail(f"{name} joins {net}, which has no bus among the resistors")
        if bottom != "vss":
            fail(f"{name} has its bottom plate on {bottom}, where the generator ties it to its ring's vss")
        # Centre the plate on its two buses
        cap = capacitor(core, name, left, (buses[top] + buses[bottom]) / 2 - length / 2)
        cx1, cy1, cx2, cy2 = cap["box"]
        ring = cap_ring(core, cap)
        # Tie the ring to the bottom plate on Metal5
        tie_x = cx1 + 1.5
        draw.box("Metal5", tie_x - 0.5, ring[1] + 0.5, tie_x + 0.5, cy1 - 0.6)
        draw.via(tie_x, ring[1] + 0.5, "Metal1", "Metal5")
        for net in (top, bottom):
            if not cy1 + 1.4 <= buses[net] <= cy2 - 1.4:
                fail(f"the {net} bus at {buses[net]:.2f} um misses the plate of {name}")
        # Top plate on TopMetal2 and bottom plate on Metal5, each to a stack on its bus
        stack_x = cx2 + 0.6 + STACK_CLEARANCE if sense < 0 else cx1 - 0.6 - STACK_CLEARANCE
        top_y, bottom_y = buses[cap["top"]], buses[cap["bottom"]]
        draw.via((cx1 + cx2) / 2, top_y, "TopMetal1", "TopMetal2")
        draw.wire("TopMetal2", (cx1 + cx2) / 2, top_y, stack_x, top_y, 2.0)
        draw.via(stack_x, top_y, "Metal3", "TopMetal2")
        plate_edge = cx2 + 0.6 if sense < 0 else cx1 - 0.6
        draw.box("Metal5", plate_edge, bottom_y - 0.5, stack_x - sense * 0.31, bottom_y + 0.5)
        draw.via(stack_x, bottom_y, "Metal3", "Metal5")
        # Run both buses out to the stacks
        for net in (cap["top"], cap["bottom"]):
            width = next(bus[2] for bus in resistors.buses if bus[0] == net)
            end = bus_ends[0] + 0.5 if sense < 0 else bus_ends[1] - 0.5
            draw.box("Metal3", end, buses[net] - width / 2, stack_x - sense * 0.21, buses[net] + width / 2)
    for x in corners:
        draw.via(x, line, "Metal1", "Metal3")
    draw.box("Metal3", min(corners), line - NARROW / 2, max(corners), line + NARROW / 2)
    core.reach_track("vss", line, NARROW, min(corners))
    for name in names:
        core.placed.add(name)

    # Join the bank's tank buses to the trunks on TopMetal2
    for net in ("outp", "outn"):
        lx, ly = labels[net][0] + bank_dx, labels[net][1] + bank_dy
        x = trunk[net]
        draw.box("TopMetal2", x, ly - 1.0, lx, ly + 1.0)
        lowest[net] = min(lowest.get(net, ly), ly - 1.0)

    # Bring the bank's gates out above it and its complements out below it
    runs = {"g0": (0.0, bank_top + 1.5), "g1": (1.5, bank_top + 3.0)}
    for net, (shift, run_y) in runs.items():
        lx, ly = labels[net][0] + bank_dx + shift, labels[net][1] + bank_dy
        draw.via(lx, ly, "Metal1", "Metal4")
        draw.box("Metal4", lx - 0.15, ly, lx + 0.15, run_y + 0.3)
        draw.via(lx, run_y, "Metal3", "Metal4")
        core.reach_track(net, run_y, NARROW, lx)
    bank_bottom = bank_box.bottom + bank_dy
    lx, ly = labels["gb0"][0] + bank_dx, labels["gb0"][1] + bank_dy
    run_y = bank_bottom - 1.5
    draw.via(lx, ly - 2.7, "Metal3", "Metal4")
    draw.box("Metal4", lx - 0.15, run_y - 0.3, lx + 0.15, ly - 2.7)
    draw.via(lx, run_y, "Metal3", "Metal4")
    core.reach_track("gb0", run_y, NARROW, lx)
    lx, ly = labels["gb1"][0] + bank_dx, labels["gb1"][1] + bank_dy - 1.0
    run_y = bank_bottom - 3.0
    draw.box("Metal1", lx - 1.82 - 0.21, ly - 0.15, lx, ly + 0.15)
    draw.via(lx - 1.82, ly, "Metal1", "Metal4")
    draw.box("Metal4", lx - 1.82 - 0.15, run_y - 0.3, lx - 1.82 + 0.15, ly)
    draw.via(lx - 1.82, run_y, "Metal3", "Metal4")
    core.reach_track("gb1", run_y, NARROW, lx - 1.82)
    lx, ly = labels["vss"][0] + bank_dx, labels["vss"][1] + bank_dy
    draw.via(lx, ly, "Metal1", "Metal3")
    core.reach_track("vss", ly, NARROW, lx)

    # Run the trunks and stubs to the top edge, and label the spiral's ports there
    for net, x in list(trunk.items()) + list(stub.items()):
        if net not in lowest:
            fail(f"nothing joins the {net} trunk")
        draw.box("TopMetal2", x - TRUNK_WIDTH / 2, lowest[net], x + TRUNK_WIDTH / 2, y_top)
        draw.label("TopMetal2", net, x, y_top - 1.0)
    draw.box("TopMetal2", -TRUNK_WIDTH / 2, y_top - 4.0, TRUNK_WIDTH / 2, y_top)
    draw.via(0.0, y_top - 2.0, "TopMetal1", "TopMetal2")
    draw.label("TopMetal2", "vdd", 0.0, y_top - 1.0)
    core.reach_track("vdd", y_top - 2.0, 1.64, 0.0, layer="TopMetal1")

    draw_tracks(core, stub["tapp"] - TRUNK_WIDTH / 2 - 3.0, y_bottom, wide)


def shifted(box, offset):
    dx, dy = offset
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def draw_tracks(core, right, y_bottom, wide):
    """Give each net that joins two places or a port a Metal4 track, right to left."""
    draw = core.draw
    widths = {"vss": wide, "tail": wide, "vdd": 1.0}
    shared = [net for net, taps in core.taps.items() if len(taps) > 1 or net in EDGE_PORTS]
    lonely = sorted(set(core.taps) - set(shared) & core.joined)
    if lonely:
        fail(f"net {', '.join(lonely)} reaches a track from one place only")
    order = sorted(set(shared) - set(EDGE_PORTS)) + [net for net in reversed(EDGE_PORTS) if net in shared]
    missing = [net for net in EDGE_PORTS if net not in core.taps]
    if missing:
        fail(f"port {', '.join(missing)} joins nothing in the core")
    x = right
    for net in order:
        width = widths.get(net, NARROW)
        x -= width / 2
        taps = core.taps[net]
        low = min(y - w / 2 for y, w, _, _ in taps)
        high = max(y + w / 2 for y, w, _, _ in taps)
        if net in EDGE_PORTS:
            low = y_bottom
            draw.label("Metal4", net, x, y_bottom + 0.5)
        draw.box("Metal4", x - width / 2, low, x + width / 2, high)
        for y, w, x_from, layer in taps:
            draw.box(layer, x - width / 2, y - w / 2, x_from, y + w / 2)
            if layer == "Metal3":
                draw.via_array(x - width / 2, y - w / 2, x + width / 2, y + w / 2, "Metal3", "Metal4")
            else:
                draw.via(x, y, "Metal4", layer)
        x -= width / 2 + TRACK_SPACE


main()
