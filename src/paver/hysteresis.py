"""DC hysteresis study: .dc sweeps up from 0 V and down from VDD, coarse then fine, one cell a sweep."""

import argparse
import concurrent.futures
import dataclasses
import statistics
from pathlib import Path

from . import kits, spice

COARSE = 0.005
FINE = 0.001
GUARD = 0.020
RAIL = 0.1

DECK = """\
.include {cell}
{options}
vsupply vdd 0 {{vdd}}
vin in 0 0
xdut in out vdd 0 schmitt

.control
set supply = {vdd}
set half = {half}

* coarse pair
dc vin 0 $supply {coarse}
meas dc coarse_vh find v(in) when v(out)=$half cross=1
let high_start = -floor(-(coarse_vh + {guard}) / {fine}) * {fine}
set high_start = $&high_start
dc vin $supply 0 -{coarse}
meas dc coarse_vl find v(in) when v(out)=$half cross=1
let low_start = floor((coarse_vl - {guard}) / {fine}) * {fine}
set low_start = $&low_start

* fine pair, each started where only one state exists
dc vin $low_start $high_start {fine}
let first_up = v(out)[0]
meas dc vh find v(in) when v(out)=$half cross=1
print first_up
dc vin $high_start $low_start -{fine}
let first_down = v(out)[0]
meas dc vl find v(in) when v(out)=$half cross=1
print first_down
.endc
"""


@dataclasses.dataclass
class Trips:
    vh: float
    vl: float

    @property
    def width(self):
        return self.vh - self.vl


class StudyError(Exception):
    pass


def deck(cell, kit, corner):
    return DECK.format(cell=Path(cell).resolve(), options=kit["models"].get("plain_options", ""), vdd=corner.vdd,
                       half=corner.vdd / 2, coarse=COARSE, fine=FINE, guard=GUARD)


def dc_trips(kit, cell, corner, folder, seed=None):
    """The fine .dc trip points of one cell at one condition."""
    if not Path(cell).is_file():
        raise StudyError(f"cell netlist {cell} is missing")
    log = spice.run(kit, corner, deck(cell, kit, corner), folder, seed)
    return trips(spice.values(log), corner.vdd)


def trips(found, vdd):
    """The fine trip points, once each fine sweep is shown to start on its own rail."""
    for name in ("vh", "vl", "first_up", "first_down"):
        if name not in found:
            raise StudyError(f"{name} is missing from the run")
    if abs(found["first_up"]) > RAIL:
        raise StudyError(f"the upward fine sweep starts with out at {found['first_up']:.3f} V, not at its low rail")
    if abs(found["first_down"] - vdd) > RAIL:
        raise StudyError(f"the downward fine sweep starts with out at {found['first_down']:.3f} V, not at its high rail")
    return Trips(found["vh"], found["vl"])


def spread(kit, cell, corner, samples, folder, workers=1):
    """Mean and sigma of VH, VL and width over mismatch samples with the seeds 1 to samples."""
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda seed: dc_trips(kit, cell, corner, folder / f"sample_{seed}", seed), range(1, samples + 1)))
    table = {}
    for name in ("vh", "vl", "width"):
        column = [getattr(trip, name) for trip in found]
        table[name] = (statistics.fmean(column), statistics.stdev(column), min(column), max(column))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m paver.hysteresis", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True, help="netlist holding subcircuit schmitt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--samples", type=int, help="mismatch samples with seeds 1 to N")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--folder", default="build/study/run")
    args = parser.parse_args(argv)
    kit = kits.load(args.kit)
    corner = spice.Corner(args.corner, args.temp, args.vdd)
    if args.samples:
        for name, (mean, sigma, least, greatest) in spread(kit, args.cell, corner, args.samples, args.folder, args.workers).items():
            print(f"{name}: mean {mean:.4f} V, sigma {sigma * 1000:.2f} mV, {least:.4f} to {greatest:.4f} V over {args.samples} samples")
        return
    trips = dc_trips(kit, args.cell, corner, args.folder, args.seed)
    print(f"vh = {trips.vh:.6f}\nvl = {trips.vl:.6f}\nwidth = {trips.width:.6f}")


if __name__ == "__main__":
    main()
