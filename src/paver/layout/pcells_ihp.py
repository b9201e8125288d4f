"""IHP SG13G2 primitives from the kit's own PCell library, with gate contacts added to the transistors."""

import sys
import tempfile

import klayout.db as db

from . import Device, LayoutError, layer, snap, to_dbu

_loaded = {}


def load_library(kit):
    """The kit's PCell library, registered with KLayout once per process."""
    name = kit["layout"]["library"]
    if name in _loaded:
        return _loaded[name]
    root = kit["root"]
    for folder in kit["layout"]["pcell_path"]:
        path = str(root / folder)
        if not (root / folder).is_dir():
            raise LayoutError(f"kit {kit['name']}: PCell folder {path} is missing")
        if path not in sys.path:
            sys.path.append(path)
    # The library writes preprocessed modules under fixed names in the temporary folder and deletes them,
    # so two builds at once (signoff's fault copies) collide; each import gets a folder of its own.
    shared, private = tempfile.tempdir, tempfile.TemporaryDirectory(prefix="paver-pcells-")
    tempfile.tempdir = private.name
    try:
        __import__(kit["layout"]["pcell_module"])
    except ImportError as error:
        raise LayoutError(f"kit {kit['name']}: the PCell library can't be loaded: {error}") from None
    finally:
        tempfile.tempdir = shared
        private.cleanup()
    library = db.Library.library_by_name(name)
    if library is None:
        raise LayoutError(f"kit {kit['name']}: loading {kit['layout']['pcell_module']} registered no library {name}")
    _loaded[name] = library
    return library


def microns(value):
    return f"{round(value, 4):g}u"


class Primitives:
    def __init__(self, kit, layout):
        self.kit = kit
        self.layout = layout
        self.rules = kit["layout"]["rules"]
        self.place = kit["layout"]["place"]
        self.pcells = kit["layout"]["pcells"]
        load_library(kit)
        self.cache = {}

    def layer(self, name):
        return layer(self.layout, self.kit, name)

    def dbu(self, value):
        return to_dbu(self.layout, value)

    def pcell(self, name, **parameters):
        cell = self.layout.create_cell(name, self.kit["layout"]["library"], parameters)
        if cell is None:
            raise LayoutError(f"kit {self.kit['name']}: the library has no PCell {name}")
        return cell

    def shapes(self, cell, name):
        return db.Region(cell.begin_shapes_rec(self.layer(name))).merged()

    def model_pcell(self, model):
        if model not in self.pcells:
            raise LayoutError(f"kit {self.kit['name']}: [layout.pcells] has no PCell for {model}")
        return self.pcells[model]

    def transistor(self, model, w, l, gate_side):
        """A transistor with its gate contacted on gate_side ('top' or 'bottom'); pins d, g and s."""
        key = ("mos", model, w, l, gate_side)
        if key in self.cache:
            return self.cache[key]

        # thin fingers off the 10 nm grid come out without contacts
        if w < 0.3 and abs(w * 100 - round(w * 100)) > 1e-6:
            raise LayoutError(f"{model} w={w} um: fingers under 0.3 um must be a multiple of 10 nm")
        name = self.model_pcell(model)
        device = self.pcell(name, w=microns(w), l=microns(l), ng="1")
        wrapper = self.layout.create_cell(f"{model}_w{w:g}_l{l:g}_{gate_side}")
        wrapper.insert(db.CellInstArray(device.cell_index(), db.Trans()))

        active = self.shapes(device, "Activ").bbox()
        gates = [polygon.bbox() for polygon in self.shapes(device, "GatPoly").each()]
        metal = sorted((polygon.bbox() for polygon in self.shapes(device, "Metal1").each()), key=lambda box: box.left)
        if len(gates) != 1 or len(metal) != 2:
            raise LayoutError(f"{name} w={w} l={l}: expected one gate and two contact strips, found {len(gates)} and {len(metal)}")
        head = self.gate_head(wrapper, gates[0], active, gate_side)

        kind = "nfet" if model == self.kit["devices"]["nfet"] else "pfet"
        result = Device(wrapper, kind, wrapper.bbox(),
                        {"d": [metal[0]], "g": [head], "s": [metal[1]]})
        self.cache[key] = result
        return result

    def gate_head(self, cell, gate, active, side):
        """Poly extension with a row of contacts and its Metal1, returned as the gate pin."""
        rules = self.rules
        size, space = self.dbu(rules["cont_size"]), self.dbu(rules["cont_space"])
        enclosure, endcap = self.dbu(rules["poly_cont_enclosure"]), self.dbu(rules["metal1_cont_endcap"])
        gap = snap(self.layout, self.kit, max(self.place["gate_head_gap"], rules["poly_cont_to_active"]))

        # two contacts at least, on a head wider than a short gate where they need it
        count = max(2, (gate.width() - 2 * enclosure + space) // (size + space))
        row = count * size + (count - 1) * space
        left = gate.left + (gate.width() - row) // 2
        left -= left % self.dbu(self.kit["layout"]["grid"])
        if side == "top":
            bottom = active.top + gap
        else:
            bottom = active.bottom - gap - size
        contacts = [db.Box(left + k * (size + space), bottom, left + k * (size + space) + size, bottom + size) for k in range(count)]

        poly = db.Box(gate.left, min(gate.bottom, bottom - enclosure), gate.right, max(gate.top, bottom + size + enclosure))
        pad = db.Box(min(gate.left, left - enclosure), bottom - enclosure, max(gate.right, left + row + enclosure), bottom + size + enclosure)
        metal = db.Box(min(gate.left, left - endcap), bottom - endcap, max(gate.right, left + row + endcap), bottom + size + endcap)
        height = snap(self.layout, self.kit, rules["metal1_min_area"] / (metal.width() * self.layout.dbu))
        if metal.height() < height:
            grow = height - metal.height()
            metal = db.Box(metal.left, metal.bottom, metal.right, metal.top + grow) if side == "top" else \
                db.Box(metal.left, metal.bottom - grow, metal.right, metal.top)

        cell.shapes(self.layer("GatPoly")).insert(poly)
        cell.shapes(self.layer("GatPoly")).insert(pad)
        for contact in contacts:
            cell.shapes(self.layer("Cont")).insert(contact)
        cell.shapes(self.layer("Metal1")).insert(metal)
        return metal

    def resistor(self, model, w, l):
        """A straight resistor unit; pins bottom and top are its Metal1 heads, body its drawn w by l."""
        key = ("res", model, w, l)
        if key in self.cache:
            return self.cache[key]
        cell = self.pcell(self.model_pcell(model), w=microns(w), l=microns(l), b="0")
        body = self.shapes(cell, self.kit["layout"]["stack"]["resistor_body"]).bbox()
        heads = sorted((polygon.bbox() for polygon in self.shapes(cell, "Metal1").each()), key=lambda box: box.bottom)
        if len(heads) != 2:
            raise LayoutError(f"{model} w={w} l={l}: expected two heads, found {len(heads)}")
        result = Device(cell, "resistor", cell.bbox(), {"bottom": [heads[0]], "top": [heads[1]]}, body)
        self.cache[key] = result
        return result

    def tap(self, kind, length):
        """A horizontal substrate or well tap strip of the given length; pin tap."""
        key = ("tap", kind, length)
        if key in self.cache:
            return self.cache[key]
        name = self.pcells["substrate_tap" if kind == "substrate" else "well_tap"]
        cell = self.pcell(name, w=microns(length), l=microns(self.rules["tap_width"]))
        metal = self.shapes(cell, "Metal1").bbox()
        result = Device(cell, f"{kind}_tap", cell.bbox(), {"tap": [metal]})
        self.cache[key] = result
        return result

    def wells(self, cell, well, rows):
        """Draw the NWell over the boxes in well and a thick-oxide cover over the boxes of each transistor row."""
        for name, groups in (("NWell", [well]), ("ThickGateOx", rows)):
            for boxes in groups:
                cover = db.Box()
                for box in boxes:
                    cover += box
                if not cover.empty():
                    cell.shapes(self.layer(name)).insert(cover)
