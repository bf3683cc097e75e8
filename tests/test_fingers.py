# Finger folding tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from bamboo_tank import fingers
from bamboo_tank.fingers import FoldError, fold

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fingers"
KIT = "ihp-sg13g2"


def say(message):
    print(f"fingers: {message}", flush=True)


def devices(text):
    """Instance lines by name, as word lists."""
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameter(words, key):
    return next(word.split("=", 1)[1] for word in words if word.startswith(f"{key}="))


def test_equal_fingers_fold_into_one_instance():
    say("three equal fingers of one device, the middle one turned")
    text, count, groups = fold((CASES / "three_fingers.spice").read_text())
    found = devices(text)
    assert count == 7 and groups == 5
    assert sorted(found) == ["X0", "X3", "X4", "X5", "X6"]
    # Sorted nets put d first, so X0 keeps its sense and its areas
    assert found["X0"][1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert parameter(found["X0"], "m") == "3"
    assert parameter(found["X0"], "ad") == "0.34p" and parameter(found["X0"], "as") == "0.19p"
    assert "C0 d vss 1.5f" in text


def test_fingers_that_differ_stay_apart():
    say("fingers on another gate net, of another length, and with other areas in either sense")
    text, _, _ = fold((CASES / "three_fingers.spice").read_text())
    found = devices(text)
    assert found["X3"][1:4] == ["d", "s", "g"] and parameter(found["X3"], "m") == "1"
    assert parameter(found["X4"], "l") == "0.5u" and parameter(found["X4"], "m") == "1"
    assert parameter(found["X5"], "m") == "1"
    # X6 turned has its drain area on s, so it differs from X0
    assert found["X6"][1:4] == ["d", "g", "s"] and parameter(found["X6"], "ad") == "0.19p"
    assert parameter(found["X6"], "m") == "1"


@pytest.mark.parametrize("case, message", [
    ("no_subckt.spice", "no .subckt"),
    ("garbled_width.spice", "cannot read the number 'wide'"),
    ("short_device.spice", "needs four nets"),
    ("multiplied.spice", "has a multiplier already"),
])
def test_bad_netlist_fails(case, message):
    say(f"netlist {case}")
    with pytest.raises(FoldError, match=message):
        fold((CASES / case).read_text())


def test_command_keeps_the_old_file_on_failure(tmp_path, capsys):
    say("command on a missing netlist")
    out = tmp_path / "folded.spice"
    out.write_text("the last good file\n")
    status = fingers.main([str(tmp_path / "missing.spice"), "--out", str(out)])
    assert status == 2 and "cannot read" in capsys.readouterr().err
    assert out.read_text() == "the last good file\n"


def run_deck(folder, body):
    """Run an op and an ac point of the kit's tt models and return the drain current and its ac part."""
    kit = Path(os.environ.get("PDK_ROOT", "/missing")) / KIT / "libs.tech" / "ngspice"
    if not kit.is_dir():
        pytest.fail(f"{kit} is missing, so the folded device cannot be simulated")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir()
    osdi = "".join(f"osdi '{kit / 'osdi' / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))
    (folder / ".spiceinit").write_text(osdi)
    deck = f"""finger folding check
.lib '{kit / 'models' / 'cornerMOSlv.lib'}' mos_tt
vd d 0 dc 0.6 ac 1
vg g 0 dc 0.8
{body}
.control
set num_threads=1
op
print -i(vd)
ac lin 1 1e9 1e9
print imag(-i(vd))
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.strip().startswith(("-i(vd)", "imag("))]
    assert len(values) == 2, f"ngspice printed no figures:\n{result.stdout}{result.stderr}"
    return values


def test_folded_instance_simulates_as_its_fingers(tmp_path):
    # The fingers alone and the folded instance must carry the same drain current, and the same
    # ac drain current at 1 GHz, which the junction areas and the channel charge set
    say("second simulation: three fingers against their folded instance, tt, 0.8 V gate, 0.6 V drain")
    source = (CASES / "three_fingers.spice").read_text()
    lines = [line for line in fingers.joined_lines(source) if line.startswith(("X0", "X1", "X2"))]
    unfolded = "\n".join(lines).replace(" d g s vss", " d g 0 0").replace(" s g d vss", " 0 g d 0")
    text, _, _ = fold(source)
    folded = " ".join(["X0", "d", "g", "0", "0"] + devices(text)["X0"][5:])
    current, ac = run_deck(tmp_path / "unfolded", unfolded)
    folded_current, folded_ac = run_deck(tmp_path / "folded", folded)
    say(f"drain current {current:.6e} A against {folded_current:.6e} A, ac {ac:.6e} against {folded_ac:.6e}")
    assert folded_current == pytest.approx(current, rel=1e-6)
    assert folded_ac == pytest.approx(ac, rel=1e-6)
    # A single finger carries a third, so a lost multiplier cannot pass
    single_current, _ = run_deck(tmp_path / "single", lines[0].replace(" d g s vss", " d g 0 0"))
    assert current == pytest.approx(3 * single_current, rel=0.01)
