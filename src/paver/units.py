"""Figures of the resistor unit from ngspice: value, sheet and head resistance, voltage coefficient and mismatch."""

import concurrent.futures
import math
import statistics
from pathlib import Path

from . import kits, spice
from .layout import LayoutError, resistor_array, schmitt

TEMPS = (-40, 27, 125)
SMALL = 0.1
VOLTAGES = (0.1, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.3)
STRETCH = (1, 2, 4)
STRING = 4
VDD = 3.3


class UnitError(Exception):
    pass


def resolve(kit):
    """A loaded kit, given the kit or its name."""
    return kits.load(kit) if isinstance(kit, str) else kit


def dimension(kit, um):
    """A size in um as the kit's netlists write it: bare where the models set scale 1e-6, else with a u suffix."""
    text = format(float(um), ".10g")
    return text if kit["layout"].get("length_unit") == 1.0 else f"{text}u"


def check_size(kit, w, l):
    device = kit["devices"]["resistor"]
    limits = kit["limits"]["resistor"]
    for name, size in (("w", w), ("l", l)):
        if not isinstance(size, (int, float)) or not math.isfinite(size):
            raise UnitError(f"{kit['name']}: {device} {name} = {size!r} is not a size in um")
        low, high = limits[f"{name}_min"], limits[f"{name}_max"]
        if not low <= size <= high:
            raise UnitError(f"{kit['name']}: {device} {name} = {size:g} um is outside the kit's range {low:g} to {high:g} um")


def check_corner(kit, corner):
    if not isinstance(corner, spice.Corner):
        raise UnitError(f"{corner!r} is not a corner; make one with spice.Corner(process, temp, vdd)")
    if corner.process not in kit["models"]["res"]:
        raise UnitError(f"{kit['name']} has no resistor corner for process {corner.process!r}")


def prepare(kit, corner, w, lengths):
    kit = resolve(kit)
    check_corner(kit, corner)
    for length in lengths:
        check_size(kit, w, length)
    return kit


def deck(kit, probes):
    """A deck body with one source and one unit a probe (name, volts, w, l), each from its node to 0 V, body at 0 V."""
    # the source drives the first terminal, so the substrate term of sky130's model, which follows the second
    # terminal, stays at zero bias
    device = kit["devices"]["resistor"]
    netlist, control = [], []
    for name, volts, w, l in probes:
        netlist += [f"v{name} {name} 0 {volts:g}", f"x{name} {name} 0 0 {device} w={dimension(kit, w)} l={dimension(kit, l)}"]
        control += [f"let r_{name} = {volts:g} / (-i(v{name}))", f"print r_{name}"]
    return "\n".join(netlist + [".control", "op", *control, ".endc"])


def read(log, names):
    """The named resistances of a log, in order; a missing, garbled or non-positive one raises."""
    found = spice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise UnitError(f"{', '.join(missing)} missing from the ngspice log")
    for name in names:
        if found[name] <= 0:
            raise UnitError(f"{name} = {found[name]:g} Ohm is not a resistance")
    return [found[name] for name in names]


def fit(lengths, resistances, width):
    """Sheet resistance (Ohm/sq) and head resistance (Ohm an end) from R = sheet * L / W + 2 * head, least squares."""
    lengths, resistances = list(lengths), list(resistances)
    numbers = [*lengths, *resistances, width]
    if not all(isinstance(number, (int, float)) and math.isfinite(number) and number > 0 for number in numbers):
        raise UnitError(f"lengths {lengths}, resistances {resistances} and width {width!r} must be positive numbers")
    if len(lengths) != len(resistances) or len(set(lengths)) < 2:
        raise UnitError(f"a fit needs one resistance for each of at least two lengths, not {lengths} and {resistances}")
    slope, intercept = statistics.linear_regression(lengths, resistances)
    return slope * width, intercept / 2


def coefficient(voltages, resistances):
    """Relative change from the lowest to the highest voltage, and the least-squares slope relative to the first
    resistance in ppm/V."""
    voltages, resistances = list(voltages), list(resistances)
    if len(voltages) != len(resistances) or len(voltages) < 2 or voltages != sorted(set(voltages)):
        raise UnitError(f"voltages {voltages} must rise, with one resistance each")
    slope = statistics.linear_regression(voltages, resistances).slope
    return resistances[-1] / resistances[0] - 1, slope / resistances[0] * 1e6


def value(kit, corner, folder, w, l):
    """The unit's resistance in Ohm with SMALL volts across it."""
    kit = prepare(kit, corner, w, [l])
    return read(spice.run(kit, corner, deck(kit, [("unit", SMALL, w, l)]), folder), ["r_unit"])[0]


def sheet_head(kit, corner, folder, w, l):
    """Sheet and head resistance fitted to the unit and the lengths of STRETCH at its width."""
    lengths = [l * factor for factor in STRETCH]
    kit = prepare(kit, corner, w, lengths)
    probes = [(f"length_{index}", SMALL, w, length) for index, length in enumerate(lengths)]
    log = spice.run(kit, corner, deck(kit, probes), folder)
    return fit(lengths, read(log, [f"r_{name}" for name, *_ in probes]), w)


def voltage_coefficient(kit, corner, folder, w, l):
    """Relative change of the unit from 0.1 to 3.3 V across it, and its linear coefficient in ppm/V."""
    kit = prepare(kit, corner, w, [l])
    probes = [(f"volts_{index}", volts, w, l) for index, volts in enumerate(VOLTAGES)]
    log = spice.run(kit, corner, deck(kit, probes), folder)
    return coefficient(VOLTAGES, read(log, [f"r_{name}" for name, *_ in probes]))


def measure(kit, corner, folder, w, l):
    """Value, sheet and head resistance and voltage coefficient of the unit, all from one run."""
    lengths = [l * factor for factor in STRETCH]
    kit = prepare(kit, corner, w, lengths)
    probes = [("unit", SMALL, w, l)]
    probes += [(f"length_{index}", SMALL, w, length) for index, length in enumerate(lengths[1:], 1)]
    probes += [(f"volts_{index}", volts, w, l) for index, volts in enumerate(VOLTAGES[1:], 1)]
    names = [name for name, *_ in probes]
    log = spice.run(kit, corner, deck(kit, probes), folder)
    found = dict(zip(names, read(log, [f"r_{name}" for name in names])))
    sheet, head = fit(lengths, [found["unit"]] + [found[f"length_{index}"] for index in range(1, len(lengths))], w)
    change, slope = coefficient(VOLTAGES, [found["unit"]] + [found[f"volts_{index}"] for index in range(1, len(VOLTAGES))])
    return {"resistance": found["unit"], "sheet": sheet, "head": head, "voltage_change": change, "voltage_coefficient": slope}


def sample(kit, corner, folder, w, l, seed):
    """One mismatch sample: R1 alone and the four units of R2 in series, each unit's resistance and R1 / R2."""
    kit = prepare(kit, corner, w, [l])
    device = kit["devices"]["resistor"]
    size = f"w={dimension(kit, w)} l={dimension(kit, l)}"
    nodes = [f"string_{index}" for index in range(STRING)] + ["0"]
    pairs = list(enumerate(zip(nodes, nodes[1:]), 1))
    lines = [f"vone one 0 {SMALL:g}", f"xone one 0 0 {device} {size}", f"vstring string_0 0 {STRING * SMALL:g}"]
    lines += [f"xstring_{index} {high} {low} 0 {device} {size}" for index, (high, low) in pairs]
    lines += [".control", "op", f"let r_one = {SMALL:g} / (-i(vone))", f"let r_string = {STRING * SMALL:g} / (-i(vstring))"]
    for index, (high, low) in pairs:
        across = f"v({high})" if low == "0" else f"(v({high}) - v({low}))"
        lines.append(f"let r_string_{index} = {across} / (-i(vstring))")
    names = ["r_one", "r_string"] + [f"r_string_{index}" for index, _ in pairs]
    lines += [f"print {name}" for name in names] + [".endc"]
    one, string, *units = read(spice.run(kit, corner, "\n".join(lines), folder, seed), names)
    return {"units": [one, *units], "ratio": one / string}


def check_samples(samples):
    if not isinstance(samples, int) or samples < 2:
        raise UnitError(f"mismatch needs at least 2 samples, not {samples!r}")


def mismatch(kit, corner, folder, w, l, samples=100, workers=2):
    """Sigma of a unit and of R1 / R2, each relative to its mean, over the mismatch samples with seeds 1 to samples.

    A unit's sigma is pooled over the five units of each sample, each about its own mean.
    """
    check_samples(samples)
    kit = prepare(kit, corner, w, [l])
    folder = Path(folder)
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        jobs = [pool.submit(sample, kit, corner, folder / f"sample_{seed}", w, l, seed) for seed in range(1, samples + 1)]
        found = [job.result() for job in jobs]
    return spread(found)


def spread(found):
    columns = list(zip(*(row["units"] for row in found)))
    squares = sum(sum((value / statistics.fmean(column) - 1) ** 2 for value in column) for column in columns)
    ratios = [row["ratio"] for row in found]
    return {"samples": len(found), "unit_mean": statistics.fmean(value for column in columns for value in column),
            "unit_sigma": math.sqrt(squares / (len(columns) * (len(found) - 1))),
            "ratio_mean": statistics.fmean(ratios), "ratio_sigma": statistics.stdev(ratios) / statistics.fmean(ratios)}


def figures(kit, folder, w, l, processes=spice.PROCESSES, temps=TEMPS, samples=100, workers=2):
    """A row of figures for each process and temperature, with mismatch at tt, 27 C and None elsewhere.

    resistance, head (Ohm), sheet (Ohm/sq), voltage_change and unit_sigma, ratio_sigma (fractions), voltage_coefficient
    (ppm/V).
    """
    kit = resolve(kit)
    check_samples(samples)
    corners = [spice.Corner(process, temp, VDD) for process in processes for temp in temps]
    for corner in corners:
        prepare(kit, corner, w, [l * factor for factor in STRETCH])
    folder = Path(folder)
    typical = spice.Corner("tt", 27, VDD)
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        jobs = [pool.submit(measure, kit, corner, folder / f"{corner.process}_{corner.temp:g}", w, l) for corner in corners]
        draws = []
        if typical in corners:
            draws = [pool.submit(sample, kit, typical, folder / "mismatch" / f"sample_{seed}", w, l, seed)
                     for seed in range(1, samples + 1)]
        found = [job.result() for job in jobs]
        spreads = spread([job.result() for job in draws]) if draws else None
    rows = []
    for corner, figure in zip(corners, found):
        row = {"kit": kit["name"], "process": corner.process, "temp": corner.temp, "w": w, "l": l, **figure,
               "samples": None, "unit_sigma": None, "ratio_sigma": None}
        if corner == typical:
            row.update({name: spreads[name] for name in ("samples", "unit_sigma", "ratio_sigma")})
        rows.append(row)
    return rows


def unit_size(kit, cell):
    """The w and l in um of the resistor units of a cell netlist, which must all be the same size."""
    kit = resolve(kit)
    try:
        circuit = schmitt.parse(cell, kit)
        resistors = [element for element in circuit.elements if element.model == kit["devices"]["resistor"]]
        if not resistors:
            raise UnitError(f"{cell}: no {kit['devices']['resistor']} units")
        return resistor_array.check_equal(resistors)
    except (schmitt.SchematicError, LayoutError) as error:
        raise UnitError(f"{cell}: {error}") from None
