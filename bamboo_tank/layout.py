# Layout builds

import os
import tempfile
from pathlib import Path

from bamboo_tank import files, processes
from bamboo_tank.params import read_bank_params
from bamboo_tank.xschem import BuildError, kit_root, tool

ROOT = Path(__file__).resolve().parent.parent
BANK_GENERATOR = ROOT / "layout" / "vco_bank.py"
CORE_GENERATOR = ROOT / "layout" / "vco_core.py"


def run_generator(generator, variables, out_path, what, shown=None):
    """Run a KLayout generator with -rd variables into out_path, keeping the old file on failure.

    shown is the path that the generator's output names in place of the one it wrote, where
    out_path is a staged copy.
    """
    kit = kit_root()
    klayout = tool("klayout")
    out_path = Path(out_path)
    try:
        with files.replaced(out_path) as partial, tempfile.TemporaryDirectory(prefix="pcells-") as scratch:
            # Give the kit's PCell library a temporary folder of its own, as it writes fixed names there
            environment = dict(os.environ, KLAYOUT_PATH=str(kit / "libs.tech/klayout"), TMPDIR=scratch)
            command = [klayout, "-zz"]
            for name, value in {**variables, "out": partial}.items():
                command += ["-rd", f"{name}={value}"]
            result = processes.run(command + ["-r", str(generator)], env=environment)
            # Name the final file, not the partial one that the generator wrote
            print(result.stdout.replace(str(partial), str(shown or out_path)), end="")
            if result.returncode != 0 or not partial.exists():
                raise BuildError(f"the {what} generator failed, and {shown or out_path} is kept as it was:\n"
                                 f"{result.stdout}{result.stderr}")
    except files.OutputError as error:
        raise BuildError(str(error)) from None
    return out_path


def build_bank(params_path, out_path, shown=None):
    """The bank layout of a parameter file or sizing.json."""
    read_bank_params(params_path)
    return run_generator(BANK_GENERATOR, {"params": params_path}, out_path, "bank", shown)


def build_core(sizing_path, netlist_path, bank_path, out_path, shown=None):
    """The core layout, drawn from its netlist around a built bank."""
    for path, what in ((netlist_path, "core netlist"), (bank_path, "bank layout")):
        if not Path(path).is_file():
            raise BuildError(f"the {what} {path} is missing")
    variables = {"sizing": sizing_path, "netlist": netlist_path, "bank": bank_path}
    return run_generator(CORE_GENERATOR, variables, out_path, "core", shown)
