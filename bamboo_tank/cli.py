# Command line

import argparse
import sys

from bamboo_tank import bank
from bamboo_tank.params import ParamsError
from bamboo_tank.spec import SpecError, read_spec

UNBUILT = {
    "bands": "prints the predicted sub-bands of a sizing",
    "verify": "runs the benches of a sizing",
}


def command_layout(arguments):
    """Build the bank layout."""
    print(f"layout: building {arguments.out} from {arguments.bank}")
    bank.build_layout(arguments.bank, arguments.out)
    return 0


def command_size(arguments):
    """Read the specification; the solver is still to come."""
    specification = read_spec(arguments.spec)
    print(f"size: read {arguments.spec}, kit {specification.kit}")
    print("size: the sizing solver is not built yet; see signoff/pending", file=sys.stderr)
    return 2


def command_emit(arguments):
    """Write the bank schematic and its netlist."""
    if arguments.sizing:
        print("emit: views from a sizing are not built yet; see signoff/pending", file=sys.stderr)
        return 2
    if not arguments.bank:
        print("emit: give --bank PARAMS", file=sys.stderr)
        return 2
    schematic = bank.write_schematic(arguments.bank, arguments.out)
    print(f"emit: wrote {schematic}")
    if arguments.netlist:
        netlist = bank.netlist_schematic(schematic, arguments.netlist)
        print(f"emit: wrote {netlist}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bamboo-tank", description="Switched-tank LC VCO sizing for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    # Bank layout
    layout = commands.add_parser("layout", help="build the capacitor bank layout")
    layout.add_argument("--bank", default="design/vco_bank.toml", help="bank parameter file")
    layout.add_argument("--out", default="build/gds/vco_bank.gds", help="GDS to write")
    layout.set_defaults(run=command_layout)

    # Schematic views
    emit = commands.add_parser("emit", help="write schematics and netlists")
    emit.add_argument("sizing", nargs="?", help="sizing.json (not built yet)")
    emit.add_argument("--bank", help="bank parameter file")
    emit.add_argument("--out", default="build/xschem/vco_bank.sch", help="schematic to write")
    emit.add_argument("--netlist", help="xschem netlist to write")
    emit.set_defaults(run=command_emit)

    # Sizing
    size = commands.add_parser("size", help="solve the tank and core over tt, ss and ff (solver not built yet)")
    size.add_argument("spec", help="specification, such as specs/cdr_clock.toml")
    size.add_argument("--extracted", help="extracted netlist (not built yet)")
    size.set_defaults(run=command_size)

    # Commands still to come
    for name, purpose in UNBUILT.items():
        parser_unbuilt = commands.add_parser(name, help=f"{purpose} (not built yet)")
        parser_unbuilt.add_argument("rest", nargs="*")
        parser_unbuilt.set_defaults(run=lambda arguments: unbuilt(arguments.command))

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ParamsError, SpecError, bank.BuildError) as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        return 2


def unbuilt(name):
    print(f"{name}: this command is not built yet; see signoff/pending", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
