# Layout builds

import os
import subprocess
import tempfile
from pathlib import Path

from bamboo_tank import files
from bamboo_tank.params import read_bank_params
from bamboo_tank.xschem import BuildError, kit_root, tool

ROOT = Path(__file__).resolve().parent.parent
BANK_GENERATOR = ROOT / "layout" / "vco_bank.py"
CORE_GENERATOR = ROOT / "layout" / "vco_core.py"


def run_generator(generator, variables, out_path, what):
    """Run a KLayout generator with -rd variables into out_path, keeping the old file on failure."""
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
            result = subprocess.run(command + ["-r", str(generator)], capture_output=True, text=True,
                                    env=environment)
            print(result.stdout, end="")
            if result.returncode != 0 or not partial.exists():
                raise BuildError(f"the {what} generator failed, and {out_path} is kept as it was:\n"
                                 f"{result.stdout}{result.stderr}")
    except files.OutputError as error:
        raise BuildError(str(error)) from None
    return out_path


def build_bank(params_path, out_path):
    """The bank layout of a parameter file or sizing.json."""
    read_bank_params(params_path)
    return run_generator(BANK_GENERATOR, {"params": params_path}, out_path, "bank")


def build_core(sizing_path, netlist_path, bank_path, out_path):
    """The core layout, drawn from its netlist around a built bank."""
    for path, what in ((netlist_path, "core netlist"), (bank_path, "bank layout")):
        if not Path(path).is_file():
            raise BuildError(f"the {what} {path} is missing")
    variables = {"sizing": sizing_path, "netlist": netlist_path, "bank": bank_path}
    return run_generator(CORE_GENERATOR, variables, out_path, "core")
