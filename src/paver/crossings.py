"""Crossings: every MOS corner against each resistor corner of the kit, at both temperature extremes and both supply
extremes, through signoff's own benches on its extracted netlist."""

import argparse
import csv
import re
import subprocess
import tomllib
from pathlib import Path

from . import hysteresis, kits, spice

# the resistor corners of each kit and the corner keys that select them; typical is the kit's default
PASSIVES = {"ihp-sg13g2": {"typ": {}, "bcs": {"res": "bcs", "cap": "bcs"}, "wcs": {"res": "wcs", "cap": "wcs"}},
            "sky130": {"nom": {}, "low": {"res": "low", "cap": "low"}, "high": {"res": "high", "cap": "high"}}}
TEMPS = (-40, 125)
BENCHES = ("hyst", "tran")
WHERE = re.compile(r"^(\w+)_res_(\w+) temp=(-?[0-9.]+) vdd=([0-9.]+)$")


class CrossingError(Exception):
    pass


def corners(kit_name):
    """(name, process, passive corner keys) of every MOS corner against each resistor corner."""
    if kit_name not in PASSIVES:
        raise CrossingError(f"no resistor corners are known for kit {kit_name}")
    return [(f"{process}_res_{passive}", process, keys) for process in spice.PROCESSES
            for passive, keys in PASSIVES[kit_name].items()]


def config(design, kit_name):
    """A signoff configuration that adds the crossing corners to the design's own."""
    lines = [f'include = ["signoff/{design}.toml"]', f'name = "crossings_{design}"']
    for name, process, keys in corners(kit_name):
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', "vdd = 3.3", "temp = 27"]
        lines += [f'{key} = "{value}"' for key, value in keys.items()]
    return "\n".join(lines) + "\n"


def rows(limits_path):
    """{row: (min, max)} of the rows of a limits file that hold at every condition, without mismatch."""
    try:
        found = tomllib.loads(Path(limits_path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"limits {limits_path} can't be read: {error}") from None
    return {row["name"]: (row.get("min"), row.get("max")) for row in found
            if "samples" not in row and "corners" not in row and row.get("figure", "").split(".")[0] in BENCHES}


def values(path):
    """[(row, process, passive, temp, vdd, value)] from the values.csv that signoff sim writes."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise CrossingError(f"values {path} can't be read: {error}") from None
    found = []
    for number, line in enumerate(table, 2):
        where = WHERE.match(line.get("where") or "")
        try:
            value = float(line.get("value"))
        except (TypeError, ValueError):
            value = None
        if not where or value is None or not line.get("row"):
            raise CrossingError(f"{path}:{number}: {line} can't be read")
        process, passive, temp, vdd = where.groups()
        found.append((line["row"], process, passive, float(temp), float(vdd), value))
    if not found:
        raise CrossingError(f"values {path} hold no figure")
    return found


def worst(found, bounds, expected=None):
    """{(row, 'min' or 'max'): (margin, value, condition)} with the smallest margin to each limit of each row; a row
    of bounds that no run printed, or that lacks a figure at one of the expected conditions, raises."""
    entries = ((row, value, value, (value, f"{process}, res {passive}, {temp:g} C, {vdd:g} V"))
               for row, process, passive, temp, vdd, value in found if row in bounds)
    smallest = {key: (margin, *where) for key, (margin, where) in hysteresis.tightest(entries, bounds).items()}
    missing = sorted({row for row in bounds} - {row for row, _ in smallest})
    if missing:
        raise CrossingError(f"no run printed the rows {', '.join(missing)}")
    if expected is not None:
        for row in bounds:
            count = sum(1 for line in found if line[0] == row)
            if count != expected:
                raise CrossingError(f"row {row} has {count} figures, not one at each of the {expected} conditions")
    return smallest


def run(design, kit_name, folder, jobs):
    """Runs both benches at every crossing and returns their figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"crossings_{design}.toml"
    path.write_text(config(design, kit_name))
    names = ",".join(name for name, _, _ in corners(kit_name))
    found = []
    for bench in BENCHES:
        out = folder / bench
        command = ["signoff", "sim", str(path), bench, "--corner", names, "--samples", "0",
                   "--at", "temp=" + ",".join(str(temp) for temp in TEMPS), "--at", "vdd=3.135,3.465",
                   "--out", str(out), "-j", str(jobs)]
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise CrossingError("signoff is not installed") from None
        (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise CrossingError(f"signoff sim {bench} failed; see {folder / bench}.log")
        found += values(out / "spec" / "values.csv")
    return found


def report(design, kit_name, limits_path, found, run_name):
    bounds = rows(limits_path)
    smallest = worst(found, bounds, len(corners(kit_name)) * len(TEMPS) * 2)
    units = {"vh": "V", "vl": "V", "width": "V", "bistable": "V", "delay_rise": "ns", "delay_fall": "ns", "tran_vh": "mV",
             "tran_vl": "mV"}
    count = len({(process, passive, temp, vdd) for _, process, passive, temp, vdd, _ in found})
    lines = [f"# Crossings, {kit_name}", "",
             f"Every MOS corner (tt, ss, ff, sf, fs) against each resistor corner of the kit "
             f"({', '.join(PASSIVES[kit_name])}), at -40 and 125 C and at 3.135 and 3.465 V, {count} conditions in all. "
             "Slow and cold and fast and hot at the low supply are among them. The hyst and tran benches ran through "
             "`signoff sim` on the extracted netlist with R and C that the kit's sign-off simulates, without mismatch, "
             f"in the run at {run_name}. Written by `make crossings`, which CI does not run.", "",
             "| Limit | Worst figure | Margin | Where |", "|---|---|---|---|"]
    misses = []
    for (row, side), (margin, value, where) in [(key, smallest[key]) for key in
                                                 [(row, side) for row in bounds for side in ("min", "max")] if key in smallest]:
        limit = bounds[row][0 if side == "min" else 1]
        unit = units.get(row, "")
        lines.append(f"| {hysteresis.limit_text(row, side, limit, unit)} | {value:.4g} {unit} | {margin:.4g} {unit} | {where} |")
        if margin < 0:
            misses.append(f"{row} is {value:.4g} {unit} at {where}")
    lines += ["", "Every row is met at every crossing." if not misses else "Rows missed: " + "; ".join(misses) + "."]
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m paver.crossings", description=__doc__)
    parser.add_argument("--design", required=True, help="signoff/DESIGN.toml")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run", required=True, help="the run's name for the report, such as the commit")
    args = parser.parse_args(argv)
    try:
        kits.load(args.kit)
        found = run(args.design, args.kit, Path(args.folder) / args.design, args.jobs)
        text, misses = report(args.design, args.kit, f"signoff/{args.design}.limits.toml", found, args.run)
    except (CrossingError, kits.KitError) as error:
        raise SystemExit(f"crossings: {error}")
    print(text, end="")


if __name__ == "__main__":
    main()
