# Kit characterisation

import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from bamboo_tank import kit
from bamboo_tank.kit import KitError, KitTableError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit"
LIMITS = ROOT / "signoff" / "vco_core.limits.toml"
ROW_COUNTS = {"varactor_cv": 1599, "switches": 72, "pair": 180, "cmim": 6}

# First estimates of the corner factors, and figures of the design review
ESTIMATE_VARACTOR_PCT = {"ss": -4.7, "ff": 4.8}
ESTIMATE_PAIR_PCT = {"ss": -5.0, "ff": 6.0}
ESTIMATE_CMIM_PCT = {"ss": 10.0, "ff": -10.0}
BANK_SWITCH_OHM_UM = 630.0
INDUCTOR_SWITCH_OHM = {"tt": 3.4, "ss": 4.3, "ff": 2.5}
INDUCTOR_SWITCH_W_UM = 600.0
RON_FACTOR = 1.3
VARACTOR_RATIO = (3.0, 6.0)


def case(kind):
    return CASES / kit.TABLES[kind].file


def committed(kind):
    return read_table(case(kind), kind)


def compare(name, measured, reference, unit, passed):
    """Print a comparison with both figures and their difference."""
    verdict = "pass" if passed else "MISS"
    # Give a difference of percentages in points
    difference_unit = "points" if unit == "%" else unit
    print(f"kit comparison {name}: table {measured:.4g} {unit}, reference {reference:.4g} {unit}, "
          f"difference {measured - reference:+.4g} {difference_unit}, {verdict}")
    return passed


def edited(tmp_path, kind, change):
    """A copy of a committed table with its text changed."""
    path = tmp_path / kit.TABLES[kind].file
    path.write_text(change(case(kind).read_text()))
    return path


def replace_line(text, index, new):
    lines = text.splitlines()
    lines[index] = new
    return "\n".join(lines) + "\n"


# Corners and points

def test_corners_match_the_limits():
    print("kit: corners against signoff/vco_core.limits.toml")
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    assert [corner["name"] for corner in corners] == [corner.name for corner in kit.CORNERS]
    for row, corner in zip(corners, kit.CORNERS):
        print(f"kit: {corner.name} at {corner.temp_c} C with {corner.mos}, {corner.cap}, {corner.res}")
        assert row["temp"] == corner.temp_c
        libraries = (f"mos_{row['process']}", f"cap_{row['cap']}", f"res_{row['res']}")
        assert libraries == (corner.mos, corner.cap, corner.res)
        assert row["vdd"] == kit.VDD


@pytest.mark.parametrize("width, fingers", [(5.0, 1), (5.01, 3), (10.0, 3), (15.0, 3), (15.01, 5), (80.0, 17),
                                            (800.0, 161)])
def test_switch_fingers_odd_and_at_most_5_um(width, fingers):
    print(f"kit: switch of {width} um takes {fingers} fingers")
    assert kit.switch_fingers(width) == fingers
    assert width / fingers <= kit.FINGER_MOST_UM


@pytest.mark.parametrize("width, fingers", [(10.0, 2), (10.01, 4), (25.0, 6), (200.0, 40)])
def test_pair_fingers_even_and_at_most_5_um(width, fingers):
    print(f"kit: pair device of {width} um takes {fingers} fingers")
    assert kit.pair_fingers(width) == fingers
    assert width / fingers <= kit.FINGER_MOST_UM


def test_point_lists():
    print("kit: point lists of each table")
    assert kit.VGATE_V[0] == 0.0 and kit.VGATE_V[-1] == 2.0 and len(kit.VGATE_V) == 41
    assert kit.VTUNE_V[0] == 0.0 and kit.VTUNE_V[-1] == 1.2 and len(kit.VTUNE_V) == 13
    for kind, count in ROW_COUNTS.items():
        assert len(kit.expected_points(kind)) == count


def test_pair_densities_cover_the_operating_range():
    densities = kit.PAIR_DENSITIES_UA_PER_UM
    print(f"kit: pair densities {densities[0]:g} to {densities[-1]:g} uA/um in {len(densities)} steps")
    assert list(densities) == sorted(set(densities))
    assert densities[0] <= 5.0 and densities[-1] >= 40.0
    # Expect steps of at most 1.5, over which tests/test_tank.py holds the interpolation to ngspice
    assert max(high / low for low, high in zip(densities, densities[1:])) <= 1.5


def test_pair_cells_sink_the_density_from_an_ac_ground():
    cells = kit.pair_point_cells(4, 30.0, 45.0)
    print(f"kit: pair cells {[cell.name for cell in cells]}: {cells[0].elements}")
    assert [cell.name for cell in cells] == ["c4", "c5"]
    for cell, driven in zip(cells, "gd"):
        name = cell.name
        assert cell.elements == [f"i{name}_s {name}_s 0 dc 0.00135", f"c{name}_s {name}_s 0 1e-06"]
        assert [(source.node, source.dc, source.driven) for source in cell.sources] == [
            (f"{name}_d", kit.VDD, driven == "d"), (f"{name}_g", kit.VDD, driven == "g"), (f"{name}_b", 0.0, False)]
        assert cell.probed == [f"{name}_s"] and cell.parameters == "w=30u l=0.13u ng=6"
    assert kit.cell_vectors(cells) == ["i(vc4_d)", "i(vc4_g)", "i(vc5_d)", "i(vc5_g)", "v(c4_s)", "v(c5_s)"]
    deck = kit.render_deck("pair", kit.CORNERS[0], cells, Path("/models"), "test")
    assert "ic4_s c4_s 0 dc 0.00135\ncc4_s c4_s 0 1e-06\n" in deck


# Table reader

@pytest.mark.parametrize("kind", list(kit.TABLES))
def test_committed_tables_read(kind):
    print(f"kit: committed copy of {kind}")
    rows = committed(kind)
    assert len(rows) == ROW_COUNTS[kind]
    assert case(kind).read_text().startswith("# Copy of the output of python -m bamboo_tank.kit --out build/kit")


@pytest.mark.parametrize("kind, change, message", [
    ("cmim", lambda text: "", "is empty"),
    ("cmim", lambda text: text.split("\n", 1)[1], "does not begin with the comment"),
    ("cmim", lambda text: replace_line(text, 0, "# Generated elsewhere"), "does not begin with the comment"),
    ("cmim", lambda text: text.splitlines()[0] + "\n", "no column header"),
    ("cmim", lambda text: text.replace("c_ff", "c_pf", 1), "missing ['c_ff'], extra ['c_pf']"),
    ("cmim", lambda text: text.replace(",c_ff", "", 1), "missing ['c_ff']"),
    ("cmim", lambda text: text.replace("c_ff", "c_ff,note", 1), "extra ['note']"),
    ("cmim", lambda text: text.replace("w_um,l_um", "l_um,w_um", 1), "in the wrong order"),
    ("cmim", lambda text: text.replace("tt,27,4.7,4.7,", "tt,27,4.7,", 1), "has 4 fields, not 5"),
    ("cmim", lambda text: text.replace("tt,27,4.7,4.7,", "tt,27,4.7,4.7 um,", 1), "l_um is not a number"),
    ("cmim", lambda text: re.sub(r"(tt,27,4\.7,4\.7,)[0-9.]+", r"\1nan", text), "c_ff is not finite"),
    ("cmim", lambda text: re.sub(r"(tt,27,4\.7,4\.7,)[0-9.]+", r"\1inf", text), "c_ff is not finite"),
    ("cmim", lambda text: re.sub(r"(tt,27,4\.7,4\.7,)[0-9.]+", r"\1-1.0", text), "c_ff must be positive"),
    ("cmim", lambda text: re.sub(r"(tt,27,4\.7,4\.7,)[0-9.]+", r"\g<1>0", text), "c_ff must be positive"),
    ("cmim", lambda text: text.replace("tt,27,", "nokit,27,", 1), "unknown corner 'nokit'"),
    ("cmim", lambda text: text.replace("ss,125,", "ss,27,", 1), "ss is at 125 C, not 27 C"),
    ("cmim", lambda text: text.replace("tt,27,10,10,", "tt,27,4.7,4.7,", 1), "repeats the point"),
    ("cmim", lambda text: text.replace("tt,27,10,10,", "tt,27,10,10.5,", 1), "not in the list"),
    ("cmim", lambda text: re.sub(r"ff,-40,10,10,.*\n", "", text), "lacks 1 points"),
    ("cmim", lambda text: text.replace("\nss,", "\n\nss,", 1), "is blank"),
    ("switches", lambda text: text.replace("sg13_lv_nmos", "sg13_hv_nmos", 1), "unknown device 'sg13_hv_nmos'"),
    ("switches", lambda text: text.replace(",off,", ",open,", 1), "unknown state 'open'"),
    ("switches", lambda text: text.replace(",0.13,on,", ",0.13,off,", 1), "repeats the point"),
    ("varactor_cv", lambda text: text.replace("\ntt,27,2.00,1.2,", "\ntt,27,2.05,1.2,", 1), "not in the list"),
    ("varactor_cv", lambda text: re.sub(r"\nss,125,0\.85,0\.3,[^\n]*", "", text), "lacks 1 points"),
    ("pair", lambda text: text.replace("id_ma,source_v", "source_v,id_ma", 1), "in the wrong order"),
    ("pair", lambda text: text.replace("\ntt,27,25,0.13,1,", "\ntt,27,25,0.13,1.2,", 1), "not in the list"),
    ("pair", lambda text: re.sub(r"\nss,125,50,0\.13,16,[^\n]*", "", text), "lacks 1 points"),
    ("pair", lambda text: re.sub(r"(\nff,-40,200,0\.13,128,[0-9.]+,)[0-9.]+", r"\1-0.01", text),
     "source_v must be positive"),
    ("pair", lambda text: text.replace("cdd_ff,cdg_ff,", "cdd_ff,", 1), "missing ['cdg_ff']"),
    ("pair", lambda text: re.sub(r"(\ntt,27,100,0\.13,8,(?:[^,\n]+,){6}[^,\n]+),[^,\n]+", r"\1", text),
     "has 12 fields, not 13"),
    ("pair", lambda text: re.sub(r"(\nss,125,50,0\.13,16,(?:[^,\n]+,){6})([^,\n]+)", r"\1-\2", text),
     "cdg_ff must be positive"),
    ("pair", lambda text: re.sub(r"(\nss,125,50,0\.13,16,(?:[^,\n]+,){7})([^,\n]+)", r"\1-\2", text),
     "cgd_ff must be positive"),
])
def test_garbled_table_fails(tmp_path, kind, change, message):
    print(f"kit: garbled {kind} table, {message}")
    with pytest.raises(KitTableError, match=re.escape(message)):
        read_table(edited(tmp_path, kind, change), kind)


def test_missing_table_and_unknown_kind_fail(tmp_path):
    print("kit: a missing file and an unknown kind")
    with pytest.raises(KitTableError, match="cannot read"):
        read_table(tmp_path / "varactor_cv.csv", "varactor_cv")
    with pytest.raises(KitTableError, match="unknown table kind 'noise'"):
        read_table(case("cmim"), "noise")
    with pytest.raises(KitTableError, match="columns are"):
        read_table(case("cmim"), "pair")


def test_generated_first_line_reads(tmp_path):
    print("kit: a table with the generator's own first line")
    path = edited(tmp_path, "pair", lambda text: replace_line(text, 0, kit.generated_line("build/kit")))
    assert len(read_table(path, "pair")) == ROW_COUNTS["pair"]


# Figures from the tables

def varactor_rows(*values):
    return [{"corner": "tt", "temp_c": 27, "vgate_v": 1.2, "vtune_v": vtune, "c_ff": value}
            for vtune, value in zip(kit.VTUNE_V, values)]


@pytest.mark.parametrize("values", [(50.0, 60.0), (60.0, 50.0)])
def test_varactor_maximum_in_both_orders(values):
    print(f"kit: varactor maximum of {values}")
    assert kit.varactor_maximum(varactor_rows(*values), "tt") == 60.0


def test_varactor_maximum_without_corner_fails():
    print("kit: varactor maximum at a corner with no rows")
    with pytest.raises(KitTableError, match="no rows at ss"):
        kit.varactor_maximum(varactor_rows(50.0), "ss")


def test_tuning_ratio_and_missing_point():
    print("kit: tuning ratio of a synthetic curve and of one with its top point missing")
    rows = varactor_rows(*[60.0 - 3.0 * step for step in range(13)])
    assert kit.tuning_ratio(rows, "tt", 1.2) == pytest.approx(60.0 / 24.0)
    with pytest.raises(KitTableError, match="0 rows match"):
        kit.tuning_ratio(rows[:-1], "tt", 1.2)
    with pytest.raises(KitTableError, match="2 rows match"):
        kit.tuning_ratio(rows + rows[-1:], "tt", 1.2)


@pytest.mark.parametrize("factor, expected", [(0.999, -1), (1.001, 1)])
def test_sense_just_either_side_of_one(factor, expected):
    print(f"kit: sense of a factor {factor}")
    assert kit.sense(factor) == expected


@pytest.mark.parametrize("factor, message", [(1.0, "undecided"), (math.nan, "not a finite"), (0.0, "positive"),
                                             (-1.1, "positive"), ("1.1", "not a finite")])
def test_sense_undecided_or_garbled_fails(factor, message):
    print(f"kit: sense of {factor!r} fails")
    with pytest.raises(KitTableError, match=message):
        kit.sense(factor)


@pytest.mark.parametrize("measured, estimate, passed", [(1.29, 1.0, True), (1.31, 1.0, False), (1.0, 1.29, True),
                                                        (1.0, 1.31, False), (2.0, 1.0, False), (1.0, 2.0, False)])
def test_within_factor_either_side_of_the_limit(measured, estimate, passed):
    print(f"kit: {measured} against {estimate} within a factor {RON_FACTOR}")
    ratio, result = kit.within_factor(measured, estimate, RON_FACTOR)
    assert result is passed
    assert ratio == pytest.approx(max(measured / estimate, estimate / measured))


@pytest.mark.parametrize("measured, estimate", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, None)])
def test_within_factor_garbled_fails(measured, estimate):
    print(f"kit: factor check of {measured!r} and {estimate!r} fails")
    with pytest.raises(KitTableError):
        kit.within_factor(measured, estimate, RON_FACTOR)


@pytest.mark.parametrize("value, passed", [(2.99, False), (3.01, True), (5.99, True), (6.01, False)])
def test_within_range_either_side_of_each_limit(value, passed):
    print(f"kit: ratio {value} in {VARACTOR_RATIO}")
    assert kit.within_range(value, *VARACTOR_RATIO) is passed


def test_within_range_garbled_fails():
    print("kit: range check of nan fails")
    with pytest.raises(KitTableError):
        kit.within_range(math.nan, *VARACTOR_RATIO)


# Rows from small-signal currents

def test_switch_rows_of_a_resistor_and_two_capacitors():
    print("kit: switch rows of 10 ohm between drain and source with 100 fF from each to the bulk")
    resistance, junction = 10.0, 100e-15
    cells = [kit.Cell("a", "", "", "", [], [], [], {"device": "sg13_lv_nmos", "w_um": 5.0, "l_um": 0.13,
                                                   "state": "on", "driven": "d"}),
             kit.Cell("b", "", "", "", [], [], [], {"driven": "s"})]
    # Currents of ngspice sources, which flow out of the circuit
    self_admittance = 1 / resistance + 1j * kit.OMEGA * junction
    ac = {"i(va_d)": -self_admittance, "i(va_s)": 1 / resistance, "i(va_b)": 1j * kit.OMEGA * junction,
          "i(vb_s)": -self_admittance, "i(vb_d)": 1 / resistance}
    row = kit.switch_rows(cells, {}, ac)[0]
    # Expect the resistor beside the two junctions in series
    expected = 1 / (1 / resistance + 1j * kit.OMEGA * junction / 2)
    print(f"kit: ron {row['ron_ohm']:.5f} ohm, hand {expected.real:.5f} ohm")
    assert row["ron_ohm"] == pytest.approx(expected.real, rel=1e-12)
    assert row["cjunction_ff"] == pytest.approx(100.0, rel=1e-12)
    assert row["cdrain_ff"] == pytest.approx(100.0, rel=1e-12)
    assert row["cds_ff"] == pytest.approx(0.0, abs=1e-12)
    assert "driven" not in row


def pair_test_cells():
    return [kit.Cell("a", "pair a", "", "", [], [], [],
                     {"w_um": 25.0, "l_um": 0.13, "density_ua_per_um": 200.0, "driven": "g"}),
            kit.Cell("b", "pair b", "", "", [], [], [], {"driven": "d"})]


def test_pair_rows_of_known_currents():
    print("kit: pair rows of 5 mA, 20 mS, 1.5 mS output conductance, 40 fF gate, 15 fF drain, 5 fF cdg, 4 fF cgd "
          "and 0.45 V source")
    omega = kit.OMEGA
    # A transcapacitance C_xy = -dQx/dVy draws -j w C_xy from terminal x when y is driven
    ac = {"i(va_d)": -(20e-3 - 1j * omega * 5e-15), "i(va_g)": -1j * omega * 40e-15,
          "i(vb_d)": -(1.5e-3 + 1j * omega * 15e-15), "i(vb_g)": -(-1j * omega * 4e-15)}
    row = kit.pair_rows(pair_test_cells(), {"i(va_d)": -5e-3, "v(a_s)": 0.45}, ac)[0]
    assert (row["id_ma"], row["gm_ms"], row["gds_ms"]) == (pytest.approx(5.0), pytest.approx(20.0),
                                                           pytest.approx(1.5))
    assert (row["cgg_ff"], row["cdd_ff"], row["source_v"]) == (pytest.approx(40.0), pytest.approx(15.0), 0.45)
    assert (row["cdg_ff"], row["cgd_ff"]) == (pytest.approx(5.0), pytest.approx(4.0))
    assert row["density_ua_per_um"] == 200.0 and "driven" not in row


def test_pair_node_capacitance_adds_the_transcapacitances():
    row = {"corner": "tt", "w_um": 25.0, "density_ua_per_um": 8.0, "cgg_ff": 40.0, "cdd_ff": 15.0, "cdg_ff": 5.0,
           "cgd_ff": 4.0}
    value = kit.pair_capacitance([row], "tt", 25.0, 8.0)
    print(f"kit: node capacitance of 40 + 15 + 5 + 4 fF is {value:g} fF")
    assert value == pytest.approx(64.0)


@pytest.mark.parametrize("share, passed", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_pair_drain_current_just_past_the_sink_fails(share, passed):
    print(f"kit: a pair drain carrying {100 * share:+.1f} % more than its 5 mA sink")
    op = {"i(va_d)": -5e-3 * (1 + share), "v(a_s)": 0.45}
    ac = {"i(va_d)": -20e-3, "i(va_g)": -1j * 1e-4, "i(vb_d)": -1.5e-3, "i(vb_g)": 1j * 1e-5}
    if passed:
        kit.pair_rows(pair_test_cells(), op, ac)
    else:
        with pytest.raises(KitError, match="pair a: the drain carries"):
            kit.pair_rows(pair_test_cells(), op, ac)


# ngspice output and runs

def write_wrdata(path, header, row):
    path.write_text(header + "\n" + row + "\n")
    return path


def test_wrdata_reads(tmp_path):
    print("kit: op and ac output of ngspice")
    op = write_wrdata(tmp_path / "op.txt", " g1 i(va) i(vb)", " 1.2 -1e-3 2e-3")
    ac = write_wrdata(tmp_path / "ac.txt", " frequency i(va) i(va) i(vb) i(vb)", " 5e9 1 -2 3 4")
    assert kit.read_wrdata(op, ["i(va)", "i(vb)"], False) == {"i(va)": -1e-3, "i(vb)": 2e-3}
    assert kit.read_wrdata(ac, ["i(va)", "i(vb)"], True) == {"i(va)": 1 - 2j, "i(vb)": 3 + 4j}


@pytest.mark.parametrize("header, row, message", [
    (" frequency i(va) i(va)", " 5e9 1 2\n 6e9 1 2", "3 lines"),
    (" frequency i(vc) i(vc)", " 5e9 1 2", "header does not list"),
    (" frequency i(va)", " 5e9 1", "header does not list"),
    (" frequency i(va) i(va)", " 5e9 1 x", "not numbers"),
    (" frequency i(va) i(va)", " 5e9 1", "2 fields, not 3"),
    (" frequency i(va) i(va)", " 5e9 1 nan", "not finite"),
])
def test_garbled_wrdata_fails(tmp_path, header, row, message):
    print(f"kit: garbled ngspice output, {message}")
    path = write_wrdata(tmp_path / "ac.txt", header, row)
    with pytest.raises(KitError, match=re.escape(message)):
        kit.read_wrdata(path, ["i(va)"], True)


def test_missing_wrdata_fails(tmp_path):
    print("kit: missing ngspice output")
    with pytest.raises(KitError, match="cannot read"):
        kit.read_wrdata(tmp_path / "ac.txt", ["i(va)"], True)


def test_log_problems_found():
    print("kit: doubtful lines of an ngspice log")
    log = "Circuit: x\nWarning: Model issue on line 3\nError: unknown subckt: x1\nNo. of Data Rows : 1\n"
    assert kit.log_problems(log) == ["Warning: Model issue on line 3", "Error: unknown subckt: x1"]
    assert kit.log_problems("Circuit: x\nNo. of Data Rows : 1\n") == []


@pytest.fixture
def kit_environment(monkeypatch):
    monkeypatch.setenv("PDK", kit.KIT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_broken_deck_fails(tmp_path, kit_environment):
    print("kit: a deck with an unknown device fails")
    deck = "broken\nx1 a 0 nokit_device\nva a 0 dc 0 ac 1\n.control\nop\nwrdata op.txt i(va)\n.endc\n.end\n"
    with pytest.raises(KitError, match="ngspice failed"):
        kit.run_deck(tmp_path / "run", deck, ["i(va)"], kit.kit_folder())


def test_deck_without_output_fails(tmp_path, kit_environment):
    print("kit: a deck that writes no ac output fails")
    deck = ("silent\nr1 a 0 1k\nva a 0 dc 1\n.control\nset wr_singlescale\nset wr_vecnames\nop\n"
            "wrdata op.txt i(va)\n.endc\n.end\n")
    with pytest.raises(KitError, match="cannot read .*ac.txt"):
        kit.run_deck(tmp_path / "run", deck, ["i(va)"], kit.kit_folder())


@pytest.mark.parametrize("variable, value, message", [("PDK", "nokit", "PDK is nokit"),
                                                      ("PDK_ROOT", None, "PDK_ROOT is not set"),
                                                      ("PDK_ROOT", "EMPTY", "is missing")])
def test_wrong_kit_fails(tmp_path, monkeypatch, kit_environment, variable, value, message):
    print(f"kit: {variable} set to {value}")
    if value is None:
        monkeypatch.delenv(variable)
    else:
        monkeypatch.setenv(variable, str(tmp_path) if value == "EMPTY" else value)
    with pytest.raises(KitError, match=message):
        kit.characterise(tmp_path / "kit")


def test_missing_ngspice_fails(tmp_path, monkeypatch, kit_environment):
    print("kit: no ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="ngspice is not on PATH"):
        kit.characterise(tmp_path / "kit")


@pytest.mark.parametrize("jobs", [0, 3])
def test_jobs_past_the_limit_fail(tmp_path, kit_environment, jobs, capsys):
    print(f"kit: {jobs} ngspice runs at once")
    assert kit.main(["--out", str(tmp_path / "kit"), "--jobs", str(jobs)]) == 1
    assert "jobs must be 1 to 2" in capsys.readouterr().err


def test_generator_matches_committed_copies(tmp_path, kit_environment, capsys):
    print("kit: full characterisation into a temporary folder")
    assert kit.main(["--out", str(tmp_path / "kit")]) == 0
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output, end="")
    assert re.search(r"characterisation took [0-9.]+ s", output)
    for kind, table in kit.TABLES.items():
        fresh, copy = read_table(tmp_path / "kit" / table.file, kind), committed(kind)
        assert (tmp_path / "kit" / table.file).read_text().startswith(f"# Generated by {kit.COMMAND} --out ")
        # Compare every measured figure with the committed copy
        largest = 0.0
        for new, old in zip(fresh, copy):
            assert [new[key] for key in table.keys] == [old[key] for key in table.keys]
            for column in table.columns:
                if column not in table.keys and column != "temp_c":
                    scale = max(abs(old[column]), 1e-3)
                    largest = max(largest, abs(new[column] - old[column]) / scale)
        print(f"kit: {kind} largest relative difference from the committed copy {largest:.2g}")
        assert largest <= 1e-4


# Comparisons with the first estimates and the design review

def corner_factors(value):
    return {corner: value(corner) / value("tt") for corner in ("ss", "ff")}


def show_factors(name, factors, estimate):
    for corner, factor in factors.items():
        compare(f"{name} at {corner} against tt", 100 * (factor - 1), estimate[corner], "%", True)


def test_varactor_corner_factors_oppose_cmim():
    print("kit: varactor maximum at ss and ff against tt")
    rows = committed("varactor_cv")
    factors = corner_factors(lambda corner: kit.varactor_maximum(rows, corner))
    show_factors("varactor maximum", factors, ESTIMATE_VARACTOR_PCT)
    assert (kit.sense(factors["ss"]), kit.sense(factors["ff"])) == (-1, 1)


@pytest.mark.parametrize("width", kit.PAIR_WIDTHS_UM)
@pytest.mark.parametrize("density", [5.6, 32.0])
def test_pair_corner_factors_oppose_cmim(width, density):
    print(f"kit: pair device of {width:g} um at {density:g} uA/um, node capacitance at ss and ff against tt")
    rows = committed("pair")
    factors = corner_factors(lambda corner: kit.pair_capacitance(rows, corner, width, density))
    show_factors(f"pair {width:g} um at {density:g} uA/um node capacitance", factors, ESTIMATE_PAIR_PCT)
    assert (kit.sense(factors["ss"]), kit.sense(factors["ff"])) == (-1, 1)


@pytest.mark.parametrize("width, length", kit.CMIM_SIZES_UM)
def test_cmim_corner_factors(width, length):
    print(f"kit: cap_cmim {width:g} x {length:g} um at ss and ff against tt")
    rows = committed("cmim")
    factors = corner_factors(lambda corner: kit.cmim_capacitance(rows, corner, width, length))
    show_factors(f"cap_cmim {width:g} x {length:g} um", factors, ESTIMATE_CMIM_PCT)
    assert (kit.sense(factors["ss"]), kit.sense(factors["ff"])) == (1, -1)


def ron_check(name, measured, estimate):
    ratio, passed = kit.within_factor(measured, estimate, RON_FACTOR)
    compare(name, measured, estimate, "ohm", passed)
    print(f"kit: ratio {ratio:.3f}, limit {RON_FACTOR}")
    return passed


def test_bank_switch_ron_against_630_ohm_um():
    print("kit: 40 um bank switch on-resistance at tt against 630 ohm um")
    measured = kit.on_resistance(committed("switches"), "tt", "sg13_lv_nmos", 40.0)
    assert ron_check("bank switch 40 um ron at tt", measured, BANK_SWITCH_OHM_UM / 40.0)


def test_bank_switch_ron_scales_with_width():
    print("kit: 80 um bank switch on-resistance at tt from the 10 um switch's ron x width")
    rows = committed("switches")
    estimate = kit.on_resistance(rows, "tt", "sg13_lv_nmos", 10.0) * 10.0 / 80.0
    assert ron_check("bank switch 80 um ron at tt", kit.on_resistance(rows, "tt", "sg13_lv_nmos", 80.0), estimate)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_inductor_switch_ron_against_the_design_review(corner):
    print(f"kit: 600 um inductor switch at {corner} from the 800 um switch's ron x width")
    measured = kit.on_resistance(committed("switches"), corner, "sg13_lv_pmos", 800.0) * 800.0 / INDUCTOR_SWITCH_W_UM
    assert ron_check(f"inductor switch 600 um ron at {corner}", measured, INDUCTOR_SWITCH_OHM[corner])


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_ron_check_catches_a_factor_of_two(scale):
    print(f"kit: a 40 um bank switch with its ron scaled by {scale} fails")
    measured = kit.on_resistance(committed("switches"), "tt", "sg13_lv_nmos", 40.0) * scale
    assert not ron_check("scaled bank switch 40 um ron at tt", measured, BANK_SWITCH_OHM_UM / 40.0)


def test_varactor_tuning_ratio_at_tt():
    print("kit: varactor capacitance at vtune 0 over 1.2 V with the gate at 1.2 V, tt")
    ratio = kit.tuning_ratio(committed("varactor_cv"), "tt", 1.2)
    passed = kit.within_range(ratio, *VARACTOR_RATIO)
    compare("varactor ratio vtune 0 to 1.2 V at tt", ratio, 4.5, "times", passed)
    print(f"kit: ratio {ratio:.3f}, first estimate 4 to 5, limits {VARACTOR_RATIO[0]:g} to {VARACTOR_RATIO[1]:g}")
    assert passed
