import pytest

from paver import kits, spice


def test_values_reads_print_and_meas():
    log = "vh                  =  2.037499e+00\nfirst_up = 4.4333475428e-03\nDoing analysis at TEMP = 27.0\n"
    found = spice.values(log)
    assert found["vh"] == pytest.approx(2.037499)
    assert found["first_up"] == pytest.approx(4.4333475428e-3)


def test_failed_measure_raises():
    log = "vh                  =  2.0e+00\n meas dc vl find v(in) when v(out)=1.65 cross=1 failed!\n"
    with pytest.raises(spice.SpiceError, match="vl"):
        spice.values(log)


@pytest.mark.parametrize("text", ["vh = nan", "vh = inf", "vh = 2.0x", "vh = failed"])
def test_garbled_value_raises(text):
    with pytest.raises(spice.SpiceError, match="vh"):
        spice.values(f"vl = 1.0\n{text}\n")


def test_run_error_raises(tmp_path):
    kit = kits.load("ihp-sg13g2")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(kit, spice.Corner("tt", 27, 3.3), "x1 a b nosuchcell\n.control\nop\n.endc", tmp_path)
