import math

import pytest

BOLTZMANN = 1.380649e-23


def thermal(resistance):
    return math.sqrt(4 * BOLTZMANN * 300.15 * resistance)


def test_rppd_and_gate_make_their_thermal_noise(ngspice):
    # Some kit models give a fully-on switch negative thermal noise; the noise row relies on both.
    values, _ = ngspice("kit_noise.sp")
    assert values["resistor_noise"] == pytest.approx(thermal(values["resistance"]), rel=0.1)
    assert values["switch_noise"] == pytest.approx(thermal(values["switch"]), rel=0.3)
