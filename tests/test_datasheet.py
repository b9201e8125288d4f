import csv
import hashlib
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from paver.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = "made-up run 7"
CREDIT = "characterised by tests/test_datasheet.py as made-up test input, not a result"
PICTURES = ("loop", "vhvl_temperature", "histogram", "layout")
KITS = {"ihp": "ihp-sg13g2", "sky130": "sky130"}


def write_gds(path, width=20.0, height=25.0, top="schmitt"):
    """A small layout on IHP layers whose bounding box is width by height um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (number, datatype), (left, bottom, right, upper) in (
            ((1, 0), (0.05, 0.04, 0.4, 0.24)), ((5, 0), (0.15, 0.0, 0.2, 0.36)), ((8, 0), (0.0, 0.0, 1.0, 0.12)),
            ((10, 0), (0.5, 0.2, 0.6, 1.0)), ((30, 0), (0.1, 0.72, 0.9, 0.76))):
        box = db.DBox(left * width, bottom * height, right * width, upper * height)
        cell.shapes(layout.layer(number, datatype)).insert(box)
    layout.write(str(path))
    return path


def write_record(folder):
    """A made-up netlist and an inputs.sha256 that lists it by its absolute path."""
    netlist = folder / "netlist.spice"
    netlist.write_text("* made-up netlist, a test input of tests/test_datasheet.py\n")
    record = folder / "inputs.sha256"
    record.write_text(f"{hashlib.sha256(netlist.read_bytes()).hexdigest()}  {netlist}\n")
    return record, netlist


@pytest.fixture
def inputs(tmp_path):
    folder = tmp_path / "inputs"
    folder.mkdir()
    found = {}
    for name in ("schmitt.toml", "values.csv", "table.md", "figures.csv", "loop.csv", "samples.csv"):
        found[name.split(".")[0]] = Path(shutil.copy(CASES / f"made_up_{name}", folder / name))
    found["gds"] = write_gds(folder / "schmitt_ihp.gds")
    found["record"], found["netlist"] = write_record(folder)
    found["out"] = tmp_path / "doc" / "datasheet_ihp.md"
    found["kit"] = "ihp-sg13g2"
    return found


def arguments(inputs):
    return ["--kit", inputs["kit"], "--signoff", str(inputs["schmitt"]), "--values", str(inputs["values"]),
            "--table", str(inputs["table"]), "--run", RUN, "--inputs", str(inputs["record"]),
            "--figures", str(inputs["figures"]),
            "--loop", str(inputs["loop"]), "--samples", str(inputs["samples"]), "--gds", str(inputs["gds"]),
            "--out", str(inputs["out"])]


def generate(inputs, capsys):
    code = datasheet.main(arguments(inputs))
    assert code == 0, capsys.readouterr().err
    return inputs["out"].read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def table_row(text, first):
    rows = [line for line in text.splitlines() if line.startswith(f"| {first} |")]
    assert len(rows) == 1, rows
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


def paragraphs_after(lines, index):
    """The text after lines[index] up to the next heading, table or picture."""
    found = []
    for line in lines[index + 1:]:
        if line.startswith(("#", "|", "![")):
            break
        found.append(line)
    return "\n".join(found)


def plotted(specs, rows):
    """{(row, where): value} of every point of the temperature figure."""
    found = {}
    for name, (_, series) in datasheet.temperature_series(specs, rows).items():
        for corner, vdd, temps, values in series:
            assert len(temps) == len(values)
            for temp, value in zip(temps, values):
                where = f"{corner} temp={temp:g} vdd={vdd:g}"
                assert (name, where) not in found
                found[name, where] = value
    return found


def run_values(path, names):
    with open(path) as file:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(file) if row["row"] in names}


# content

def test_rows_hold_min_typical_max_and_limits(inputs, capsys):
    text = generate(inputs, capsys)

    # vh is least at tt -40 C 3.135 V, the first line of the row, and greatest at ss 27 C 3.3 V, the last
    assert table_row(text, "Rising trip point, DC") == ["Rising trip point, DC", "`vh`", "1.9012", "2.0211", "2.1034",
                                                         "1.75", "2.4", "V"]
    # delay_rise is greatest on its first line and least on its last
    assert table_row(text, "Input trip to output, rising, 100 fF load") == [
        "Input trip to output, rising, 100 fF load", "`delay_rise`", "4.986", "5.247", "6.912", "", "10", "ns"]
    # the typical vl is also its greatest
    assert table_row(text, "Falling trip point, DC")[2:5] == ["1.148", "1.2305", "1.2305"]


def test_mismatch_rows_give_the_value_their_limit_bounds(inputs, capsys):
    text = generate(inputs, capsys)

    # of mean less and mean plus 3 sigma, a minimum bounds the lower
    row = table_row(text, "VH mean less 3 sigma, 8 samples, where VH is lowest")
    assert row[1:] == ["`vh_low_3sigma`", "ss, -40 C, 3.135 V, 3sigma of 8 samples", "1.8981", "1.75", "", "V"]
    spread = [line for line in text.splitlines() if "`vh_spread`" in line]
    assert [line.split("|")[4].strip() for line in spread] == ["0.0041", "0.0043"]


def test_figures_and_area(inputs, capsys):
    text = generate(inputs, capsys)

    shown = {name: table_row(text, about)[1:] for name, (_, _, about) in datasheet.FIGURES.items()}
    assert shown == {
        "input_current_into": ["31.7", "uA", "tt, 27 C, 3.3 V"],
        "input_current_out": ["28.4", "uA", "ss, -40 C, 3.3 V"],
        "source_resistance_max": ["2.4", "kOhm", "ss, 27 C, 3.135 V"],
        "vh_per_kohm": ["17.2", "mV/kOhm", "tt, -40 C, 3.3 V"],
        "vl_per_kohm": ["-15.9", "mV/kOhm", "ss, 27 C, 3.3 V"],
        "width_per_kohm": ["33.1", "mV/kOhm", "tt, -40 C, 3.135 V"],
        "supply_current_static": ["0.0004", "uA", "tt, 27 C, 3.3 V"],
        "supply_current_near_rail": ["41.8", "uA", "ss, -40 C, 3.3 V"],
        "supply_current_window": ["212", "uA", "tt, -40 C, 3.3 V"],
    }
    assert table_row(text, "Layout area")[1:] == ["500", "3000", "um2"]
    assert table_row(text, "Width")[1] == "20"
    assert table_row(text, "Height")[1] == "25"


def test_figures_sit_in_their_tables_with_their_notes(inputs, capsys):
    text = generate(inputs, capsys)

    for heading, names, note in (
            ("Input", datasheet.INPUT_FIGURES, "The input reaches `out` through R1 and R2 in series, so a driver must "
             "source current into `in` before the rising trip and sink it before the falling trip. The delay rows "
             "above hold for a 100 fF load and 1 ns input edges from rail to rail. The delay from the input's "
             "crossing of the trip point grows with the input's edge time, because the loop's regeneration at the "
             "fold starts slowly, so these rows do not bound the delay after a slower edge. On IHP SG13G2 the delay "
             "after a slow edge can be longer than 10 ns. The source resistance row"),
            ("Supply current", datasheet.SUPPLY_FIGURES, "INV2, R2 and R1 into the driver")):
        section = text.split(f"\n### {heading}\n", 1)[1].split("\n#", 1)[0]
        parameters = [line.split("|")[1].strip() for line in section.splitlines() if line.startswith("| ")][1:]
        assert parameters == [datasheet.FIGURES[name][2] for name in names]
        assert note in section
    assert "nominal models at every condition" in text and "8 mismatch samples at tt, 27 C and 3.3 V" in text
    assert "The mismatch at the supply extremes (3.135 V and 3.3 V) is reported in the Mismatch section of " \
           "*Hysteresis study, ihp-sg13g2*." in text


@pytest.mark.parametrize("rise, fall", [(12, 10), (10, 12)])
def test_edge_note_names_the_largest_delay_limit(rise, fall):
    delays = [datasheet.Spec("delay_rise", "", "ns", high=rise), datasheet.Spec("delay_fall", "", "ns", high=fall),
              datasheet.Spec("width", "", "V", low=0.7, high=15)]

    assert datasheet.edge_note("ihp-sg13g2", delays).endswith(" can be longer than 12 ns.")
    assert "longer than" not in datasheet.edge_note("sky130", delays)
    assert "1 ns input edges from rail to rail" in datasheet.edge_note("sky130", delays)


def test_temperature_figure_plots_the_run_values(inputs):
    specs = datasheet.load_signoff(inputs["schmitt"], "ihp-sg13g2")
    rows = datasheet.measured(specs, datasheet.read_values(inputs["values"]))

    found = plotted(specs, rows)

    assert found == run_values(inputs["values"], ("vh", "vl"))
    limits = tomllib.loads(inputs["schmitt"].read_text())["spec"]
    limits = {row["name"]: (row.get("min"), row.get("max")) for row in limits}
    for name, (spec, series) in datasheet.temperature_series(specs, rows).items():
        assert (spec.low, spec.high) == limits[name]
        assert {vdd for _, vdd, _, _ in series} == {3.135, 3.3}


@pytest.mark.parametrize("short", KITS)
def test_temperature_figure_of_the_stored_runs(short):
    values = ROOT / "doc" / "runs" / f"schmitt_{short}" / "values.csv"
    specs = datasheet.load_signoff(ROOT / "signoff" / f"schmitt_{short}.toml", KITS[short])
    rows = datasheet.measured(specs, datasheet.read_values(values))

    found = plotted(specs, rows)

    assert found == run_values(values, ("vh", "vl"))
    assert len(found) == 2 * 45
    assert {where.split("vdd=")[1] for _, where in found} == {"3.135", "3.3", "3.465"}
    limits = tomllib.loads((ROOT / "signoff" / f"schmitt_{short}.limits.toml").read_text())["spec"]
    limits = {row["name"]: (row.get("min"), row.get("max")) for row in limits}
    for name, (spec, _) in datasheet.temperature_series(specs, rows).items():
        assert (spec.low, spec.high) == limits[name]


def test_every_table_and_figure_names_its_run(inputs, capsys):
    text = generate(inputs, capsys)
    lines = text.splitlines()

    assert "Sign-off run: made-up run 7." in text
    assert "Characterised by tests/test_datasheet.py as made-up test input, not a result." in text
    ends = [index for index, line in enumerate(lines) if line.startswith("|")
            and not lines[index + 1].startswith("|")]
    images = [index for index, line in enumerate(lines) if line.startswith("![")]
    assert len(ends) == 6 and len(images) == 4
    pins = ends[0]
    for index in ends + images:
        if index != pins:
            caption = paragraphs_after(lines, index).lower()
            assert RUN in caption or CREDIT in caption, lines[index]


def test_pictures_exist_and_are_referenced(inputs, capsys):
    text = generate(inputs, capsys)

    folder = inputs["out"].parent / "datasheet_ihp"
    for name in PICTURES:
        picture = folder / f"{name}.svg"
        assert picture.is_file()
        assert f"](datasheet_ihp/{name}.svg)" in text
        svg = picture.read_text()
        assert svg.lstrip().startswith("<?xml") and "</svg>" in svg
        assert RUN in svg or CREDIT in svg
        assert "<dc:date>" not in svg


def test_layout_picture_draws_the_layers(inputs, capsys):
    generate(inputs, capsys)

    svg = (inputs["out"].parent / "datasheet_ihp" / "layout.svg").read_text()
    for label in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3"):
        assert f">{label}<" in svg


def test_same_inputs_give_the_same_bytes(inputs, capsys, tmp_path):
    generate(inputs, capsys)
    first = inputs["out"]
    second = tmp_path / "again" / "datasheet_ihp.md"

    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PYTHONHASHSEED="7")
    done = subprocess.run([sys.executable, "-m", "paver.views.datasheet"] + arguments(dict(inputs, out=second)),
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr

    assert second.read_bytes() == first.read_bytes()
    for name in PICTURES:
        assert (second.parent / "datasheet_ihp" / f"{name}.svg").read_bytes() == \
            (first.parent / "datasheet_ihp" / f"{name}.svg").read_bytes()


@pytest.mark.parametrize("short", KITS)
def test_stored_runs_of_both_kits(short, tmp_path, capsys):
    """The stored copy of each kit's sign-off run against its signoff configuration, with a made-up
    characterisation and a layout strip 1 um high whose box has the run's area."""
    runs = ROOT / "doc" / "runs" / f"schmitt_{short}"
    with open(runs / "values.csv") as file:
        area = next(float(row["value"]) for row in csv.DictReader(file) if row["row"] == "area")
    inputs = {"kit": KITS[short], "schmitt": ROOT / "signoff" / f"schmitt_{short}.toml", "values": runs / "values.csv",
              "table": runs / "table.md", "figures": CASES / "made_up_figures.csv", "loop": CASES / "made_up_loop.csv",
              "samples": tmp_path / "samples.csv", "out": tmp_path / f"datasheet_{short}.md"}
    inputs["record"], _ = write_record(tmp_path)
    comment, header, *rows = (CASES / "made_up_samples.csv").read_text().splitlines()
    cycled = [f"{number}," + rows[(number - 1) % len(rows)].split(",", 1)[1] for number in range(1, 41)]
    inputs["samples"].write_text("\n".join([comment, header] + cycled) + "\n")
    inputs["gds"] = write_gds(tmp_path / "strip.gds", width=round(area * 1000) / 1000, height=1.0)

    text = generate(inputs, capsys)

    for row in ("vh", "vl", "width", "delay_rise", "delay_fall", "tran_vh", "tran_vl", "bistable", "vh_low_3sigma",
                "vl_high_3sigma", "width_low_3sigma", "vh_spread"):
        assert f"| `{row}` |" in text
    assert "over 45 conditions" in text


# failures

def fails(inputs, capsys, says):
    code = datasheet.main(arguments(inputs))
    err = capsys.readouterr().err
    assert code == 2
    assert err.startswith("datasheet: ") and says in err, err
    assert len(err.strip().splitlines()) == 1
    assert not inputs["out"].exists()
    assert not (inputs["out"].parent / inputs["out"].stem).exists()


def remove_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    path.write_text("".join(kept))


def change_hash(path):
    text = path.read_text()
    path.write_text(format(int(text[0], 16) ^ 1, "x") + text[1:])


CASES_THAT_FAIL = {
    "values missing": (lambda inputs: inputs["values"].unlink(), "is missing"),
    "values header": (lambda inputs: edit(inputs["values"], "row,where,value", "row,where,val"), "does not start with"),
    "values number": (lambda inputs: edit(inputs["values"], "1.9355", "1.93.55"), "is not a number"),
    "values short line": (lambda inputs: edit(inputs["values"], "5.871,ns,layout", "5.871,ns"), "can't be read"),
    "values empty": (lambda inputs: inputs["values"].write_text(""), "does not start with"),
    "row not measured": (lambda inputs: remove_line(inputs["values"], "predict_vh,"),
                         "did not measure the row predict_vh"),
    "condition not measured": (lambda inputs: remove_line(inputs["values"], "vh,ss temp=27 vdd=3.3,"),
                               "row vh has no value at ss temp=27 vdd=3.3"),
    "condition twice": (lambda inputs: edit(inputs["values"], "vh,ss temp=27 vdd=3.3,", "vh,ss temp=27 vdd=3.135,"),
                        "two values at ss temp=27 vdd=3.135"),
    "unit": (lambda inputs: edit(inputs["values"], "5.871,ns", "5.871,ps"), "is in ps"),
    "table missing": (lambda inputs: inputs["table"].unlink(), "is missing"),
    "table header": (lambda inputs: edit(inputs["table"], "| Least |", "| Lowest |"), "does not start with"),
    "table row missing": (lambda inputs: remove_line(inputs["table"], "| input trip to output"), "has no row"),
    "table greatest just past": (lambda inputs: edit(inputs["values"], "2.1034", "2.10346"), "a greatest of 2.10346"),
    "table least just past": (lambda inputs: edit(inputs["values"], "4.986", "4.98606"), "a least of 4.98606"),
    "figures missing": (lambda inputs: inputs["figures"].unlink(), "is missing"),
    "figures credit": (lambda inputs: edit(inputs["figures"], "# characterised by", "# made by"),
                       "does not start with a line"),
    "figures header": (lambda inputs: edit(inputs["figures"], "figure,value", "name,value"), "does not start with"),
    "figures number": (lambda inputs: edit(inputs["figures"], "2.4,kOhm", "2.4k,kOhm"), "is not a number"),
    "figures unit": (lambda inputs: edit(inputs["figures"], "212,uA", "0.212,mA"), "is in mA"),
    "figures shift unit": (lambda inputs: edit(inputs["figures"], "17.2,mV/kOhm", "0.0172,V/kOhm"), "is in V/kOhm"),
    "figures current negative": (lambda inputs: edit(inputs["figures"], "28.4,uA", "-28.4,uA"),
                                 "input_current_out is -28.4 but must be zero or positive"),
    "figures vl shift positive": (lambda inputs: edit(inputs["figures"], "-15.9,mV", "15.9,mV"),
                                  "vl_per_kohm is 15.9 but must be negative"),
    "figures vl shift zero": (lambda inputs: edit(inputs["figures"], "-15.9,mV", "0,mV"),
                              "vl_per_kohm is 0 but must be negative"),
    "figures vh shift zero": (lambda inputs: edit(inputs["figures"], "17.2,mV", "0,mV"),
                              "vh_per_kohm is 0 but must be positive"),
    "figures width shift negative": (lambda inputs: edit(inputs["figures"], "33.1,mV", "-33.1,mV"),
                                     "width_per_kohm is -33.1 but must be positive"),
    "figures where not a condition": (lambda inputs: edit(inputs["figures"], "212,uA,tt temp=-40 vdd=3.3",
                                                          "212,uA,tt temp=125 vdd=3.3"),
                                      "is given at 'tt temp=125 vdd=3.3', not at a condition of the run"),
    "figures where garbled": (lambda inputs: edit(inputs["figures"], "2.4,kOhm,ss temp=27 vdd=3.135",
                                                  "2.4,kOhm,ss at 27 C"), "is given at 'ss at 27 C'"),
    "figures row twice": (lambda inputs: edit(inputs["figures"], "supply_current_window", "supply_current_static"),
                          "supply_current_static is given twice"),
    "figures unknown row": (lambda inputs: edit(inputs["figures"], "supply_current_window", "supply_current_mean"),
                            "supply_current_mean is not a figure"),
    "loop missing": (lambda inputs: inputs["loop"].unlink(), "is missing"),
    "loop header": (lambda inputs: edit(inputs["loop"], "out_rising,out_falling", "out_falling,out_rising"),
                    "does not start with"),
    "loop number": (lambda inputs: edit(inputs["loop"], "\n1.5,0,3.3", "\n1.5,0,high"), "is not a number"),
    "loop credit": (lambda inputs: edit(inputs["loop"], "characterised by tests/test_datasheet.py",
                                        "characterised by another run"),
                    "was characterised by another run"),
    "samples missing": (lambda inputs: inputs["samples"].unlink(), "is missing"),
    "samples number": (lambda inputs: edit(inputs["samples"], "2.0235", "2.0235 V"), "is not a number"),
    "samples count": (lambda inputs: remove_line(inputs["samples"], "8,"), "holds 7 samples, not 8"),
    "samples swapped": (lambda inputs: edit(inputs["samples"], "3,2.0168,1.2326", "3,1.2326,2.0168"),
                        "at or below vl"),
    "samples width just past": (lambda inputs: edit(inputs["samples"], "0.7842", "0.7853"), "has a width of 0.7853"),
    "delay load": (lambda inputs: edit(inputs["schmitt"], "100 fF load", "10 fF load"),
                   "the delay rows are not all specified at a 100 fF load"),
    "inputs hash changed": (lambda inputs: change_hash(inputs["record"]),
                            "is not the file that the stored run was signed off on"),
    "inputs netlist changed": (lambda inputs: inputs["netlist"].write_text("* another netlist\n"),
                               "is not the file that the stored run was signed off on"),
    "inputs netlist missing": (lambda inputs: inputs["netlist"].unlink(), "lists, can't be read"),
    "inputs garbled": (lambda inputs: edit(inputs["record"], "  ", " "), "is no sha256sum line"),
    "inputs empty": (lambda inputs: inputs["record"].write_text(""), "lists no file"),
    "inputs missing": (lambda inputs: inputs["record"].unlink(), "inputs.sha256 can't be read"),
    "gds missing": (lambda inputs: inputs["gds"].unlink(), "is missing"),
    "gds garbled": (lambda inputs: inputs["gds"].write_text("not a layout\n"), "is not a readable layout"),
    "gds without top cell": (lambda inputs: write_gds(inputs["gds"], top="other"), "has no cell schmitt"),
    "gds area just past": (lambda inputs: write_gds(inputs["gds"], width=20.001), "is not the layout of this run"),
    "kit of the configuration": (lambda inputs: inputs.update(kit="sky130"), "not sky130"),
}


@pytest.mark.parametrize("case", CASES_THAT_FAIL)
def test_fails(case, inputs, capsys):
    change, says = CASES_THAT_FAIL[case]
    change(inputs)
    fails(inputs, capsys, says)


@pytest.mark.parametrize("name", datasheet.FIGURES)
def test_figures_without_a_row_fail(name, inputs, capsys):
    remove_line(inputs["figures"], f"{name},")
    fails(inputs, capsys, f"has no {name}")


@pytest.mark.parametrize("path, old, new", [
    ("values", "2.1034", "2.10344"),
    ("values", "4.986", "4.98604"),
    ("samples", "0.7842", "0.7851"),
    ("figures", "28.4,uA", "0,uA"),
    ("figures", "17.2,mV", "0.001,mV"),
    ("figures", "-15.9,mV", "-0.001,mV"),
])
def test_passes_just_inside(path, old, new, inputs, capsys):
    edit(inputs[path], old, new)
    generate(inputs, capsys)


def test_unknown_kit_is_refused(inputs, capsys):
    inputs["kit"] = "nokit"
    with pytest.raises(SystemExit) as raised:
        datasheet.main(arguments(inputs))
    assert raised.value.code == 2
    assert "nokit" in capsys.readouterr().err
