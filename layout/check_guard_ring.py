# Guard ring check

import argparse
import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

# Reach the project's package when run as a script
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from bamboo_tank.layers import named  # noqa: E402

# Layers
ACTIV, PSD, NWELL, METAL1, CONT, GATPOLY, MIM, POLYRES = (
    named(name) for name in ("Activ", "pSD", "NWell", "Metal1", "Cont", "GatPoly", "MIM", "PolyRes"))

PASSED, FAULT, CANNOT_RUN = 0, 1, 2
USAGE = "python layout/check_guard_ring.py FILE [--cell NAME]"


class CheckError(Exception):
    """A verdict other than pass, with its exit status."""

    def __init__(self, status, message):
        super().__init__(message)
        self.status = status


class Arguments(argparse.ArgumentParser):
    # Report bad arguments as a failed check, not argparse's own exit
    def error(self, message):
        raise CheckError(CANNOT_RUN, f"bad arguments, {message}, run as: {USAGE}")


def progress(message):
    print(f"guard ring: {message}", flush=True)


def options():
    """The GDS path and cell name, from -rd variables or the command line."""
    if hasattr(db, "Application"):
        path, name = globals().get("gds"), globals().get("cell")
        if not path:
            raise CheckError(CANNOT_RUN, "no GDS file given, pass one with -rd gds=FILE")
        return path, name or None
    # Leave out -h, which would exit 0 without a verdict
    parser = Arguments(add_help=False)
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    arguments = parser.parse_args()
    return arguments.gds, arguments.cell


def load(path):
    if not os.path.exists(path):
        raise CheckError(CANNOT_RUN, f"cannot read {path}: no such file")
    if not os.path.isfile(path):
        raise CheckError(CANNOT_RUN, f"cannot read {path}: not a regular file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CheckError(CANNOT_RUN, f"cannot read {path}: {reason}")
    return layout


def find_cell(layout, path, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
            raise CheckError(CANNOT_RUN, f"{path} has no cell {name}, its top cells are {tops}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise CheckError(CANNOT_RUN, f"{path} has {len(tops)} top cells ({names}), name one with the cell option")
    return tops[0]


def shapes(layout, cell, layer):
    """The merged, flattened shapes of one layer, empty when the layer is absent."""
    _, number, datatype = layer
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def require(region, layer, cell):
    name, number, datatype = layer
    if region.is_empty():
        raise CheckError(CANNOT_RUN, f"no shapes on {name} ({number}/{datatype}) in cell {cell.name}")


def several(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def um(layout, box):
    dbox = box.to_dtype(layout.dbu)
    return f"({dbox.left:.3f}, {dbox.bottom:.3f}; {dbox.right:.3f}, {dbox.top:.3f}) um"


def size(layout, box):
    return f"{box.width() * layout.dbu:.3f} by {box.height() * layout.dbu:.3f} um"


def check(layout, cell):
    """Return the pass message, or raise CheckError."""
    label = cell.name

    # Collect the layers
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    metal1 = shapes(layout, cell, METAL1)
    contacts = shapes(layout, cell, CONT)
    for region, layer in ((activ, ACTIV), (psd, PSD), (metal1, METAL1), (contacts, CONT)):
        require(region, layer, cell)
    devices = [
        ("gate", (shapes(layout, cell, GATPOLY) & activ).merged()),
        ("MIM", shapes(layout, cell, MIM)),
        ("PolyRes", shapes(layout, cell, POLYRES)),
    ]
    if all(region.is_empty() for _, region in devices):
        raise CheckError(CANNOT_RUN, f"no device in cell {label}: no gate (GatPoly AND Activ), "
                                     "MIM (36/0) or PolyRes (128/0) shape")

    # Form the tie region
    tie = ((activ & psd) - nwell).merged()
    if tie.is_empty():
        raise CheckError(FAULT, f"{label} has no substrate tie: Activ AND pSD NOT NWell is empty")
    polygons = list(tie.each())
    holes = sum(polygon.holes() for polygon in polygons)
    progress(f"tie region is {several(len(polygons), 'polygon')} with {several(holes, 'hole')}")
    if holes == 0:
        pieces = "one piece" if len(polygons) == 1 else f"{len(polygons)} pieces"
        raise CheckError(FAULT, f"{label}: the ring has a gap, its tie region of {pieces} "
                                f"over {um(layout, tie.bbox())} encloses no hole")
    if len(polygons) > 1:
        raise CheckError(FAULT, f"{label}: the tie region is {len(polygons)} separate polygons, "
                                "not one closed ring")
    if holes > 1:
        raise CheckError(FAULT, f"{label}: the ring has {holes} holes, not one")
    ring = polygons[0]
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    progress(f"ring outer {size(layout, ring.bbox())}, inner {size(layout, hole.bbox())}")

    # Follow the Metal1 loop on the tie
    loop = (metal1 & tie).merged()
    if loop.is_empty():
        raise CheckError(FAULT, f"{label}: no Metal1 lies on the ring")
    loops = list(loop.each())
    loop_holes = sum(polygon.holes() for polygon in loops)
    if loop_holes == 0:
        raise CheckError(FAULT, f"{label}: the Metal1 loop on the ring is not closed, its Metal1 "
                                f"over {um(layout, loop.bbox())} has a gap and encloses no hole")
    if len(loops) > 1 or loop_holes > 1:
        raise CheckError(FAULT, f"{label}: the Metal1 on the ring is {several(len(loops), 'polygon')} "
                                f"with {several(loop_holes, 'hole')}, not one closed loop")
    # Ensure the loop goes round the hole, not round a patch of the ring
    loop_inside = db.Region(db.Polygon(list(loops[0].each_point_hole(0))))
    if not (hole - loop_inside).is_empty():
        raise CheckError(FAULT, f"{label}: the Metal1 loop on the ring does not enclose the ring's hole")
    progress(f"Metal1 loop closed on the ring, outer {size(layout, loops[0].bbox())}, "
             f"inner {size(layout, loop_inside.bbox())}")

    # Count the contacts on the ring
    touching = contacts.interacting(tie)
    seated = touching.inside(loop)
    stray = touching.not_inside(loop)
    if not stray.is_empty():
        first = next(iter(stray.each())).bbox()
        raise CheckError(FAULT, f"{label}: a contact touches the ring off its Metal1 loop, "
                                f"{several(stray.count(), 'contact')} with the first at {um(layout, first)}")
    if seated.is_empty():
        raise CheckError(FAULT, f"{label}: no contact ties the Metal1 loop to the ring")
    progress(f"{seated.count()} contacts on the ring")

    # Place every device inside the hole
    found = []
    for kind, region in devices:
        outside = region.not_inside(hole)
        if not outside.is_empty():
            first = next(iter(outside.each())).bbox()
            raise CheckError(FAULT, f"{label}: a device lies outside the ring's hole, "
                                    f"{several(outside.count(), kind + ' shape')} "
                                    f"with the first at {um(layout, first)}")
        found.append(f"{kind} {region.count()}")
    total = sum(region.count() for _, region in devices)
    progress(f"devices inside the ring: {', '.join(found)}")
    return f"{label}, one closed ring of ties around {total} device shapes"


def main():
    try:
        path, name = options()
        progress(f"reading {path}")
        layout = load(path)
        cell = find_cell(layout, path, name)
        progress(f"checking cell {cell.name}, flattened")
        verdict = check(layout, cell)
    except CheckError as error:
        print(f"guard ring: FAIL {error}", flush=True)
        return error.status
    except Exception as error:
        # A crash is an undecided result, never a pass
        print(f"guard ring: FAIL the check stopped on {type(error).__name__}: {error}", flush=True)
        return CANNOT_RUN
    print(f"guard ring: PASS {verdict}", flush=True)
    return PASSED


sys.exit(main())
