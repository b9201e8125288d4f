import re
from pathlib import Path

import klayout.db as db
import pytest

from paver import kits
from paver.layout import LayoutError, layer, new_layout, pcells_ihp
from paver.layout import centroid, cuts, resistor_array, schmitt, ties
from paver.layout.resistor_array import DUMMY, R1, R2
from paver.layout.router import Pin, RouteError, Router

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "schmitt_ihp.spice"


@pytest.fixture(scope="module")
def kit():
    return kits.load("ihp-sg13g2")


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    layout, top, units = schmitt.build(kit, schmitt.parse(SCHEMATIC, kit))
    path = tmp_path_factory.mktemp("gds") / "schmitt_ihp.gds"
    layout.write(str(path))
    return path, units


def write(folder, text, name="schmitt.spice"):
    path = folder / name
    path.write_text(text)
    return path


def centre_of(roles, role):
    places = [k for k, each in enumerate(roles) if each == role]
    return sum(places) / len(places)


# array order

@pytest.mark.parametrize("r1, r2", [(1, 4), (2, 4), (1, 2), (3, 2), (2, 3), (4, 1)])
def test_order_is_common_centroid(r1, r2):
    roles = resistor_array.order(r1, r2)
    assert roles[0] == roles[-1] == DUMMY
    assert DUMMY not in roles[1:-1]
    assert roles.count(R1) == r1 and roles.count(R2) == r2
    assert centre_of(roles, R1) == centre_of(roles, R2)


def test_order_of_the_reference_design():
    assert resistor_array.order(1, 4) == [DUMMY, R2, R2, R1, R2, R2, DUMMY]


@pytest.mark.parametrize("r1, r2", [(1, 3), (3, 1), (0, 4), (1, 0)])
def test_order_refuses_counts_without_a_common_centroid(r1, r2):
    with pytest.raises(LayoutError):
        resistor_array.order(r1, r2)


def test_built_array_is_equal_and_common_centroid(built):
    _, units = built
    roles = [unit.role for unit in units]
    assert roles == [DUMMY, R2, R2, R1, R2, R2, DUMMY]
    assert len({(unit.body.width(), unit.body.height()) for unit in units}) == 1
    lefts = [unit.body.left for unit in units]
    assert len({second - first for first, second in zip(lefts, lefts[1:])}) == 1
    first = [unit.body.center().x for unit in units if unit.role == R1]
    second = [unit.body.center().x for unit in units if unit.role == R2]
    assert sum(first) / len(first) == sum(second) / len(second)
    assert all(unit.nets["bottom"] == unit.nets["top"] == "vss" for unit in units if unit.role == DUMMY)


# primitives

@pytest.mark.parametrize("w", [0.295, 0.105])
def test_thin_fingers_off_the_10nm_grid_are_refused(kit, w):
    cells = pcells_ihp.Primitives(kit, new_layout(kit))
    with pytest.raises(LayoutError, match="multiple of 10 nm"):
        cells.transistor("sg13_hv_nmos", w, 0.45, "top")


@pytest.mark.parametrize("w", [0.29, 0.3, 0.305])
def test_fingers_on_the_grid_or_wide_enough_are_drawn(kit, w):
    cells = pcells_ihp.Primitives(kit, new_layout(kit))
    device = cells.transistor("sg13_hv_nmos", w, 0.45, "top")
    contacts = db.Region(device.cell.begin_shapes_rec(layer(cells.layout, kit, "Cont")))
    assert contacts.count() >= 3


# centroid check on the built layout

def array_instances(layout):
    cell = layout.cell("resistor_array")
    return cell, sorted(cell.each_inst(), key=lambda instance: instance.bbox().left)


def test_centroid_passes_the_built_layout(built, kit):
    path, _ = built
    assert centroid.check_file(path, kit) == []


@pytest.mark.parametrize("end", [0, -1])
def test_centroid_flags_a_deleted_end_dummy(built, kit, end):
    layout, top = centroid.read(built[0])
    _, instances = array_instances(layout)
    instances[end].delete()
    faults = centroid.check(centroid.units(layout, top, kit), layout.dbu)
    side = "left" if end == 0 else "right"
    assert any(f"the {side} end of the row is R2, not a dummy" in fault for fault in faults), faults


@pytest.mark.parametrize("slot", [1, 5])
@pytest.mark.parametrize("change", [1.0, -1.0])
def test_centroid_flags_a_unit_of_another_length(built, kit, slot, change):
    path, units = built
    width, length = units[0].body.width() / 1000, units[0].body.height() / 1000
    layout, top = centroid.read(path)
    library = pcells_ihp.load_library(kit)
    other = layout.create_cell("rhigh", library.name(), {"w": pcells_ihp.microns(width), "l": pcells_ihp.microns(length + change), "b": "0"})
    _, instances = array_instances(layout)
    instances[slot].cell_index = other.cell_index()
    faults = centroid.check(centroid.units(layout, top, kit), layout.dbu)
    wanted = f"unit {slot} at x = "
    assert any(fault.startswith(wanted) and f"{width:.3f} x {length + change:.3f} um" in fault for fault in faults), faults


def test_centroid_flags_an_uneven_pitch(built, kit):
    layout, top = centroid.read(built[0])
    _, instances = array_instances(layout)
    instances[2].transform(db.Trans(db.Vector(500, 0)))
    faults = centroid.check(centroid.units(layout, top, kit), layout.dbu)
    assert any("apart, the pitch is" in fault for fault in faults), faults


def test_centroid_flags_a_unit_out_of_the_row(built, kit):
    layout, top = centroid.read(built[0])
    _, instances = array_instances(layout)
    instances[4].transform(db.Trans(db.Vector(0, 1000)))
    faults = centroid.check(centroid.units(layout, top, kit), layout.dbu)
    assert any("unit 4 at x = " in fault and "out of the row" in fault for fault in faults), faults


def test_centroid_flags_an_off_centre_r1():
    def unit(x, nets):
        return centroid.Found(db.Box(x, 0, x + 1000, 13420), nets)

    row = [unit(0, ["vss", "vss"]), unit(2000, ["a", "n1"]), unit(4000, ["in", "a"]), unit(6000, ["n1", "n2"]),
           unit(8000, ["n2", "n3"]), unit(10000, ["n3", "out"]), unit(12000, ["vss", "vss"])]
    faults = centroid.check(row)
    assert any(fault.startswith("the centroid of R1 is at x = 4.500 um") for fault in faults), faults


def reference_row(left="vss", right="vss"):
    def unit(x, nets):
        return centroid.Found(db.Box(x, 0, x + 1000, 13420), nets)

    return [unit(0, [left, left]), unit(2000, ["a", "n1"]), unit(4000, ["n1", "n2"]), unit(6000, ["in", "a"]),
            unit(8000, ["n2", "n3"]), unit(10000, ["n3", "out"]), unit(12000, [right, right])]


def test_centroid_passes_the_reference_row():
    assert centroid.check(reference_row()) == []


@pytest.mark.parametrize("left, right", [("out", "out"), ("out", "vss"), ("vss", "out"), ("vdd", "vss")])
def test_centroid_flags_a_dummy_not_tied_to_vss(left, right):
    faults = centroid.check(reference_row(left, right))
    for side, index, x, net in (("left", 0, "0.000", left), ("right", 6, "12.000", right)):
        shorted = f"unit {index} at x = {x} um is shorted to {net}, not tied to vss"
        assert (shorted in faults) == (net != "vss"), faults
        assert (f"the {side} end of the row is shorted, not a dummy" in faults) == (net != "vss"), faults


def test_centroid_command(built, kit, tmp_path, capsys):
    assert centroid.main([str(built[0]), "--kit", "ihp-sg13g2"]) == 0

    layout, _ = centroid.read(built[0])
    _, instances = array_instances(layout)
    instances[-1].delete()
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    assert centroid.main([str(broken), "--kit", "ihp-sg13g2"]) == 1
    assert "not a dummy" in capsys.readouterr().out


@pytest.mark.parametrize("content", [None, "this is no layout\n"])
def test_centroid_command_refuses_a_missing_or_garbled_layout(tmp_path, capsys, content):
    path = tmp_path / "schmitt.gds"
    if content is not None:
        path.write_text(content)
    assert centroid.main([str(path), "--kit", "ihp-sg13g2"]) == 2
    assert str(path) in capsys.readouterr().err


# router

def routing_case(kit, pins):
    layout = new_layout(kit)
    cell = layout.create_cell("case")
    metal = layer(layout, kit, "Metal1")
    placed = []
    for net, x, y in pins:
        box = db.Box(x, y, x + 800, y + 800)
        cell.shapes(metal).insert(box)
        placed.append(Pin(net, box, f"{net}{len(placed)}"))
    return layout, cell, placed


def connected(layout, cell, kit, pins):
    """The net of each pin in the drawn metal and vias, traced by KLayout."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    regions = [extractor.make_layer(layer(layout, kit, name), name) for name in names]
    for region in regions:
        extractor.connect(region)
    for lower, upper in zip(regions, regions[1:]):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    return [extractor.probe_net(regions[0], pin.box.center()).cluster_id for pin in pins]


def test_router_connects_what_it_routes(kit):
    pins = [("a", 0, 0), ("a", 12000, 6000), ("a", 4000, 9000), ("b", 0, 9000), ("b", 12000, 0),
            ("c", 6000, 3000), ("c", 6000, 7000), ("d", 9000, 4500)]
    layout, cell, placed = routing_case(kit, pins)
    router = Router(layout, kit, cell.bbox())
    router.route(cell, placed)
    nets = connected(layout, cell, kit, placed)
    by_net = {}
    for pin, net in zip(placed, nets):
        by_net.setdefault(pin.net, set()).add(net)
    assert all(len(found) == 1 for found in by_net.values()), by_net
    assert len({found.pop() for found in by_net.values()}) == len(by_net)


def test_router_meets_the_minimum_area(kit):
    layout, cell, placed = routing_case(kit, [("lone", 0, 0)])
    Router(layout, kit, cell.bbox()).route(cell, placed)
    least = kit["layout"]["route"]["min_area"] / layout.dbu ** 2
    for name in kit["layout"]["route"]["layers"]:
        metal = db.Region(cell.shapes(layer(layout, kit, name))).merged()
        assert all(polygon.area() >= least for polygon in metal.each())


def test_router_fails_clearly_when_a_route_is_blocked(kit):
    layout, cell, placed = routing_case(kit, [("a", 0, 0), ("a", 10000, 0), ("b", 0, 5000)])
    ring = db.Region(db.Box(7000, -3000, 13000, 3000)) - db.Region(db.Box(9000, -1000, 12000, 2000))
    router = Router(layout, kit, cell.bbox().enlarged(4000, 4000), blockages=[ring, ring])
    with pytest.raises(RouteError, match=r"net a: route blocked, pin a1 at \(10\.500, 0\.500\) um can't be reached"):
        router.route(cell, placed)
    for name in ["Via1", "Metal2", "Via2", "Metal3"]:
        assert cell.shapes(layer(layout, kit, name)).is_empty()
    assert db.Region(cell.shapes(layer(layout, kit, "Metal1"))).count() == len(placed)


def test_router_refuses_nets_that_share_device_metal(kit):
    layout, cell, placed = routing_case(kit, [("a", 0, 0), ("b", 500, 0)])
    with pytest.raises(RouteError, match="nets a and b share device metal"):
        Router(layout, kit, cell.bbox()).route(cell, placed)


# schematic

def test_missing_schematic_fails_clearly(kit, tmp_path):
    with pytest.raises(schmitt.SchematicError, match="is missing"):
        schmitt.parse(tmp_path / "none.spice", kit)


GOOD = """* schmitt trigger, reference case
.subckt schmitt in out vdd vss
xr1 in a vss rhigh w=1u l=13.42u
xr2a a r2_1 vss rhigh w=1u l=13.42u
xr2b r2_1 r2_2 vss rhigh w=1u l=13.42u
xr2c r2_2 r2_3 vss rhigh w=1u l=13.42u
xr2d r2_3 out vss rhigh w=1u l=13.42u
xn1a m a vss vss sg13_hv_nmos w=1u l=3u
xn1b m a vss vss sg13_hv_nmos w=1u l=3u
xp1a m a vdd vdd sg13_hv_pmos w=1.5u l=3u
xp1b m a vdd vdd sg13_hv_pmos w=1.5u l=3u
xn2a out m vss vss sg13_hv_nmos w=2u l=0.45u
xp2a out m vdd vdd sg13_hv_pmos w=5u
+ l=0.4u
xp2b out m vdd vdd sg13_hv_pmos w=5u l=0.4u
.ends schmitt
"""


def test_reference_case_parses(kit, tmp_path):
    circuit = schmitt.parse(write(tmp_path, GOOD), kit)
    assert circuit.ports == ["in", "out", "vdd", "vss"]
    assert len(circuit.elements) == 12
    assert (circuit.elements[-2].w, circuit.elements[-2].l) == (5.0, 0.4)


@pytest.mark.parametrize("old, new, message", [
    (".subckt schmitt", ".subckt other", "no .subckt schmitt"),
    (".ends schmitt", "", "has no .ends"),
    ("w=1u l=13.42u\nxr2a", "w=1u\nxr2a", "xr1 has no l="),
    ("xn1a m a vss vss sg13_hv_nmos w=1u", "xn1a m a vss vss sg13_hv_nmos w=1q", "w=1q is not a length"),
    ("xn1a m a vss vss sg13_hv_nmos", "xn1a m a vss sg13_hv_nmos", "xn1a has 3 nets, sg13_hv_nmos takes 4"),
    ("xn1b m a vss vss sg13_hv_nmos w=1u l=3u", "xn1b m a vss vss sg13_hv_nmos w=1u l=3u m=2", "repeat the instance"),
    ("xp2b out m vdd vdd sg13_hv_pmos", "xp2b out m vdd vdd sg13_lv_pmos", "no instance of"),
    ("xp2b out m vdd vdd", "mp2b out m vdd vdd", "only x instances"),
])
def test_garbled_schematic_fails_clearly(kit, tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(schmitt.SchematicError, match=message):
        schmitt.parse(write(tmp_path, GOOD.replace(old, new, 1)), kit)


def resized(instance, key, value):
    """GOOD with one instance's w or l set to value um."""
    lines = [re.sub(rf"\b{key}=\S+", f"{key}={value}u", line) if line.startswith(f"{instance} ") else line
             for line in GOOD.split("\n")]
    assert lines != GOOD.split("\n")
    return "\n".join(lines)


@pytest.mark.parametrize("instance, key, value, message", [
    ("xn1a", "w", 0.299, "under the nfet minimum of 0.3 um"), ("xn1a", "w", 0.295, "under the nfet minimum of 0.3 um"),
    ("xn1a", "w", 10.005, "over the nfet maximum of 10 um"),
    ("xn1a", "l", 0.445, "under the nfet minimum of 0.45 um"), ("xn1a", "l", 10.005, "over the nfet maximum of 10 um"),
    ("xp1a", "w", 0.295, "under the pfet minimum of 0.3 um"), ("xp1a", "w", 10.005, "over the pfet maximum of 10 um"),
    ("xp1a", "l", 0.395, "under the pfet minimum of 0.4 um"), ("xp1a", "l", 10.005, "over the pfet maximum of 10 um"),
    ("xr1", "w", 0.495, "under the resistor minimum of 0.5 um"), ("xr1", "w", 1000.005, "over the resistor maximum of 1000 um"),
    ("xr1", "l", 0.955, "under the resistor minimum of 0.96 um"), ("xr1", "l", 1000.005, "over the resistor maximum of 1000 um"),
    ("xn1a", "w", 1.002, "off the 0.005 um grid"),
])
def test_sizes_past_the_kit_limits_are_refused(kit, tmp_path, instance, key, value, message):
    circuit = schmitt.parse(write(tmp_path, resized(instance, key, value)), kit)
    with pytest.raises(LayoutError, match=rf"{instance} {key}={value:g} um is {message}"):
        schmitt.check_sizes(kit, circuit)


@pytest.mark.parametrize("instance, key, value", [
    ("xn1a", "w", 0.3), ("xn1a", "w", 10.0), ("xn1a", "l", 0.45), ("xn1a", "l", 10.0),
    ("xp1a", "w", 0.3), ("xp1a", "w", 10.0), ("xp1a", "l", 0.4), ("xp1a", "l", 10.0),
    ("xr1", "w", 0.5), ("xr1", "w", 1000.0), ("xr1", "l", 0.96), ("xr1", "l", 1000.0),
])
def test_sizes_at_the_kit_limits_pass(kit, tmp_path, instance, key, value):
    schmitt.check_sizes(kit, schmitt.parse(write(tmp_path, resized(instance, key, value)), kit))


def test_generator_writes_no_layout_for_a_size_past_the_limits(kit, tmp_path, capsys):
    schematic = write(tmp_path, resized("xn1a", "w", 0.1))
    out = tmp_path / "schmitt.gds"
    assert schmitt.main(["--kit", "ihp-sg13g2", "--schematic", str(schematic), "--out", str(out)]) == 1
    assert "xn1a w=0.1 um is under the nfet minimum of 0.3 um" in capsys.readouterr().err
    assert not out.exists()


def test_kit_without_size_limits_is_refused(kit, tmp_path):
    circuit = schmitt.parse(write(tmp_path, GOOD), kit)
    nfet = {key: value for key, value in kit["limits"]["nfet"].items() if key != "l_min"}
    with pytest.raises(LayoutError, match="nfet has no l_min"):
        schmitt.check_sizes(dict(kit, limits=dict(kit["limits"], nfet=nfet)), circuit)
    without_pfet = {key: value for key, value in kit["limits"].items() if key != "pfet"}
    with pytest.raises(LayoutError, match="no sizes for the pfet"):
        schmitt.check_sizes(dict(kit, limits=without_pfet), circuit)


def test_unequal_resistor_units_are_refused(kit, tmp_path):
    text = GOOD.replace("xr2c r2_2 r2_3 vss rhigh w=1u l=13.42u", "xr2c r2_2 r2_3 vss rhigh w=1u l=13.5u")
    with pytest.raises(LayoutError, match="array units differ"):
        schmitt.build(kit, schmitt.parse(write(tmp_path, text), kit))


def test_broken_resistor_chain_is_refused(kit, tmp_path):
    text = GOOD.replace("xr2b r2_1 r2_2 vss", "xr2b r2_1 r2_9 vss")
    with pytest.raises(LayoutError, match="not one series chain at net r2_9"):
        schmitt.build(kit, schmitt.parse(write(tmp_path, text), kit))


def test_sizes_come_from_the_schematic(kit, tmp_path):
    text = "\n".join([
        ".subckt schmitt in out vdd vss",
        "xr1a in r1_1 vss rhigh w=1.5u l=16u",
        "xr1b r1_1 a vss rhigh w=1.5u l=16u",
        *[f"xr2{k} {a} {b} vss rhigh w=1.5u l=16u" for k, (a, b) in enumerate([("a", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "out")])],
        *[f"xn1{k} m a vss vss sg13_hv_nmos w=1.2u l=3u" for k in range(3)],
        *[f"xp1{k} m a vdd vdd sg13_hv_pmos w=2u l=3u" for k in range(6)],
        "xn2a out m vss vss sg13_hv_nmos w=2.5u l=0.45u",
        "xp2a out m vdd vdd sg13_hv_pmos w=6u l=0.4u",
        ".ends schmitt",
    ])
    layout, top, units = schmitt.build(kit, schmitt.parse(write(tmp_path, text), kit))
    assert [unit.role for unit in units] == [DUMMY, R2, R2, R1, R1, R2, R2, DUMMY]
    assert {(unit.body.width(), unit.body.height()) for unit in units} == {(1500, 16000)}
    path = tmp_path / "variant.gds"
    layout.write(str(path))
    assert centroid.check_file(path, kit) == []
    names = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert sum(name.startswith("sg13_hv_nmos_w1.2_l3") for name in names) == 3
    assert sum(name.startswith("sg13_hv_pmos_w2_l3") for name in names) == 6


# floorplan

def test_units_stack_up_to_the_row_limit_and_no_further():
    class Unit:
        outline = db.Box(0, 0, 3000, 2000)

    row = [schmitt.Element(f"x{k}", "nfet", [], 1.0, 1.0) for k in range(3)]
    built = {element.name: Unit for element in row}
    offsets, width, height = schmitt.columns(row, built, 2 * 2000 + 500, 500)
    assert [(dx, dy) for _, dx, dy in offsets] == [(0, 0), (0, 2500), (3500, 0)]
    assert (width, height) == (6500, 4500)
    offsets, width, height = schmitt.columns(row, built, 2 * 2000 + 499, 500)
    assert [(dx, dy) for _, dx, dy in offsets] == [(0, 0), (3500, 0), (7000, 0)]
    assert (width, height) == (10000, 2000)


# ties

def drawn(kit, shapes):
    """A layout holding boxes given in um, one (layer name, left, bottom, right, top) each."""
    layout = new_layout(kit)
    cell = layout.create_cell("schmitt")
    for name, *box in shapes:
        cell.shapes(layer(layout, kit, name)).insert(db.DBox(*box))
    return layout, cell


NFET = [("Activ", 0, 0, 1, 1), ("GatPoly", 0.4, -0.2, 0.6, 1.2)]
PFET = [("Activ", 20, 0, 21, 1), ("GatPoly", 20.4, -0.2, 20.6, 1.2), ("pSD", 19.8, -0.3, 21.2, 1.3), ("NWell", 15, -10, 30, 10)]


def test_tie_distance_matches_a_hand_calculation(kit):
    # nfet corner (0, 0) to the substrate tie's corner (4, 4): sqrt(32); pfet corner (20, 0) to the well tie at x = 23
    layout, cell = drawn(kit, NFET + PFET + [("Activ", 4, 4, 5, 5), ("pSD", 3.9, 3.9, 5.1, 5.1), ("Activ", 23, 0, 24, 1)])
    found = {reach.kind: reach for reach in ties.reaches(layout, cell, kit)}
    assert found["nfet"].distance == pytest.approx(32 ** 0.5, abs=0.01)
    assert found["nfet"].where == pytest.approx((0, 0))
    assert found["pfet"].distance == pytest.approx(3.0, abs=0.01)
    assert found["pfet"].where[0] == pytest.approx(20)


def test_resistor_body_distance_matches_a_hand_calculation(kit):
    # body (0, 0) to (1, 10) and a strip under it from y = -2 to -1: the top corners are 11 um away
    layout, cell = drawn(kit, [("PolyRes", 0, 0, 1, 10), ("Activ", 0, -2, 1, -1), ("pSD", -0.1, -2.1, 1.1, -0.9)])
    reach = ties.body_reach(layout, cell, kit)
    assert reach.distance == pytest.approx(11.0, abs=0.01) and reach.where[1] == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_takes_the_farthest_point_in_either_order(order):
    import numpy as np
    points = np.array([[0.0, 0.0], [3000.0, 0.0]])[::order]
    targets = np.array([[4000.0, 0.0, 5000.0, 1000.0], [-2500.0, 0.0, -2000.0, 1000.0]])[::order]
    distance, where = ties.farthest(points, targets)
    assert distance == pytest.approx(2000) and where == (0.0, 0.0)


@pytest.mark.parametrize("distance, fails", [(10.01, True), (9.99, False), (10.0, False)])
def test_tie_check_just_past_and_inside_the_reach(distance, fails):
    found = [ties.Reach("pfet", "well tie", distance, (1.0, 2.0)), ties.Reach("nfet", "substrate tie", 3.0, (0.0, 0.0))]
    faults = ties.check(found, 10.0)
    assert bool(faults) == fails, faults
    if fails:
        assert faults == [f"pfet diffusion at (1.00, 2.00) um is {distance:.2f} um from the nearest well tie, over 10 um"]


@pytest.mark.parametrize("missing, message", [("substrate", "no substrate tie"), ("nfet", "no nfet diffusion")])
def test_tie_check_fails_without_a_tie_or_a_device(kit, missing, message):
    shapes = PFET + [("Activ", 23, 0, 24, 1)]
    if missing == "substrate":
        shapes += NFET
    else:
        shapes += [("Activ", 4, 4, 5, 5), ("pSD", 3.9, 3.9, 5.1, 5.1)]
    layout, cell = drawn(kit, shapes)
    with pytest.raises(LayoutError, match=message):
        ties.reaches(layout, cell, kit)


def test_built_layout_ties_every_device_within_the_reach(built, kit):
    layout, top = centroid.read(built[0])
    found = ties.reaches(layout, top, kit)
    assert ties.check(found, kit["layout"]["place"]["tie_reach"]) == []
    assert {reach.kind for reach in found} == {"nfet", "pfet"}


@pytest.mark.parametrize("command", [ties.main, cuts.main])
@pytest.mark.parametrize("content", [None, "this is no layout\n"])
def test_layout_commands_refuse_a_missing_or_garbled_layout(tmp_path, capsys, command, content):
    path = tmp_path / "schmitt.gds"
    if content is not None:
        path.write_text(content)
    assert command([str(path), "--kit", "ihp-sg13g2"]) == 2
    assert str(path) in capsys.readouterr().err


# cuts

def labelled(kit, shapes, labels):
    layout, cell = drawn(kit, shapes)
    for text, x, y in labels:
        cell.shapes(layer(layout, kit, "Metal2_text")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    return layout, cell


@pytest.mark.parametrize("second, net, faults", [
    (False, "vss", ["net vss: a single Via1 at (0.500, 0.500) um"]), (True, "vss", []), (False, "a", [])])
def test_lone_via_on_a_named_net(kit, second, net, faults):
    shapes = [("Metal1", 0, 0, 2, 1), ("Metal2", 0, 0, 2, 1), ("Via1", 0.405, 0.405, 0.595, 0.595)]
    if second:
        shapes.append(("Via1", 1.405, 0.405, 1.595, 0.595))
    layout, cell = labelled(kit, shapes, [(net, 1.0, 0.5)])
    assert cuts.lone_vias(layout, cell, kit) == faults


@pytest.mark.parametrize("gap, pair", [(0.9, True), (1.1, False)])
def test_vias_far_apart_on_one_metal_are_not_a_pair(kit, gap, pair):
    shapes = [("Metal1", 0, 0, 3, 1), ("Metal2", 0, 0, 3, 1),
              ("Via1", 0.405, 0.405, 0.595, 0.595), ("Via1", 0.405 + gap, 0.405, 0.595 + gap, 0.595)]
    layout, cell = labelled(kit, shapes, [("vdd", 0.5, 0.5)])
    assert (cuts.lone_vias(layout, cell, kit) == []) == pair


def test_vias_on_separate_metal_are_not_a_pair(kit):
    shapes = [("Metal1", 0, 0, 2, 1), ("Metal2", 0, 0, 0.9, 1), ("Metal2", 1.1, 0, 2, 1),
              ("Via1", 0.405, 0.405, 0.595, 0.595), ("Via1", 1.405, 0.405, 1.595, 0.595)]
    layout, cell = labelled(kit, shapes, [("out", 0.5, 0.5)])
    assert len(cuts.lone_vias(layout, cell, kit)) == 2


@pytest.mark.parametrize("count", [0, 1, 2])
def test_gate_contacts(kit, count):
    shapes = [("Activ", 0, 0, 1, 1), ("GatPoly", 0.3, -0.2, 0.75, 1.8)]
    shapes += [("Cont", 0.3 + 0.02 + 0.24 * k, 1.5, 0.3 + 0.02 + 0.24 * k + 0.16, 1.66) for k in range(count)]
    layout, cell = drawn(kit, shapes)
    faults = cuts.lone_gate_contacts(layout, cell, kit)
    assert len(faults) == (1 if count < 2 else 0), faults


def test_built_layout_has_second_cuts(built, kit):
    layout, top = centroid.read(built[0])
    assert cuts.lone_vias(layout, top, kit) == []
    assert cuts.lone_gate_contacts(layout, top, kit) == []


# routing metal over the resistor units

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("extra, fails", [(0.11, True), (0.09, False)])
def test_unequal_routing_metal_over_the_units(order, extra, fails):
    row = reference_row()
    for unit in row:
        unit.crossings = {"Metal2": 0.2e6}
    row[[2, 4][::order][0]].crossings = {"Metal2": (0.2 + extra) * 1e6}
    faults = [fault for fault in centroid.check(row, step=0.1) if "Metal2 covers" in fault]
    assert bool(faults) == fails, faults


def test_built_layout_has_no_routing_over_the_units(built, kit):
    layout, top = centroid.read(built[0])
    assert all(area == 0 for unit in centroid.units(layout, top, kit) for area in unit.crossings.values())


@pytest.mark.parametrize("double", [True, False])
def test_router_gives_double_nets_a_second_cut(kit, double):
    layout, cell, placed = routing_case(kit, [("vss", 0, 0), ("vss", 12000, 6000), ("vss", 3000, 9000), ("a", 6000, 3000)])
    router = Router(layout, kit, cell.bbox(), double={"vss"} if double else ())
    router.route(cell, placed)
    router.label(cell, "vss")
    faults = cuts.lone_vias(layout, cell, kit)
    assert (faults == []) == double, faults
    assert len(set(connected(layout, cell, kit, placed[:3]))) == 1
