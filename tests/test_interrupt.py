# Interrupted commands

import os
import queue
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "cdr_clock.toml"
SIZING = ROOT / "design" / "sizing.json"
OLD = "the last good file\n"
# Polls of half a second each, a limit by count
POLLS = 240


def children_in(folder):
    """The processes whose working folder lies in folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            where = Path(os.readlink(entry / "cwd"))
            name = (entry / "comm").read_text().strip()
        except OSError:
            continue
        if where == folder or folder in where.parents:
            found.append((int(entry.name), name))
    return found


def lines_of(stream):
    """A queue that takes the stream's lines as they come."""
    lines = queue.Queue()

    def pump():
        for line in stream:
            lines.put(line)
        lines.put(None)

    threading.Thread(target=pump, daemon=True).start()
    return lines


def interrupt_when_running(arguments, folder, cue):
    """Start bamboo-tank, send SIGINT to it alone once it prints cue and ngspice runs in folder, and wait."""
    # Take SIGINT as a terminal gives it, as a test run in the background inherits it ignored
    process = subprocess.Popen([sys.executable, "-u", "-m", "bamboo_tank", *arguments], cwd=ROOT, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True,
                               env=dict(os.environ, PDK="ihp-sg13g2"),
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    output = lines_of(process.stdout)
    cued, printed = False, []
    try:
        for _ in range(POLLS):
            try:
                while True:
                    line = output.get(timeout=0.5)
                    if line is None:
                        break
                    printed.append(line)
                    cued = cued or cue in line
            except queue.Empty:
                pass
            if cued and any(name == "ngspice" for _, name in children_in(folder)):
                break
            assert process.poll() is None, f"the command ended before its runs: {''.join(printed)}"
        else:
            raise AssertionError(f"no ngspice ran in {folder} after {POLLS} polls: {''.join(printed)}")
        print(f"interrupt: SIGINT to {process.pid} while {len(children_in(folder))} processes run in {folder}")
        process.send_signal(signal.SIGINT)
        status = process.wait(timeout=120)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    return status, process.stderr.read()


def settled_children(folder):
    """The processes left in folder, after a few polls for those being reaped."""
    for _ in range(10):
        left = children_in(folder)
        if not left:
            return left
        time.sleep(0.5)
    return left


def test_size_interrupted_in_the_kit_runs_keeps_its_files(tmp_path):
    out = tmp_path / "sizing.json"
    out.write_text(OLD)
    kit = tmp_path / "kit"
    print("interrupt: size while it characterises the kit")
    status, error = interrupt_when_running(["size", str(SPEC), "--kit", str(kit), "--out", str(out)], tmp_path,
                                           "characterised into it once")
    print(error, end="")
    assert status == 130
    assert error.strip().splitlines() == ["size: interrupted, so every output keeps its last good file"]
    assert out.read_text() == OLD
    assert settled_children(tmp_path) == []


def test_verify_interrupted_in_its_runs_keeps_its_report(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    report = out / "report.md"
    report.write_text(OLD)
    print("interrupt: verify while its ngspice runs go")
    status, error = interrupt_when_running(["verify", str(SIZING), "--spec", str(SPEC), "--corners", "tt", "--mc", "1",
                                            "--codes", "0,1", "--jobs", "2", "--out", str(out)], out,
                                           "batch ngspice runs")
    print(error, end="")
    assert status == 130
    assert error.strip().splitlines() == ["verify: interrupted, so every output keeps its last good file"]
    assert report.read_text() == OLD
    assert settled_children(out) == []
