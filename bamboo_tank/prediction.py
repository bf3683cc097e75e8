# Prediction against the benches

import argparse
import csv
import io
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bamboo_tank import files
from bamboo_tank.sizing_file import SizingError, read_sizing

COMMAND = "python -m bamboo_tank.prediction"
CODES = 8
CORNERS = ("tt", "ss", "ff")
COLUMNS = ("corner", "code", "low_ghz", "high_ghz", "kvco_mhz_per_v", "swing_v")
FIGURE = re.compile(r"^code(\d)_(low_ghz|high_ghz|kvco_mhz_per_v|outp_pp_v|outn_pp_v) = ([-+\d.eE]+)$")

# The tool's own check: each predicted centre within this share of ngspice at tt
CENTRE_TOLERANCE = 0.08
# The swing and Kvco of each code within this share of what the sizing predicts
SWING_TOLERANCE = 0.05
KVCO_TOLERANCE = 0.05


class PredictionError(Exception):
    """A bench folder, values file or sizing that cannot be compared."""


# Bench figures

def read_bands_log(path):
    """Each code's edges, Kvco and swing on each side from a bands post log."""
    path = Path(path)
    lines = files.read_text(path, PredictionError).splitlines()
    figures = {}
    for line in lines:
        found = FIGURE.match(line.strip())
        if found:
            figures[(int(found.group(1)), found.group(2))] = float(found.group(3))
    rows = []
    for code in range(CODES):
        try:
            low, high, kvco = (figures[(code, name)] for name in ("low_ghz", "high_ghz", "kvco_mhz_per_v"))
            swing = (figures[(code, "outp_pp_v")] + figures[(code, "outn_pp_v")]) / 4
        except KeyError as missing:
            raise PredictionError(f"{path} lacks code{code}_{missing.args[0][1]}") from None
        rows.append({"code": code, "low_ghz": low, "high_ghz": high, "kvco_mhz_per_v": kvco, "swing_v": swing})
    return rows


def collect(folder, corners=CORNERS):
    """The per-code figures of a signoff run's spec folder, bands/CORNER/post.log at each corner."""
    rows = []
    for corner in corners:
        rows += [{"corner": corner, **row} for row in read_bands_log(Path(folder) / "bands" / corner / "post.log")]
    return rows


def write_values(rows, path, source, command=f"{COMMAND} collect"):
    """A values file of per-code figures, with a first line that names its source and the command that wrote it."""
    handle = io.StringIO()
    handle.write(f"# Per-code figures of {source}, written by {command}.\n")
    writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: row[key] if key in ("corner", "code") else f"{row[key]:.6f}" for key in COLUMNS})
    return files.write_text(path, handle.getvalue())


def read_values(path):
    """Rows of a values file, checked for its header, corners, codes and numbers."""
    path = Path(path)
    lines = [line for line in files.read_text(path, PredictionError).splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != list(COLUMNS):
        raise PredictionError(f"{path} does not begin with the header {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise PredictionError(f"{path} row {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        try:
            row["code"] = int(row["code"])
            for key in COLUMNS[2:]:
                row[key] = float(row[key])
        except ValueError:
            raise PredictionError(f"{path} row {number} is not numbers: {line}") from None
        if not all(math.isfinite(row[key]) and row[key] > 0 for key in COLUMNS[2:]):
            raise PredictionError(f"{path} row {number} holds a figure that is not a positive number")
        if row["code"] not in range(CODES) or row["high_ghz"] <= row["low_ghz"]:
            raise PredictionError(f"{path} row {number} is no sub-band of a code from 0 to {CODES - 1}")
        rows.append(row)
    keys = [(row["corner"], row["code"]) for row in rows]
    if len(set(keys)) != len(keys):
        raise PredictionError(f"{path} holds a corner and code twice")
    for corner in {row["corner"] for row in rows}:
        if sorted(code for name, code in keys if name == corner) != list(range(CODES)):
            raise PredictionError(f"{path} lacks a code at {corner}")
    return rows


# Comparison

@dataclass(frozen=True)
class CodeComparison:
    corner: str
    code: int
    predicted: dict
    simulated: dict

    def error(self, key):
        """Simulated against predicted, as a share of the prediction."""
        return self.simulated[key] / self.predicted[key] - 1

    @property
    def centre_error(self):
        predicted = (self.predicted["low_ghz"] + self.predicted["high_ghz"]) / 2
        simulated = (self.simulated["low_ghz"] + self.simulated["high_ghz"]) / 2
        return simulated / predicted - 1


def predicted_rows(document):
    """The per-code figures that a sizing predicts, the swing at the last vtune level."""
    rows = {}
    for corner in document["corners"]:
        for code in corner["codes"]:
            rows[(corner["name"], code["code"])] = {
                "low_ghz": code["lower_ghz"], "high_ghz": code["upper_ghz"],
                "kvco_mhz_per_v": code["kvco_mhz_per_v"], "swing_v": code["swing_v"][-1]}
    return rows


def compare(document, values):
    """Each simulated code beside its prediction."""
    predicted = predicted_rows(document)
    found = []
    for row in values:
        key = (row["corner"], row["code"])
        if key not in predicted:
            raise PredictionError(f"the sizing predicts no code {row['code']} at {row['corner']}")
        found.append(CodeComparison(row["corner"], row["code"], predicted[key],
                                    {name: row[name] for name in COLUMNS[2:]}))
    return found


def misses(comparisons):
    """The centre check at tt, and the swing and Kvco checks at every corner, as lines."""
    lines = []
    for item in comparisons:
        where = f"code {item.code} at {item.corner}"
        if item.corner == "tt" and abs(item.centre_error) > CENTRE_TOLERANCE:
            lines.append(f"{where}: centre {100 * item.centre_error:+.2f} %, beyond {100 * CENTRE_TOLERANCE:g} %")
        for key, tolerance, name in (("swing_v", SWING_TOLERANCE, "swing"), ("kvco_mhz_per_v", KVCO_TOLERANCE, "Kvco")):
            if abs(item.error(key)) > tolerance:
                lines.append(f"{where}: {name} {100 * item.error(key):+.2f} %, beyond {100 * tolerance:g} %")
    return lines


def table(comparisons):
    """An RST list table of every code at every corner, predicted beside simulated."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Code",
             "     - Lower edge, GHz", "     - Upper edge, GHz", "     - Kvco, MHz/V", "     - Swing at 1.2 V, V"]
    for item in sorted(comparisons, key=lambda item: (CORNERS.index(item.corner) if item.corner in CORNERS else 9,
                                                      item.code)):
        cells = [item.corner, str(item.code)]
        for key, digits in (("low_ghz", 4), ("high_ghz", 4), ("kvco_mhz_per_v", 1), ("swing_v", 3)):
            cells.append(f"{item.predicted[key]:.{digits}f} / {item.simulated[key]:.{digits}f} "
                         f"({100 * item.error(key):+.1f} %)")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(formatter_class=argparse.ArgumentDefaultsHelpFormatter, prog=COMMAND, description="The sizing's prediction against the bands bench")
    commands = parser.add_subparsers(dest="what", required=True)
    gather = commands.add_parser("collect", formatter_class=argparse.ArgumentDefaultsHelpFormatter, help="write the per-code figures of a signoff run into a values file")
    gather.add_argument("folder", help="a signoff run's spec folder, such as build/signoff/vco_core/spec")
    gather.add_argument("--out", required=True, help="values file to write")
    check = commands.add_parser("compare", formatter_class=argparse.ArgumentDefaultsHelpFormatter, help="print each code's prediction beside the bench, and the misses")
    check.add_argument("sizing")
    check.add_argument("values")
    check.add_argument("--rst", help="file to write the table into, as RST")
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "collect":
            rows = collect(arguments.folder)
            path = write_values(rows, arguments.out, arguments.folder)
            print(f"prediction: wrote {len(rows)} codes of {arguments.folder} to {path}")
            return 0
        comparisons = compare(read_sizing(arguments.sizing), read_values(arguments.values))
    except (PredictionError, SizingError, files.OutputError) as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 2
    for item in comparisons:
        print(f"prediction: code {item.code} at {item.corner}: edges {item.simulated['low_ghz']:.4f} to "
              f"{item.simulated['high_ghz']:.4f} GHz against {item.predicted['low_ghz']:.4f} to "
              f"{item.predicted['high_ghz']:.4f}, centre {100 * item.centre_error:+.2f} %, Kvco "
              f"{100 * item.error('kvco_mhz_per_v'):+.1f} %, swing {100 * item.error('swing_v'):+.1f} %")
    found = misses(comparisons)
    for line in found:
        print(f"prediction: miss: {line}")
    print(f"prediction: {len(found)} misses over {len(comparisons)} codes")
    if arguments.rst:
        try:
            files.write_text(arguments.rst, table(comparisons))
        except files.OutputError as error:
            print(f"prediction: {error}", file=sys.stderr)
            return 2
        print(f"prediction: wrote {arguments.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
