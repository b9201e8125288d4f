import tomllib
from pathlib import Path

import pytest

from paver import crossings

ROOT = Path(__file__).resolve().parents[1]
BOUNDS = {"vh": (1.75, 2.4), "delay_rise": (None, 10)}
HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("kit, passives", [("ihp-sg13g2", {"typ", "bcs", "wcs"}), ("sky130", {"nom", "low", "high"})])
def test_config_crosses_every_mos_corner_with_each_resistor_corner(kit, passives):
    text = tomllib.loads(crossings.config("schmitt_x", kit))
    assert text["include"] == ["signoff/schmitt_x.toml"]
    found = {(corner["process"], corner.get("res")) for corner in text["corner"]}
    assert len(text["corner"]) == 15 and {process for process, _ in found} == {"tt", "ss", "ff", "sf", "fs"}
    assert {res for _, res in found} == {None} | (passives - {"typ", "nom"})
    assert all(corner.get("res") == corner.get("cap") for corner in text["corner"])


def test_config_refuses_an_unknown_kit():
    with pytest.raises(crossings.CrossingError, match="nokit"):
        crossings.config("schmitt_x", "nokit")


@pytest.mark.parametrize("kit", ["ihp", "sky130"])
def test_rows_are_the_locked_rows_without_mismatch(kit):
    assert set(crossings.rows(ROOT / f"signoff/schmitt_{kit}.limits.toml")) == {
        "vh", "vl", "width", "delay_rise", "delay_fall", "tran_vh", "tran_vl", "bistable"}


def test_values_read_signoffs_table(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "vh,tt_res_wcs temp=-40.0 vdd=3.135,1.92309,V,layout\n")
    assert crossings.values(tmp_path / "values.csv") == [("vh", "tt", "wcs", -40.0, 3.135, 1.92309)]


@pytest.mark.parametrize("text", [None, HEADER, HEADER + "vh,tt temp=-40.0 vdd=3.135,1.9,V,layout\n",
                                  HEADER + "vh,tt_res_wcs temp=-40.0 vdd=3.135,nan?,V,layout\n",
                                  HEADER + ",tt_res_wcs temp=-40.0 vdd=3.135,1.9,V,layout\n"])
def test_values_refuse_a_missing_or_garbled_table(tmp_path, text):
    if text is not None:
        (tmp_path / "values.csv").write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.values(tmp_path / "values.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_smallest_margin_in_either_order(order):
    found = [("vh", "tt", "typ", 27.0, 3.3, 2.05), ("vh", "fs", "wcs", -40.0, 3.135, 1.80),
             ("vh", "sf", "bcs", 125.0, 3.465, 2.30), ("delay_rise", "ss", "wcs", 125.0, 3.135, 8.7),
             ("delay_rise", "tt", "typ", 27.0, 3.3, 5.0)][::order]
    smallest = crossings.worst(found, BOUNDS)
    assert smallest["vh", "min"] == (pytest.approx(0.05), 1.80, "fs, res wcs, -40 C, 3.135 V")
    assert smallest["vh", "max"] == (pytest.approx(0.10), 2.30, "sf, res bcs, 125 C, 3.465 V")
    assert smallest["delay_rise", "max"] == (pytest.approx(1.3), 8.7, "ss, res wcs, 125 C, 3.135 V")
    assert ("delay_rise", "min") not in smallest


TYPICAL = {"vh": 2.05, "vl": 1.24, "width": 0.81, "delay_rise": 5.0, "delay_fall": 5.0, "tran_vh": 6.0, "tran_vl": 6.0,
           "bistable": 3.2}


def every_crossing(**changes):
    """A figure of every row at each of the 60 IHP crossings, the first of them changed by changes."""
    found = []
    for name, process, _ in crossings.corners("ihp-sg13g2"):
        for temp in crossings.TEMPS:
            for vdd in (3.135, 3.465):
                for row, value in TYPICAL.items():
                    found.append((row, process, name.split("_res_")[1], float(temp), vdd, value))
    for index, line in enumerate(found[:len(TYPICAL)]):
        if line[0] in changes:
            found[index] = line[:5] + (changes[line[0]],)
    return found


@pytest.mark.parametrize("delay, misses", [(10.01, 1), (9.99, 0)])
def test_report_names_a_row_just_past_its_limit(delay, misses):
    text, missed = crossings.report("schmitt_x", "ihp-sg13g2", ROOT / "signoff/schmitt_ihp.limits.toml",
                                    every_crossing(delay_rise=delay), "test")
    assert len(missed) == misses
    assert ("Rows missed" in text) == bool(misses)
    assert f"| delay_rise at most 10 ns | {delay:.4g} ns |" in text


def test_report_refuses_a_crossing_without_its_figures():
    found = every_crossing()
    del found[3]
    with pytest.raises(crossings.CrossingError, match="row delay_rise has 59 figures, not one at each of the 60"):
        crossings.report("schmitt_x", "ihp-sg13g2", ROOT / "signoff/schmitt_ihp.limits.toml", found, "test")


def test_worst_refuses_a_row_that_no_run_printed():
    with pytest.raises(crossings.CrossingError, match="delay_rise"):
        crossings.worst([("vh", "tt", "typ", 27.0, 3.3, 2.05)], BOUNDS)
