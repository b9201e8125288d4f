"""Layout generators drawn with klayout.db from a kit's [layout] description."""

import importlib
from dataclasses import dataclass, field

import klayout.db as db


class LayoutError(Exception):
    pass


@dataclass
class Device:
    """A drawn primitive: its cell, its outline and its pins on the device metal, all in database units."""

    cell: db.Cell
    kind: str
    outline: db.Box
    pins: dict = field(default_factory=dict)
    body: db.Box = None


def new_layout(kit):
    layout = db.Layout()
    layout.dbu = kit["layout"]["dbu"]
    layout.technology_name = kit["layout"].get("technology", "")
    return layout


def layer(layout, kit, name):
    try:
        number, datatype = kit["layout"]["layers"][name]
    except KeyError:
        raise LayoutError(f"kit {kit['name']}: [layout.layers] has no layer {name}") from None
    return layout.layer(number, datatype)


def merged(layout, cell, kit, name):
    """Every shape of the kit's layer name under cell, flattened and merged."""
    return db.Region(cell.begin_shapes_rec(layer(layout, kit, name))).merged()


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def snap(layout, kit, microns):
    """microns rounded up to the kit's manufacturing grid, in database units."""
    step = round(kit["layout"]["grid"] / layout.dbu)
    units = round(microns / layout.dbu)
    return -(-units // step) * step


def primitives(kit, layout):
    module = importlib.import_module(kit["layout"]["primitives"])
    return module.Primitives(kit, layout)
