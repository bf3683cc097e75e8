# Bank capacitance per code

import sys
from dataclasses import dataclass
from pathlib import Path

from bamboo_tank import equations, kit
from bamboo_tank.arguments import module_parser, parse
from bamboo_tank.extracted import ExtractedError, node_total, wiring_pairs

# Bias of the bank bench
VDD = 1.2
OFF_LEVEL = 0.8
NETS = ("outp", "outn", "d0p", "d0n", "d1p", "d1n", "g0", "g1", "gb0", "gb1", "vss")


class BankAcError(Exception):
    """A bank run or netlist that cannot be measured."""


@dataclass(frozen=True)
class Wiring:
    """Extracted wiring capacitance of one side, in F."""
    tank: float
    c1_parallel: float
    c2_parallel: float
    node: tuple


def read_wiring(path):
    """Wiring capacitance of the p side of an extracted bank netlist."""
    try:
        pairs = wiring_pairs(path, "vco_bank", NETS)
    except ExtractedError as error:
        raise BankAcError(str(error)) from None

    def between(a, b):
        return pairs.get(tuple(sorted((a, b))), 0.0)

    # Count the plates' own nets apart, as they sit in parallel with the units
    tank = node_total(pairs, "outp", "outn", shared=("d0p", "d1p"))
    return Wiring(tank, between("outp", "d0p"), between("outp", "d1p"),
                  (node_total(pairs, "d0p", "d0n", shared=("outp",)), node_total(pairs, "d1p", "d1n", shared=("outp",))))


def deck(netlist_path, corner, params):
    """One ac deck with the bank in each code and its two switches alone."""
    lines = [f"Bank per code at {corner.name}", f".lib '{{models}}/cornerMOSlv.lib' {corner.mos}",
             f".lib '{{models}}/cornerCAP.lib' {corner.cap}", f".lib '{{models}}/cornerRES.lib' {corner.res}",
             f".temp {corner.temp_c}", f".include '{Path(netlist_path).resolve()}'"]
    vectors = []
    # Drive the bank differentially in each code
    for code in range(4):
        bit0, bit1 = equations.bank_code_bits(code)
        gates = [VDD if bit0 else 0.0, 0.0 if bit0 else OFF_LEVEL, VDD if bit1 else 0.0, 0.0 if bit1 else OFF_LEVEL]
        lines += [f"vp{code} p{code} 0 dc {VDD} ac 0.5 0", f"vn{code} n{code} 0 dc {VDD} ac 0.5 180",
                  f"vg0{code} g0{code} 0 dc {gates[0]}", f"vb0{code} b0{code} 0 dc {gates[1]}",
                  f"vg1{code} g1{code} 0 dc {gates[2]}", f"vb1{code} b1{code} 0 dc {gates[3]}",
                  f"xbank{code} p{code} n{code} g0{code} b0{code} g1{code} b1{code} 0 vco_bank"]
        vectors.append(f"i(vp{code})")
    # Measure each switch alone, on and off
    for bit, item in enumerate(params.bits):
        size = f"w={item.switch_w_um:g}u l={item.switch_l_um:g}u ng={item.switch_fingers}"
        for state, gate, channel in (("on", VDD, 0.0), ("off", 0.0, OFF_LEVEL)):
            name = f"s{bit}{state}"
            lines += [f"vd{name} d{name} 0 dc {channel} ac 1", f"vs{name} s{name} 0 dc {channel}",
                      f"vg{name} g{name} 0 dc {gate}", f"x{name} d{name} g{name} s{name} 0 sg13_lv_nmos {size}"]
            vectors.append(f"i(vd{name})")
    # Measure one unit alone
    lines += ["vunit unit 0 dc 0 ac 1", f"xunit unit 0 cap_cmim w={params.unit_w_um:g}u l={params.unit_l_um:g}u"]
    vectors.append("i(vunit)")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              f"wrdata op.txt {' '.join(vectors)}", f"ac lin 1 {kit.FREQUENCY_HZ:g} {kit.FREQUENCY_HZ:g}",
              f"wrdata ac.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines), vectors


def measure(netlist_path, corner_name, params, folder):
    """Per-side bank capacitance of each code, and the parts that the equations take."""
    corner = kit.CORNER_BY_NAME.get(corner_name)
    if corner is None:
        raise BankAcError(f"unknown corner {corner_name}")
    found = kit.kit_folder()
    text, vectors = deck(netlist_path, corner, params)
    text = text.replace("{models}", str(found / "libs.tech/ngspice/models"))
    try:
        _, ac = kit.run_deck(folder, text, vectors, found)
    except kit.KitError as error:
        raise BankAcError(str(error)) from None
    omega = kit.OMEGA
    # Turn source currents into admittances
    admittance = {name: -value for name, value in ac.items()}
    codes = [admittance[f"i(vp{code})"].imag / (0.5 * omega) for code in range(4)]
    switches = []
    for bit in range(2):
        on, off = admittance[f"i(vds{bit}on)"], admittance[f"i(vds{bit}off)"]
        switches.append({"r_on": 1 / on.real, "c_off": off.imag / omega})
    unit = admittance["i(vunit)"].imag / omega
    return {"codes": codes, "switches": switches, "unit": unit}


def predict(measured, params, wiring):
    """Per-side capacitance of each code from equations (3) and (4) and the wiring."""
    unit = measured["unit"]
    c1 = params.bits[0].units_per_side * unit + wiring.c1_parallel
    c2 = params.bits[1].units_per_side * unit + wiring.c2_parallel
    # Take each switch as one side sees it, half its on-resistance to the virtual ground
    c_off = tuple(measured["switches"][bit]["c_off"] + wiring.node[bit] for bit in range(2))
    r_on = tuple(measured["switches"][bit]["r_on"] / 2 for bit in range(2))
    return [wiring.tank + equations.bank_capacitance_for_code(c1, c2, code, c_off, r_on, kit.OMEGA)
            for code in range(4)]


def main(argv=None):
    from bamboo_tank.params import read_bank_params
    argv = sys.argv[1:] if argv is None else argv
    parser = module_parser("python -m bamboo_tank.bank_ac",
                           "Equations (3) and (4) of the dual-band paper against an ac run of the extracted bank")
    parser.add_argument("netlist", help="extracted vco_bank netlist")
    parser.add_argument("params", help="bank parameter file or sizing.json")
    parser.add_argument("corner", help="tt, ss or ff")
    parser.add_argument("folder", help="folder for the ngspice run")
    arguments, status = parse(parser, argv)
    if arguments is None:
        return status
    netlist, params_path, corner, folder = arguments.netlist, arguments.params, arguments.corner, arguments.folder
    try:
        params = read_bank_params(params_path)
        wiring = read_wiring(netlist)
        measured = measure(netlist, corner, params, folder)
    except (BankAcError, kit.KitError) as error:
        print(f"bank_ac: {error}", file=sys.stderr)
        return 2
    predicted = predict(measured, params, wiring)
    for code, (simulated, equation) in enumerate(zip(measured["codes"], predicted)):
        print(f"code {code}: ac {simulated * 1e15:.2f} fF, equations {equation * 1e15:.2f} fF, "
              f"difference {100 * (equation / simulated - 1):+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
