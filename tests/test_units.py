import math
from pathlib import Path

import pytest

from paver import kits, spice, units

CELLS = Path(__file__).parents[1] / "cells"
UNITS = {"sky130": (2.85, 27.875), "ihp-sg13g2": (2.0, 28.12)}
TYPICAL = spice.Corner("tt", 27, 3.3)


# sky130_fd_pr__res_xhigh_po in models_resistors.spice, with parameters_res_nom.spice and parameters_fet_tt.spice at tt:
#   sw_sky130_fd_pr__res_xhigh_po_rs = 2000, sw_poly_head_res = 1, sw_polycd = 0
#   leff = l - 0.0592, weff = w - 0.056 + 2 * sw_polycd, and no crowding term for w >= 0.69
#   rbody0 = rs * leff / weff, rhead0 = 188.2 / (weff + 1.41) at each end
#   resbody tc1 = -1.47e-3 - 5e-7 * rs, tc2 = 2.7e-6; reshead tc1 = -4.3e-4, tc2 = -1.3e-5; tnom = 25
def sky130_by_hand(w, l, temp):
    rs, weff, delta = 2000, w - 0.056, temp - 25
    body = 1 + (-1.47e-3 - 5e-7 * rs) * delta + 2.7e-6 * delta**2
    head = 188.2 / (weff + 1.41) * (1 - 4.3e-4 * delta - 1.3e-5 * delta**2)
    # the length offset moves into the fitted head, as the fit takes drawn lengths
    return {"resistance": rs * (l - 0.0592) / weff * body + 2 * head, "sheet": rs * w / weff * body,
            "head": head - rs * 0.0592 / weff / 2 * body}


# rhigh in resistors_mod.lib, with cornerRES.lib section res_typ:
#   rsh_rhigh = 1360; the subckt passes W = w - 0.04u and L = l (b = 0) to r3_cmc, whose card rmod_rhigh adds
#   xw = -0.04 (um) again
#   rc = rz = rzspec / w with rzspec = 80e-6, a contact at each end (c1 = c2 = 1)
#   tc1 = tc1rc = -2300e-6, tc2 = tc2rc = 2.1e-6, tnom = 27 (the r3_cmc default)
def ihp_by_hand(w, l, temp):
    rsh, weff, delta = 1360, w - 0.04 - 0.04, temp - 27
    scale = 1 - 2300e-6 * delta + 2.1e-6 * delta**2
    head = 80e-6 / (w * 1e-6) * scale
    return {"resistance": rsh * l / weff * scale + 2 * head, "sheet": rsh * w / weff * scale, "head": head}


BY_HAND = {"sky130": sky130_by_hand, "ihp-sg13g2": ihp_by_hand}


def test_fit_recovers_made_up_numbers():
    lengths = [5.0, 10.0, 40.0]
    resistances = [1500 * length / 1.41 + 2 * 35 for length in lengths]
    assert units.fit(lengths, resistances, 1.41) == pytest.approx((1500, 35), rel=1e-12)
    assert units.fit(lengths[:2], resistances[:2], 1.41) == pytest.approx((1500, 35), rel=1e-12)


@pytest.mark.parametrize("lengths, resistances, width", [
    ([10.0], [2000.0], 1.0),
    ([10.0, 10.0], [2000.0, 2000.0], 1.0),
    ([10.0, 20.0, 40.0], [2000.0, 4000.0], 1.0),
    ([10.0, 20.0], [2000.0, math.nan], 1.0),
    ([10.0, 20.0], [2000.0, -4000.0], 1.0),
    ([10.0, 20.0], ["2000", 4000.0], 1.0),
    ([10.0, 20.0], [2000.0, 4000.0], 0.0),
])
def test_fit_rejects_garbled_input(lengths, resistances, width):
    with pytest.raises(units.UnitError):
        units.fit(lengths, resistances, width)


def test_coefficient_of_made_up_points():
    change, slope = units.coefficient([0.1, 1.1, 2.1], [1000.0, 1001.0, 1002.0])
    assert change == pytest.approx(0.002)
    assert slope == pytest.approx(1000.0)
    with pytest.raises(units.UnitError):
        units.coefficient([2.1, 1.1], [1000.0, 1001.0])


@pytest.mark.parametrize("name", UNITS)
def test_sheet_and_head_match_the_model_file(name, tmp_path):
    w, l = UNITS[name]
    expected = BY_HAND[name](w, l, 27)
    sheet, head = units.sheet_head(name, TYPICAL, tmp_path / "fit", w, l)
    # 2% holds the 0.5% at 27 C of the body tc that ngspice leaves out on sky130 (see the temperature test)
    assert sheet == pytest.approx(expected["sheet"], rel=0.02)
    assert head == pytest.approx(expected["head"], rel=0.02)
    assert units.value(name, TYPICAL, tmp_path / "value", w, l) == pytest.approx(expected["resistance"], rel=0.02)


@pytest.mark.parametrize("name", UNITS)
def test_one_deck_agrees_with_separate_runs(name, tmp_path):
    w, l = UNITS[name]
    found = units.measure(name, TYPICAL, tmp_path / "all", w, l)
    assert found["resistance"] == pytest.approx(units.value(name, TYPICAL, tmp_path / "value", w, l), rel=1e-9)
    assert (found["sheet"], found["head"]) == pytest.approx(units.sheet_head(name, TYPICAL, tmp_path / "fit", w, l), rel=1e-6)
    change, slope = units.voltage_coefficient(name, TYPICAL, tmp_path / "volts", w, l)
    assert (found["voltage_change"], found["voltage_coefficient"]) == pytest.approx((change, slope), rel=1e-6)
    assert abs(change) < 0.05


@pytest.mark.parametrize("name", [
    pytest.param("sky130", marks=pytest.mark.xfail(strict=True, reason=(
        "ngspice drops the tc1 and tc2 of a resistor whose r is an expression, so the body of "
        "sky130_fd_pr__res_xhigh_po stays flat over temperature (google/skywater-pdk issue 169)"))),
    "ihp-sg13g2",
])
def test_temperature_follows_the_model_file(name, tmp_path):
    w, l = UNITS[name]
    cold, hot = (units.value(name, spice.Corner("tt", temp, 3.3), tmp_path / str(temp), w, l) for temp in (-40, 125))
    expected = BY_HAND[name](w, l, 125)["resistance"] / BY_HAND[name](w, l, -40)["resistance"]
    assert hot / cold == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("name", UNITS)
@pytest.mark.parametrize("size, end", [("w", "min"), ("w", "max"), ("l", "min"), ("l", "max")])
def test_size_limits(name, size, end, tmp_path):
    kit = kits.load(name)
    limit = kit["limits"]["resistor"][f"{size}_{end}"]
    step = kit["limits"]["grid"] if end == "max" else -kit["limits"]["grid"]
    unit = dict(zip("wl", UNITS[name]))
    with pytest.raises(units.UnitError, match=f"{size} = .* outside"):
        units.value(kit, TYPICAL, tmp_path / "past", **{**unit, size: limit + step})
    assert units.value(kit, TYPICAL, tmp_path / "at", **{**unit, size: limit}) > 0


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kits.KitError, match="nokit"):
        units.value("nokit", TYPICAL, tmp_path, *UNITS["sky130"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown process corner 'xx'"):
        spice.Corner("xx", 27, 3.3)
    with pytest.raises(units.UnitError, match="not a corner"):
        units.value("sky130", "tt", tmp_path, *UNITS["sky130"])
    with pytest.raises(spice.SpiceError, match="unknown process corner 'xx'"):
        units.figures("sky130", tmp_path, *UNITS["sky130"], processes=("tt", "xx"))
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("log, error", [
    ("r_unit = 2.0e+04x\n", spice.SpiceError),
    ("r_unit = nan\n", spice.SpiceError),
    ("r_unit = -2.0e+04\n", units.UnitError),
    ("r_other = 2.0e+04\n", units.UnitError),
    ("", units.UnitError),
])
def test_bad_log_fails(log, error):
    with pytest.raises(error, match="r_unit"):
        units.read(log, ["r_unit"])


@pytest.mark.parametrize("name", UNITS)
def test_mismatch_of_the_ratio(name, tmp_path):
    found = units.mismatch(name, TYPICAL, tmp_path, *UNITS[name], samples=8, workers=2)
    assert found["samples"] == 8
    assert 0 < found["ratio_sigma"] < 1.2 * found["unit_sigma"]


def test_unit_size_of_the_cells():
    assert units.unit_size("sky130", CELLS / "schmitt_sky130.spice") == UNITS["sky130"]
    assert units.unit_size("ihp-sg13g2", CELLS / "schmitt_ihp.spice") == UNITS["ihp-sg13g2"]
    assert units.dimension(kits.load("sky130"), 13.5) == "13.5"
    assert units.dimension(kits.load("ihp-sg13g2"), 28.12) == "28.12u"
