# CACE datasheet

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

from bamboo_tank import benches, datasheet
from bamboo_tank.core import PORTS
from bamboo_tank.datasheet import DatasheetError, probe_cace, render_datasheet, run_cace, write_datasheet
from bamboo_tank.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.json"
SPEC = ROOT / "specs" / "cdr_clock.toml"
SIGNOFF = ROOT / "signoff" / "vco_core.toml"
LIMITS = ROOT / "signoff" / "vco_core.limits.toml"
CASES = ROOT / "tests" / "cases" / "datasheet"
KIT_XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

# Rows that each bench gives, as the plan names them
ROWS = {
    "bands": ["coverage_low", "coverage_high", "overlap", "spacing", "kvco"],
    "startup": ["core_current", "startup", "startup_gain"],
    "bias": ["ibias_headroom"],
    "tuning": ["tuning_pole"],
}


# Inputs

def signoff_rows():
    """Every [[spec]] row of the sign-off configuration and its limits, by name."""
    rows = {}
    for path in (SIGNOFF, LIMITS):
        for row in tomllib.loads(path.read_text())["spec"]:
            rows[row["name"]] = row
    return rows


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    """The benches and the datasheet of the committed sizing, written and read back."""
    folder = tmp_path_factory.mktemp("datasheet")
    print(f"datasheet: benches and datasheet of {SIZING.name} into {folder}")
    benches.render_benches(SIZING, SPEC, folder / "benches")
    written = write_datasheet(SIZING, SPEC, folder / "benches", folder / "cace" / "vco_core.yaml",
                              views=folder / "xschem", bank_netlist=folder / "vco_bank.spice")
    text = (folder / "cace" / "vco_core.yaml").read_text()
    return {"folder": folder, "written": written, "text": text, "sheet": yaml.safe_load(text)}


# Datasheet

def test_datasheet_renders_and_reads(rendered):
    sheet = rendered["sheet"]
    print(f"datasheet: {len(rendered['text'].splitlines())} lines, {len(sheet['parameters'])} parameters")
    assert sheet["name"] == "vco_core" and sheet["PDK"] == "ihp-sg13g2" and sheet["cace_format"] == 5.2
    assert list(sheet["pins"]) == PORTS
    assert sheet["paths"]["templates"] == "templates" and sheet["paths"]["scripts"] == "scripts"
    assert sheet["paths"]["schematic"] == str((rendered["folder"] / "xschem").resolve())
    names = sorted(path.relative_to(rendered["folder"] / "cace").as_posix() for path in rendered["written"])
    assert names == ["scripts/cace_figures.py", "templates/bands_cace.sch", "templates/bias_cace.sch",
                     "templates/startup_cace.sch", "templates/tuning_cace.sch", "vco_core.yaml"]
    assert render_datasheet(SIZING, SPEC, rendered["folder"] / "benches", views=rendered["folder"] / "xschem",
                            bank_netlist=rendered["folder"] / "vco_bank.spice") == rendered["text"]


def test_every_row_holds_the_limit_of_the_limits_file(rendered):
    parameters = rendered["sheet"]["parameters"]
    rows = signoff_rows()
    corners = [corner.name for corner in read_spec(SPEC).corners]
    assert list(parameters) == [f"{bench}_{corner}" for bench in ROWS for corner in corners]
    for bench, names in ROWS.items():
        for corner in corners:
            parameter = parameters[f"{bench}_{corner}"]
            assert list(parameter["spec"]) == names
            assert parameter["tool"]["ngspice"]["script_variables"] == names
            assert parameter["tool"]["ngspice"]["template"] == f"{bench}_cace.sch"
            for name in names:
                row = rows[name]
                sense = "min" if "min" in row else "max"
                entry = parameter["spec"][name]
                assert list(entry) == ["description", {"min": "minimum", "max": "maximum"}[sense]]
                assert entry[{"min": "minimum", "max": "maximum"}[sense]]["value"] == row[sense]
                assert entry["description"].endswith(f"figure {row['figure']}") and row["figure"].startswith(bench)
        print(f"datasheet: {bench} rows {', '.join(names)} at {', '.join(corners)}")


def test_conditions_are_the_corners_of_the_specification(rendered):
    sheet = rendered["sheet"]
    spec = read_spec(SPEC)
    headroom = signoff_rows()["ibias_headroom"]
    for corner in spec.corners:
        expected = {"corner": corner.process, "res_corner": corner.res, "cap_corner": corner.cap,
                    "temperature": corner.temp_c, "vdd": corner.vdd_v, "seed": benches.NOISE_SEED}
        for bench in ROWS:
            conditions = sheet["parameters"][f"{bench}_{corner.name}"]["conditions"]
            found = {name: value.get("typical", value.get("enumerate")) for name, value in conditions.items()}
            wanted = dict(expected, vdd=headroom["at"]["vdd"]) if bench == "bias" else expected
            assert found == wanted, (bench, corner.name, found)
        print(f"datasheet: corner {corner.name} is {expected}")
    first = spec.corners[0]
    defaults = {name: value["typical"] for name, value in sheet["default_conditions"].items()}
    assert defaults == {"corner": first.process, "res_corner": first.res, "cap_corner": first.cap,
                        "temperature": first.temp_c, "vdd": first.vdd_v, "seed": benches.NOISE_SEED}


# Templates

PLACEHOLDER = re.compile(r"CACE\{(\w+)\}")
ESCAPED_PLACEHOLDER = re.compile(r"CACE\\\{(\w+)\\\}")


def substituted(text, placeholder=ESCAPED_PLACEHOLDER):
    """A template or deck with its CACE placeholders filled as CACE fills them."""
    values = {"PDK_ROOT": "/opt/pdk", "PDK": "ihp-sg13g2", "corner": "tt", "res_corner": "typ", "cap_corner": "typ",
              "temperature": "27", "vdd": "1.2", "seed": "1", "DUT_path": "/dut/vco_core.spice", "N": "0",
              "filename": "deck_cace", "simpath": "/run"}
    return placeholder.sub(lambda match: values[match.group(1)], text)


def netlisted(template_text, folder, name):
    """The netlist that xschem writes from a template, with the kit's xschemrc as CACE runs it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sch").write_text(substituted(template_text))
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    result = subprocess.run([xschem, "-n", "-s", "-r", "-x", "-q", "--rcfile", str(KIT_XSCHEMRC), "-o", str(folder),
                             "-N", f"{name}.spice", str(folder / f"{name}.sch")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / f"{name}.spice").read_text().splitlines()


def test_each_template_carries_its_deck_whole(rendered, tmp_path):
    folder = rendered["folder"]
    for bench in benches.BENCHES:
        lines = substituted((folder / "benches" / f"{bench}_cace.spice").read_text(), PLACEHOLDER).splitlines()
        template = (folder / "cace" / "templates" / f"{bench}_cace.sch").read_text()
        netlist = netlisted(template, tmp_path / bench, f"{bench}_cace")
        start = netlist.index(f".title {lines[0]}")
        print(f"template: {bench}_cace.sch netlists to {len(netlist)} lines, the deck from line {start + 1}")
        assert netlist[start + 1:start + len(lines) - 1] == lines[1:-1]
        assert f".include {(folder / 'vco_bank.spice').resolve()}" in netlist
        assert "echo > deck_cace_0.data" in netlist
        assert netlist[-1] == ".end" and netlist.count(".end") == 1


def test_template_keeps_quotes_braces_and_backslashes(tmp_path):
    lines = ["vco_core odd bench", 'echo "a \\ b {vdd} @inoise[pwl]"', ".param x={1+2}", ".end"]
    netlist = netlisted(datasheet.render_template("odd", lines, [Path("/cells/vco_bank.spice")], "a test"),
                        tmp_path, "odd_cace")
    print("template: quotes, braces, a backslash and @ survive xschem")
    start = netlist.index(".title vco_core odd bench")
    assert netlist[start + 1:start + 3] == lines[1:3]


def test_deck_that_asks_for_an_unknown_condition_fails():
    lines = ["vco_core odd bench", ".lib CACE{PDK_ROOT}/x.lib mos_CACE{process_corner}", ".end"]
    print("datasheet: a deck asking for CACE{process_corner}")
    with pytest.raises(DatasheetError, match="asks CACE for process_corner"):
        datasheet.check_placeholders(Path("odd_cace.spice"), lines)


# Bad inputs

def test_missing_deck_fails(tmp_path):
    print("datasheet: render without the benches")
    with pytest.raises(DatasheetError, match="bands_cace.spice is missing; write the benches"):
        render_datasheet(SIZING, SPEC, tmp_path / "nothing")


def test_stale_deck_fails(tmp_path):
    benches.render_benches(SIZING, SPEC, tmp_path / "benches")
    deck = tmp_path / "benches" / "tuning_cace.spice"
    deck.write_text(deck.read_text().replace("ac dec 40", "ac dec 20"))
    print("datasheet: a tuning deck of 20 points a decade")
    with pytest.raises(DatasheetError, match="is not the tuning deck that .* renders"):
        render_datasheet(SIZING, SPEC, tmp_path / "benches")


@pytest.mark.parametrize("sizing, spec, message", [
    ("missing.json", SPEC, "sizing .*missing.json is missing"),
    (CASES / "garbled_sizing.json", SPEC, "garbled_sizing.json"),
    (SIZING, "missing.toml", "specification .*missing.toml is missing"),
    (SIZING, ROOT / "tests" / "cases" / "spec" / "garbled.toml", "garbled.toml is not TOML"),
])
def test_missing_or_garbled_input_fails(rendered, sizing, spec, message):
    print(f"datasheet: sizing {Path(sizing).name}, specification {Path(spec).name}")
    with pytest.raises(DatasheetError, match=message):
        render_datasheet(sizing, spec, rendered["folder"] / "benches")


@pytest.mark.parametrize("signoff, message", [
    (CASES / "garbled_signoff.toml", "garbled_signoff.toml is not TOML"),
    (CASES / "signoff_kvco_450.toml", "limits_kvco_450.toml differs from .*kvco: the limit is 400"),
    (CASES / "signoff_unknown_sweep.toml", "row tuning_pole sweeps .*nokit_load"),
    (CASES / "signoff_text_sweep.toml", "row tuning_pole sweeps .*not all numbers"),
    (CASES / "signoff_nokit_corner.toml", "row tuning_pole names corners nokit_hot"),
    (CASES / "missing.toml", "cannot read .*missing.toml"),
])
def test_bad_signoff_configuration_fails(rendered, signoff, message):
    print(f"datasheet: sign-off configuration {signoff.name}")
    with pytest.raises(DatasheetError, match=message):
        render_datasheet(SIZING, SPEC, rendered["folder"] / "benches", signoff_path=signoff)


# Figures script

def figures_script(rendered):
    path = rendered["folder"] / "cace" / "scripts" / "cace_figures.py"
    spec = importlib.util.spec_from_file_location("cace_figures", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bias_run(tmp_path, text):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "ngspice_stdout.out").write_text(text)
    return {"filename": "bias_cace", "simpath": str(tmp_path)}


def test_script_hands_every_printed_headroom_to_cace(rendered, tmp_path):
    text = (CASES / "bias_tt_ngspice_stdout.out").read_text()
    printed = [float(line.split(" = ")[1]) for line in text.splitlines() if line.startswith("ibias_headroom_v = ")]
    figures = figures_script(rendered).postprocess({}, bias_run(tmp_path, text))
    print(f"script: bias run gives {figures}")
    assert figures == {"ibias_headroom": printed} and len(printed) == 8


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ibias_headroom_v", "headroom"), "printed no ibias_headroom_v"),
    (lambda text: text.replace("= 0.638225", "= nan", 1), "not a finite figure"),
    (lambda text: "", "printed no ibias_headroom_v"),
])
def test_script_refuses_a_run_without_its_figure(rendered, tmp_path, change, message):
    text = change((CASES / "bias_tt_ngspice_stdout.out").read_text())
    print(f"script: bias run expecting {message!r}")
    with pytest.raises(ValueError, match=message):
        figures_script(rendered).postprocess({}, bias_run(tmp_path, text))


def test_script_fails_when_the_post_command_fails(rendered, tmp_path):
    print("script: tuning run without waveforms")
    with pytest.raises(RuntimeError, match="tuning post command exited with status"):
        figures_script(rendered).postprocess({}, {"filename": "tuning_cace", "simpath": str(tmp_path)})
    assert "bamboo_tank.analysis" in (tmp_path / "post.log").read_text()


# Probe

def fake_cace(tmp_path, monkeypatch, **settings):
    """Put the stand-in cace at the front of PATH with its settings."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    tool = folder / "cace"
    tool.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_cace.py'} \"$@\"\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    for name, value in settings.items():
        monkeypatch.setenv(f"FAKE_CACE_{name.upper()}", str(value))


def test_probe_without_cace_is_an_error(rendered, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    result = probe_cace(rendered["folder"] / "cace" / "vco_core.yaml", tmp_path / "work")
    print(f"probe: {result.line}")
    assert not result.ran and result.verdict == "error" and result.runner == "ngspice in batch mode"
    assert result.line == "CACE did not run bias_tt: the cace command is not on PATH"


def test_probe_reads_a_passing_summary(rendered, tmp_path, monkeypatch):
    fake_cace(tmp_path, monkeypatch, summary=CASES / "summary_bias_tt.md", arguments=tmp_path / "arguments.txt")
    result = probe_cace(rendered["folder"] / "cace" / "vco_core.yaml", tmp_path / "work")
    print(f"probe: {result.line}")
    assert result.ran and result.verdict == "pass" and result.figures == {"ibias_headroom": 0.638224}
    assert result.runner == "CACE 2.13.0"
    arguments = (tmp_path / "arguments.txt").read_text().split()
    assert arguments[arguments.index("-p") + 1] == "bias_tt" and arguments[arguments.index("-j") + 1] == "2"


@pytest.mark.parametrize("summary", ["summary_bands_fail_first.md", "summary_bands_fail_last.md"])
def test_probe_fails_on_any_failing_row(rendered, tmp_path, monkeypatch, summary):
    fake_cace(tmp_path, monkeypatch, summary=CASES / summary, status=2)
    result = probe_cace(rendered["folder"] / "cace" / "vco_core.yaml", tmp_path / "work", parameter="bands_tt")
    print(f"probe: {summary}: {result.line}")
    assert result.ran and result.verdict == "fail"
    assert result.figures == {"coverage_low": 4.6, "coverage_high": 6.1}


@pytest.mark.parametrize("settings, message", [
    ({"version": "2.12.0"}, "is CACE 2.12.0, not 2.13.0"),
    ({"run": 0}, "cace exited with status 0 and left 0 run folders"),
    ({"status": 1, "errors": "TODO: Implement substitution for spice templates!\n"},
     "wrote no summary: TODO: Implement substitution for spice templates!"),
    ({"status": 1, "summary": CASES / "summary_bias_error.md", "errors": "Subprocess exited with error code 1\n"},
     r"gave ibias_headroom no figure \(Error ❗\): Subprocess exited with error code 1"),
    ({"status": 1, "summary": CASES / "summary_bias_tt.md"}, "cace exited with status 1"),
    ({"summary": CASES / "summary_bands_fail_first.md"}, "holds no row of bias_tt"),
    ({"status": 2, "summary": CASES / "summary_bias_tt.md"}, "exited with status 2, and its summary holds a pass"),
])
def test_probe_never_passes_a_broken_run(rendered, tmp_path, monkeypatch, settings, message):
    fake_cace(tmp_path, monkeypatch, **settings)
    result = probe_cace(rendered["folder"] / "cace" / "vco_core.yaml", tmp_path / "work")
    print(f"probe: {result.line}")
    assert not result.ran and result.verdict == "error" and not result.figures
    assert re.search(message, result.line), result.line
    assert "\n" not in result.line


def test_probe_into_a_file_is_an_error(rendered, tmp_path, monkeypatch):
    fake_cace(tmp_path, monkeypatch, summary=CASES / "summary_bias_tt.md")
    (tmp_path / "work").write_text("a file where the work folder goes\n")
    result = probe_cace(rendered["folder"] / "cace" / "vco_core.yaml", tmp_path / "work")
    print(f"probe: {result.line}")
    assert not result.ran and "Not a directory" in result.line


def test_probe_stops_a_run_past_its_time(rendered, tmp_path, monkeypatch):
    fake_cace(tmp_path, monkeypatch, sleep=60, summary=CASES / "summary_bias_tt.md")
    result = probe_cace(rendered["folder"] / "cace" / "vco_core.yaml", tmp_path / "work", timeout=1)
    print(f"probe: {result.line}")
    assert not result.ran and "took more than" in result.line and "was stopped" in result.line


def test_run_of_two_parameters_names_both_after_one_flag(rendered, tmp_path, monkeypatch):
    fake_cace(tmp_path, monkeypatch, summary=CASES / "summary_bias_tt.md", arguments=tmp_path / "arguments.txt")
    result = run_cace(rendered["folder"] / "cace" / "vco_core.yaml", tmp_path / "work", ["bias_tt", "bias_ss"])
    print(f"run: {result.line}")
    arguments = (tmp_path / "arguments.txt").read_text().split()
    assert arguments.count("-p") == 1
    assert arguments[arguments.index("-p") + 1:arguments.index("-p") + 3] == ["bias_tt", "bias_ss"]
    # CACE skipped bias_ss, which is never a run
    assert not result.ran and "no figure (Skip" in result.line


def test_cace_runs_the_bias_bench_here(tmp_path):
    # Emit the schematic and the bank netlist that the datasheet's templates take
    from bamboo_tank import cli
    views, bank = tmp_path / "xschem", tmp_path / "vco_bank.spice"
    assert cli.main(["emit", "--bank", str(SIZING), "--out", str(views / "vco_bank.sch"), "--netlist", str(bank)]) == 0
    assert cli.main(["emit", str(SIZING), "--out", str(views), "--benches", str(tmp_path / "benches"),
                     "--bank-netlist", str(bank)]) == 0
    print("datasheet: running CACE on bias_tt of the committed sizing", flush=True)
    result = probe_cace(tmp_path / "cace" / "vco_core.yaml", tmp_path / "work")
    print(f"probe: {result.line}")
    assert result.ran and result.verdict == "pass", result.line
    assert result.figures["ibias_headroom"] > 0.2


def test_emit_refuses_a_datasheet_without_benches(tmp_path, capsys):
    from bamboo_tank import cli
    status = cli.main(["emit", str(SIZING), "--out", str(tmp_path / "xschem"), "--datasheet",
                       str(tmp_path / "vco_core.yaml")])
    print(capsys.readouterr().err)
    assert status == 2 and not (tmp_path / "vco_core.yaml").exists() and not (tmp_path / "xschem").exists()
