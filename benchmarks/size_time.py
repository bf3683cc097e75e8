# Sizing time on one core

import argparse
import os
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUDGET_S = 5.0
RUNS = 3
CORE = 0


def one_core():
    """Pin the child to one core."""
    os.sched_setaffinity(0, {CORE})


def main(argv=None):
    parser = argparse.ArgumentParser(formatter_class=argparse.ArgumentDefaultsHelpFormatter, description="Time bamboo-tank size on one core")
    parser.add_argument("--spec", default="specs/cdr_clock.toml")
    parser.add_argument("--kit", default="tests/cases/kit", help="folder of the kit tables")
    parser.add_argument("--runs", type=int, default=RUNS)
    arguments = parser.parse_args(argv)
    if arguments.runs < 1:
        parser.error("--runs must be at least 1")
    if CORE not in os.sched_getaffinity(0):
        print(f"size_time: core {CORE} is not available to this process", file=sys.stderr)
        return 2
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1", MKL_NUM_THREADS="1")
    times = []
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "sizing.json"
        command = [sys.executable, "-m", "bamboo_tank", "size", arguments.spec, "--kit", arguments.kit,
                   "--out", str(out)]
        print(f"size_time: {' '.join(command[2:])} on core {CORE}, {arguments.runs} runs", flush=True)
        for number in range(1, arguments.runs + 1):
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            started = time.perf_counter()
            result = subprocess.run(command, cwd=ROOT, env=environment, preexec_fn=one_core,
                                    capture_output=True, text=True)
            wall = time.perf_counter() - started
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            if result.returncode != 0 or not out.is_file():
                print(result.stdout + result.stderr, file=sys.stderr)
                print(f"size_time: run {number} failed with status {result.returncode}", file=sys.stderr)
                return 1
            cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            times.append(wall)
            print(f"size_time: run {number}: {wall:.2f} s wall, {cpu:.2f} s cpu", flush=True)
    slowest = max(times)
    verdict = "within" if slowest < BUDGET_S else "over"
    print(f"size_time: slowest of {len(times)} runs {slowest:.2f} s, {verdict} the {BUDGET_S:g} s budget")
    return 0 if slowest < BUDGET_S else 1


if __name__ == "__main__":
    sys.exit(main())
