"""Each layout fault of tests/faults, applied to a copy of the generator, plants what its header says in the GDS.

signoff only sees that a check fails under a fault; these tests read the patched layout itself, so that a patch
which no longer changes the generator's output cannot pass by planting nothing.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from paver import kits
from paver.layout import centroid, layer, merged, ties

ROOT = Path(__file__).resolve().parents[1]
KITS = {"ihp": "ihp-sg13g2", "sky130": "sky130"}
# the kit's least space between two poly shapes, from its design rules
POLY_SPACE = {"ihp": 0.18, "sky130": 0.21}
BUILT = {}


@pytest.fixture(scope="module")
def read(tmp_path_factory):
    """The layout of one kit, built by the generator in a copy of src and cells with the patch applied."""

    def build(kit, patch=None):
        if (kit, patch) not in BUILT:
            folder = tmp_path_factory.mktemp(f"{patch or 'clean'}_{kit}")
            for part in ("src", "cells"):
                shutil.copytree(ROOT / part, folder / part)
            if patch:
                subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults" / f"{patch}.patch")],
                               cwd=folder, check=True)
            out = folder / "schmitt.gds"
            done = subprocess.run([sys.executable, "-m", "paver.layout.schmitt", "--kit", KITS[kit],
                                   "--schematic", f"cells/schmitt_{kit}.spice", "--out", str(out)],
                                  cwd=folder, env={**os.environ, "PYTHONPATH": str(folder / "src")},
                                  capture_output=True, text=True)
            assert done.returncode == 0, done.stdout + done.stderr
            BUILT[kit, patch] = out
        layout, cell = centroid.read(BUILT[kit, patch])
        return layout, cell, kits.load(KITS[kit])

    return build


def label_nets(layout, cell, kit):
    """The extracted net under each label of the routing metals, by label text; resistor bodies join no nets."""
    extractor, conductors, _ = centroid.extract(layout, cell, kit, without=kit["layout"]["stack"]["resistor_body"])
    names = kit["layout"]["stack"]["conductors"]
    found = {}
    for index, name in enumerate(names):
        if f"{name}_text" not in kit["layout"]["layers"]:
            continue
        shapes = cell.begin_shapes_rec(layer(layout, kit, f"{name}_text"))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans * db.Point(0, 0)
                net = extractor.probe_net(conductors[index], point)
                assert net is not None, f"label {shape.text_string} lies on no {name}"
                found[shape.text_string] = net.cluster_id
            shapes.next()
    return found


def units(read, kit, patch=None):
    """The resistor units of the layout with the nets at their ends."""
    return centroid.units(*read(kit, patch))


def dangling_ends(found):
    """Unit ends on an unlabelled net that no other unit end shares."""
    counts = {}
    for unit in found:
        for net in unit.nets:
            counts[net] = counts.get(net, 0) + 1
    return sorted(net for net, count in counts.items() if count == 1 and not net.isalpha())


@pytest.mark.parametrize("kit", KITS)
def test_a_strapped_to_out(read, kit):
    clean = label_nets(*read(kit))
    patched = label_nets(*read(kit, "a_shorted_to_out"))
    assert clean["a"] != clean["out"]
    assert patched["a"] == patched["out"]
    # the strap touches no other net
    others = {net: patched[net] for net in ("in", "m", "vdd", "vss")}
    assert patched["a"] not in others.values(), others


@pytest.mark.parametrize("kit", KITS)
def test_r2_joint_cut(read, kit):
    clean, patched = units(read, kit), units(read, kit, "r2_opened")
    assert len(patched) == len(clean)
    assert dangling_ends(clean) == []
    # one joint of the R2 chain becomes two ends, each on a net of its own
    assert len(dangling_ends(patched)) == 2, [unit.nets for unit in patched]


@pytest.mark.parametrize("kit, patch", [("ihp", "poly_spacing_cut"), ("sky130", "poly_spacing_cut_sky130")])
def test_poly_space_narrowed(read, kit, patch):
    def least_space(layout, cell, kit_data):
        poly = merged(layout, cell, kit_data, kit_data["layout"]["ties"]["gate"])
        pairs = poly.space_check(round(POLY_SPACE[kit] / layout.dbu))
        return [pair.distance() * layout.dbu for pair in pairs.each()]

    assert least_space(*read(kit)) == []
    narrowed = least_space(*read(kit, patch))
    assert narrowed and min(narrowed) < POLY_SPACE[kit] - 0.02, narrowed


@pytest.mark.parametrize("kit", KITS)
def test_end_dummy_deleted(read, kit):
    clean, patched = units(read, kit), units(read, kit, "dummy_deleted")
    assert len(patched) == len(clean) - 1
    assert clean[-1].nets == ["vss", "vss"]
    assert patched[0].nets == ["vss", "vss"] and "vss" not in patched[-1].nets
    assert [unit.body.left for unit in patched] == [unit.body.left for unit in clean[:-1]]


@pytest.mark.parametrize("kit", KITS)
def test_end_dummies_tied_to_out(read, kit):
    clean, patched = units(read, kit), units(read, kit, "dummies_tied_to_out")
    assert [unit.nets for unit in (clean[0], clean[-1])] == [["vss", "vss"]] * 2
    assert [unit.nets for unit in (patched[0], patched[-1])] == [["out", "out"]] * 2
    # the units between keep their labelled nets
    def labelled(found):
        return [[net if net.isalpha() else "unlabelled" for net in unit.nets] for unit in found[1:-1]]

    assert labelled(patched) == labelled(clean)


def test_tie_rows_removed(read):
    def tie_count(layout, cell, kit_data):
        found = ties.regions(layout, cell, kit_data)
        return {kind: found[kind].count() for kind in ("substrate tie", "well tie")}

    clean = tie_count(*read("ihp"))
    patched = tie_count(*read("ihp", "tie_rows_removed"))
    assert patched == {kind: count - 1 for kind, count in clean.items()}, (clean, patched)
