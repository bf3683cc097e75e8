# Stand-in for the cace command

import os
import shutil
import sys
import time
from pathlib import Path

arguments = sys.argv[1:]

# Print the version asked for
if arguments == ["--version"]:
    print(f"cace {os.environ.get('FAKE_CACE_VERSION', '2.13.0')}")
    sys.exit(0)

# Record the arguments
if "FAKE_CACE_ARGUMENTS" in os.environ:
    Path(os.environ["FAKE_CACE_ARGUMENTS"]).write_text("\n".join(arguments) + "\n")
time.sleep(float(os.environ.get("FAKE_CACE_SLEEP", "0")))

# Leave a run folder with the summary and error log asked for
if os.environ.get("FAKE_CACE_RUN", "1") == "1":
    run = Path(arguments[arguments.index("--run-path") + 1]) / "RUN_fake"
    run.mkdir(parents=True)
    if os.environ.get("FAKE_CACE_SUMMARY"):
        shutil.copy(os.environ["FAKE_CACE_SUMMARY"], run / "summary.md")
    if os.environ.get("FAKE_CACE_ERRORS"):
        (run / "error.log").write_text(os.environ["FAKE_CACE_ERRORS"])
sys.exit(int(os.environ.get("FAKE_CACE_STATUS", "0")))
