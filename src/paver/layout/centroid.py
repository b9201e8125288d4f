"""Check that the resistor array is a row of equal, equally pitched units in common-centroid order between dummies."""

import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kits
from . import LayoutError, layer, merged
from .resistor_array import DUMMY, R1, R2, chain
from .schmitt import GROUND, INPUT, NODE_A, OUTPUT, SUBCKT


SHORTED = "shorted"


class CentroidError(Exception):
    pass


@dataclass
class Found:
    """A unit as read back from the layout: its body and the nets of its two ends."""

    body: db.Box
    nets: list
    name: str = ""
    role: str = ""
    crossings: dict = field(default_factory=dict)


def read(path, top=SUBCKT):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path} is not a readable layout: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(top):
        raise CentroidError(f"{path} has no cell {top}")
    return layout, layout.cell(top)


def extract(layout, cell, kit, without=None):
    """The kit's conductors and cuts as extractor layers, joined and named from the labels.

    The first conductor is taken less the layer without, when one is named.
    """
    stack = kit["layout"]["stack"]
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    conductors = [extractor.make_layer(layer(layout, kit, name), name) for name in stack["conductors"]]
    cuts = [extractor.make_layer(layer(layout, kit, name), name) for name in stack["vias"]]
    if without is not None:
        conductors[0] = conductors[0] - extractor.make_layer(layer(layout, kit, without), "without")
        extractor.register(conductors[0], "ends")
    for lower, via, upper in zip(conductors, cuts, conductors[1:]):
        extractor.connect(lower)
        extractor.connect(via)
        extractor.connect(lower, via)
        extractor.connect(via, upper)
    extractor.connect(conductors[-1])
    for index, name in enumerate(stack["conductors"]):
        if f"{name}_text" in kit["layout"]["layers"]:
            text = extractor.make_text_layer(layer(layout, kit, f"{name}_text"), f"{name}_text")
            extractor.connect(conductors[index], text)
    extractor.extract_netlist()
    return extractor, conductors, cuts


def command_line(name, description, argv):
    """The options, kit, layout and top cell of a layout check's command line."""
    parser = argparse.ArgumentParser(prog=f"python3 -m paver.layout.{name}", description=description)
    parser.add_argument("layout")
    parser.add_argument("--kit", required=True, choices=kits.KNOWN)
    parser.add_argument("--cell", default=SUBCKT)
    options = parser.parse_args(argv)
    kit = kits.load(options.kit)
    layout, cell = read(options.layout, options.cell)
    return options, kit, layout, cell


def units(layout, cell, kit):
    """The units of the layout with the nets at their ends, named from the labels of the routing metals."""
    stack = kit["layout"]["stack"]
    extractor, conductors, _ = extract(layout, cell, kit, without=stack["resistor_body"])
    ends = conductors[0]

    routing = {name: merged(layout, cell, kit, name) for name in kit["layout"]["route"]["layers"]}
    found = []
    for polygon in merged(layout, cell, kit, stack["resistor_body"]).each():
        box = polygon.bbox()
        centre = box.center()
        if box.height() >= box.width():
            probes = [db.Point(centre.x, box.bottom - 1), db.Point(centre.x, box.top + 1)]
        else:
            probes = [db.Point(box.left - 1, centre.y), db.Point(box.right + 1, centre.y)]
        nets = []
        for point in probes:
            net = extractor.probe_net(ends, point)
            nets.append(net.expanded_name() if net is not None else f"open at {point}")
        crossings = {name: (metal & db.Region(box)).area() for name, metal in routing.items()}
        found.append(Found(box, nets, crossings=crossings))
    return sorted(found, key=lambda unit: (unit.body.left, unit.body.bottom))


def check(found, dbu=0.001, ends=(INPUT, NODE_A, OUTPUT), dummy_net=GROUND, step=0.1):
    """Faults of the array, as sentences; an empty list passes.

    The routing metal over the units may differ by step um2 at most, a wire of one grid pitch.
    """
    if not found:
        return ["no resistor units found"]
    faults = []

    def where(unit):
        return f"unit {found.index(unit)} at x = {unit.body.left * dbu:.3f} um"

    # equal units
    sizes = Counter((unit.body.width(), unit.body.height()) for unit in found)
    usual = sizes.most_common(1)[0][0]
    for unit in found:
        size = (unit.body.width(), unit.body.height())
        if size != usual:
            faults.append(f"{where(unit)} is {size[0] * dbu:.3f} x {size[1] * dbu:.3f} um, the others {usual[0] * dbu:.3f} x {usual[1] * dbu:.3f} um")

    # one row, one pitch
    for unit in found[1:]:
        if unit.body.bottom != found[0].body.bottom:
            faults.append(f"{where(unit)} is out of the row: its bottom is at {unit.body.bottom * dbu:.3f} um, unit 0's at {found[0].body.bottom * dbu:.3f} um")
    gaps = [second.body.left - first.body.left for first, second in zip(found, found[1:])]
    if gaps:
        pitch = Counter(gaps).most_common(1)[0][0]
        for k, gap in enumerate(gaps):
            if gap != pitch:
                faults.append(f"units {k} and {k + 1} are {gap * dbu:.3f} um apart, the pitch is {pitch * dbu:.3f} um")

    # roles from the wiring
    for k, unit in enumerate(found):
        unit.name = f"unit {k}"
        if unit.nets[0] == unit.nets[1] == dummy_net:
            unit.role = DUMMY
        elif unit.nets[0] == unit.nets[1]:
            unit.role = SHORTED
            faults.append(f"{where(unit)} is shorted to {unit.nets[0]}, not tied to {dummy_net}")
    wired = [unit for unit in found if unit.role not in (DUMMY, SHORTED)]
    start, middle, end = ends
    try:
        for unit, _ in chain(wired, start, middle):
            unit.role = R1
        for unit, _ in chain(wired, middle, end, exclude={unit.name for unit in wired if unit.role == R1}):
            unit.role = R2
    except LayoutError as error:
        faults.append(str(error))
    for unit in found:
        if not unit.role:
            faults.append(f"{where(unit)} is in neither R1 nor R2 and is no shorted dummy (its ends are {unit.nets[0]} and {unit.nets[1]})")

    # dummies at both ends
    for side, unit in (("left", found[0]), ("right", found[-1])):
        if unit.role != DUMMY:
            faults.append(f"the {side} end of the row is {unit.role or 'an unknown unit'}, not a dummy")

    # equal routing metal over every unit
    for name in sorted({name for unit in found for name in unit.crossings}):
        areas = [unit.crossings.get(name, 0) * dbu * dbu for unit in found]
        least, most = min(areas), max(areas)
        if most - least > step + 1e-9:
            faults.append(f"{name} covers {most:.3f} um2 of {where(found[areas.index(most)])} and "
                          f"{least:.3f} um2 of {where(found[areas.index(least)])}, more than {step:g} um2 apart")

    # common centroid
    first = [unit.body.center().x for unit in found if unit.role == R1]
    second = [unit.body.center().x for unit in found if unit.role == R2]
    if first and second and sum(first) * len(second) != sum(second) * len(first):
        faults.append(f"the centroid of R1 is at x = {sum(first) / len(first) * dbu:.3f} um, "
                      f"that of R2 at x = {sum(second) / len(second) * dbu:.3f} um")
    return faults


def crossing_step(kit):
    """One grid pitch of routing wire, in um2."""
    route = kit["layout"]["route"]
    return route["pitch"] * route["wire"]


def check_file(path, kit, top=SUBCKT):
    layout, cell = read(path, top)
    return check(units(layout, cell, kit), layout.dbu, step=crossing_step(kit))


def main(argv=None):
    try:
        options, kit, layout, cell = command_line("centroid", __doc__, argv)
        found = units(layout, cell, kit)
    except (kits.KitError, CentroidError, LayoutError) as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    faults = check(found, layout.dbu, step=crossing_step(kit))
    for fault in faults:
        print(f"centroid: {fault}")
    if faults:
        return 1
    roles = " ".join(unit.role for unit in found)
    print(f"centroid: {options.layout}: {len(found)} units ({roles}) pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
