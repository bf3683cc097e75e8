# Core layout generator tests

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from clirun import run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
GENERATOR = ROOT / "layout" / "vco_core.py"
SIZING = ROOT / "design" / "sizing.json"
NETLIST = ROOT / "build" / "netlist" / "vco_core.spice"
BANK = ROOT / "build" / "gds" / "vco_bank.gds"
OLD = "the last good file\n"


def say(message):
    print(f"core layout: {message}", flush=True)


def generate(tmp_path, sizing=SIZING, netlist=NETLIST, bank=BANK):
    """Run the generator into tmp_path and return its status, output and GDS path."""
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH, so the core cannot be drawn")
    for path in (NETLIST, BANK):
        if not path.is_file():
            pytest.fail(f"{path} is missing; make build writes it before the tests run")
    out = tmp_path / "vco_core.gds"
    kit = Path(os.environ.get("PDK_ROOT", "/missing")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    scratch = tmp_path / "pcells"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=str(scratch))
    result = subprocess.run([klayout, "-zz", "-rd", f"sizing={sizing}", "-rd", f"netlist={netlist}",
                             "-rd", f"bank={bank}", "-rd", f"out={out}", "-r", str(GENERATOR)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    print(output, end="")
    return result.returncode, output, out


# Inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("netlist_garbled.spice", "XMPAIRN is no device that this generator draws"),
    ("netlist_short_device.spice", "XMPAIRN needs 4 nets"),
    ("netlist_other_cell.spice", "holds no subcircuit vco_core"),
    ("missing.spice", "cannot read the core netlist"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    say(f"netlist {case}")
    status, output, out = generate(tmp_path, netlist=CASES / case)
    assert status == 2 and message in output
    assert not out.exists()


def test_netlist_with_a_multiplier_fails(tmp_path):
    say("netlist with m=2 on the pair")
    netlist = tmp_path / "vco_core.spice"
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMPAIRP "))
    netlist.write_text(text.replace(line, line.replace(" m=1", " m=2")))
    status, output, out = generate(tmp_path, netlist=netlist)
    assert status == 2 and "m=2" in output and not out.exists()


def test_device_without_a_place_fails(tmp_path):
    say("netlist with one device more than the floorplan holds")
    netlist = tmp_path / "vco_core.spice"
    extra = "XMSPARE tail tail vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends"
    netlist.write_text(NETLIST.read_text().replace(".ends", extra, 1))
    status, output, out = generate(tmp_path, netlist=netlist)
    assert status == 2 and "no place for MSPARE" in output and not out.exists()


@pytest.mark.parametrize("content, message", [(None, "cannot read the sizing"), ("{ not json", "is not JSON"),
                                              ("{}", "has no tail object")])
def test_bad_sizing_fails(tmp_path, content, message):
    say(f"sizing {content!r}")
    sizing = tmp_path / "sizing.json"
    if content is not None:
        sizing.write_text(content)
    status, output, out = generate(tmp_path, sizing=sizing)
    assert status == 2 and message in output and not out.exists()


def test_bank_without_its_cell_fails(tmp_path):
    say("bank GDS that holds another cell")
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("other")
    bank = tmp_path / "other.gds"
    layout.write(str(bank))
    status, output, out = generate(tmp_path, bank=bank)
    assert status == 2 and "has no cell vco_bank" in output and not out.exists()


# Wire width against a hand calculation

def test_wire_width_follows_the_tail_current(tmp_path):
    # At ss the bias of the committed sizing is 66.3252 uA, and the mirror and leg ratios are 30.5 and 23,
    # so the tail carries 53.5 x 66.3252 uA = 3.548 mA. At 1 mA for each um the wires need 3.55 um, drawn
    # as 4.0 um in 0.5 um steps. The test takes the figures from design/sizing.json.
    sizing = json.loads(SIZING.read_text())
    tail = sizing["tail"]
    expected = (tail["mirror_ratio"] + tail["high_band_leg_ratio"]) * max(tail["ibias_ua"].values()) / 1000
    say(f"hand calculation: {expected:.3f} mA")
    status, output, out = generate(tmp_path)
    assert status == 0 and out.is_file()
    line = next(line for line in output.splitlines() if "tail current" in line)
    assert f"tail current {expected:.3f} mA" in line
    width = float(line.split("are ")[1].split(" um")[0])
    assert width >= expected and width - expected < 0.5


# The command

def test_layout_command_builds_bank_and_core(tmp_path, capsys):
    say("bamboo-tank layout into a temporary folder")
    status, out, _ = run(["layout", "--out", str(tmp_path / "vco_bank.gds"), "--core", str(tmp_path / "vco_core.gds"),
                          "--netlist", str(tmp_path / "vco_core.spice"), "--views", str(tmp_path / "views")], capsys)
    assert status == 0
    assert (tmp_path / "vco_bank.gds").stat().st_size > 0 and (tmp_path / "vco_core.gds").stat().st_size > 0
    # Name each final file, never the partial one that a generator wrote
    assert f"vco_core: wrote {tmp_path / 'vco_core.gds'}," in out and f"vco_bank: wrote {tmp_path / 'vco_bank.gds'}" in out
    assert ".partial" not in out
    assert sorted(path.name for path in tmp_path.iterdir()) == ["vco_bank.gds", "vco_core.gds", "vco_core.spice",
                                                                 "views"]


def test_layout_of_a_bank_file_keeps_the_old_core(tmp_path, capsys):
    say("bamboo-tank layout of a bank parameter file, which holds no core")
    core = tmp_path / "vco_core.gds"
    core.write_text(OLD)
    status, _, error = run(["layout", "--bank", str(ROOT / "tests" / "cases" / "bank_params_clean.json"),
                            "--out", str(tmp_path / "vco_bank.gds"), "--core", str(core),
                            "--netlist", str(tmp_path / "vco_core.spice"), "--views", str(tmp_path / "views")], capsys)
    assert status == 2 and "layout:" in error
    assert core.read_text() == OLD
