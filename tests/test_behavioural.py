import numpy as np
import pytest

from weave import behavioural, spice

NS = 1e-9
VCTRLS = [0.35, 0.45, 0.55, 0.65]
DELAYS = [30 * NS, 24 * NS, 20 * NS, 17 * NS]
ICP = [20e-6, 24e-6, 28e-6, 32e-6]


def test_stage_rates():
    # a node slewing at rate * vdd crosses vdd/2 after D/24
    rates = behavioural.stage_rates(VCTRLS, DELAYS)
    assert rates[2] == pytest.approx(24 / (2 * 20 * NS))
    assert rates[0] < rates[-1]


def test_output_width():
    # slew 0.72 V/ns at D = 20 ns and vdd = 1.2 V, so a 50 ps edge needs 16.4 mV
    assert behavioural.output_width(50e-12, 20 * NS, 1.2) == pytest.approx(16.38e-3, rel=1e-3)
    assert behavioural.output_width(100e-12, 20 * NS, 1.2) == pytest.approx(2 * behavioural.output_width(50e-12, 20 * NS, 1.2))


def test_line_model_text():
    text = behavioural.line_model(VCTRLS, DELAYS, ICP, 50e-12, 1.2)
    assert text.splitlines()[0].startswith(".subckt line_model in ph0 ph1")
    assert text.count("ro") >= 25 and "ro24 o24 ph24" in text
    assert "bicp icp vss I=pwl(min(max(v(vctrl),0.35000),0.65000)" in text


@pytest.mark.parametrize("vctrls, delays, icp", [
    (VCTRLS, [30 * NS, np.nan, 20 * NS, 17 * NS], ICP),
    ([0.35, 0.55, 0.45, 0.65], DELAYS, ICP),
    (VCTRLS, DELAYS[:3], ICP),
    (VCTRLS, [30 * NS, 24 * NS, -20 * NS, 17 * NS], ICP),
    (VCTRLS, DELAYS, [20e-6, -24e-6, 28e-6, 32e-6]),
])
def test_line_model_garbled(vctrls, delays, icp):
    with pytest.raises(ValueError):
        behavioural.line_model(vctrls, delays, icp, 50e-12, 1.2)


def test_output_width_bad():
    with pytest.raises(ValueError):
        behavioural.output_width(0.0, 20 * NS, 1.2)


def test_compile_logic_missing(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such file"):
        behavioural.compile_logic(tmp_path, tmp_path / "absent.sv")
