import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from paver import hysteresis, kits, predict, schmitt, spice, tables, units
from paver.layout import schmitt as layout_schmitt

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
KITS = {"sky130": "sky130", "ihp": "ihp-sg13g2"}
LIMITS = {"vh": (1.75, 2.4), "vl": (0.9, 1.55), "width": (0.7, 0.95)}
TYPICAL = spice.Corner("tt", 27, 3.3)


def cell(kit):
    return ROOT / "cells" / f"schmitt_{kit}.spice"


def test_reference_design():
    found = schmitt.ideal(3.3, 20e3, 80e3, 1.65)
    assert abs(found.vh - 2.0625) < 1e-4, f"reference VH {found.vh:.4f} V, not 2.0625 V"
    assert abs(found.vl - 1.2375) < 1e-4, f"reference VL {found.vl:.4f} V, not 1.2375 V"
    assert abs(found.width - 0.825) < 1e-4, f"reference width {found.width:.4f} V, not 0.825 V"


def test_reference_command():
    done = subprocess.run([sys.executable, "-m", "paver", "reference"], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT / "src")}, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert spice.values(done.stdout) == {"vh": 2.0625, "vl": 1.2375, "width": 0.825}


@pytest.mark.parametrize("arguments", [(0, 20e3, 80e3, 1.65), (3.3, -20e3, 80e3, 1.65), (3.3, 20e3, math.nan, 1.65),
                                       (3.3, 20e3, 80e3, "1.65")])
def test_ideal_refuses_a_garbled_input(arguments):
    with pytest.raises(schmitt.SizingError, match="must be a positive number"):
        schmitt.ideal(*arguments)


@pytest.mark.parametrize("row, value, fails", [
    ("vh", 2.401, True), ("vh", 2.399, False), ("vh", 1.749, True), ("vh", 1.751, False),
    ("vl", 1.551, True), ("vl", 1.549, False), ("vl", 0.899, True), ("vl", 0.901, False),
    ("width", 0.951, True), ("width", 0.949, False), ("width", 0.699, True), ("width", 0.701, False),
])
def test_window_just_past_each_limit(row, value, fails):
    trips = {"vh": hysteresis.Trips(value, 1.2), "vl": hysteresis.Trips(2.0, value),
             "width": hysteresis.Trips(1.0 + value, 1.0)}[row]
    found = schmitt.outside({TYPICAL: trips}, LIMITS, (row,))
    assert bool(found) == fails, found
    if fails:
        assert f"{row} {value:.4f} V at tt, 27 C, 3.3 V" in found[0]


def test_window_fails_a_value_that_is_not_a_number():
    assert schmitt.outside({TYPICAL: hysteresis.Trips(math.nan, 1.2)}, LIMITS, ("vh",)) == ["vh at tt, 27 C, 3.3 V is not a number"]


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_in_both_orders(order):
    near = spice.Corner("sf", -40, 3.135)
    far = spice.Corner("fs", 125, 3.465)
    # 10 mV above the bottom of VH at one condition, 20 mV under the top of VL at the other
    rows = [(near, hysteresis.Trips(1.76, 1.0)), (far, hysteresis.Trips(2.3, 1.53))][::order]
    margin, row, side, where = schmitt.smallest(dict(rows), LIMITS)
    assert (row, side, where) == ("vh", "min", near)
    assert margin == pytest.approx(0.010)
    rows = [(near, hysteresis.Trips(1.77, 1.0)), (far, hysteresis.Trips(2.3, 1.54))][::order]
    margin, row, side, where = schmitt.smallest(dict(rows), LIMITS)
    assert (row, side, where) == ("vl", "max", far)
    assert margin == pytest.approx(0.010)


def test_smallest_margin_of_nothing_fails():
    with pytest.raises(schmitt.SizingError):
        schmitt.smallest({}, LIMITS)


@pytest.mark.parametrize("kit", KITS)
def test_design_read_from_the_cell(kit):
    design = schmitt.from_schematic(cell(kit), KITS[kit])
    assert (design.r1_units, design.r2_units) == (1, 4)
    assert design.inv1.nfet.count >= 2
    text = cell(kit).read_text()
    assert text.startswith(f"* schmitt trigger, {KITS[kit]}, written by python -m paver size")
    assert schmitt.netlist(design, KITS[kit]) == text


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("corner", [TYPICAL, spice.Corner("ff", 125, 3.135)], ids=["tt", "ff_125_3.135"])
def test_prediction_against_the_dc_sweep(kit, corner, tmp_path):
    design = schmitt.from_schematic(cell(kit), KITS[kit])
    predicted = schmitt.predict(design, KITS[kit], corner, TABLES)
    swept = hysteresis.dc_trips(kits.load(KITS[kit]), cell(kit), corner, tmp_path)
    # the specification's bound is 60 mV at tt; the fold model is held to 10 mV
    assert abs(predicted.vh - swept.vh) < 0.010, (predicted, swept)
    assert abs(predicted.vl - swept.vl) < 0.010, (predicted, swept)


@pytest.mark.parametrize("kit", KITS)
def test_prediction_tends_to_the_ideal_width_with_gain(kit):
    design = schmitt.from_schematic(cell(kit), KITS[kit])
    widths = []
    for length in (1.0, 4.0, 8.0):
        inverter = schmitt.Inverter(*(schmitt.Devices(devices.count, devices.w, length)
                                      for devices in (design.inv1.nfet, design.inv1.pfet)))
        longer = schmitt.Design(inverter, design.inv2, design.resistor_w, design.resistor_l)
        widths.append(schmitt.predict(longer, KITS[kit], TYPICAL, TABLES).width)
    assert widths[0] < widths[1] < widths[2] < 3.3 / 4


def test_prediction_without_tables_fails(tmp_path):
    design = schmitt.from_schematic(cell("sky130"), "sky130")
    with pytest.raises(tables.TableError, match="missing"):
        schmitt.predict(design, "sky130", TYPICAL, tmp_path)


def test_prediction_from_a_garbled_table_fails(tmp_path):
    design = schmitt.from_schematic(cell("ihp"), "ihp-sg13g2")
    for kind in tables.KINDS:
        for w in tables.WIDTHS:
            path = tables.table_path(tmp_path, "ihp-sg13g2", kind, "tt", 27, w)
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(tables.table_path(TABLES, "ihp-sg13g2", kind, "tt", 27, w), path)
    (tables.table_path(tmp_path, "ihp-sg13g2", "pfet", "tt", 27, 1.5)).write_text("id = 1\n")
    with pytest.raises(tables.TableError, match="can't be read"):
        schmitt.predict(design, "ihp-sg13g2", TYPICAL, tmp_path)


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        schmitt.from_schematic(cell("sky130"), "nokit")
    done = subprocess.run([sys.executable, "-m", "paver", "size", "--kit", "nokit"], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT / "src")}, cwd=ROOT)
    assert done.returncode == 1
    assert "unknown kit 'nokit'" in done.stderr


def test_window_command_on_the_cells():
    for kit in KITS:
        done = subprocess.run([sys.executable, "-m", "paver", "window", "--kit", KITS[kit], "--cell", str(cell(kit)),
                               "--workers", "2"], capture_output=True, text=True,
                              env={**os.environ, "PYTHONPATH": str(ROOT / "src")}, cwd=ROOT)
        assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("kit", KITS)
def test_narrowed_nfet_fault_is_legal_and_leaves_the_window(kit, tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/inv1_nfet_narrowed.patch")], cwd=tmp_path, check=True)
    loaded = kits.load(KITS[kit])
    narrowed = tmp_path / "cells" / f"schmitt_{kit}.spice"
    layout_schmitt.check_sizes(loaded, layout_schmitt.parse(narrowed, loaded))
    design = schmitt.from_schematic(narrowed, loaded)
    assert design.inv1.nfet.count == schmitt.from_schematic(cell(kit), loaded).inv1.nfet.count - 1 >= 1
    hot = [spice.Corner(process, 125, 3.465) for process in spice.PROCESSES]
    highest = max(trips.vh for trips in schmitt.predict_all(design, KITS[kit], hot, TABLES).values())
    assert highest >= 2.45


def test_every_fault_patch_applies(tmp_path):
    for part in ("src", "cells", "benches"):
        shutil.copytree(ROOT / part, tmp_path / part)
    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        assert patch.read_text().startswith("Deliberate test bug"), patch.name
        done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, f"{patch.name}: {done.stdout}{done.stderr}"


def test_predicted_delay_against_the_tran_deck(tmp_path):
    loaded = kits.load("ihp-sg13g2")
    design = schmitt.from_schematic(cell("ihp"), loaded)
    corner = spice.Corner("ss", 125, 3.135)
    rise, fall = schmitt.delays(design, loaded, corner, schmitt.predict(design, "ihp-sg13g2", corner, TABLES), tmp_path / "tool")
    deck = (ROOT / "benches" / "tran.sp").read_text().split("\n", 1)[1]
    found = spice.values(spice.run(loaded, corner, f".include {cell('ihp')}\n{deck}", tmp_path / "tran"))
    assert rise * 1e9 == pytest.approx(found["rise_ns"], rel=0.1)
    assert fall * 1e9 == pytest.approx(found["fall_ns"], rel=0.1)


def study_sigma(kit):
    """The VH sigma in mV at tt, 27 C, 3.3 V from the mismatch table of the committed study."""
    text = (ROOT / "doc" / f"study_{kit}.md").read_text()
    match = re.search(r"^\| tt, 27 C, 3\.3 V \| [0-9.]+ \| ([0-9.]+) \|", text, re.M)
    assert match, f"doc/study_{kit}.md has no mismatch row at tt"
    return float(match[1]) / 1000


def test_predicted_sigma_against_the_study(tmp_path):
    loaded = kits.load("sky130")
    design = schmitt.from_schematic(cell("sky130"), loaded)
    offset = schmitt.offset_sigma(design, loaded, tmp_path / "offset")
    ratio = units.mismatch(loaded, TYPICAL, tmp_path / "units", design.resistor_w, design.resistor_l, samples=40, workers=2)
    slopes = schmitt.ratio_slopes(design, "sky130", TYPICAL, TABLES)
    predicted = schmitt.spread(design, offset, ratio["ratio_sigma"], slopes)[0] / 3
    # 40 samples scatter the measured sigma by about 11%
    assert 0.7 < predicted / study_sigma("sky130") < 1.4, (predicted, study_sigma("sky130"))


EXTRACTED = ROOT / "tests" / "cases" / "extracted_schmitt_ihp.spice"


def test_design_read_from_an_extracted_netlist():
    design = predict.extracted_design(EXTRACTED, "ihp-sg13g2")
    assert design == schmitt.Design(schmitt.Inverter(schmitt.Devices(2, 1.0, 3.0), schmitt.Devices(2, 1.5, 3.0)),
                                    schmitt.Inverter(schmitt.Devices(1, 3.0, 0.45), schmitt.Devices(1, 7.5, 0.4)), 1.41, 19.45, 1, 4)


@pytest.mark.parametrize("edit, error", [
    (lambda text: text.replace(" l=3u", "", 1), "has no l"),
    (lambda text: text.replace("w=1.41u", "w=2u", 1), "not of one size"),
    (lambda text: text.replace("sg13_hv_nmos", "sg13_lv_nmos", 1), "none of the kit's devices"),
    (lambda text: text.replace("a__label4xt9 r2_1", "m__label5 r2_1"), "not one series chain"),
])
def test_garbled_extracted_netlist_fails(edit, error, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(edit(EXTRACTED.read_text()))
    with pytest.raises(predict.PredictError, match=error):
        predict.extracted_design(broken, "ihp-sg13g2")
    with pytest.raises(predict.PredictError, match="missing"):
        predict.extracted_design(tmp_path / "none.spice", "ihp-sg13g2")


def test_predict_bench_outside_signoff_fails():
    done = subprocess.run([sys.executable, "-m", "paver.predict", "--kit", "ihp-sg13g2"], capture_output=True, text=True,
                          env={key: value for key, value in {**os.environ, "PYTHONPATH": str(ROOT / "src")}.items()
                               if not key.startswith("SIGNOFF_")}, cwd=ROOT)
    assert done.returncode == 1
    assert "signoff runs this bench" in done.stderr


@pytest.mark.parametrize("kit", KITS)
def test_fold_gains_multiply_to_the_loop_condition(kit):
    # at a fold the input stands still while a moves, so dout/da = (1 + R1/R2) / (R1/R2) = 5
    design = schmitt.from_schematic(cell(kit), KITS[kit])
    for edge, (inv1, inv2) in schmitt.fold_gains(design, KITS[kit], spice.Corner("ff", 125, 3.135), TABLES).items():
        assert inv1 * inv2 == pytest.approx(5.0, rel=0.05), (edge, inv1, inv2)
        assert inv1 > 1 and inv2 > 0


@pytest.mark.parametrize("kit", KITS)
def test_resistor_unit_length_gives_20_kohm(kit, tmp_path):
    loaded = kits.load(KITS[kit])
    w = schmitt.resistor_widths(loaded)[0]
    l = schmitt.resistor_unit(loaded, w, tmp_path / "fit")
    assert units.value(loaded, TYPICAL, tmp_path / "value", w, l) == pytest.approx(20e3, rel=0.002)


def test_resistor_widths_of_a_kit_without_them_fail():
    loaded = kits.load("sky130")
    with pytest.raises(schmitt.SizingError, match="no resistor_widths"):
        schmitt.resistor_widths({key: value for key, value in loaded.items() if key != "sizing"})
    with pytest.raises(schmitt.SizingError, match="outside"):
        schmitt.resistor_widths({**loaded, "sizing": {"resistor_widths": [0.35, 6.0]}})


def test_no_fold_when_the_loop_gain_is_short():
    # R1/R2 of 1e-4 asks a chain gain of 10001 at the fold, which this chain does not reach (at 1e-3 it still
    # folds, 1.3 mV apart)
    design = schmitt.from_schematic(cell("ihp"), "ihp-sg13g2")
    found = schmitt.predict(design, "ihp-sg13g2", TYPICAL, TABLES, ratio=1e-4)
    assert found.vh == found.vl
    folded = schmitt.predict(design, "ihp-sg13g2", TYPICAL, TABLES, ratio=1e-3)
    assert folded.vh > folded.vl
    assert 1.4 < found.vh < 1.9


def test_inv1_width_without_a_table_fails():
    design = schmitt.from_schematic(cell("sky130"), "sky130")
    odd = schmitt.Inverter(schmitt.Devices(2, 1.2, 3.5), design.inv1.pfet)
    with pytest.raises(schmitt.SizingError, match="no nfet 1.2 um wide"):
        schmitt.predict(schmitt.Design(odd, design.inv2, design.resistor_w, design.resistor_l), "sky130", TYPICAL, TABLES)
    # a width a rounding away from a table's is that table's
    near = schmitt.Inverter(schmitt.Devices(2, 1.0000001, 3.5), design.inv1.pfet)
    found = schmitt.predict(schmitt.Design(near, design.inv2, design.resistor_w, design.resistor_l), "sky130", TYPICAL, TABLES)
    assert found.vh == pytest.approx(schmitt.predict(design, "sky130", TYPICAL, TABLES).vh, abs=1e-6)


@pytest.mark.parametrize("vdd", [0.0, 0.999, 3.501, math.nan])
def test_supply_outside_the_tables_fails(vdd):
    design = schmitt.from_schematic(cell("ihp"), "ihp-sg13g2")
    with pytest.raises(schmitt.SizingError, match="outside 1 to 3.5 V"):
        schmitt.predict(design, "ihp-sg13g2", spice.Corner("tt", 27, vdd), TABLES)


def sizing(delay, spread):
    return schmitt.Sizing(None, {TYPICAL: hysteresis.Trips(2.0, 1.2)}, {TYPICAL: (spread, 0.0, 0.0)},
                          {spice.Corner("ss", 125, 3.135): (delay, 1e-9)}, [])


@pytest.mark.parametrize("delay, spread, faults", [(9.999e-9, 0.0599, []), (10.001e-9, 0.0599, ["delay_rise"]),
                                                   (9.999e-9, 0.0601, ["vh 3 sigma"]), (10.001e-9, 0.0601, ["delay_rise", "vh 3 sigma"])])
def test_sized_cell_past_a_limit_fails(delay, spread, faults):
    limits = ROOT / "signoff" / "schmitt_sky130.limits.toml"
    found = schmitt.violations(sizing(delay, spread), limits)
    assert [fault.split(" ")[0] + (" 3 sigma" if "3 sigma" in fault else "") for fault in found] == faults, found


def test_limits_without_a_delay_row_fail(tmp_path):
    text = (ROOT / "signoff" / "schmitt_ihp.limits.toml").read_text().replace('name = "delay_fall"', 'name = "other"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(schmitt.SizingError, match="no delay or vh_spread limit"):
        schmitt.other_limits(tmp_path / "limits.toml")


def test_garbled_resistor_curve_fails(tmp_path):
    design = schmitt.from_schematic(cell("ihp"), "ihp-sg13g2")
    volts, ohms = schmitt.resistor_curve("ihp-sg13g2", TYPICAL, design.resistor_w, design.resistor_l, tmp_path)
    assert ohms == pytest.approx(20e3, rel=0.01)
    (stored,) = (tmp_path / "ihp-sg13g2" / "resistors").glob("*.npy")
    import numpy
    numpy.save(stored, ohms[:-1])
    with pytest.raises(schmitt.SizingError, match="garbled"):
        schmitt.resistor_curve("ihp-sg13g2", TYPICAL, design.resistor_w, design.resistor_l, tmp_path)


def test_no_workers_fails():
    done = subprocess.run([sys.executable, "-m", "paver", "size", "--kit", "sky130", "--workers", "0"], capture_output=True,
                          text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")}, cwd=ROOT)
    assert done.returncode == 1
    assert "--workers 0 must be at least 1" in done.stderr
