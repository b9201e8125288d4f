"""A row of equal resistor units in common-centroid order with a dummy at each end."""

from dataclasses import dataclass

import klayout.db as db

from . import LayoutError, to_dbu

DUMMY, R1, R2 = "dummy", "R1", "R2"


@dataclass
class Unit:
    role: str
    name: str
    nets: dict
    body: db.Box
    pins: dict


def order(r1_count, r2_count, dummies=1):
    """Roles from left to right: halves of R2 outside, R1 inside, mirrored about the centre."""
    if r1_count < 1 or r2_count < 1:
        raise LayoutError(f"the array needs at least one unit of R1 and of R2, not {r1_count} and {r2_count}")
    if r1_count % 2 and r2_count % 2:
        raise LayoutError(f"{r1_count} units of R1 and {r2_count} of R2 can't share a centroid in one row")
    half = [R2] * (r2_count // 2) + [R1] * (r1_count // 2)
    middle = [R1] * (r1_count % 2) + [R2] * (r2_count % 2)
    return [DUMMY] * dummies + half + middle + half[::-1] + [DUMMY] * dummies


def chain(resistors, start, end, exclude=()):
    """The resistors in series from net start to net end, in order, each with its (near, far) nets."""
    links, here, used = [], start, set(exclude)
    while here != end:
        touching = [element for element in resistors if element.name not in used and here in element.nets[:2]]
        if len(touching) != 1:
            found = ", ".join(element.name for element in touching) or "none"
            raise LayoutError(f"the resistors from {start} to {end} are not one series chain at net {here} (found {found})")
        element = touching[0]
        used.add(element.name)
        far = element.nets[1] if element.nets[0] == here else element.nets[0]
        links.append((element, (here, far)))
        here = far
    return links


def assign(roles, r1_links, r2_links, dummy_net):
    """Give each slot its element and the nets of its bottom and top heads.

    A net goes on the same side as where it was last seen, so that series joints stay on one edge of the row.
    """
    queues = {R1: list(r1_links), R2: list(r2_links)}
    slots, side_of, dummies = [], {}, 0
    for role in roles:
        if role == DUMMY:
            name = "dummy_left" if dummies == 0 else "dummy_right"
            dummies += 1
            slots.append((role, name, {"bottom": dummy_net, "top": dummy_net}))
            continue
        element, (near, far) = queues[role].pop(0)
        options = [{"top": near, "bottom": far}, {"bottom": near, "top": far}]
        nets = max(options, key=lambda option: sum(side_of.get(net) == side for side, net in option.items()))
        for side, net in nets.items():
            side_of[net] = side
        slots.append((role, element.name, nets))
    return slots


def draw(layout, primitives, model, w, l, slots, origin, space):
    """Place the units in a cell of their own at origin (top-cell dbu); the units with placed boxes and pins."""
    device = primitives.resistor(model, w, l)
    cell = layout.create_cell("resistor_array")
    pitch = device.outline.width() + to_dbu(layout, space)
    units = []
    for k, (role, name, nets) in enumerate(slots):
        shift = db.Trans(db.Vector(k * pitch - device.outline.left, -device.outline.bottom))
        cell.insert(db.CellInstArray(device.cell.cell_index(), shift))
        place = db.Trans(db.Vector(origin)) * shift
        units.append(Unit(role, name, nets, place * device.body,
                          {side: place * device.pins[side][0] for side in ("bottom", "top")}))
    return cell, units


def check_equal(resistors):
    """Every unit of the array must have the same drawn w and l."""
    first = resistors[0]
    for element in resistors[1:]:
        if (element.w, element.l) != (first.w, first.l):
            raise LayoutError(f"array units differ: {first.name} is w={first.w} l={first.l} um, "
                              f"{element.name} is w={element.w} l={element.l} um")
    return first.w, first.l
