"""Each sky130 device of the cell draws the same current in the project's runs as under signoff's environment."""

import subprocess
from pathlib import Path

import pytest

from paver import kits, spice

ROOT = Path(__file__).resolve().parents[1]

# the lines of the .spiceinit that signoff writes for its sky130 runs
SIGNOFF_START = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
                 f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]

# name: kit device, instance size
DEVICES = {
    "nfet_inv1": ("nfet", "w=1 l=3.5"),
    "nfet_inv2": ("nfet", "w=3 l=0.5"),
    "nfet_fingers": ("nfet", "w=2 l=0.5 nf=2"),
    "pfet_inv1": ("pfet", "w=1.5 l=3.5"),
    "pfet_inv2": ("pfet", "w=7.5 l=0.5"),
    "pfet_fingers": ("pfet", "w=2 l=0.5 nf=2"),
    "resistor": ("resistor", "w=2.85 l=27.875"),
    # the first-cut INV1 nfet, on the edge of two model bins
    "nfet_edge": ("nfet", "w=1 l=4"),
}

# gate and drain voltages of the transistors, pfets mirrored; voltage across the resistor unit
BIASES = {"fet": [(1.2, 2.0), (1.0, 0.1), (1.65, 1.65), (3.3, 0.2), (3.3, 3.3)], "resistor": [(0, 0.5), (0, 1.65), (0, 3.3)]}
CONDITIONS = [(process, temp) for process in spice.PROCESSES for temp in (-40, 27, 125)]

# smallest reading of a conducting device (A), and the relative tolerance
LEAST = 1e-10
TOLERANCE = 1e-3


def points(name):
    return BIASES["resistor" if DEVICES[name][0] == "resistor" else "fet"]


def deck(kit):
    """Every device at every bias point, each instance on its own sources, and its drain current printed."""
    lines, control = [], [".control", "op"]
    for name, (kind, size) in DEVICES.items():
        sign = -1 if kind == "pfet" else 1
        for index, (gate, drain) in enumerate(points(name)):
            label = f"{name}_{index}"
            if kind == "resistor":
                lines.append(f"x{label} d{label} 0 0 {kit['devices'][kind]} {size}")
            else:
                lines.append(f"vg{label} g{label} 0 {sign * gate}")
                lines.append(f"x{label} d{label} g{label} 0 0 {kit['devices'][kind]} {size}")
            lines.append(f"vd{label} d{label} 0 {sign * drain}")
            control += [f"let current_{label} = -i(vd{label})", f"print current_{label}"]
    return "\n".join(lines + control + [".endc"])


def signoff_kit(kit):
    """The kit as signoff's environment loads it: the same model files, no options of the project's own."""
    return dict(kit, models=dict(kit["models"], options=""))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Currents of every device under both environments, two runs a condition, each run in its own folder."""
    kit = kits.load("sky130")
    found = {}

    def measure(process, temp):
        if (process, temp) not in found:
            corner = spice.Corner(process, temp, 3.3)
            folder = tmp_path_factory.mktemp(f"devices_{process}_{temp}")
            signed_off = spice.run(signoff_kit(kit), corner, deck(kit), folder / "signoff", start="\n".join(SIGNOFF_START) + "\n")
            assert "Compatibility modes selected: hs a" in signed_off
            project = spice.run(kit, corner, deck(kit), folder / "project")
            found[process, temp] = spice.values(signed_off), spice.values(project)
        return found[process, temp]

    return measure


# known misses, (device, process): the measured difference; none since the kit's start file sets ngbehavior=spe
MISSES = {}


def cases():
    found = []
    for process, temp in CONDITIONS:
        for name in DEVICES:
            reason = MISSES.get((name, process))
            marks = [pytest.mark.xfail(strict=False, reason=reason)] if reason else []
            found.append(pytest.param(process, temp, name, marks=marks, id=f"{name}-{process}-{temp}"))
    return found


@pytest.mark.parametrize("process, temp, name", cases())
def test_current_agrees_with_signoff(measured, process, temp, name):
    signed_off, project = measured(process, temp)
    worst = 0.0
    for index in range(len(points(name))):
        label = f"current_{name}_{index}"
        for values in (signed_off, project):
            assert label in values, f"{label} is missing"
            assert abs(values[label]) >= LEAST, f"{label} = {values[label]} is below {LEAST} A"
        worst = max(worst, abs(project[label] / signed_off[label] - 1))
    assert worst <= TOLERANCE, f"{name} at {process}, {temp} C differs from signoff's by {worst:.3%}"


# without the kit's start-file line, ngspice takes nhv_model.45 below the W 1 L 4 edge, and the comparison must see it
def test_plain_mode_takes_the_bin_below(measured, tmp_path):
    kit = kits.load("sky130")
    plain = dict(kit, models=dict(kit["models"], init=[]))
    signed_off, _ = measured("ff", 27)
    found = spice.values(spice.run(plain, spice.Corner("ff", 27, 3.3), deck(kit), tmp_path))
    assert found["current_nfet_edge_0"] / signed_off["current_nfet_edge_0"] - 1 == pytest.approx(-0.0209, abs=0.001)


def test_signoff_environment_is_signoffs(tmp_path):
    command = ["signoff", "sim", "signoff/schmitt_sky130.toml", "hyst", "--schematic", "--corner", "ss", "--samples", "0",
               "--at", "temp=27", "--at", "vdd=3.3", "--out", str(tmp_path), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert (tmp_path / "spice/.spiceinit").read_text().split("\n")[:-1] == SIGNOFF_START
    cards = (tmp_path / "spec/hyst/ss_temp_27.0_vdd_3.3/run.sp").read_text().split("\n")[1:]
    header = spice.header(signoff_kit(kits.load("sky130")), spice.Corner("ss", 27, 3.3)).strip().split("\n")
    assert [line.split() for line in cards[:len(header)] if not line.startswith(".temp")] == \
        [line.split() for line in header if not line.startswith(".temp")]
    assert float(cards[header.index(".temp 27")].split()[1]) == 27
