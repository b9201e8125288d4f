"""Single cuts in a layout: routing vias on the named nets without a second cut beside them, and gates with one contact."""

import sys

import klayout.db as db

from .. import kits
from . import LayoutError, merged
from .centroid import CentroidError, command_line, extract
from .schmitt import GROUND, OUTPUT

NETS = ("vdd", GROUND, OUTPUT)


def where(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def lone_vias(layout, cell, kit, nets=NETS, near=1.0):
    """Faults: each routing via on one of nets with no other cut of its layer within near um on the same two metals."""
    extractor, _, cuts = extract(layout, cell, kit)
    stack = kit["layout"]["stack"]
    names = stack["vias"]
    faults = []
    for k in range(1, len(cuts)):
        lower, upper = (merged(layout, cell, kit, stack["conductors"][index]) for index in (k, k + 1))
        shapes = list(merged(layout, cell, kit, names[k]).each())
        groups = {}
        for polygon in shapes:
            box = polygon.bbox()
            net = extractor.probe_net(cuts[k], box.center())
            name = net.expanded_name() if net is not None else ""
            if name not in nets:
                continue
            probe = db.Region(box)
            key = (tuple(sorted(str(part.bbox()) for part in lower.interacting(probe).each())),
                   tuple(sorted(str(part.bbox()) for part in upper.interacting(probe).each())))
            groups.setdefault((name, key), []).append(box)
        reach = near / layout.dbu
        for (name, _), boxes in sorted(groups.items()):
            for box in boxes:
                if not any(other is not box and box.center().distance(other.center()) <= reach for other in boxes):
                    faults.append(f"net {name}: a single {names[k]} at {where(box, layout.dbu)}")
    return faults


def lone_gate_contacts(layout, cell, kit):
    """Faults: each gate, a poly shape over diffusion, with fewer than two contacts."""
    ties = kit["layout"]["ties"]
    gate, active = merged(layout, cell, kit, ties["gate"]), merged(layout, cell, kit, ties["active"])
    contacts = merged(layout, cell, kit, kit["layout"]["stack"]["vias"][0])
    faults = []
    for polygon in gate.interacting(active).each():
        count = contacts.inside(db.Region(polygon)).count()
        if count < 2:
            faults.append(f"the gate at {where(polygon.bbox(), layout.dbu)} has {count} contact{'' if count == 1 else 's'}")
    return faults


def main(argv=None):
    try:
        options, kit, layout, cell = command_line("cuts", __doc__, argv)
        faults = lone_vias(layout, cell, kit) + lone_gate_contacts(layout, cell, kit)
    except (kits.KitError, CentroidError, LayoutError) as error:
        print(f"cuts: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"cuts: {fault}")
    if faults:
        return 1
    print(f"cuts: {options.layout}: every via on {', '.join(NETS)} has a second cut and every gate two contacts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
