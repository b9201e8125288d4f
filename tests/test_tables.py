import numpy as np
import pytest

from paver import kits, spice, tables, units

KITS = ("sky130", "ihp-sg13g2")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    for kit_name in KITS:
        (folder / kit_name).mkdir()
        for kind in tables.KINDS:
            tables.build(kit_name, kind, "tt", 27, folder)
    return folder


def index(axis, value):
    return int(np.argmin(np.abs(axis - value)))


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", tables.KINDS)
def test_vth_against_the_largest_gm_extrapolation(folder, kit_name, kind):
    # linear extrapolation at the largest gm, VDS 50 mV: Vth = VGS - ID / gm - VDS / 2
    table = tables.load(folder, kit_name, kind, "tt", 27)
    length, drain = index(table.l, 1.0), index(table.vds, 0.05)
    current = table.values["id"][length, drain]
    slope = np.gradient(current, table.vgs)
    peak = int(np.argmax(slope))
    extrapolated = table.vgs[peak] - current[peak] / slope[peak] - 0.05 / 2
    model = table.values["vth"][length, drain, peak]
    assert 0.3 < model < 1.2
    assert abs(model - extrapolated) < 0.1, (model, extrapolated)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", tables.KINDS)
def test_gm_and_gds_against_differences_of_a_second_sweep(folder, kit_name, kind, tmp_path):
    kit = kits.load(kit_name)
    table = tables.load(folder, kit_name, kind, "tt", 27)
    gate, drain, step = 1.5, 1.65, 0.002
    sign = -1 if kind == "pfet" else 1
    model = kit["devices"][kind]
    body = (f"vg g 0 {sign * gate}\nvd d 0 {sign * drain}\n"
            f"xm d g 0 0 {model} w={units.dimension(kit, tables.WIDTH)} l={units.dimension(kit, 1.0)}\n"
            ".control\n"
            f"dc vg {sign * (gate - step)} {sign * (gate + step)} {sign * step}\n"
            "let gm = abs((i(vd)[2] - i(vd)[0]) / (v(g)[2] - v(g)[0]))\nprint gm\n"
            f"alter vg dc = {sign * gate}\n"
            f"dc vd {sign * (drain - step)} {sign * (drain + step)} {sign * step}\n"
            "let gds = abs((i(vd)[2] - i(vd)[0]) / (v(d)[2] - v(d)[0]))\nprint gds\n.endc")
    found = spice.values(spice.run(kit, spice.Corner("tt", 27, 3.3), body, tmp_path))
    assert table.at("gm", 1.0, gate, drain) == pytest.approx(found["gm"], rel=0.01)
    assert table.at("gds", 1.0, gate, drain) == pytest.approx(found["gds"], rel=0.02)


def test_gm_id_look_up_finds_its_own_bias(folder):
    table = tables.load(folder, "sky130", "nfet", "tt", 27)
    gate = table.vgs_at_gm_id(8.0, 1.0, 1.65)
    assert table.at("gm_id", 1.0, gate, 1.65) == pytest.approx(8.0, rel=0.01)
    assert table.at_gm_id("id_w", 8.0, 1.0, 1.65) == pytest.approx(table.at("id_w", 1.0, gate, 1.65))
    # weaker inversion, lower VGS
    assert table.vgs_at_gm_id(12.0, 1.0, 1.65) < gate


@pytest.mark.parametrize("l, vgs, vds, inside", [
    (8.0, 1.0, 1.65, True), (8.001, 1.0, 1.65, False), (0.499, 1.0, 1.65, False),
    (1.0, 3.5, 3.5, True), (1.0, 3.501, 1.65, False), (1.0, -0.001, 1.65, False), (1.0, 1.0, 3.501, False),
])
def test_look_up_past_the_grid_edge_fails(folder, l, vgs, vds, inside):
    table = tables.load(folder, "sky130", "nfet", "tt", 27)
    if inside:
        assert table.at("id", l, vgs, vds) > 0
    else:
        with pytest.raises(tables.TableError, match="past the grid edge"):
            table.at("id", l, vgs, vds)


def test_gm_id_past_its_peak_fails(folder):
    table = tables.load(folder, "sky130", "nfet", "tt", 27)
    with pytest.raises(tables.TableError, match="past the grid edge"):
        table.vgs_at_gm_id(60.0, 1.0, 1.65)


@pytest.mark.parametrize("arguments, error", [
    (("nokit", "nfet", "tt", 27), kits.KitError),
    (("sky130", "nfet", "xx", 27), spice.SpiceError),
    (("sky130", "resistor", "tt", 27), tables.TableError),
    (("sky130", "nfet", "ss", 27), tables.TableError),
])
def test_unknown_or_unbuilt_table_fails(folder, arguments, error):
    with pytest.raises(error):
        tables.load(folder, *arguments)


def test_garbled_table_fails(folder, tmp_path):
    source = tables.table_path(folder, "sky130", "nfet", "tt", 27)
    stored = dict(np.load(source))
    stored["gm"] = stored["gm"][:, :, :-1]
    broken = tmp_path / "short.npz"
    np.savez(broken, **stored)
    with pytest.raises(tables.TableError, match="not a finite"):
        tables.Table(broken)
    stored = dict(np.load(source))
    stored["vth"] = np.where(stored["vth"] > 0.8, np.nan, stored["vth"])
    np.savez(broken, **stored)
    with pytest.raises(tables.TableError, match="not a finite"):
        tables.Table(broken)
    (tmp_path / "text.npz").write_text("gm = 1\n")
    with pytest.raises(tables.TableError, match="can't be read"):
        tables.Table(tmp_path / "text.npz")


def test_garbled_sweep_output_fails(tmp_path):
    kit = kits.load("sky130")
    # the build removes the sweep's text once it is read, so the sweep runs again here
    spice.run(kit, spice.Corner("tt", 27, tables.SPAN), tables.deck(kit, "nfet"), tmp_path / "sweep")
    lines = (tmp_path / "sweep" / "table.txt").read_text().split("\n")
    (tmp_path / "short.txt").write_text("\n".join(lines[:-100]))
    with pytest.raises(tables.TableError, match="points"):
        tables.read_table(tmp_path / "short.txt", kit, "nfet")
    (tmp_path / "nan.txt").write_text("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[3], "nan")] + lines[6:]))
    with pytest.raises(tables.TableError):
        tables.read_table(tmp_path / "nan.txt", kit, "nfet")
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_table(tmp_path / "none.txt", kit, "nfet")
    for column in ("v(g)", "i(vs3)"):
        names = lines[0].split()
        (tmp_path / "renamed.txt").write_text("\n".join([lines[0].replace(column, "other", 1)] + lines[1:]))
        with pytest.raises(tables.TableError, match="has no column"):
            tables.read_table(tmp_path / "renamed.txt", kit, "nfet")
        assert column in names


@pytest.mark.parametrize("kit_name", KITS)
def test_unit_width_table_against_a_run_of_that_device(kit_name, tmp_path):
    # the 1 um table is its own sweep, not the 2 um table halved: on sky130 a 1 um nfet carries 8% less a um
    kit = kits.load(kit_name)
    (tmp_path / kit_name).mkdir()
    table = tables.Table(tables.build(kit_name, "nfet", "tt", 27, tmp_path, w=1.0))
    wide = tables.load(tmp_path, kit_name, "nfet", "tt", 27, 1.0)
    assert wide.w == table.w == 1.0
    model = kit["devices"]["nfet"]
    body = (f"vg g 0 1.6\nvd d 0 1.6\nxm d g 0 0 {model} w={units.dimension(kit, 1.0)} l={units.dimension(kit, 4.0)}\n"
            ".control\nop\nlet current = abs(i(vd))\nprint current\n.endc")
    found = spice.values(spice.run(kit, spice.Corner("tt", 27, 3.3), body, tmp_path / "op"))
    # the sweep and the .op each converge to ngspice's reltol of 1e-3, and the 2 um table halved is 2% (IHP) and
    # 8% (sky130) off
    assert table.at("id", 4.0, 1.6, 1.6) == pytest.approx(found["current"], rel=2e-3)


def test_table_of_a_width_not_swept_fails(folder):
    with pytest.raises(tables.TableError, match="no tables of devices 1.2 um wide"):
        tables.load(folder, "sky130", "nfet", "tt", 27, 1.2)
