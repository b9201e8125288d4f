import math
from pathlib import Path

import pytest

from paver import kits, spice

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests/cases/standin_schmitt.spice"


def bench(name, params, folder):
    """Runs a sign-off deck on the stand-in cell at tt, 27 C, 3.3 V."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    body = f".include {STANDIN}\n.param {params}\n{text}"
    return spice.values(spice.run(kits.load("ihp-sg13g2"), spice.Corner("tt", 27, 3.3), body, folder))


def test_hyst_reads_the_ideal_thresholds(tmp_path):
    found = bench("hyst", "low=0", tmp_path)
    assert found["vh"] == pytest.approx(1.65 * (1 + 20 / 80), abs=0.002)
    assert found["vl"] == pytest.approx(1.65 * (1 + 20 / 80) - 3.3 * 20 / 80, abs=0.002)
    assert found["width"] == pytest.approx(found["vh"] - found["vl"])
    assert found["gap_v"] == pytest.approx(3.3, abs=0.01)


@pytest.mark.parametrize("params, gap", [("low=0.29", 3.01), ("low=0.31", 0), ("drop=0.29", 3.01), ("drop=0.31", 0)])
def test_bistable_outputs_within_0v3_of_their_rails(tmp_path, params, gap):
    assert bench("hyst", params, tmp_path)["gap_v"] == pytest.approx(gap, abs=0.01)


@pytest.mark.parametrize("name", ["hyst", "tran"])
@pytest.mark.parametrize("lift, fails", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_a_node_past_the_rails_fails_the_run(tmp_path, name, lift, fails):
    if fails:
        with pytest.raises(spice.SpiceError, match="leaves the rails"):
            bench(name, f"lift={lift}", tmp_path)
    else:
        assert "vh" in bench(name, f"lift={lift}", tmp_path)


def test_tran_delay_is_the_time_constant_of_m(tmp_path):
    found = bench("tran", "tau=1n", tmp_path)
    assert found["rise_ns"] == pytest.approx(math.log(2), abs=0.05)
    assert found["fall_ns"] == pytest.approx(math.log(2), abs=0.05)
    assert found["vh_shift_mv"] < 2 and found["vl_shift_mv"] < 2


def test_tran_shift_of_a_slow_cell(tmp_path):
    # out crosses tau ln 2 after the trip, by when the triangle (66 mV/us) and the ramp (3.3 mV/us) have moved on
    found = bench("tran", "tau=1u", tmp_path)
    lag = math.log(2) * (66 - 3.3)
    assert found["vh_shift_mv"] == pytest.approx(lag, abs=2)
    assert found["vl_shift_mv"] == pytest.approx(lag, abs=2)


def test_ramp_pair_runs_again_after_a_runaway(tmp_path):
    # sample 10236 at tt, -40 C, 3.3 V ran away in its first attempt on the tool-sized schematic: node a of the
    # upward copy reached 2.5e7 V. It was the one runaway of seeds 10001 to 10400 run through this deck; samples
    # 10037, 10186 and 10100 ran away on earlier cells and no longer do.
    from test_devices import SIGNOFF_START, signoff_kit

    kit = kits.load("sky130")
    text = (ROOT / "benches/hyst.sp").read_text().split("\n", 1)[1]
    body = f".include {ROOT / 'cells/schmitt_sky130.spice'}\n{text}"
    log = spice.run(signoff_kit(kit), spice.Corner("tt", -40, 3.3), body, tmp_path, seed=10236,
                    start="\n".join(SIGNOFF_START) + "\n")
    assert "ramp pair attempt 1: node xup.a leaves the rails" in log
    assert "attempt 2" not in log
    found = spice.values(log)
    assert found["vh"] == pytest.approx(1.9906, abs=0.001) and found["vl"] == pytest.approx(1.1914, abs=0.001)


@pytest.mark.parametrize("corner, overshoot", [(spice.Corner("ss", 125, 3.465), 0.466), (spice.Corner("ff", 125, 3.135), 0.514)])
def test_edge_coupling_into_m_is_no_runaway(tmp_path, corner, overshoot):
    # the first-cut cell with one INV2 unit: m overshoots VDD by about half a volt at the 1 ns edges, which the
    # 0.5 V rail check of DR13 took for a runaway; the overshoots are those of a run of the edges alone at 10 ps
    # steps and trtol=1, in signoff's environment and in the project's
    from test_devices import SIGNOFF_START, signoff_kit

    kit = kits.load("sky130")
    text = (ROOT / "benches/tran.sp").read_text().split("\n", 1)[1]
    body = f".include {ROOT / 'tests/cases/schmitt_sky130_one_inv2.spice'}\n{text}"
    log = spice.run(signoff_kit(kit), corner, body, tmp_path, start="\n".join(SIGNOFF_START) + "\n")
    assert "attempt" not in log
    assert spice.values(log)["m_overshoot_v"] == pytest.approx(overshoot, abs=0.01)


def test_m_overshoot_of_a_cell_that_stays_within_the_rails(tmp_path):
    # the stand-in's m cannot leave the rails; gear's steps of up to 15 ns read it 3.2 mV past one
    assert abs(bench("tran", "tau=1n", tmp_path)["m_overshoot_v"]) < 0.005
