import csv
import subprocess
import tomllib
from pathlib import Path

import pytest

from paver import hysteresis, kits, spice

ROOT = Path(__file__).resolve().parents[1]
KITS = {"ihp": "ihp-sg13g2", "sky130": "sky130"}


def signoff_hyst(config, corner, temp, vdd, samples, folder):
    """signoff's own run of the hyst bench on the schematic at one condition."""
    command = ["signoff", "sim", config, "hyst", "--schematic", "--corner", corner, "--samples", str(samples),
               "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--out", str(folder), "-j", "2"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


def ramp_trips(config, corner, temp, vdd, folder, schematic=True):
    """The hyst bench's ramp trip points, as signoff runs them on the schematic or on its own extraction."""
    command = ["signoff", "sim", config, "hyst", "--corner", corner, "--samples", "0", "--at", f"temp={temp}",
               "--at", f"vdd={vdd}", "--out", str(folder), "-j", "2"] + (["--schematic"] if schematic else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    rows = {row["row"]: float(row["value"]) for row in csv.DictReader(open(folder / "spec" / "values.csv"))}
    return rows["vh"], rows["vl"]


# tt and, on sky130, the two conditions where VH is lowest and VL highest (DR1, DR6), and ss and ff, where the
# model bins at a shared edge part
@pytest.mark.parametrize("kit_name, design, corner, temp, vdd", [
    ("ihp-sg13g2", "schmitt_ihp", "tt", 27, 3.3),
    ("sky130", "schmitt_sky130", "tt", 27, 3.3),
    ("sky130", "schmitt_sky130", "sf", -40, 3.135),
    ("sky130", "schmitt_sky130", "fs", 125, 3.465),
    ("sky130", "schmitt_sky130", "ss", -40, 3.135),
    ("sky130", "schmitt_sky130", "ff", 125, 3.135),
])
def test_ramp_agrees_with_dc(kit_name, design, corner, temp, vdd, tmp_path):
    kit = kits.load(kit_name)
    dc = hysteresis.dc_trips(kit, ROOT / f"cells/{design}.spice", spice.Corner(corner, temp, vdd), tmp_path / "dc")
    vh, vl = ramp_trips(f"signoff/{design}.toml", corner, temp, vdd, tmp_path / "signoff")
    assert abs(vh - dc.vh) <= 0.002, (vh, dc.vh)
    assert abs(vl - dc.vl) <= 0.002, (vl, dc.vl)
    assert dc.width > 0.7


# signoff extracts the layout afresh for its run, and the study reads the netlist of `make extracted`
@pytest.mark.parametrize("kit", ["ihp", "sky130"])
def test_extracted_dc_agrees_with_signoffs_ramp(kit, tmp_path):
    dc = hysteresis.dc_trips(kits.load(KITS[kit]), extracted(kit), spice.Corner("tt", 27, 3.3), tmp_path / "dc")
    vh, vl = ramp_trips(f"signoff/schmitt_{kit}.toml", "tt", 27, 3.3, tmp_path / "signoff", schematic=False)
    assert abs(vh - dc.vh) <= 0.002, (vh, dc.vh)
    assert abs(vl - dc.vl) <= 0.002, (vl, dc.vl)


def extracted(kit):
    return ROOT / "build/extracted" / kit / "schmitt.spice"


def short_study_conditions(kit):
    """tt and every condition where a limit binds on the extracted netlist, from the committed study."""
    found = [spice.Corner("tt", 27, 3.3)]
    for corner in hysteresis.binding(ROOT / f"doc/study_{kit}.md").values():
        if corner not in found:
            found.append(corner)
    return found


@pytest.mark.parametrize("kit", ["ihp", "sky130"])
@pytest.mark.parametrize("netlist", hysteresis.NETLISTS)
def test_short_study_meets_the_limits(kit, netlist, tmp_path):
    limits_path = ROOT / f"signoff/schmitt_{kit}.limits.toml"
    bounds = hysteresis.limits(limits_path)
    shifts = hysteresis.shift_bounds(limits_path)
    cell = ROOT / f"cells/schmitt_{kit}.spice" if netlist == "pre-layout" else extracted(kit)
    every = short_study_conditions(kit)
    assert len(every) >= 3
    found = hysteresis.study(kits.load(KITS[kit]), {netlist: cell}, every, tmp_path, workers=2)[netlist]
    misses = []
    for corner, (swept, triangle) in found.items():
        for method, trips in (("dc", swept), ("triangle", triangle)):
            for row, (low, high) in bounds.items():
                value = getattr(trips, row)
                if not low <= value <= high:
                    misses.append(f"{method} {row} = {value:.4f} V at {corner}")
        for row in ("vh", "vl"):
            shift = abs(getattr(triangle, row) - getattr(swept, row))
            if shift > shifts[row]:
                misses.append(f"triangle {row} lies {shift * 1000:.1f} mV from the .dc trip point at {corner}")
    assert not misses, misses


def found(**changes):
    values = {"vh": 2.04, "vl": 1.24, "first_up": 0.0, "first_down": 3.3}
    values.update(changes)
    return values


@pytest.mark.parametrize("name, value, passes", [
    ("first_up", 0.099, True), ("first_up", 0.101, False), ("first_up", -0.101, False),
    ("first_down", 3.201, True), ("first_down", 3.199, False), ("first_down", 3.401, False),
])
def test_sweep_starts_on_its_rail(name, value, passes):
    if passes:
        assert hysteresis.trips(found(**{name: value}), 3.3).vh == 2.04
    else:
        with pytest.raises(hysteresis.StudyError, match="rail"):
            hysteresis.trips(found(**{name: value}), 3.3)


def test_missing_figure_fails():
    values = found()
    del values["vl"]
    with pytest.raises(hysteresis.StudyError, match="vl is missing"):
        hysteresis.trips(values, 3.3)


def test_missing_cell_fails(tmp_path):
    kit = kits.load("ihp-sg13g2")
    with pytest.raises(hysteresis.StudyError, match="missing"):
        hysteresis.dc_trips(kit, tmp_path / "none.spice", spice.Corner("tt", 27, 3.3), tmp_path / "run")


@pytest.mark.parametrize("lift, fails", [(0.049, False), (0.051, True), (-0.051, True)])
def test_study_fails_a_node_past_the_rails(tmp_path, lift, fails):
    # the stand-in holds node a lift volts above its divider, so a is 0.049 V past a rail at the end of a sweep
    cell = tmp_path / "cell.spice"
    cell.write_text(f".include {ROOT / 'tests/cases/standin_schmitt.spice'}\n.param lift={lift}\n")
    corner = spice.Corner("tt", 27, 3.3)
    if fails:
        with pytest.raises(spice.SpiceError, match="node xdut.a leaves the rails in the fine sweep"):
            hysteresis.dc_trips(kits.load("ihp-sg13g2"), cell, corner, tmp_path / "run")
    else:
        assert hysteresis.dc_trips(kits.load("ihp-sg13g2"), cell, corner, tmp_path / "run").width > 0.7


BOUNDS = {"vh": (1.75, 2.4), "vl": (0.9, 1.55), "width": (0.7, 0.95)}


@pytest.mark.parametrize("order", [1, -1])
def test_margins_pick_the_smallest_in_either_order(order):
    first = spice.Corner("fs", -40, 3.135)
    second = spice.Corner("sf", 125, 3.465)
    table = dict(list({first: hysteresis.Trips(1.80, 1.03), second: hysteresis.Trips(2.30, 1.52)}.items())[::order])
    found = hysteresis.margins(table, BOUNDS)
    assert found["vh", "min"] == (pytest.approx(0.05), first)
    assert found["vh", "max"] == (pytest.approx(0.10), second)
    assert found["vl", "max"] == (pytest.approx(0.03), second)
    assert found["width", "min"] == (pytest.approx(0.07), first)


@pytest.mark.parametrize("vh, margin", [(2.401, -0.001), (2.399, 0.001), (1.749, -0.001), (1.751, 0.001)])
def test_margin_just_past_and_inside_vh_limits(vh, margin):
    found = hysteresis.margins({spice.Corner("tt", 27, 3.3): hysteresis.Trips(vh, vh - 0.8)}, BOUNDS)
    side = "max" if vh > 2 else "min"
    assert found["vh", side][0] == pytest.approx(margin)


def test_locked_limits_read():
    assert hysteresis.limits(ROOT / "signoff/schmitt_ihp.limits.toml") == BOUNDS


def test_locked_conditions_read():
    every = hysteresis.specified_conditions(ROOT / "signoff/schmitt_ihp.limits.toml")
    assert len(every) == 45
    assert every[0] == spice.Corner("tt", -40, 3.135) and every[-1] == spice.Corner("fs", 125, 3.465)
    assert {corner.process for corner in every} == set(spice.PROCESSES)
    assert {corner.temp for corner in every} == {-40, 27, 125} and {corner.vdd for corner in every} == {3.135, 3.3, 3.465}


ROWS_TEXT = """[[corner]]
name = "tt"
process = "tt"
[[corner]]
name = "slow"
process = "ss"
[[spec]]
name = "vh"
min = 1.75
at = {temp = [-40, 125], vdd = 3.3}
[[spec]]
name = "vl"
max = 1.55
at = {temp = [-40, 125], vdd = 3.3}
[[spec]]
name = "width"
min = 0.7
at = {temp = [-40, 125], vdd = 3.3}
"""


def test_conditions_follow_the_rows_at(tmp_path):
    (tmp_path / "rows.toml").write_text(ROWS_TEXT)
    assert hysteresis.specified_conditions(tmp_path / "rows.toml") == [
        spice.Corner("tt", -40, 3.3), spice.Corner("tt", 125, 3.3), spice.Corner("ss", -40, 3.3), spice.Corner("ss", 125, 3.3)]


@pytest.mark.parametrize("old, new, message", [
    ("at = {temp = [-40, 125], vdd = 3.3}\n[[spec]]\nname = \"width\"", "[[spec]]\nname = \"width\"", "row vl has no temp and vdd"),
    ("name = \"width\"\nmin = 0.7\nat = {temp = [-40, 125], vdd = 3.3}", "name = \"width\"\nmin = 0.7\nat = {temp = [-40, 27], vdd = 3.3}",
     "different temperatures or supplies"),
    ("process = \"ss\"\n", "", "a corner has no process"),
])
def test_conditions_refuse_rows_that_disagree(tmp_path, old, new, message):
    assert old in ROWS_TEXT
    (tmp_path / "rows.toml").write_text(ROWS_TEXT.replace(old, new, 1))
    with pytest.raises(hysteresis.StudyError, match=message):
        hysteresis.specified_conditions(tmp_path / "rows.toml")


def test_limits_missing_or_garbled(tmp_path):
    with pytest.raises(hysteresis.StudyError, match="can't be read"):
        hysteresis.limits(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]]\nname = \"vh\"\nmin = \n")
    with pytest.raises(hysteresis.StudyError, match="can't be read"):
        hysteresis.limits(tmp_path / "bad.toml")
    (tmp_path / "short.toml").write_text("[[corner]]\nprocess = \"tt\"\n[[spec]]\nname = \"vh\"\nmin = 1.75\n")
    with pytest.raises(hysteresis.StudyError, match="lack a row"):
        hysteresis.limits(tmp_path / "short.toml")


def test_study_samples_match_signoff_samples_ihp(tmp_path):
    signoff_hyst("signoff/schmitt_ihp.toml", "tt", 27, 3.3, 3, tmp_path / "signoff")
    kit = kits.load("ihp-sg13g2")
    corner = spice.Corner("tt", 27, 3.3)
    ramp, dc = [], []
    for seed in (1, 2, 3):
        log = (tmp_path / "signoff/spec/hyst" / f"tt_temp_27.0_vdd_3.3_sample_{seed}" / "run.log").read_text()
        ramp.append(spice.values(log)["vh"])
        dc.append(hysteresis.dc_trips(kit, ROOT / "cells/schmitt_ihp.spice", corner, tmp_path / f"dc_{seed}", seed).vh)
    assert max(dc) - min(dc) > 0.001, dc
    for signed_off, studied in zip(ramp, dc):
        assert abs(signed_off - studied) <= 0.002, (ramp, dc)


def own_3sigma_rows(config):
    rows = tomllib.loads((ROOT / config).read_text())["spec"]
    return [row for row in rows if row.get("statistic") == "3sigma"]


@pytest.mark.parametrize("config, study", [("signoff/schmitt_ihp.toml", "doc/study_ihp.md"),
                                           ("signoff/schmitt_sky130.toml", "doc/study_sky130.md")])
def test_own_3sigma_rows_sit_where_each_limit_binds(config, study):
    found = hysteresis.binding(ROOT / study)
    held = set()
    for row in own_3sigma_rows(config):
        name = row["figure"].removeprefix("hyst.")
        side = "min" if "min" in row else "max"
        corner = found[name, side]
        assert row["corners"] == [corner.process], (row["name"], corner)
        assert row["at"] == {"temp": corner.temp, "vdd": corner.vdd}, (row["name"], corner)
        held.add((name, side))
    assert held == {("vh", "min"), ("vl", "max"), ("width", "min")}


MARGINS = """# Hysteresis study

## Margins

| Limit | Pre-layout (mV) | Where | Extracted (mV) | Where |
|---|---|---|---|---|
| vh at least 1.75 V | 133.5 | ss, -40 C, 3.135 V | 132.5 | fs, -40 C, 3.135 V |
| vl at most 1.55 V | 146.5 | sf, 125 C, 3.465 V | 145.5 | sf, 125 C, 3.465 V |

## Mismatch
"""


def test_binding_reads_the_extracted_column_of_the_margins_table(tmp_path):
    (tmp_path / "study.md").write_text(MARGINS)
    assert hysteresis.binding(tmp_path / "study.md") == {
        ("vh", "min"): spice.Corner("fs", -40, 3.135), ("vl", "max"): spice.Corner("sf", 125, 3.465)}


@pytest.mark.parametrize("text, message", [
    (None, "can't be read"),
    (MARGINS.replace("## Margins", "## Limits"), "no margins table"),
    (MARGINS.replace("| 132.5 | fs, -40 C", "| 132.5 | fs -40 C"), "can't be read"),
    (MARGINS.replace("| vh at least 1.75 V | 133.5 | ss, -40 C, 3.135 V | 132.5 | fs, -40 C, 3.135 V |\n"
                     "| vl at most 1.55 V | 146.5 | sf, 125 C, 3.465 V | 145.5 | sf, 125 C, 3.465 V |\n", ""),
     "empty"),
])
def test_binding_refuses_a_missing_or_garbled_study(tmp_path, text, message):
    if text is not None:
        (tmp_path / "study.md").write_text(text)
    with pytest.raises(hysteresis.StudyError, match=message):
        hysteresis.binding(tmp_path / "study.md")


def write_wave(path, rows, names=("v(in)", "v(out)")):
    lines = [" time " + " ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def triangle_rows(vh, vl, vdd=3.3, points=2001, sense=1):
    """A 10 kHz triangle and a non-inverting trigger's output that switches at vh on the way up and vl down."""
    rows, high = [], False
    for index in range(points):
        time = index * 100e-6 / (points - 1)
        vin = vdd * (1 - abs(1 - 2 * time / 100e-6))
        if not high and time < 50e-6 and vin >= vh:
            high = True
        if high and time > 50e-6 and vin <= vl:
            high = False
        out = vdd if high else 0.0
        rows.append((time, vin, out if sense > 0 else vdd - out))
    return rows


def test_crossings_read_the_known_edges():
    wave = [(row[1], row[2]) for row in triangle_rows(2.0, 1.2)]
    found = hysteresis.crossings([vin for vin, _ in wave], [out for _, out in wave], 1.65)
    # the output steps on the first point past each trip, so each crossing lies within one step of 3.3 mV
    assert 2.0 <= found.vh <= 2.0 + 0.0034 and 1.2 - 0.0034 <= found.vl <= 1.2, found


def test_crossings_refuse_an_inverted_output():
    wave = triangle_rows(2.0, 1.2, sense=-1)
    with pytest.raises(hysteresis.StudyError, match="falls through"):
        hysteresis.crossings([row[1] for row in wave], [row[2] for row in wave], 1.65)


@pytest.mark.parametrize("vh, vl", [(3.4, 1.2), (2.0, -0.1)])
def test_crossings_refuse_an_output_that_never_crosses(vh, vl):
    wave = triangle_rows(vh, vl)
    with pytest.raises(hysteresis.StudyError, match="not once each"):
        hysteresis.crossings([row[1] for row in wave], [row[2] for row in wave], 1.65)


def test_crossings_refuse_a_glitch():
    wave = triangle_rows(2.0, 1.2)
    wave[100] = (wave[100][0], wave[100][1], 3.3)
    with pytest.raises(hysteresis.StudyError, match="2 times rising"):
        hysteresis.crossings([row[1] for row in wave], [row[2] for row in wave], 1.65)


def test_waveform_reads_a_written_file(tmp_path):
    write_wave(tmp_path / "wave.txt", triangle_rows(2.0, 1.2))
    wave = hysteresis.waveform(tmp_path / "wave.txt", ["v(in)", "v(out)"])
    assert len(wave["time"]) == 2001 and wave["v(in)"][1000] == pytest.approx(3.3)


@pytest.mark.parametrize("damage, message", [
    (None, "can't be read"),
    (lambda text: "", "holds nothing"),
    (lambda text: text.replace("v(out)", "v(outsig)", 1), "not time and v\\(in\\) v\\(out\\)"),
    (lambda text: text.replace("\n", "\n1.0e-6 nan 0.0\n", 1), "can't be read"),
    (lambda text: text.replace("\n", "\n1.0e-6 0.5\n", 1), "can't be read"),
    (lambda text: text.replace("\n", "\n1.0e-6 0.5 x\n", 1), "can't be read"),
    (lambda text: text.split("\n", 1)[0] + "\n0 0 0\n", "fewer than two points"),
])
def test_waveform_refuses_a_missing_or_garbled_file(tmp_path, damage, message):
    write_wave(tmp_path / "good.txt", triangle_rows(2.0, 1.2))
    path = tmp_path / "wave.txt"
    if damage is not None:
        path.write_text(damage((tmp_path / "good.txt").read_text()))
    with pytest.raises(hysteresis.StudyError, match=message):
        hysteresis.waveform(path, ["v(in)", "v(out)"])


def test_triangle_of_the_stand_in_reads_its_thresholds(tmp_path):
    # the stand-in's thresholds are VDD/2 (1 + 20k/80k) and that less VDD 20k/80k, and its time constant is 1 ps,
    # so the triangle reads them within a step of 1 mV
    cell = tmp_path / "cell.spice"
    cell.write_text(f".include {ROOT / 'tests/cases/standin_schmitt.spice'}\n")
    found = hysteresis.triangle_trips(kits.load("ihp-sg13g2"), cell, spice.Corner("tt", 27, 3.3), tmp_path / "run")
    assert found.vh == pytest.approx(1.65 * 1.25, abs=0.0015) and found.vl == pytest.approx(1.65 * 1.25 - 3.3 * 0.25, abs=0.0015)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_picks_the_greatest_size_in_either_order(order):
    pairs = [("first", 0.002), ("second", -0.005), ("third", 0.004)][::order]
    assert hysteresis.largest(pairs) == (-0.005, "second")


def test_largest_refuses_nothing():
    with pytest.raises(hysteresis.StudyError, match="no values"):
        hysteresis.largest([])


def spread_table(vh, vl, sigma):
    return {"vh": (vh, sigma, 0, 0), "vl": (vl, sigma, 0, 0), "width": (vh - vl, sigma, 0, 0)}


@pytest.mark.parametrize("order", [1, -1])
def test_three_sigma_picks_the_smallest_margin_in_either_order(order):
    low = spice.Corner("fs", -40, 3.135)
    high = spice.Corner("sf", 125, 3.465)
    spreads = dict(list({low: spread_table(1.80, 1.10, 0.004), high: spread_table(2.30, 1.50, 0.005)}.items())[::order])
    found = hysteresis.three_sigma(spreads, BOUNDS)
    assert found["vh", "min"] == (pytest.approx(1.80 - 0.012 - 1.75), low)
    assert found["vh", "max"] == (pytest.approx(2.4 - 2.30 - 0.015), high)
    assert found["vl", "max"] == (pytest.approx(1.55 - 1.50 - 0.015), high)
    assert found["width", "min"] == (pytest.approx(0.70 - 0.012 - 0.7), low)


@pytest.mark.parametrize("mean, margin", [(1.762, -0.001), (1.764, 0.001)])
def test_three_sigma_just_past_and_inside_a_limit(mean, margin):
    found = hysteresis.three_sigma({spice.Corner("tt", 27, 3.3): spread_table(mean, 1.0, 0.0043333333)}, BOUNDS)
    assert found["vh", "min"][0] == pytest.approx(margin, abs=1e-6)


def test_supply_conditions_take_tt_at_the_extremes_and_each_binding_condition_once():
    every = hysteresis.specified_conditions(ROOT / "signoff/schmitt_ihp.limits.toml")
    smallest = {("vh", "min"): (0.1, spice.Corner("fs", -40, 3.135)), ("vl", "min"): (0.2, spice.Corner("fs", -40, 3.135)),
                ("width", "min"): (0.04, spice.Corner("ff", 125, 3.135)), ("vh", "max"): (0.2, spice.Corner("tt", 125, 3.465))}
    assert hysteresis.supply_conditions(smallest, every) == [
        spice.Corner("tt", -40, 3.135), spice.Corner("tt", -40, 3.465), spice.Corner("tt", 27, 3.135),
        spice.Corner("tt", 27, 3.3), spice.Corner("tt", 27, 3.465), spice.Corner("tt", 125, 3.135),
        spice.Corner("tt", 125, 3.465), spice.Corner("fs", -40, 3.135), spice.Corner("ff", 125, 3.135)]


def test_shift_bounds_read_the_locked_rows():
    assert hysteresis.shift_bounds(ROOT / "signoff/schmitt_ihp.limits.toml") == {"vh": 0.030, "vl": 0.030}


def test_shift_bounds_refuse_a_file_without_them(tmp_path):
    (tmp_path / "rows.toml").write_text(ROWS_TEXT)
    with pytest.raises(hysteresis.StudyError, match="no tran_vh and tran_vl"):
        hysteresis.shift_bounds(tmp_path / "rows.toml")


def standin(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(f".include {ROOT / 'tests/cases/standin_schmitt.spice'}\n")
    return cell


def failing_first(monkeypatch, failures, message="doAnalyses: TRAN:  Timestep too small; time = 8e-05"):
    real = spice.run
    calls = []

    def run(kit, corner, body, folder, seed=None, **options):
        calls.append(body)
        if len(calls) <= failures:
            raise spice.SpiceError(f"ngspice failed at {corner} in {folder}: {message}")
        return real(kit, corner, body, folder, seed, **options)

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_triangle_runs_again_after_a_time_step_too_small(tmp_path, monkeypatch):
    calls = failing_first(monkeypatch, 1)
    found = hysteresis.triangle_trips(kits.load("ihp-sg13g2"), standin(tmp_path), spice.Corner("tt", 27, 3.3), tmp_path / "run")
    assert found.attempt == 2 and found.vh == pytest.approx(2.0625, abs=0.0015)
    assert hysteresis.ATTEMPTS[0] in calls[0] and hysteresis.ATTEMPTS[1] in calls[1]


TIME_STEP = "doAnalyses: TRAN:  Timestep too small; time = 8e-05"
PAST_RAIL = "Error: node out leaves the rails in the fine sweep dc4, -2.6 to 3.3 V"


@pytest.mark.parametrize("trips, attempts, message, error, match", [
    (hysteresis.triangle_trips, hysteresis.ATTEMPTS, TIME_STEP, hysteresis.StudyError, "fails in all 3 attempts"),
    (hysteresis.dc_trips, hysteresis.DC_ATTEMPTS, PAST_RAIL, spice.SpiceError, "leaves the rails"),
])
def test_reruns_fail_when_every_attempt_fails(trips, attempts, message, error, match, tmp_path, monkeypatch):
    failing_first(monkeypatch, len(attempts), message)
    with pytest.raises(error, match=match):
        trips(kits.load("ihp-sg13g2"), standin(tmp_path), spice.Corner("tt", 27, 3.3), tmp_path / "run")


@pytest.mark.parametrize("trips, message", [(hysteresis.triangle_trips, "Error: unable to open cells.spice"),
                                            (hysteresis.dc_trips, "measure vh found nothing")])
def test_reruns_take_no_other_error(trips, message, tmp_path, monkeypatch):
    calls = failing_first(monkeypatch, 1, message)
    with pytest.raises(spice.SpiceError, match=message.split()[-1]):
        trips(kits.load("ihp-sg13g2"), standin(tmp_path), spice.Corner("tt", 27, 3.3), tmp_path / "run")
    assert len(calls) == 1


@pytest.mark.parametrize("lift, attempts", [(0.9, 1), (1.1, None)])
def test_triangle_refuses_a_node_past_the_rails(tmp_path, lift, attempts):
    # node a sits lift volts above its divider, so it passes the top rail by nearly lift at the top of the triangle
    cell = tmp_path / "cell.spice"
    cell.write_text(f".include {ROOT / 'tests/cases/standin_schmitt.spice'}\n.param lift={lift}\n")
    corner = spice.Corner("tt", 27, 3.3)
    if attempts is None:
        with pytest.raises(hysteresis.StudyError, match="leaves the rails"):
            hysteresis.triangle_trips(kits.load("ihp-sg13g2"), cell, corner, tmp_path / "run")
    else:
        assert hysteresis.triangle_trips(kits.load("ihp-sg13g2"), cell, corner, tmp_path / "run").attempt == attempts


@pytest.mark.parametrize("message", ["Error: node xdut.a leaves the rails in the fine sweep dc4, -431.9 to 3.3 V",
                                     "Error: 1.02952e+196, 2 out of range for ^"])
def test_dc_runs_again_after_a_solution_past_a_rail(tmp_path, monkeypatch, message):
    calls = failing_first(monkeypatch, 1, message)
    found = hysteresis.dc_trips(kits.load("ihp-sg13g2"), standin(tmp_path), spice.Corner("tt", 27, 3.3), tmp_path / "run")
    assert found.attempt == 2 and found.width > 0.7
    assert "itl2=1000\n" in calls[0] and "itl2=1000 rshunt=1e12\n" in calls[1]


def test_dc_of_a_cell_that_never_switches_fails(tmp_path):
    # low = 2 puts the stand-in's low state above VDD/2, so the output never crosses VDD/2
    cell = tmp_path / "cell.spice"
    cell.write_text(f".include {ROOT / 'tests/cases/standin_schmitt.spice'}\n.param low=2\n")
    with pytest.raises(spice.SpiceError, match="measure  coarse_vh"):
        hysteresis.dc_trips(kits.load("ihp-sg13g2"), cell, spice.Corner("tt", 27, 3.3), tmp_path / "run")


@pytest.mark.parametrize("volts, digits, text", [(-1e-8, 1, "0.0"), (-0.001, 1, "-1.0"), (0.0012, 1, "+1.2"),
                                                 (0.00858, 2, "+8.58"), (-4e-6, 2, "0.00")])
def test_signed_differences(volts, digits, text):
    assert hysteresis.signed(volts, digits) == text


@pytest.mark.parametrize("kit", ["ihp", "sky130"])
def test_extracted_netlist_follows_the_layout(kit):
    assert hysteresis.stale_extraction(extracted(kit), ROOT / f"build/gds/schmitt_{kit}.gds") is None


@pytest.mark.parametrize("record, message", [
    (None, "is missing"), ("", "can't be read"), ("f" * 64 + "  other.gds\n", "was extracted from another"),
    ("f" * 63 + "  layout.gds\n", "can't be read"),
])
def test_stale_extraction_is_named(tmp_path, record, message):
    (tmp_path / "layout.gds").write_bytes(b"layout")
    if record is not None:
        (tmp_path / "schmitt.gds.sha256").write_text(record)
    assert message in hysteresis.stale_extraction(tmp_path / "schmitt.spice", tmp_path / "layout.gds")


def test_fresh_extraction_record_passes(tmp_path):
    (tmp_path / "layout.gds").write_bytes(b"layout")
    (tmp_path / "schmitt.gds.sha256").write_text(f"{hysteresis.digest(tmp_path / 'layout.gds')}  layout.gds\n")
    assert hysteresis.stale_extraction(tmp_path / "schmitt.spice", tmp_path / "layout.gds") is None
