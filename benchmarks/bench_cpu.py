# CPU time of the core's benches

import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vco_core.toml"
BENCHES = ("bands", "startup", "bias", "tuning")
# The CI budget of the whole of .ci/run
BUDGET_MINUTES = 110


def run(command):
    """Run one command from the project's root, and return its status, wall and CPU seconds and output."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result.returncode, wall, cpu, result.stdout + result.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(formatter_class=argparse.ArgumentDefaultsHelpFormatter, description="CPU seconds of each core bench at one corner, and of a whole "
                                                 "signoff run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--whole", action="store_true", help="also time signoff run on the whole configuration")
    arguments = parser.parse_args(argv)
    print(f"bench_cpu: {', '.join(arguments.benches)} at {arguments.corner} on the schematic, one after another",
          flush=True)

    # Time each bench at one corner
    failed = False
    for bench in arguments.benches:
        command = ["signoff", "sim", CONFIG, bench, "--corner", arguments.corner, "--schematic", "--samples", "0"]
        status, wall, cpu, output = run(command)
        # A row that misses makes signoff sim exit 1 too, so only a run without rows fails here
        judged = [line for line in output.splitlines() if line.startswith("row ")]
        print(f"bench_cpu: {bench}: {cpu:.1f} s CPU, {wall:.1f} s wall, {len(judged)} rows judged, "
              f"signoff sim exited {status}", flush=True)
        if not judged:
            print(output[-2000:], file=sys.stderr)
            failed = True

    # Time the whole run
    if arguments.whole:
        status, wall, cpu, output = run(["signoff", "run", CONFIG])
        verdict = output.strip().splitlines()[-1] if output.strip() else "no verdict"
        print(f"bench_cpu: signoff run: {cpu / 60:.1f} CPU minutes, {wall / 60:.1f} minutes wall, {verdict}")
        print(f"bench_cpu: the whole of .ci/run has a budget of {BUDGET_MINUTES} CPU minutes, of which this run "
              f"takes {100 * cpu / 60 / BUDGET_MINUTES:.0f} %")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
