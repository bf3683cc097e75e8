# Command-line arguments

import argparse


def module_parser(prog, description):
    """An argument parser whose help shows each option's default."""
    return argparse.ArgumentParser(prog=prog, description=description,
                                   formatter_class=argparse.ArgumentDefaultsHelpFormatter)


def parse(parser, argv):
    """The parsed arguments and None, or None and the exit status, 0 after --help and 2 on bad use."""
    try:
        return parser.parse_args(argv), None
    except SystemExit as stop:
        return None, 2 if stop.code else 0
