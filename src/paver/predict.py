"""The predict bench: the sizing tool's trip points for an extracted cell against the hyst deck run on it."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import kits, schmitt, spice, tables, units
from .layout import schmitt as schematic

DECK = Path(__file__).resolve().parents[2] / "benches" / "hyst.sp"


class PredictError(Exception):
    pass


def base(net):
    """The net a piece of an extracted net belongs to: Magic names the pieces NET__..."""
    return net.split("__", 1)[0]


def extracted_design(path, kit):
    """The design of an extracted netlist: transistors by the net of their gate, resistor units by their ends, with
    the pieces of each net joined and the shorted dummies left out."""
    kit = units.resolve(kit)
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"extracted netlist {path} is missing")
    devices = kit["devices"]
    bare = kit["layout"].get("length_unit")
    elements = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model, nets = plain[-1], [base(net) for net in plain[:-1]]
        kind = next((kind for kind in ("nfet", "pfet") if model == devices[kind]), None)
        if kind is None and model.startswith(devices["resistor"]):
            kind = "resistor"
        if kind is None:
            raise PredictError(f"{path}:{number}: {model} is none of the kit's devices")
        where = f"{path}:{number}"
        if "w" in parameters:
            w = schematic.length(parameters["w"], where, "w", bare)
        else:
            # sky130's Magic names a resistor by its width, as res_xhigh_po_1p41
            match = re.fullmatch(re.escape(devices["resistor"]) + r"_(\d+)p(\d+)", model)
            if not match:
                raise PredictError(f"{where}: {words[0]} has no w")
            w = float(f"{match[1]}.{match[2]}")
        if "l" not in parameters:
            raise PredictError(f"{where}: {words[0]} has no l")
        elements.append(schematic.Element(words[0], kind, nets, w, schematic.length(parameters["l"], where, "l", bare)))
    transistors = [(element.model, element) for element in elements if element.model in ("nfet", "pfet")]
    resistors = [element for element in elements if element.model == "resistor" and set(element.nets[:2]) != {"vss"}]
    sizes = {(element.w, element.l) for element in resistors}
    if len(sizes) != 1:
        raise PredictError(f"{path}: the resistor units are of sizes {sorted(sizes)}, not of one size")
    try:
        return schmitt.design_of(transistors, resistors, *sizes.pop(), path)
    except schmitt.SizingError as error:
        raise PredictError(str(error)) from None


def simulate(header, netlist, folder, minutes=10):
    """vh and vl of the hyst deck on the extracted cell, in signoff's environment."""
    deck = Path(folder) / "predict_hyst.sp"
    body = DECK.read_text().split("\n", 1)[1]
    deck.write_text(f"* predict: hyst deck on the extracted cell\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    values = spice.values(spice.run_deck(deck, "in the hyst deck of the predict bench", minutes))
    for name in ("vh", "vl"):
        if name not in values:
            raise PredictError(f"the hyst deck printed no {name} in {folder}")
    return values["vh"], values["vl"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m paver.predict", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise PredictError(f"{', '.join(missing)} not set; signoff runs this bench")
        kit = kits.load(args.kit)
        corner = spice.Corner(os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        design = extracted_design(os.environ["SIGNOFF_NETLIST"], kit)
        predicted = schmitt.predict(design, kit["name"], corner, args.tables)
        vh, vl = simulate(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except (PredictError, schmitt.SizingError, kits.KitError, spice.SpiceError, schematic.SchematicError, tables.TableError,
            units.UnitError, ValueError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    print(f"vh_predicted = {predicted.vh:.6f}\nvl_predicted = {predicted.vl:.6f}\nvh_simulated = {vh:.6f}\nvl_simulated = {vl:.6f}")
    print(f"vh_error_mv = {abs(predicted.vh - vh) * 1000:.3f}\nvl_error_mv = {abs(predicted.vl - vl) * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
