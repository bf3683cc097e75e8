# Guard ring check tests

import json
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bamboo_tank.layers import LAYERS
from bamboo_tank.params import read_bank_params

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "check_guard_ring.py"
KIT = "ihp-sg13g2"
CORE_NETLIST = "build/netlist/vco_core.spice"

# Layers
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, MIM, POLYRES = (
    LAYERS[name] for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "MIM", "PolyRes"))

# Length of ring cut away by a gap, um
GAP = 2.0


def say(message):
    print(f"guard ring: {message}", flush=True)


def klayout_binary():
    path = shutil.which("klayout")
    if path is None:
        pytest.fail("klayout is not on PATH, so the layouts cannot be built or checked")
    return path


def kit_folder():
    """The kit's klayout folder, which holds the SG13_dev PCells."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the SG13_dev PCells cannot be found")
    kit = Path(pdk_root) / KIT / "libs.tech" / "klayout"
    if not kit.is_dir():
        pytest.fail(f"{kit} is missing, so the SG13_dev PCells cannot be found")
    return kit


def generate(script, variables, out):
    """Run a layout generator under klayout and return the GDS it wrote to out."""
    klayout, kit = klayout_binary(), kit_folder()
    command = [klayout, "-zz"]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    command += ["-rd", f"out={out}", "-r", script]
    # The kit's PCell library writes its preprocessed modules into the temporary folder under
    # fixed names, so each build gets its own, as in the Makefile
    scratch = out.parent / "tmp"
    scratch.mkdir(exist_ok=True)
    result = subprocess.run(
        command, cwd=ROOT, env=dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=str(scratch)),
        capture_output=True, text=True, timeout=600,
    )
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0, f"{script} stopped with status {result.returncode}"
    assert out.is_file() and out.stat().st_size > 0, f"{script} wrote no GDS"
    return out


@pytest.fixture(scope="session")
def bank(tmp_path_factory):
    """The generated capacitor bank GDS."""
    out = tmp_path_factory.mktemp("bank") / "vco_bank.gds"
    say(f"building the bank into {out}")
    return generate("layout/vco_bank.py", {"params": "design/sizing.json"}, out)


@pytest.fixture(scope="session")
def core(bank, tmp_path_factory):
    """The generated VCO core GDS, drawn around the bank above from the built core netlist."""
    netlist = ROOT / CORE_NETLIST
    if not netlist.is_file():
        pytest.fail(f"{CORE_NETLIST} is missing, so the core cannot be drawn; run make emit first")
    out = tmp_path_factory.mktemp("core") / "vco_core.gds"
    say(f"building the core into {out}")
    return generate("layout/vco_core.py", {"sizing": "design/sizing.json", "netlist": CORE_NETLIST,
                                           "bank": str(bank)}, out)


def run_check(path, cell=None, under="python"):
    """Run the check and return its exit status and output lines."""
    if under == "python":
        command = [sys.executable, str(CHECK), str(path)]
        if cell is not None:
            command += ["--cell", cell]
    else:
        command = [klayout_binary(), "-zz", "-rd", f"gds={path}"]
        if cell is not None:
            command += ["-rd", f"cell={cell}"]
        command += ["-r", str(CHECK)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    print(output, end="")
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert lines, f"the check printed nothing, stderr: {result.stderr}"
    return result.returncode, lines


def expect_fail(status, lines, wanted, *words):
    """Assert a FAIL verdict with the given status whose last line names every word."""
    verdict = lines[-1]
    assert status == wanted, f"exit status {status}, not {wanted}: {verdict}"
    assert verdict.startswith("guard ring: FAIL "), verdict
    for word in words:
        assert word.lower() in verdict.lower(), f"'{word}' is not in: {verdict}"


def edit(source, target, change, cell=None):
    """Write a copy of a layout with change(layout, cell) applied to the named cell, by default the top cell."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell() if cell is None else layout.cell(cell)
    assert top is not None, f"{source} has no cell {cell} to edit"
    change(layout, top)
    layout.write(str(target))
    return target


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def ring_box(layout, top):
    """The outer box of the tie region, in database units."""
    tie = region(layout, top, ACTIV) & region(layout, top, PSD)
    assert not tie.is_empty(), f"{top.name} has no tie region to edit"
    return tie.bbox()


def cut(layout, top, layers, box):
    """Remove box from each layer of the flattened cell."""
    top.flatten(True)
    for layer in layers:
        index = layout.find_layer(*layer)
        kept = db.Region(top.shapes(index)) - db.Region(box)
        top.shapes(index).clear()
        top.shapes(index).insert(kept)


def right_side_piece(layout, top):
    """A box GAP um tall across the right side of the ring, mid height."""
    ring = ring_box(layout, top)
    middle = ring.center().y
    half = int(round(GAP / 2 / layout.dbu))
    margin = int(round(0.5 / layout.dbu))
    width = int(round(1.0 / layout.dbu))
    return db.Box(ring.right - width - margin, middle - half, ring.right + margin, middle + half)


def move_device(layout, top, name, where):
    """Move the first instance of a device cell outside or across the ring."""
    ring = ring_box(layout, top).to_dtype(layout.dbu)
    for instance in top.each_inst():
        if instance.cell.name.split("$")[0] == name:
            box = instance.dbbox()
            if where == "outside":
                step = db.DVector(ring.left - box.right - 5.0, 0)
            else:
                step = db.DVector(0, ring.bottom - box.center().y)
            instance.transform(db.DTrans(step))
            return
    pytest.fail(f"the bank has no {name} instance to move")


@pytest.mark.parametrize("under", ["python", "klayout"])
def test_clean_bank_passes(bank, under):
    say(f"clean bank under {under}")
    status, lines = run_check(bank, "vco_bank", under)
    assert status == 0, f"exit status {status}: {lines[-1]}"
    assert lines[-1].startswith("guard ring: PASS "), lines[-1]
    output = "\n".join(lines)
    assert "tie region is 1 polygon with 1 hole" in output
    assert "contacts on the ring" in output
    # Expect one gate for each switch finger, the array's units and four resistors
    params = read_bank_params(ROOT / "design" / "sizing.json")
    gates = sum(bit.switch_fingers for bit in params.bits)
    units = 3 * (2 * sum(bit.units_per_side for bit in params.bits) + 2)
    assert f"devices inside the ring: gate {gates}, MIM {units}, PolyRes 4" in output


def test_clean_bank_passes_without_cell_name(bank):
    say("clean bank with the cell taken from the file")
    status, lines = run_check(bank)
    assert status == 0 and lines[-1].startswith("guard ring: PASS vco_bank"), lines[-1]


@pytest.mark.parametrize("under", ["python", "klayout"])
def test_gap_in_ring_fails(bank, tmp_path, under):
    say(f"ring with a {GAP} um gap under {under}")
    gapped = edit(bank, tmp_path / "gap.gds", lambda layout, top: cut(
        layout, top, [ACTIV, PSD, METAL1], right_side_piece(layout, top)))
    status, lines = run_check(gapped, "vco_bank", under)
    expect_fail(status, lines, 1, "gap", "no hole")


def test_two_gaps_fail(bank, tmp_path):
    say("ring cut in two pieces")

    def two_gaps(layout, top):
        piece = right_side_piece(layout, top)
        ring = ring_box(layout, top)
        cut(layout, top, [ACTIV, PSD, METAL1], piece)
        mirrored = db.Box(ring.left - (piece.right - ring.right), piece.bottom,
                          ring.left + (ring.right - piece.left), piece.top)
        cut(layout, top, [ACTIV, PSD, METAL1], mirrored)

    status, lines = run_check(edit(bank, tmp_path / "two_gaps.gds", two_gaps), "vco_bank")
    expect_fail(status, lines, 1, "gap", "2 pieces")


def test_nwell_across_ring_fails(bank, tmp_path):
    say("NWell across one side of the ring")

    def nwell(layout, top):
        top.shapes(layout.layer(*NWELL)).insert(right_side_piece(layout, top))

    status, lines = run_check(edit(bank, tmp_path / "nwell.gds", nwell), "vco_bank")
    expect_fail(status, lines, 1, "gap")


def test_extra_tie_polygon_fails(bank, tmp_path):
    say("second tie polygon outside the ring")

    def island(layout, top):
        ring = ring_box(layout, top)
        spot = db.Box(0, 0, 1000, 1000).moved(db.Vector(ring.right + 2000, ring.bottom))
        for layer in (ACTIV, PSD):
            top.shapes(layout.layer(*layer)).insert(spot)

    status, lines = run_check(edit(bank, tmp_path / "island.gds", island), "vco_bank")
    expect_fail(status, lines, 1, "2 separate polygons")


@pytest.mark.parametrize("name, kind", [("cmim", "MIM"), ("nmos", "gate"), ("rppd", "PolyRes")])
def test_device_outside_ring_fails(bank, tmp_path, name, kind):
    say(f"{name} moved outside the ring")
    moved = edit(bank, tmp_path / f"{name}_outside.gds",
                 lambda layout, top: move_device(layout, top, name, "outside"))
    status, lines = run_check(moved, "vco_bank")
    expect_fail(status, lines, 1, "outside the ring's hole", kind)


def test_device_across_ring_fails(bank, tmp_path):
    say("cmim moved across the bottom side of the ring")
    moved = edit(bank, tmp_path / "cmim_across.gds",
                 lambda layout, top: move_device(layout, top, "cmim", "across"))
    status, lines = run_check(moved, "vco_bank")
    expect_fail(status, lines, 1, "outside the ring's hole", "MIM")


def test_metal1_gap_fails(bank, tmp_path):
    say("Metal1 cut across the ring with the tie intact")
    cut_metal = edit(bank, tmp_path / "metal1_gap.gds", lambda layout, top: cut(
        layout, top, [METAL1], right_side_piece(layout, top)))
    status, lines = run_check(cut_metal, "vco_bank")
    expect_fail(status, lines, 1, "Metal1", "not closed")
    assert any("tie region is 1 polygon with 1 hole" in line for line in lines)


def test_ring_without_contacts_fails(bank, tmp_path):
    say("ring with its contacts removed")

    def bare(layout, top):
        top.flatten(True)
        index = layout.find_layer(*CONT)
        tie = region(layout, top, ACTIV) & region(layout, top, PSD)
        kept = db.Region(top.shapes(index)).not_interacting(tie)
        top.shapes(index).clear()
        top.shapes(index).insert(kept)

    status, lines = run_check(edit(bank, tmp_path / "no_contacts.gds", bare), "vco_bank")
    expect_fail(status, lines, 1, "no contact")


@pytest.mark.parametrize("name, layer", [("pSD", PSD), ("Activ", ACTIV), ("Metal1", METAL1)])
def test_missing_layer_fails(bank, tmp_path, name, layer):
    say(f"{name} layer deleted")

    def delete(layout, top):
        layout.clear_layer(layout.find_layer(*layer))

    status, lines = run_check(edit(bank, tmp_path / f"no_{name}.gds", delete), "vco_bank")
    expect_fail(status, lines, 2, f"no shapes on {name}")


def test_no_device_fails(bank, tmp_path):
    say("every device layer deleted")

    def delete(layout, top):
        for layer in (GATPOLY, MIM, POLYRES):
            layout.clear_layer(layout.find_layer(*layer))

    status, lines = run_check(edit(bank, tmp_path / "no_device.gds", delete), "vco_bank")
    expect_fail(status, lines, 2, "no device")


@pytest.mark.parametrize("under", ["python", "klayout"])
def test_garbage_file_fails(tmp_path, under):
    say(f"garbage bytes under {under}")
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(random.Random(7).randbytes(4096))
    status, lines = run_check(garbage, "vco_bank", under)
    expect_fail(status, lines, 2, "cannot read")


def test_truncated_file_fails(bank, tmp_path):
    say("GDS cut off halfway")
    data = bank.read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[: len(data) // 2])
    status, lines = run_check(truncated, "vco_bank")
    expect_fail(status, lines, 2, "cannot read")


@pytest.mark.parametrize("under", ["python", "klayout"])
def test_missing_file_fails(tmp_path, under):
    say(f"missing file under {under}")
    status, lines = run_check(tmp_path / "absent.gds", "vco_bank", under)
    expect_fail(status, lines, 2, "no such file")


def test_wrong_cell_fails(bank):
    say("wrong cell name")
    status, lines = run_check(bank, "nocell")
    expect_fail(status, lines, 2, "no cell nocell")


# The core's pair, whose ring the Makefile's guard-ring target checks besides the bank's

@pytest.mark.parametrize("under", ["python", "klayout"])
def test_clean_pair_passes(core, under):
    say(f"clean vco_pair under {under}")
    status, lines = run_check(core, "vco_pair", under)
    assert status == 0, f"exit status {status}: {lines[-1]}"
    assert lines[-1].startswith("guard ring: PASS vco_pair"), lines[-1]
    output = "\n".join(lines)
    assert "tie region is 1 polygon with 1 hole" in output
    assert "contacts on the ring" in output
    # Expect the fingers of both pair devices, and two rows of two-finger dummies at each end
    fingers = json.loads((ROOT / "design" / "sizing.json").read_text())["pair"]["fingers"]
    assert f"devices inside the ring: gate {2 * fingers + 8}, MIM 0, PolyRes 0" in output


def test_gap_in_pair_ring_fails(core, tmp_path):
    say(f"vco_pair ring with a {GAP} um gap")
    gapped = edit(core, tmp_path / "pair_gap.gds", lambda layout, pair: cut(
        layout, pair, [ACTIV, PSD, METAL1, CONT], right_side_piece(layout, pair)), cell="vco_pair")
    status, lines = run_check(gapped, "vco_pair")
    expect_fail(status, lines, 1, "vco_pair", "gap", "no hole")


def test_metal1_gap_in_pair_ring_fails(core, tmp_path):
    say("Metal1 cut across the vco_pair ring with the tie intact")
    cut_metal = edit(core, tmp_path / "pair_metal1_gap.gds", lambda layout, pair: cut(
        layout, pair, [METAL1], right_side_piece(layout, pair)), cell="vco_pair")
    status, lines = run_check(cut_metal, "vco_pair")
    expect_fail(status, lines, 1, "vco_pair", "Metal1", "not closed")
    assert any("tie region is 1 polygon with 1 hole" in line for line in lines)


def test_whole_core_fails(core):
    say("the whole core named, whose tie region is a ring for each group")
    status, lines = run_check(core, "vco_core")
    expect_fail(status, lines, 1, "vco_core", "separate polygons")
    prefix = "guard ring: tie region is "
    tie = [line.removeprefix(prefix) for line in lines if line.startswith(prefix)]
    assert tie and int(tie[0].split()[0]) > 1, f"the core's tie region is not many rings: {tie}"
