# VCO core views

import itertools
import math
import os
from pathlib import Path

from bamboo_tank import bank, files, xschem
from bamboo_tank.render import render
from bamboo_tank.sizing_file import SizingError, read_sizing
from bamboo_tank.tank import BANK_OFF_LEVEL_V, DIVIDER_TOLERANCE_V, divider_units
from bamboo_tank.xschem import BuildError, um

PORTS = ["outp", "outn", "tapp", "tapn", "vtune", "code0", "code1", "code2", "en", "ibias", "vdd", "vss"]
BANK_PORTS = bank.PORTS
COMMAND = "bamboo-tank emit"
VDD = 1.2

# Pin pitch of the subcircuit symbols
BANK_PIN_PITCH = 20

# Mirror unit device
# Each unit carries ibias / reference_units, 25 uA at tt. The unit is 2 um by 0.5 um, the
# same W/L as a 4 um by 1 um unit but a quarter of its gate, because ibias alone charges the
# mirror gate and the larger unit let the tail settle only about 24 ns after en.
MIRROR_UNIT_W_UM = 2.0
MIRROR_L_UM = 0.5
MIRROR_UNIT_FINGERS = 1

# Switches of the bias and tuning paths
# The enable pass device carries ibias onto the mirror gate at about 0.55 V, so its gate
# drive at ss, 125 C and 1.14 V is little more than 0.1 V above threshold. At 10 um it drops
# about 0.13 V there, where a 2 um device needed the ibias pin above VDD.
LEG_SWITCH = {"w_um": 100.0, "l_um": 0.13, "fingers": 20}
ENABLE_PASS = {"w_um": 10.0, "l_um": 0.13, "fingers": 2}
ENABLE_SWITCH = {"w_um": 2.0, "l_um": 0.13, "fingers": 1}
TUNING_SWITCH_NMOS = {"w_um": 2.0, "l_um": 0.13, "fingers": 1}
TUNING_SWITCH_PMOS = {"w_um": 4.0, "l_um": 0.13, "fingers": 1}
PARK_SWITCH = {"w_um": 2.0, "l_um": 0.13, "fingers": 1}

# Decoder gates
LOGIC_NMOS = {"w_um": 1.0, "l_um": 0.13, "fingers": 1}
LOGIC_PMOS = {"w_um": 2.0, "l_um": 0.13, "fingers": 1}

# Bias dividers
# Both come from series rppd units of one size, so their ratio holds over the corners. The
# off level uses the bank's bias resistor, and the varactor gate bias the sizing's own unit.
OFF_LEVEL_V = BANK_OFF_LEVEL_V
DECOUPLING_SIDE_UM = 20.0

# Checks of a simulated core
OFF_LEVEL_WINDOW_V = (0.6, 0.9)
LOGIC_MARGIN_V = 0.1
TAIL_TOLERANCE = 0.10
EN_LOW_MOST_A = 1e-6


# Sizing fields

def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise SizingError(f"{where} lacks {key}")
    return table[key]


def _positive(table, key, where, whole=False):
    value = _field(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}.{key} must be a positive number: {value!r}")
    if whole and value != int(value):
        raise SizingError(f"{where}.{key} must be a whole count: {value!r}")
    return int(value) if whole else float(value)


def _device(table, where):
    return {"w_um": _positive(table, "w_um", where), "l_um": _positive(table, "l_um", where),
            "fingers": _positive(table, "fingers", where, whole=True)}


def core_sizes(document):
    """The sizes of the core that a checked sizing document holds."""
    sizes = {"pair": _device(document["pair"], "pair"),
             "inductor_switch": _device(_field(document, "inductor_switch", "the sizing"), "inductor_switch")}
    for key, device in (("pair", "sg13_lv_nmos"), ("inductor_switch", "sg13_lv_pmos")):
        if document[key].get("device") != device:
            raise SizingError(f"{key}.device must be {device}: {document[key].get('device')!r}")

    # Take the mirror in reference units
    tail = document["tail"]
    reference = _positive(tail, "reference_units", "tail", whole=True)
    legs = {}
    for key in ("mirror_ratio", "high_band_leg_ratio"):
        value = _field(tail, key, "tail")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or not math.isfinite(value):
            raise SizingError(f"tail.{key} must be a number of at least 0: {value!r}")
        units = value * reference
        if abs(units - round(units)) > 1e-9:
            raise SizingError(f"tail.{key} of {value!r} is no whole count of {reference} reference units")
        legs[key] = int(round(units))
    if legs["mirror_ratio"] < 1:
        raise SizingError("tail.mirror_ratio must be positive")
    sizes["mirror"] = {"reference": reference, "tail": legs["mirror_ratio"], "leg": legs["high_band_leg_ratio"]}

    # Take the varactor and its decoder
    varactor = document["varactor"]
    if varactor.get("device") != "sg13_lv_nmos":
        raise SizingError(f"varactor.device must be sg13_lv_nmos: {varactor.get('device')!r}")
    length = _positive(varactor, "l_um", "varactor")
    segments = _field(varactor, "segments", "varactor")
    if not isinstance(segments, list) or not segments:
        raise SizingError("varactor.segments must list one or more segments")
    parts = []
    for index, segment in enumerate(segments):
        where = f"varactor.segments[{index}]"
        if _field(segment, "segment", where) != index:
            raise SizingError(f"{where} is numbered {segment['segment']!r}")
        parts.append({"w_um": _positive(segment, "w_um", where), "l_um": length,
                      "fingers": _positive(segment, "units", where, whole=True)})
    selected = []
    for code, row in enumerate(varactor["decoder"]):
        where = f"varactor.decoder[{code}]"
        if _field(row, "code", where) != code:
            raise SizingError(f"{where} is numbered {row['code']!r}")
        on = _field(row, "segments_on_vtune", where)
        if not isinstance(on, list) or any(isinstance(item, bool) or item not in range(len(parts)) for item in on):
            raise SizingError(f"{where}.segments_on_vtune must list segments 0 to {len(parts) - 1}: {on!r}")
        selected.append(set(on))
    sizes["segments"] = [{**part, "codes": [code for code in range(8) if index in selected[code]]}
                         for index, part in enumerate(parts)]
    coupling = _field(varactor, "coupling", "varactor")
    if coupling.get("device") != "cap_cmim":
        raise SizingError(f"varactor.coupling.device must be cap_cmim: {coupling.get('device')!r}")
    sizes["coupling"] = {"w_um": _positive(coupling, "w_um", "varactor.coupling"),
                         "l_um": _positive(coupling, "l_um", "varactor.coupling")}
    resistor = _field(varactor, "bias_resistor", "varactor")
    sizes["bias_resistor"] = {"w_um": _positive(resistor, "w_um", "varactor.bias_resistor"),
                              "l_um": _positive(resistor, "l_um", "varactor.bias_resistor")}
    gate_bias = _positive(varactor, "gate_bias_v", "varactor")
    if gate_bias >= VDD:
        raise SizingError(f"varactor.gate_bias_v must lie below {VDD} V: {gate_bias!r}")
    sizes["gate_bias_v"] = gate_bias

    # Take the gate-bias divider, whose tap must land on the gate bias
    divider = _field(varactor, "gate_divider", "varactor")
    where = "varactor.gate_divider"
    units = (_positive(divider, "units_above", where, whole=True), _positive(divider, "units_below", where, whole=True))
    tap = VDD * units[1] / sum(units)
    if abs(tap - gate_bias) > DIVIDER_TOLERANCE_V:
        raise SizingError(f"{where} of {units[0]} units above and {units[1]} below taps {tap:.4f} V, "
                          f"not the gate bias of {gate_bias} V")
    sizes["gate_divider"] = {"units": units, "w_um": _positive(divider, "w_um", where),
                             "l_um": _positive(divider, "l_um", where)}
    bank_bias = _field(_field(document, "bank", "the sizing"), "bias", "bank")
    sizes["bank_bias"] = {"w_um": _positive(bank_bias, "w_um", "bank.bias"),
                          "l_um": _positive(bank_bias, "l_um", "bank.bias")}
    return sizes


# Decoder logic

def implicants(codes, bits=3):
    """A cover of the code set by cubes, each a tuple of 0, 1 or None per bit."""
    wanted = set(codes)
    cubes = [cube for cube in itertools.product((None, 0, 1), repeat=bits)
             if all(code in wanted for code in cube_codes(cube))]
    # Keep the cubes that no larger cube holds
    primes = [cube for cube in cubes if not any(other != cube and set(cube_codes(cube)) < set(cube_codes(other))
                                                for other in cubes)]
    cover, left = [], set(wanted)
    while left:
        best = max(primes, key=lambda cube: (len(left & set(cube_codes(cube))), cube.count(None)))
        cover.append(best)
        left -= set(cube_codes(best))
    return cover


def cube_codes(cube):
    """The codes that a cube holds."""
    choices = [(value,) if value is not None else (0, 1) for value in cube]
    return [sum(bit << index for index, bit in enumerate(values)) for values in itertools.product(*choices)]


class Schematic:
    """Devices of the core with their nets, in schematic order."""

    def __init__(self):
        self.devices = []

    def mos(self, kind, name, drain, gate, source, body, size):
        properties = {"model": kind, "w": um(size["w_um"]), "l": um(size["l_um"]), "ng": str(size["fingers"]),
                      "m": "1", "spiceprefix": "X"}
        self.devices.append({"symbol": kind, "name": name, "properties": properties,
                             "nets": {"D": drain, "G": gate, "S": source, "B": body}})

    def nmos(self, name, drain, gate, source, size):
        self.mos("sg13_lv_nmos", name, drain, gate, source, "vss", size)

    def pmos(self, name, drain, gate, source, size):
        self.mos("sg13_lv_pmos", name, drain, gate, source, "vdd", size)

    def capacitor(self, name, top, bottom, side_w_um, side_l_um):
        properties = {"model": "cap_cmim", "w": um(side_w_um), "l": um(side_l_um), "m": "1", "spiceprefix": "X"}
        self.devices.append({"symbol": "cap_cmim", "name": name, "properties": properties,
                             "nets": {"c0": top, "c1": bottom}})

    def resistor(self, name, plus, minus, size):
        properties = {"model": "rppd", "w": um(size["w_um"]), "l": um(size["l_um"]), "b": "0", "m": "1",
                      "body": "vss", "spiceprefix": "X"}
        self.devices.append({"symbol": "rppd", "name": name, "properties": properties,
                             "nets": {"P": plus, "M": minus}})

    def inverter(self, name, source_net, output, supply="vdd"):
        self.pmos(f"MP{name}", output, source_net, supply, LOGIC_PMOS)
        self.nmos(f"MN{name}", output, source_net, "vss", LOGIC_NMOS)

    def nand(self, name, inputs, output):
        for index, net in enumerate(inputs):
            self.pmos(f"MP{name}{index}", output, net, "vdd", LOGIC_PMOS)
        # Stack the NMOS from the output down
        upper = output
        for index, net in enumerate(inputs):
            lower = "vss" if index == len(inputs) - 1 else f"{name.lower()}_stack{index}"
            self.nmos(f"MN{name}{index}", upper, net, lower, LOGIC_NMOS)
            upper = lower

    def divider(self, name, tap, units, size):
        above, below = units
        nets = ["vdd"] + [f"{name.lower()}_{index}" for index in range(1, above)] + [tap]
        nets += [f"{name.lower()}_{index}" for index in range(above + 1, above + below)] + ["vss"]
        for index in range(above + below):
            self.resistor(f"R{name}{index}", nets[index], nets[index + 1], size)


def core_schematic(sizes, bank_size):
    """The devices of the core and the bank instance."""
    schematic = Schematic()
    pair = sizes["pair"]
    mirror = sizes["mirror"]

    # Pair
    schematic.nmos("MPAIRP", "outp", "outn", "tail", pair)
    schematic.nmos("MPAIRN", "outn", "outp", "tail", pair)

    # Tail mirror in unit devices
    def units(count):
        return {"w_um": MIRROR_UNIT_W_UM * count, "l_um": MIRROR_L_UM, "fingers": MIRROR_UNIT_FINGERS * count}

    schematic.nmos("MREFERENCE", "mirror_gate", "mirror_gate", "vss", units(mirror["reference"]))
    schematic.nmos("MTAIL", "tail", "mirror_gate", "vss", units(mirror["tail"]))
    if mirror["leg"]:
        schematic.nmos("MLEG", "leg_drain", "mirror_gate", "vss", units(mirror["leg"]))
        schematic.nmos("MLEGSWITCH", "tail", "high_band", "leg_drain", LEG_SWITCH)

    # Enable
    schematic.inverter("ENABLE", "en", "enable_b")
    schematic.nmos("MENABLE", "ibias", "en", "mirror_gate", ENABLE_PASS)
    schematic.nmos("MSTEER", "ibias", "enable_b", "vss", ENABLE_SWITCH)
    schematic.nmos("MGATEOFF", "mirror_gate", "enable_b", "vss", ENABLE_SWITCH)

    # Inductor switch and its gate
    schematic.pmos("MSWITCH", "tapp", "switch_gate", "tapn", sizes["inductor_switch"])
    schematic.inverter("SWITCH", "code2", "switch_gate")
    schematic.inverter("HIGHBAND", "switch_gate", "high_band")

    # Bank gates and complements at the off level
    schematic.divider("OFFLEVEL", "off_level", divider_units(OFF_LEVEL_V), sizes["bank_bias"])
    schematic.capacitor("COFFLEVEL", "off_level", "vss", DECOUPLING_SIDE_UM, DECOUPLING_SIDE_UM)
    for bit in range(2):
        schematic.inverter(f"GATE{bit}", f"code{bit}", f"g{bit}")
        schematic.inverter(f"COMPLEMENT{bit}", f"g{bit}", f"gb{bit}", supply="off_level")
    schematic.devices.append({"symbol": "vco_bank", "name": "xbank", "properties": {},
                              "nets": dict(zip(BANK_PORTS, BANK_PORTS)), "size": bank_size})

    # Varactor gate bias, without a decoupling capacitor, which would add a slow pole
    divider = sizes["gate_divider"]
    schematic.divider("GATEBIAS", "gate_bias", divider["units"], {"w_um": divider["w_um"], "l_um": divider["l_um"]})

    # Varactor, coupled and biased on each side
    coupling = sizes["coupling"]
    for side in "pn":
        gate = f"varactor_gate_{side}"
        schematic.capacitor(f"CCOUPLING{side.upper()}", gate, f"out{side}", coupling["w_um"], coupling["l_um"])
        schematic.resistor(f"RBIAS{side.upper()}", gate, "gate_bias", sizes["bias_resistor"])

    # Segment selects and tuning nodes, one node for the segments that share their codes
    literals = set()
    shared = {}
    for index, segment in enumerate(sizes["segments"]):
        codes = segment["codes"]
        if len(codes) == 8:
            segment["node"] = "vtune"
            continue
        if not codes:
            segment["node"] = "vdd"
            continue
        if tuple(codes) in shared:
            segment["node"] = shared[tuple(codes)]
            continue
        node = f"tune{index}"
        segment["node"] = shared[tuple(codes)] = node
        select, select_b = segment_select(schematic, index, implicants(codes), literals)
        schematic.nmos(f"MTUNEN{index}", node, select, "vtune", TUNING_SWITCH_NMOS)
        schematic.pmos(f"MTUNEP{index}", node, select_b, "vtune", TUNING_SWITCH_PMOS)
        schematic.pmos(f"MPARK{index}", node, select, "vdd", PARK_SWITCH)
    for bit in sorted(literals):
        schematic.inverter(f"CODE{bit}", f"code{bit}", f"code{bit}_b")

    # Varactor devices
    for index, segment in enumerate(sizes["segments"]):
        for side in "pn":
            schematic.nmos(f"MVARACTOR{index}{side.upper()}", segment["node"], f"varactor_gate_{side}",
                           segment["node"], segment)
    return schematic.devices


def segment_select(schematic, index, cubes, literals):
    """Add the gates of one segment's select, and give the select and its complement."""
    def literal(bit, value):
        if value == 0:
            literals.add(bit)
            return f"code{bit}_b"
        return f"code{bit}"

    # Complement each product term
    complements = []
    for term, cube in enumerate(cubes):
        fixed = [(bit, value) for bit, value in enumerate(cube) if value is not None]
        if len(fixed) == 1:
            bit, value = fixed[0]
            complements.append(literal(bit, 1 - value))
        else:
            output = f"term{index}_{term}_b"
            schematic.nand(f"TERM{index}{term}", [literal(bit, value) for bit, value in fixed], output)
            complements.append(output)
    select, select_b = f"select{index}", f"select{index}_b"
    if len(complements) == 1:
        select_b = complements[0]
        schematic.inverter(f"SELECT{index}", select_b, select)
    else:
        schematic.nand(f"SELECT{index}", complements, select)
        schematic.inverter(f"SELECTB{index}", select, select_b)
    return select, select_b


# Views

def bank_pins():
    """Pin offsets of the vco_bank symbol, all on its left side."""
    return [(name, -80, BANK_PIN_PITCH * index) for index, name in enumerate(BANK_PORTS)]


# Rows of the schematic, each a title and the name prefixes of its devices
GROUPS = (
    ("Pair", ("MPAIR",)),
    ("Tail mirror and high-band leg", ("MREFERENCE", "MTAIL", "MLEG")),
    ("Enable", ("MPENABLE", "MNENABLE", "MENABLE", "MSTEER", "MGATEOFF")),
    ("Inductor switch and its gate", ("MSWITCH", "MPSWITCH", "MNSWITCH", "MPHIGHBAND", "MNHIGHBAND")),
    ("Bank, its off level and gate drive", ("xbank", "ROFFLEVEL", "COFFLEVEL", "MPGATE", "MNGATE", "MPCOMPLEMENT",
                                            "MNCOMPLEMENT")),
    ("Varactor, coupling and gate bias", ("MVARACTOR", "CCOUPLING", "RBIAS", "RGATEBIAS")),
)
OTHER_GROUP = "Segment decoder"


def grouped(devices):
    """The devices in the rows of GROUPS, in their own order within a row, and the rest last."""
    rows = {title: [] for title, _ in GROUPS}
    rows[OTHER_GROUP] = []
    for device in devices:
        title = next((title for title, prefixes in GROUPS if device["name"].startswith(prefixes)), OTHER_GROUP)
        rows[title].append(device)
    return [(title, row) for title, row in rows.items() if row]


def render_schematic(document, source, command):
    """The core's xschem schematic as text, in one titled row for each part of the core."""
    sizes = core_sizes(document)
    # Take the bank through its own symbol and every other device from the kit
    placed, wires, titles = xschem.place_groups(
        grouped(core_schematic(sizes, None)), dict(xschem.PINS, vco_bank=bank_pins()),
        symbol_of=lambda symbol: "vco_bank.sym" if symbol == "vco_bank" else f"sg13g2_pr/{symbol}.sym")
    ports = [{"name": name, "x": -400, "y": 60 * index} for index, name in enumerate(PORTS)]
    return render("vco_core.sch.j2", ports=ports, devices=placed, wires=wires, titles=titles, source=source,
                  command=command)


def render_symbol(template, ports, source, command):
    """A subcircuit symbol with its pins on the left, in port order."""
    # Keep every pin inout, as the schematics' iopins are
    pins = [{"name": name, "y": BANK_PIN_PITCH * index} for index, name in enumerate(ports)]
    return render(template, pins=pins, bottom=BANK_PIN_PITCH * len(ports), source=source, command=command)


def read_core_sizing(path):
    """A sizing document whose core, bank and spiral the views can be drawn from, checked whole.

    Every command that draws or plots the core refuses the same faults with the same message,
    which names the file.
    """
    from bamboo_tank.params import ParamsError, read_bank_params
    from bamboo_tank.spiral import SpiralError, SpiralGeometry, check_geometry

    document = read_sizing(path)
    try:
        sizes = core_sizes(document)
        spiral = document["spiral"]
        check_geometry(SpiralGeometry(*(spiral[key] for key in ("outer_diameter_um", "width_um", "spacing_um",
                                                                  "turns", "tap_turns"))))
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None
    except SpiralError as error:
        raise SizingError(f"{path}: spiral: {error}") from None
    try:
        read_bank_params(path)
    except ParamsError as error:
        raise SizingError(str(error)) from None
    return document, sizes


def render_views(sizing_path, source=None):
    """The texts of vco_core.sch, vco_core.sym and vco_bank.sym of a sizing, by file name."""
    source = Path(sizing_path).as_posix() if source is None else source
    command = f"{COMMAND} {source}"
    document, _ = read_core_sizing(sizing_path)
    try:
        schematic = render_schematic(document, source, command)
    except SizingError as error:
        raise SizingError(f"{sizing_path}: {error}") from None
    return {"vco_core.sch": schematic,
            "vco_core.sym": render_symbol("vco_core.sym.j2", PORTS, source, command),
            "vco_bank.sym": render_symbol("vco_bank.sym.j2", BANK_PORTS, source, command)}


def emit_core(sizing_path, out_folder, source=None):
    """Write vco_core.sch, vco_core.sym and vco_bank.sym of a sizing into out_folder."""
    views = render_views(sizing_path, source)
    out_folder = Path(out_folder)
    # Check every path before writing any, then write each whole
    for name in views:
        files.check_output(out_folder / name)
    return [files.write_text(out_folder / name, content) for name, content in views.items()]


def netlist_core(schematic, out, shown=None):
    """Netlist the core with xschem and check its port order.

    xschem finds vco_bank.sym beside the schematic through XSCHEM_USER_LIBRARY_PATH, which the
    kit's xschemrc appends to its library path. shown is the schematic path that the netlist
    names, where xschem ran on a staged copy.
    """
    folder = str(Path(schematic).resolve().parent)
    before = os.environ.get("XSCHEM_USER_LIBRARY_PATH")
    os.environ["XSCHEM_USER_LIBRARY_PATH"] = folder if before is None else f"{folder}:{before}"
    try:
        out = xschem.netlist_schematic(schematic, out, shown)
    finally:
        if before is None:
            del os.environ["XSCHEM_USER_LIBRARY_PATH"]
        else:
            os.environ["XSCHEM_USER_LIBRARY_PATH"] = before
    return check_netlist(out)


def check_netlist(path):
    """Hold a core netlist to one subcircuit vco_core with the ports in order."""
    path = Path(path)
    lines = path.read_text().splitlines()
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if not headers or headers[0] != [".subckt", "vco_core"] + PORTS:
        raise BuildError(f"{path} does not begin with .subckt vco_core {' '.join(PORTS)}")
    if len(headers) != 1:
        raise BuildError(f"{path} holds {len(headers)} subcircuits, not vco_core alone")
    return path


# Checks of a simulated core

def logic_level(volts, supply_v=VDD, margin_v=LOGIC_MARGIN_V):
    """1 or 0 for a node within margin_v of a rail, or None in between."""
    if volts >= supply_v - margin_v:
        return 1
    if volts <= margin_v:
        return 0
    return None


def worst_off_level(levels, window=OFF_LEVEL_WINDOW_V):
    """The corner whose off level lies nearest or furthest past an edge of the window, and its margin in V."""
    if not levels:
        raise ValueError("no off levels to judge")
    low, high = window
    chosen = None
    for corner, volts in levels.items():
        if not math.isfinite(volts):
            return corner, math.nan
        margin = min(volts - low, high - volts)
        if chosen is None or margin < chosen[1]:
            chosen = (corner, margin)
    return chosen


def relative_error(simulated, predicted):
    """Simulated against predicted, as a fraction of the prediction."""
    if not predicted:
        raise ValueError("a prediction of zero has no relative error")
    return simulated / predicted - 1.0
