# Bad input and safe outputs

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from clirun import run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "inputs"
SPEC = ROOT / "specs" / "cdr_clock.toml"
SIZING = ROOT / "design" / "sizing.json"
KIT = ROOT / "tests" / "cases" / "kit"
# A folder on a read-only mount, which even root cannot write
READ_ONLY = Path("/proc/sys")
OLD = "the last good file\n"


def damaged_sizing(tmp_path, change):
    """A copy of design/sizing.json with one change."""
    document = json.loads(SIZING.read_text())
    change(document)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(document))
    return path


def changed_sizing(tmp_path, case):
    """A copy of design/sizing.json with the changes of one case of tests/cases/inputs/sizing_changes.json."""
    changes = json.loads((CASES / "sizing_changes.json").read_text())[case]
    document = json.loads(SIZING.read_text())
    for dotted, value in changes.items():
        *parents, key = dotted.split(".")
        table = document
        for name in parents:
            table = table[name]
        assert key in table, f"{case}: design/sizing.json has no {dotted}"
        table[key] = value
    path = tmp_path / f"{case}.json"
    path.write_text(json.dumps(document))
    return path


def old_file(path):
    """A file that a failed command must leave as it was."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(OLD)
    return path


def fake_tool(tmp_path, name):
    """A folder holding a tool of that name that fails at once, for the front of PATH."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text("#!/bin/sh\necho 'a planted failure' >&2\nexit 3\n")
    tool.chmod(0o755)
    return folder


# size

def test_size_of_an_unreachable_range_names_the_ratio(tmp_path, capsys):
    out, best = old_file(tmp_path / "sizing.json"), tmp_path / "best.json"
    print("inputs: size on a specification of 1 to 20 GHz")
    status, _, error = run(["size", str(CASES / "wide_range.toml"), "--kit", str(KIT), "--out", str(out),
                            "--best", str(best)], capsys)
    assert status == 1
    assert "coverage needs a tuning ratio of 20 from 1 to 20 GHz" in error and "coverage_high misses" in error
    assert out.read_text() == OLD and best.is_file()


def test_size_of_a_core_current_below_the_bias_draw_stops_before_the_solve(tmp_path, capsys):
    out = old_file(tmp_path / "sizing.json")
    print("inputs: size on a specification with a core current of 0.1 mA")
    status, _, error = run(["size", str(CASES / "low_current.toml"), "--kit", str(KIT), "--out", str(out)], capsys)
    assert status == 2
    assert "core_current: at most 0.1 mA" in error and "draw 0.417 mA" in error
    assert out.read_text() == OLD


def test_size_with_a_row_that_misses_keeps_the_last_sizing_from_another_folder(tmp_path, capsys, monkeypatch):
    out = old_file(tmp_path / "sizing.json")
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    monkeypatch.chdir(folder)
    print("inputs: size with Kvco at most 350 MHz/V, from a folder without kit tables")
    status, output, error = run(["size", str(CASES / "tight_kvco.toml"), "--kit", "kit", "--out", str(out)], capsys)
    assert "lacks" in output and "characterised into it once" in output
    assert all((folder / "kit" / name).is_file() for name in ("varactor_cv.csv", "switches.csv", "pair.csv", "cmim.csv"))
    assert status == 1
    assert "kvco misses" in error and "margin" in error and "is left as it was" in error
    assert out.read_text() == OLD

    # Say that nothing was written where there was no sizing, as in a fresh clone
    fresh = tmp_path / "fresh" / "sizing.json"
    print("inputs: the same size where no sizing.json was written before")
    status, _, error = run(["size", str(CASES / "tight_kvco.toml"), "--kit", "kit", "--out", str(fresh)], capsys)
    assert status == 1 and f"so no sizing.json was written to {fresh}" in error and "left as it was" not in error
    assert not fresh.exists()


@pytest.mark.parametrize("where", ["under a plain file", "in a read-only folder", "onto a folder"])
def test_size_output_that_cannot_be_written_fails_before_the_solve(tmp_path, capsys, where):
    plain = old_file(tmp_path / "plain")
    out = {"under a plain file": plain / "sizing.json", "in a read-only folder": READ_ONLY / "bamboo" / "sizing.json",
           "onto a folder": tmp_path}[where]
    print(f"inputs: size --out {where}")
    status, output, error = run(["size", str(SPEC), "--kit", str(KIT), "--out", str(out)], capsys)
    assert status == 2 and "size:" in error and str(out.parent if where != "onto a folder" else out) in error
    assert "search" not in output
    assert plain.read_text() == OLD


# bands

def test_bands_of_a_corner_temperature_that_is_a_word(tmp_path, capsys):
    path = damaged_sizing(tmp_path, lambda document: document["corners"][0].update(temp_c="hot"))
    print("inputs: bands on a sizing whose tt temperature is 'hot'")
    status, _, error = run(["bands", str(path), "--png", str(tmp_path / "bands.png")], capsys)
    assert status == 2 and str(path) in error and "corner tt temp_c is not a finite number: 'hot'" in error


@pytest.mark.parametrize("name", ["bands.svg", "bands"])
def test_bands_plot_without_the_png_suffix_fails(tmp_path, capsys, name):
    print(f"inputs: bands --png {name}")
    status, _, error = run(["bands", str(SIZING), "--png", str(tmp_path / name)], capsys)
    assert status == 2 and "must end in .png" in error
    assert list(tmp_path.iterdir()) == []


def test_bands_plot_is_written_under_the_name_printed(tmp_path, capsys):
    png = tmp_path / "plot.png"
    status, output, _ = run(["bands", str(SIZING), "--png", str(png)], capsys)
    assert status == 0 and f"bands: wrote {png}" in output and png.is_file()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["plot.png"]


def test_bands_plot_under_a_plain_file_fails(tmp_path, capsys):
    plain = old_file(tmp_path / "plain")
    status, _, error = run(["bands", str(SIZING), "--png", str(plain / "bands.png")], capsys)
    assert status == 2 and "is a file" in error


def test_bands_of_the_readme_runs_from_the_root(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    print("inputs: bamboo-tank bands as README.md gives it, on build/sizing.json")
    assert (ROOT / "build" / "sizing.json").is_file(), "run make build first"
    status, _, _ = run(["bands", "--png", str(tmp_path / "bands.png")], capsys)
    assert status == 0


# emit

def test_emit_of_a_spiral_turn_count_that_is_a_word_replaces_nothing(tmp_path, capsys):
    path = damaged_sizing(tmp_path, lambda document: document["spiral"].update(turns="five"))
    out = tmp_path / "views"
    olds = [old_file(out / name) for name in ("vco_core.sch", "vco_core.sym", "vco_bank.sym")]
    netlist = old_file(tmp_path / "vco_core.spice")
    print("inputs: emit on a sizing whose spiral has 'five' turns")
    status, _, error = run(["emit", str(path), "--out", str(out), "--netlist", str(netlist)], capsys)
    assert status == 2 and str(path) in error and "spiral.turns is not a finite number: 'five'" in error
    assert all(old.read_text() == OLD for old in olds + [netlist])


@pytest.mark.parametrize("spec, message", [
    ("missing.toml", "cannot read"),
    ("garbled", "is not TOML"),
    ("wide_range.toml", "is not the specification that"),
])
def test_emit_benches_check_the_specification_before_writing(tmp_path, capsys, spec, message):
    path = {"missing.toml": tmp_path / "missing.toml", "garbled": ROOT / "tests" / "cases" / "spec" / "garbled.toml",
            "wide_range.toml": CASES / "wide_range.toml"}[spec]
    out = tmp_path / "views"
    old = old_file(out / "vco_core.sch")
    print(f"inputs: emit --benches with the specification {spec}")
    status, _, error = run(["emit", str(SIZING), "--out", str(out), "--benches", str(tmp_path / "benches"),
                            "--spec", str(path)], capsys)
    assert status == 2 and message in error
    assert old.read_text() == OLD and not (tmp_path / "benches").exists()


def test_emit_netlist_in_a_read_only_folder_names_the_folder(tmp_path, capsys):
    out = tmp_path / "views"
    print("inputs: emit --netlist in a read-only folder")
    status, _, error = run(["emit", str(SIZING), "--out", str(out), "--netlist", str(READ_ONLY / "x" / "core.spice")],
                           capsys)
    assert status == 2 and "cannot be written" in error and str(READ_ONLY) in error
    assert not out.exists()


def test_emit_bank_into_a_folder_named_as_one(tmp_path, capsys):
    folder = tmp_path / "views"
    folder.mkdir()
    print("inputs: emit --bank --out views/")
    status, output, _ = run(["emit", "--bank", str(SIZING), "--out", f"{folder}/"], capsys)
    assert status == 0 and (folder / "vco_bank.sch").is_file() and str(folder / "vco_bank.sch") in output


def test_emit_bank_without_xschem_keeps_the_old_netlist(tmp_path, capsys, monkeypatch):
    netlist = old_file(tmp_path / "vco_bank.spice")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    print("inputs: emit --bank --netlist with no xschem on PATH")
    status, _, error = run(["emit", "--bank", str(SIZING), "--out", str(tmp_path / "vco_bank.sch"),
                            "--netlist", str(netlist)], capsys)
    assert status == 2 and "xschem is not on PATH" in error
    assert netlist.read_text() == OLD


def test_emit_bank_with_a_failing_xschem_gives_its_reason_and_keeps_the_netlist(tmp_path, capsys, monkeypatch):
    netlist = old_file(tmp_path / "vco_bank.spice")
    monkeypatch.setenv("PATH", f"{fake_tool(tmp_path, 'xschem')}:{os.environ['PATH']}")
    print("inputs: emit --bank --netlist with an xschem that fails")
    status, _, error = run(["emit", "--bank", str(SIZING), "--out", str(tmp_path / "vco_bank.sch"),
                            "--netlist", str(netlist)], capsys)
    assert status == 2 and "status 3" in error and "a planted failure" in error
    assert netlist.read_text() == OLD
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bin", "vco_bank.spice"]


@pytest.mark.parametrize("xschem", ["missing", "failing"])
def test_emit_bank_of_another_sizing_without_a_netlist_replaces_nothing(tmp_path, capsys, monkeypatch, xschem):
    path = changed_sizing(tmp_path, "other_bank")
    schematic, netlist = old_file(tmp_path / "out" / "vco_bank.sch"), old_file(tmp_path / "out" / "vco_bank.spice")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty) if xschem == "missing" else
                       f"{fake_tool(tmp_path, 'xschem')}:{os.environ['PATH']}")
    print(f"inputs: emit --bank of another bank with xschem {xschem}")
    status, _, error = run(["emit", "--bank", str(path), "--out", str(schematic), "--netlist", str(netlist)], capsys)
    assert status == 2 and ("xschem is not on PATH" in error if xschem == "missing" else "a planted failure" in error)
    assert schematic.read_text() == OLD and netlist.read_text() == OLD
    assert sorted(item.name for item in schematic.parent.iterdir()) == ["vco_bank.sch", "vco_bank.spice"]


@pytest.mark.parametrize("xschem", ["missing", "failing"])
def test_emit_of_another_sizing_without_a_netlist_replaces_nothing(tmp_path, capsys, monkeypatch, xschem):
    path = changed_sizing(tmp_path, "other_bank")
    views = tmp_path / "views"
    olds = [old_file(views / name) for name in ("vco_core.sch", "vco_core.sym", "vco_bank.sym")]
    netlist = old_file(tmp_path / "netlist" / "vco_core.spice")
    benches = tmp_path / "benches"
    olds += [old_file(benches / "bands.sp"), old_file(tmp_path / "cace" / "vco_core.yaml")]
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty) if xschem == "missing" else
                       f"{fake_tool(tmp_path, 'xschem')}:{os.environ['PATH']}")
    print(f"inputs: emit of another bank with its netlist, benches and datasheet, xschem {xschem}")
    status, _, error = run(["emit", str(path), "--out", str(views), "--netlist", str(netlist), "--benches",
                            str(benches), "--spec", str(SPEC)], capsys)
    assert status == 2 and ("xschem is not on PATH" in error if xschem == "missing" else "a planted failure" in error)
    assert all(old.read_text() == OLD for old in olds + [netlist])
    assert sorted(item.name for item in benches.iterdir()) == ["bands.sp"]


def test_emit_writes_every_output_as_one_set_under_its_own_name(tmp_path, capsys):
    views, netlist = tmp_path / "views", tmp_path / "netlist" / "vco_core.spice"
    print("inputs: emit with its netlist, benches and datasheet into an empty folder")
    status, output, _ = run(["emit", str(SIZING), "--out", str(views), "--netlist", str(netlist), "--benches",
                             str(tmp_path / "benches"), "--spec", str(SPEC)], capsys)
    assert status == 0 and ".partial" not in output
    assert sorted(item.name for item in views.iterdir()) == ["vco_bank.sym", "vco_core.sch", "vco_core.sym"]
    # Name the final schematic in the netlist, not the staged copy that xschem ran on
    assert netlist.read_text().splitlines()[0] == f"** sch_path: {(views / 'vco_core.sch').resolve()}"
    assert (tmp_path / "cace" / "vco_core.yaml").is_file() and (tmp_path / "benches" / "bands.sp").is_file()
    assert not [item for item in tmp_path.rglob("*") if "partial" in item.name]


def test_emit_benches_outside_the_repository_ask_for_the_specification(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    print("inputs: emit --benches from a folder without specs/cdr_clock.toml")
    status, _, error = run(["emit", str(SIZING), "--out", "views", "--benches", "benches"], capsys)
    assert status == 2 and "give --spec" in error and "specs/cdr_clock.toml" in error
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case, message", [
    ("pair_negative", "pair.w_um must be a positive number: -10"),
    ("turns_negative", "spiral: turns must be positive: -6"),
    ("fingers_fractional", "pair.fingers must be a whole count: 2.5"),
])
def test_bands_refuse_a_core_as_emit_refuses_it(tmp_path, capsys, case, message):
    path = changed_sizing(tmp_path, case)
    print(f"inputs: bands and emit on {case}")
    png = tmp_path / "bands.png"
    status, _, refused = run(["bands", str(path), "--png", str(png)], capsys)
    emitted, _, emit_error = run(["emit", str(path), "--out", str(tmp_path / "views")], capsys)
    assert status == 2 and emitted == 2 and not png.exists()
    assert refused.removeprefix("bands: ") == emit_error.removeprefix("emit: ")
    assert f"{path}: {message}" in refused


# layout

def test_layout_with_a_bad_unit_keeps_the_old_gds(tmp_path, capsys):
    path = damaged_sizing(tmp_path, lambda document: document["bank"]["unit"].update(w_um="4.7um"))
    gds = old_file(tmp_path / "vco_bank.gds")
    print("inputs: layout of a bank whose unit is '4.7um'")
    status, _, error = run(["layout", "--bank", str(path), "--out", str(gds)], capsys)
    assert status == 2 and "layout:" in error
    assert gds.read_text() == OLD


def test_layout_whose_generator_fails_keeps_the_old_gds(tmp_path, capsys, monkeypatch):
    gds = old_file(tmp_path / "vco_bank.gds")
    monkeypatch.setenv("PATH", f"{fake_tool(tmp_path, 'klayout')}:{os.environ['PATH']}")
    print("inputs: layout with a klayout that fails")
    status, _, error = run(["layout", "--bank", str(SIZING), "--out", str(gds)], capsys)
    assert status == 2 and "is kept as it was" in error and "a planted failure" in error
    assert gds.read_text() == OLD
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bin", "vco_bank.gds"]


@pytest.mark.parametrize("case", ["unit_negative", "unit_string"])
def test_layout_of_a_bad_bank_unit_names_the_file_and_field(tmp_path, capsys, case):
    path = changed_sizing(tmp_path, case)
    gds = old_file(tmp_path / "vco_bank.gds")
    print(f"inputs: layout of {case}")
    status, _, error = run(["layout", "--bank", str(path), "--out", str(gds), "--bank-only"], capsys)
    assert status == 2 and f"{path}: bank.unit.w_um" in error
    assert gds.read_text() == OLD


def test_layout_checks_the_whole_sizing_before_any_gds(tmp_path, capsys):
    path = changed_sizing(tmp_path, "other_bank_pair_negative")
    bank_gds, core_gds = old_file(tmp_path / "vco_bank.gds"), old_file(tmp_path / "vco_core.gds")
    print("inputs: layout of another bank whose pair is -10 um wide")
    status, _, error = run(["layout", "--bank", str(path), "--out", str(bank_gds), "--core", str(core_gds),
                            "--netlist", str(tmp_path / "vco_core.spice"), "--views", str(tmp_path / "views")], capsys)
    assert status == 2 and f"{path}: pair.w_um must be a positive number: -10" in error
    assert bank_gds.read_text() == OLD and core_gds.read_text() == OLD
    assert sorted(item.name for item in tmp_path.iterdir()) == [path.name, "vco_bank.gds", "vco_core.gds"]


# size of the kit

@pytest.mark.parametrize("where", ["under a plain file", "in a read-only folder"])
def test_size_with_a_kit_folder_that_cannot_be_made_gives_one_line(tmp_path, capsys, where):
    plain = old_file(tmp_path / "plain")
    kit = {"under a plain file": plain / "kit", "in a read-only folder": READ_ONLY / "kit"}[where]
    out = old_file(tmp_path / "sizing.json")
    print(f"inputs: size --kit {where}")
    status, _, error = run(["size", str(SPEC), "--kit", str(kit), "--out", str(out)], capsys)
    assert status == 2 and len(error.strip().splitlines()) == 1
    assert error.startswith(f"size: the kit tables cannot be made in {kit}")
    assert plain.read_text() == OLD and out.read_text() == OLD


# verify

def test_verify_refuses_no_runs_at_once(tmp_path, capsys):
    print("inputs: verify --jobs 0")
    with pytest.raises(SystemExit) as stop:
        run(["verify", str(SIZING), "--jobs", "0", "--out", str(tmp_path)], capsys)
    assert stop.value.code == 2
    assert "--jobs: 0 runs at once: give at least 1" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_verify_outside_the_repository_asks_for_the_specification(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    print("inputs: verify from a folder without specs/cdr_clock.toml")
    status, _, error = run(["verify", str(SIZING), "--out", "out"], capsys)
    assert status == 2 and "give --spec" in error
    assert list(tmp_path.iterdir()) == []


# Help

@pytest.mark.parametrize("command", ["size", "bands", "emit", "layout", "verify"])
def test_help_shows_the_defaults(capsys, command):
    with pytest.raises(SystemExit) as stop:
        run([command, "--help"], capsys)
    assert stop.value.code == 0
    assert "default" in capsys.readouterr().out


@pytest.mark.parametrize("module", ["analysis", "benches", "kit", "prediction", "reference", "spiral", "spec",
                                    "bank_ac", "stress", "datasheet", "extracted", "balance"])
def test_module_help_exits_0(module):
    result = subprocess.run([sys.executable, "-m", f"bamboo_tank.{module}", "--help"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    print(f"inputs: python -m bamboo_tank.{module} --help exits {result.returncode}")
    assert result.returncode == 0 and "usage:" in result.stdout
